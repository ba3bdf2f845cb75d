# Loop logic

The loop logic (`pll_logic`) closes the bang-bang loop between the detector's `up` and the DCO codes, calibrates every ratio after power-up and holds the result in its register block, whose fields are listed in the register table of the project's description (antler-tile, section Loop logic). Everything runs on `ref` except the code bank, the modulator and the `efm_clk` counter, which run on `efm_clk`. The two domains meet in a toggle-synchronised code crossing and a Gray-coded count crossing, and each releases its reset through its own synchroniser.

| Module | Clock | Contents |
|---|---|---|
| `sequencer` | `ref` | start-up wait, filter bypass, search, trim, pair and range steps, lock sequence, ratio writes, band step in lock, registers |
| `loop_core` | `ref` | `pi_filter`, `lock_detect` and `gain_trim`, mirrored bit for bit by model/logic_mirror.py |
| `gain_trim` | `ref` | loop-gain trim of the tracking step and its sequence on the word |
| `step_table` | `ref` | slew, gentle and crossover-rule tracking steps from the trim count |
| `code_crossing`, `count_crossing` | both | band, range and fine into `efm_clk` through a five-stage line, the `efm_clk` count into `ref` |
| `efm` | `efm_clk` | second-order error-feedback modulator |

## Sequences

`bias_en` is low while `rst_n` is low. After reset `bias_en` rises, `filter_bypass` with it, and the logic waits 800 reference cycles (20 us), at whose end `filter_bypass` falls. The wait covers the release of the regulator's reference filter only when `rst_n` is released after the tile rail has settled and, in a reset of a running tile, after `bias_en` has been low long enough for the filter to discharge, which 5 us is not (bias and regulator note). It rises again for 40 reference cycles from every change of the range register: in the search's range trials, the range-end counts of the step measurement, a ratio write that loads another range and a range step in lock. It rises on the edge that changes the register, about eight `efm_clk` periods before the range reaches the DCO through the crossing.

Each ratio is searched (range, then band by bisection, 64 cycles at /4 a count), its fine ends checked and its gain measured (fine 16 and 48, 128 cycles each). At N = 16 every band is counted at fine 32 over 256 cycles, then band 0 and band 15 of every range up to one above that of N = 16, and the band pair steps and the range steps of every boundary are computed from these counts, each divided by the mean count of its two bands and by the trim count. Each ratio then locks, and the loop-gain trim runs 24 windows of 4096 locked cycles (state `CAL_TRIM`), after which its range, band, trim count, trimmed step and settled word are stored. A loss of lock in these windows waits in the acquisition state and the windows go on after the relock. One counter serves the start-up wait, every count, the long division and the 8 us lock timeout.

A ratio write loads the new ratio's stored range, band and word plus the drift register. Where that word leaves 6 to 57, the write takes one band step at once and then one more a reference cycle (state `LOAD_WALK`), each by that band pair's stored step, until the word lies inside or the walk reaches band 0 or 15 of the stored range. A write that lands during a walk starts again from its own stored band. The divider is held in reset for four reference cycles after the codes load, because the code crossing takes up to eight `efm_clk` periods (75 ns at /3 of 320 MHz) and the loop must start from the new codes.

Acquisition is a slew of 256 ps a cycle with the integral frozen, then gears that halve the proportional step down to the tracking step, then tracking. `lock` is set after two good 32-cycle windows (8 to 24 `up`, no run over 16, `efm_clk` count within one count of 32N/d).

| Event in lock | Detected by | Then |
|---|---|---|
| count of `up` outside 4 to 28 | two such windows in a row | gears from the gentle step (64 ps), integral kept |
| `efm_clk` count more than two counts from 32N/d | one window | the word sits on the integral for one window with the divider in reset, the integral moves by that window's error (8192/D word units a count), the divider is released and the slew runs |
| integer part of the word at 1 or 61 | one edge | slew |
| no lock for 8 us | | `out_en` falls and the ratio is searched again |

## Loop-gain trim

The tracking step is held at a loop gain of 88/1024 a reference cycle, which gives a tracking bandwidth near 1 MHz. In tracking with `lock` set, `gain_trim` adds a sequence of ±A word units from a 23-bit LFSR (x^23 + x^18 + 1, fixed seed) to the filter's word, and from the seventh such edge on sums, every edge, the tracking step times the disagreements of `up` with the bits applied 4 to 7 edges before. A window's sum is 4 A W times the loop gain, so at its end the step falls by a share of itself where the sum exceeds the threshold of 88/1024 and rises otherwise. The step has four fraction bits, the proportional step of an edge is its integer part plus the carry of a 4-bit accumulator, and the integral step is the step itself in integral units (Ki/Kp = 1/16). The step stays within a half and twice the crossover rule's step from `step_table`, and loads from the stored step of the active ratio, or from the rule where none is stored, at every start and load of the filter.

