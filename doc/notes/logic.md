# Loop logic

The loop logic (`pll_logic`) closes the bang-bang loop between the detector's `up` decision and the DCO codes. All of it runs on the rising edge of `ref` except the code bank, the modulator (`efm`) and the `efm_clk` counter, which run on `efm_clk`. The two domains meet in two crossings only, and each domain releases its reset through its own synchroniser.

| Module | Clock | Contents |
|---|---|---|
| `pll_logic` | both | top level, port names and order of the logic contract |
| `sequencer` | `ref` | start-up wait, divider reset, ratio check, divider controls, preset band and range, `out_en` |
| `pi_filter` | `ref` | integral and proportional paths, gear shift, word clamp |
| `lock_detect` | `ref` | 32-cycle windows, run length, frequency term, lock set and clear |
| `code_crossing` | both | toggle synchroniser and the `efm_clk` bank for band, range and fine |
| `count_crossing` | both | 9-bit Gray count of `efm_clk` and its synchroniser into `ref` |
| `reset_sync` | either | asynchronous assertion, release two edges after `rst_n` rises |
| `efm` | `efm_clk` | second-order error-feedback modulator (separate design) |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref` | in | 1 | 40 MHz reference |
| `efm_clk` | in | 1 | modulator clock from the divider's prescaler |
| `up` | in | 1 | detector decision, 1 when `div` lags |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `ratio` | in | 5 | programmed N, 8 to 16 |
| `preset_band` | in | 4 | stored band for the programmed ratio |
| `preset_range` | in | 2 | stored range trim |
| `preset_word` | in | 14 | stored settled word, 6 integer and 8 fraction bits |
| `bias_en` | out | 1 | bias enable |
| `out_en` | out | 1 | spine clock gate |
| `band` | out | 4 | DCO band from the `efm_clk` bank |
| `range` | out | 2 | DCO range from the `efm_clk` bank |
| `fine` | out | 6 | DCO fine code from the `efm_clk` bank |
| `p` | out | 4 | divider 2/3 controls |
| `ext` | out | 1 | divider range extension |
| `div_rstb` | out | 1 | divider reset, active low |
| `efm_sel` | out | 2 | prescaler select |
| `lock` | out | 1 | lock flag |
| `ratio_error` | out | 1 | refused ratio |
| `word` | out | 14 | present filter word |

`ref` is a SystemVerilog keyword, so the port is declared as the escaped identifier `\ref `. Its name in every tool and in VPI is `ref`, and an instance connects it as `.\ref (net)` with a space before the parenthesis.

## Start-up

Reference edges are counted from the first one after `rst_n` rises. The first two release the reset synchroniser.

| Edge | Event |
|---|---|
| 3 | `bias_en` asserted, presets loaded into the filter and the code registers |
| 3 to 82 | start-up wait of `STARTUP_CYCLES` (80), presets reloaded on every edge |
| 82 | last wait edge, `div_rstb` still low |
| 83 | `div_rstb` released, gear cycle 0 |

`out_en` stays low until the edge that first sets `lock` and then stays high until reset. The codes reach `band`, `range` and `fine` through the crossing, so the DCO sees the presets from the first `efm_clk` edges after edge 3. The `efm_clk` domain leaves reset only when `efm_clk` runs, and it holds band 0, range 0 and fine 32 until then.

## Filter

The word W has 6 integer and 8 fraction bits, and the integral I has 8 more fraction bits. On every gear cycle, with s = +1 for `up` = 1 and s = −1 otherwise, W becomes (I >> 8) + s·KP, computed on the old I, and its integer part is held within 1 to 61. I saturates at 0 and 2^22 − 1 and moves by s·KI only in the tracking gear. Every load of the presets sets I to `preset_word` << 8 and W to `preset_word`.

Gear cycle 0 is the edge that starts the gear shift (the divider release, or a restart after a loss of lock), and it already steps W with KP_ACQ. Its `up` is the decision taken while the divider was held, so it is 1 after a release.

| Gear cycles | KP (word LSB) | Integral |
|---|---|---|
| 0 to 15 | 1140 | frozen |
| 16 to 19 | 570 | frozen |
| 20 to 23 | 285 | frozen |
| 24 to 27 | 142 | frozen |
| 28 to 31 | 71 | frozen |
| 32 to 35 | 35 | frozen |
| 36 to 39 | 17 | frozen |
| 40 to 43 | 8 | frozen |
| 44 on | 6 | ±64 a cycle |

The KP parameters (`KP_ACQ`, `KP_TRACK`, `KI`) and `STARTUP_CYCLES` are parameters of `pll_logic`. The table follows from the defaults.

## Ratio writes

The logic compares `ratio` with the accepted ratio on every reference edge. A value outside 8 to 16 is refused: `ratio_error` is high from the next edge for as long as the value is presented, and nothing else changes. A valid value equal to the accepted ratio does nothing. A valid new value starts the relock sequence below, and clears `ratio_error`.

| Edge | Event |
|---|---|
| A | ratio accepted, `p`, `ext` and `efm_sel` set, presets loaded, `lock` cleared, filter stopped |
| A + 1 | `div_rstb` low |
| A + 2 | `div_rstb` released, gear cycle 0 |

A further write before the release reloads the presets and starts the sequence again. `out_en` is not touched. The preset ports must carry the stored values of the new ratio from edge A.

| N | `p` | `ext` | `efm_sel` |
|---|---|---|---|
| 8 to 12 | N − 8 | 1 | 0 (/2) |
| 13 to 15 | N − 8 | 1 | 1 (/3) |
| 16 | 0 | 0 | 1 (/3) |

## Lock detector

A window is the 32 reference edges that follow the start of the gear shift, so window k ends on gear cycle 32k. A window is good when its count of `up` lies in 8 to 24, no run of equal decisions in it exceeds 16, and its `efm_clk` count c meets |c·d − 32N| ≤ d, where d is 2 or 3 from `efm_sel`. The count is the difference of two samples of the synchronised Gray count taken 32 edges apart, so the synchroniser delay cancels. `lock` is set at the end of the second consecutive good window, and a window that is not good resets that count.

Once `lock` is set, it is cleared by a window whose count of `up` lies outside 4 to 28, or by any edge on which the integer part of W is 1 or less or 61 or more. That edge becomes gear cycle 0 of a new gear shift with I kept, and new windows start from it. Before the first lock a poor window only delays the flag, because a restart there would freeze the integral again and could keep the loop in the gears indefinitely. A frequency error alone never clears a set lock.

## Crossings

| Signals | From, to | Method | Timing to constrain |
|---|---|---|---|
| band, range, word | `ref` to `efm_clk` | toggle flipped on every reference edge, two synchroniser stages and an edge detector | data path within 7 ns |
| `efm_clk` count | `efm_clk` to `ref` | 9-bit Gray count, two synchroniser stages | bus skew within 3.6 ns |
| `rst_n` | to each domain | asynchronous assertion, release two edges later | false path into the synchronisers |

The ref-domain sources are registers that change only on reference edges, so each value is stable for 25 ns. The bank takes the fraction, and holding registers take band, range and the four fine codes, on the second `efm_clk` edge after the synchroniser captures the toggle, which is at most three `efm_clk` periods (18.75 ns at N = 8) after the reference edge. Band, range and the integer part reach the outputs together five edges later, on the edge where the modulator's output first carries the new fraction. The four possible fine codes of the new word (integer part −1 to +2, clamped to 0 to 63) are formed on the crossing path, so only a mux selected by the modulator output follows the modulator register. A registered select would take a fourth period, which at N = 8 reaches the next reference edge, so the select stays combinational and its fanout is the path to watch in the flow.

The data path limit of 7 ns lies below two `efm_clk` periods at the shortest period (2 × 4.17 ns) less a setup time, and the Gray bus limit below one such period.

## Co-simulation in ngspice

The logic is compiled for ivlng with the modulator and no testbench:

```
iverilog -g2012 -s pll_logic -o build/logic/pll_logic.vvp rtl/*.sv
```

ivlng takes the ports of the single top module through VPI, inputs first and then outputs, each group in declaration order. A vector port takes as many nodes as it has bits, most significant bit first. The input list therefore has 29 nodes (`ref efm_clk up rst_n ratio4..ratio0 preset_band3..0 preset_range1..0 preset_word13..0`) and the output list 38 (`bias_en out_en band3..0 range1..0 fine5..0 p3..0 ext div_rstb efm_sel1..0 lock ratio_error word13..0`). ivlng drives every input to 0 before the first event, so the logic starts in reset. No behaviour depends on `$display`. For Verilator, which reorders ports, a wrapper with one input and one output vector is needed, and it must connect the clock as `.\ref (…)`.

A digital deck with `ref` at 40 MHz, `efm_clk` at 213.3 MHz, `up` alternating, N = 16 and band 2, range 1, word 8470 released `div_rstb` at 2.101 us and set `lock` and `out_en` at 3.701 us, with the word at 8475 and band 2, range 1 on the outputs.

## Testbenches

The testbenches need `rtl/efm.sv` beside the rest of the logic.

```
iverilog -g2012 -s tb_pll_logic -o build/logic/tb_pll_logic.vvp rtl/*.sv tb/tb_pll_logic.sv
vvp -N build/logic/tb_pll_logic.vvp
iverilog -g2012 -s tb_reset -o build/logic/tb_reset.vvp rtl/*.sv tb/tb_reset.sv
vvp -N build/logic/tb_reset.vvp
```

Each prints its figure (`failures = N`, `reset_unknowns = N`) as its last line and ends with `$stop` when the figure is not zero. `vvp -N` turns that into exit status 1. Without `-N`, vvp would wait at its interactive prompt. The plusarg `+verbose` prints every lock detector window.

`tb_pll_logic` closes the loop around a behavioural DCO (700 MHz × (1 + 0.1 (range − 1)) × 0.955^band × (1 + 0.00225 (fine − 32))), a divider that counts N DCO edges from `div_rstb` plus 1 ns, a prescaler and a detector that sets `up` from the last `div` edge and retimes it on the falling edge of `ref`. Its cases run in order:

| Case | Checks |
|---|---|
| acquisition at N = 16, word 4 LSB above the settled word, divider 1 ns late | bias_en and out_en during start-up, release on edge 83, W on gear cycles 0 to 63 against the KP table, I frozen to cycle 43 and stepping ±64 from 44, lock within 4 us of the release, out_en with lock, divider period within 0.1 % |
| ratio 7 and 17 while locked | `ratio_error` set, `p`, `ext`, `efm_sel`, `div_rstb` and `lock` unchanged, error cleared by 16 |
| ratio change to N = 12 (band 2 to 10, range 1 to 2, fine 33 to 26) | controls on edge A, one-cycle divider reset, band, range and fine on one `efm_clk` edge, every code change on an `efm_clk` edge, the same gear checks, relock within 4 us of the write |
| DCO 0.02 % fast while locked | lock cleared, gear shift restarted with KP_ACQ, out_en kept, lock regained within 8 us |
| wrong band, DCO 2 % slow | no lock in 8 us, the frequency term fails every window while cycle slips balance the up count in some |
| balanced decisions at a fixed DCO frequency | no lock at 2 % slow, lock at the exact frequency |

`tb_reset` holds every input at a known value, asserts `rst_n`, and samples all twelve outputs in reset, four reference edges after release and after the start-up wait, with `efm_clk` running.

| Figure | Value |
|---|---|
| `failures` | 0 |
| `reset_unknowns` | 0 |
| lock time from the release | 4000 ns |
| relock time from the write (N = 16 to 12) | 1650 ns |
| relock after the 0.02 % drift, from the loss of lock | 3999 ns |

The lock flag can only rise at the end of a window, so lock times are multiples of 800 ns after the release. The preset offset is a parameter (`-P tb_pll_logic.WORD_OFFSET=n`).

| Word offset (LSB) | Lock from release (ns) | Relock from write (ns) | `failures` |
|---|---|---|---|
| −8 | 4000 | 4050 | 1 |
| −6 | 4000 | 4050 | 1 |
| −4 | 1600 | 3250 | 0 |
| −2 | 1600 | 1650 | 0 |
| 0 | 1600 | 1650 | 0 |
| +2 | 3200 | 1650 | 0 |
| +4 | 4000 | 1650 | 0 |
| +6 | 4000 | 4050 | 1 |
| +8 | 4000 | 4050 | 1 |

## Synthesis and timing

Yosys (`read_slang`, `synth -flatten`, `dfflibmap` and `abc` on the typical sky130_fd_sc_hd Liberty with the lpflow and probe cells excluded) gives the figures below.

| Netlist | Cells | Registers | Area (µm²) |
|---|---|---|---|
| `pll_logic` with `efm` | 1414 | 250 | 13,269 |
| `pll_logic` with `efm` as a black box | 1058 | 193 | 9,867 |

OpenSTA was run on the slow Liberty (ss, 100 °C, 1.60 V) with a 5 % late derate, ideal clocks, `ref` at 25 ns, `efm_clk` at 3.6 ns and the crossing limits above. The placed result comes from OpenROAD's `repair_design` and `repair_timing` after a global placement at 40 % utilisation.

| Netlist | `efm_clk` worst slack | Worst slack outside `efm` | `ref` worst slack |
|---|---|---|---|
| Yosys, unsized | −8.76 ns | −2.41 ns (fine) | positive |
| placed and repaired | −4.77 ns | +0.03 ns (fine), +0.36 ns (Gray count) | +0.70 ns |

The `ref` figures assume that `up` and `ratio` arrive half a period after the edge. All 42 endpoints that still fail after repair lie in the modulator's recurrence (`state`, the four precomputed sums and the scaled fraction). The crossing meets 3.6 ns only after buffering of the select, with 30 ps to spare.

## Design failures

### Port named `ref`

Icarus, Verilator and slang reject a port named `ref`, because it is a SystemVerilog keyword. The port is an escaped identifier, which keeps the contract's name for ngspice and the flow. Wrappers must write `.\ref (net)`, and `.ref(net)` is a syntax error.

### Fine code path at 3.6 ns

The first bank formed `fine` as the clamped sum of the banked integer part and the dither, behind the load mux. At the slow corner that path took 5.5 ns before sizing. The four candidate codes are now formed from the incoming word on the crossing path, which has two `efm_clk` periods, and registered, so the path from the modulator register is a mux. The path still depends on buffering of the select and of the modulator output, and meets with 30 ps to spare after repair.

### Acquisition restarted by its own windows

With the product modulator, the first tracking window after acquisition often saw a run of 20 or more equal decisions and an up count of 2. Any bad window in the tracking gear restarted the gear shift, which froze the integral again, and lock took 5.6 us. Bad windows now clear only a set lock, and lock from the same start takes 4.0 us.

### Residual phase after the gear shift

The gears leave about 30 ps of phase error when they end, because each step lasts only four cycles against a loop delay of about two. The tracking step of 1.35 ps removes it in about 25 cycles, a run long enough to spoil a window. For preset words 6 LSB or more from the settled word, lock comes at the fifth window end, and relock from the write takes 4050 ns, above the 4 us of the specification. This is not fixed in the logic. Holding each of the last gears for more cycles, or requiring good windows only after the gears end, would change the sequence that the model mirrors and needs its agreement.

### Unknown test of a concatenation in Icarus

In Icarus 13, `$isunknown({band, range, fine})` returned 1 with every bit known, so the testbench's DCO ran at its default frequency and never locked. Each bus is now tested on its own.

### Exit status of the testbench

`$fatal` gives a non-zero exit status but prints its own message after the `failures` line. The testbenches end with `$stop(0)`, which prints nothing, and run under `vvp -N`.

### Integer part ahead of the dither

The code bank first applied a new word's integer part on the edge that took it, while the fraction reached the `dither` output only five `efm_clk` edges later (fraction register, scaling, sums and recurrence). A word crossing an integer boundary, as a settled word does on every few decisions, then put a whole code on the DCO for five edges, about 23 ns at N = 16, or some 50 ps of phase at 0.23 % a code. The bank now holds band, range and the integer part for `LATENCY` = 5 edges after the take, so the fine code is the new integer part plus the dither of the new fraction from its first edge. A scratch testbench that crossed the boundary on every reference edge showed that `fine` minus the reference modulator's dither changed only on those edges.