| Mode | Sequence | Window | Step change | Stored |
|---|---|---|---|---|
| calibration (`out_on_lock` low) | ±4 | 4096 locked cycles | 1/8 in the first 8 windows, then 1/16 | mean of the steps after the last 16 of 24 windows |
| tracking | ±1 | 2^18 locked cycles | 1/32 | the step after every window |

The windows are parameters of `pll_logic`, and the logic bench runs them at 64 and 256 cycles.

A frequency error above 1 % cannot be pulled in by the slew, whose proportional step is 1 % of frequency with the integral frozen, and a 2 % error gives balanced decisions through its cycle slips. The held window measures the whole error even when the step arrived in the middle of the window that cleared `lock`.

## Verification

| Check | Command | Result |
|---|---|---|
| logic bench, both runs | `make logic-bench` | `failures = 0` |
| reset test | `make logic-bench` | `reset_unknowns = 0` |
| mirror against the RTL | `python3 -m pytest tests/test_logic_mirror.py tests/test_logic_cosim.py tests/test_logic_acquisition.py` | 38 passed |
| code crossing against the model's code path, N = 8 to 16 | `python3 -m pytest tests/test_code_crossing.py` | 14 passed |
| acquisition table at the crossover rule's step, 20 seeds | `python3 model/acquisition.py` | worst 3.20 us at tt and ff, 2.40 us at ss, 0 of 4500 runs lost lock again |
| flip-flops and cell area, typical Liberty (tt, 25 °C, 1.80 V), unplaced | `make logic-area` | 1649 flip-flops, 127,505 um² |
| `efm_clk` setup slack, slow Liberty, 3.6 ns, 5 % derate | `make efm-timing` | −0.942 ns, on the modulator's recurrence |

The logic bench's lock cases, at N = 16 from the tt calibration with `out_en` watched:

| Case | Result |
|---|---|
| DCO 2 % fast, then back | `lock` cleared within two windows, regained 2.4 us and 3.2 us after the fall |
| reference phase step of +3 ns and −3 ns | `lock` cleared by the count of `up` and regained, word frequency within 0.430 % |
| all 72 ratio changes | slowest relock 2587.5 ns from the write |
| calibration of every ratio at tt | trimmed tracking steps of 4.63 to 6.75 word units |
| start-up | `filter_bypass` high from `bias_en` for the 80-cycle wait of the bench (800 in the second run) |
| every range change, including the in-lock range step | the change reaches the DCO inside a pulse that ends 40 cycles after it |

The figures are from commit a0ba982, whose bench detector sees 8 ps rms of white time error.

The relock time depends on where the write falls against the 32-cycle windows, because `lock` is set only at the end of a later window. A shift of the calibration's timing alone moved the relock from N = 10 to 13 to 4137.5 ns (section Design failures), and a run of the present logic at ff took about 4.2 us for the same change. The relock row therefore fails for some write timings and stands in signoff/pending as `relock`.

## Co-simulation

tb/pll_logic_cosim.sv and tb/settling_cosim.sv start from the stored state of a powered tile, with the DCO at the stored range from the first instant. They therefore pass `filter_bypass` on only after the first range change that follows the divider's release, so the pulse of the logic's own load of the stored range never reaches the DCO. The present DCO has no filters, so in the loop bench the logic's `filter_bypass` drives only its standard-cell driver.

The loop bench runs the search for the stored state, the eight-cycle transistor run and the settling run as three processes, one after another, because the settling run takes the divider's timing from the transistor run. With `/usr/bin/time -v signoff sim signoff/pll.toml loop --corner CORNER --out build/signoff/NAME` on commits 46ae645 (tt) and e61b43b (ff), which hold the same logic and bench:

| Corner | Search | Transistor run | Settling run | Whole bench (user) | Wall | Figures |
|---|---|---|---|---|---|---|
| tt | 6.66 min | 8.31 min | 0.72 min | 15.6 min | 16.9 min | locked 1, TIE 22.452 ps, 2.682 mW, step error 9.726 % |
| ff | 11.95 min | 9.48 min | 1.35 min | 22.7 min | 23.2 min | locked 1, TIE 17.39 ps, 3.4311 mW, step error 10.434 % |

The TIE, the tt power and the model agreement equal those of the clean-clone run (22.5 and 17.4 ps, 2.68 mW, 9.7 and 10.4 %). The ss corner was not run.

## Design failures

**Frequency step in lock.** The first version of the frequency rule cleared `lock` and restarted the slew. In the logic bench a 2 % step then never relocked, and `out_en` fell after 8 us, because the slew's 1 % step cannot hold the phase against 2 % with the integral frozen. Correcting the integral by the error of the window that cleared `lock` relocked the +2 % step in 2.4 us but not the −2 % step within 4 us, since that window had seen only part of the step. A held window of its own then measured the whole error, but the +2 % step still relocked only after 5.0 us, because the phase had slipped through the detecting and held windows and the slew needed 48 cycles to remove it. The divider is now held in reset through that window and released with the slew, as after a ratio write, and both steps relock (table above).

**Area.** The logic mapped 1388 flip-flops (101,884 um², `make logic-area` on commit 915b67d) with copies of the first and last pair count, two range-step registers and their valid bits that no move or address reads, and separate counters for the start-up wait, the counts, the divider and the lock timeout. Removing them saved 32 flip-flops, and the frequency correction's multiplier and reciprocal table added about 5,800 um². The plan's 900 flip-flops are not reached. The per-ratio state (252 bits), the fifteen band pair steps (210), the six range steps (84) and the sixteen pair counts and eight range-end counts (240) hold 786 of them, and the modulator and crossings about 200 more.

**Steps computed as their counts arrive.** Computing each pair and range step as soon as its two counts were in, with the counts unwrapped from an anchor (the sum of the trim's two 128-cycle counts of the band of N = 16), kept only the previous count and gave 1173 flip-flops and 93,646 um² with the frequency correction (commit 7c685ca). The steps agreed with the stored-count version within one count of their 256-cycle counts. The divisions between the counts moved the calibration's timing, though, and with it the logic bench's trajectory, and one of the 73 relocks (N = 10 to 13) set `lock` at the fifth window, 4137.5 ns after the write. The gears were still running 2.9 us after the release. The change was taken back, and the relock that it exposed stays open for such timings (section Verification).

**Earlier failures.** Each was found by the logic bench (`make logic-bench`) or the acquisition table (`python3 model/acquisition.py`), and each fix was kept only when both passed again.

| Failure | Cause | Fix |
|---|---|---|
| Icarus, Verilator and slang rejected the port `ref` | a SystemVerilog keyword | escaped identifier `\ref `, connected as `.\ref (net)` |
| table entries of 7.2 us, some runs never locked | gear 1 at half the slew step wound the integral up while removing the slew's overshoot | gear 1 keeps the slew step, gears end on changes of sign |
| 22 of 4500 table runs lost lock after setting it | the DCO's random walk gives single tracking windows with fewer than 4 `up` | `lock` is cleared by the second of two bad windows |
| a ratio write on the decision edge was lost | the sequencer reacted to the write strobe | the accepted ratio is compared with the active one on every edge |
| relock on the old codes when `efm_sel` did not change | the codes loaded only in the step skipped for an unchanged select | codes load first when the prescaler divides less or the same |
| a band changed one period before its word | the word loads one edge after the decision | band and range change on the word's edge |
| two of 73 relocks at the fifth window (4087.5 ns) | sixteen edges held less than one swing of the integral | a gear ends three edges after its second change of sign, and lasts at least 8 edges |
| TIE of 99 ps in the settling run at tt | still in the gears at 5 us | the schedule above, which gave 25.3 ps (`signoff sim signoff/pll.toml loop --corner tt`) |
| a range step at the top of the window landed near 4 codes | a range step (about 54 codes at tt) is as large as the 6 to 57 window | the move takes band 1 (or 14) of the new range, less that pair's step |
| 13 moves and `out_en` low with the 640-cycle wait at N = 15, a band step at N = 8 without relock | steps measured at N = 16 were applied at other frequencies and boundaries | a range step for every boundary, each step divided by the mean count of its bands |
| `lock` fell every 10 to 30 us on the temperature ramps | the testbench rounded DCO half periods to 1 ps | the testbench runs at 1 fs |
| `$isunknown` of a concatenation returned 1 in Icarus 13 | a simulator fault | each bus is tested alone |
| `$fatal` printed after the `failures` line | its own message | the testbenches end with `$stop(0)` under `vvp -N` |
