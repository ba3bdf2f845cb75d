# Level shifter and divider

## Level shifter

The ring output `osc` swings between 0 V and `vreg`. An inverter on `vreg` makes its complement, and the pair drives the NMOS inputs of a cross-coupled stage on the tile rail. The NMOS devices (1 um) must overpower the cross-coupled PMOS (0.42 um) with only 1.4 V of gate drive at the slow corner, so the node `ls` rises through a weak PMOS and falls through a strong NMOS. The restoring inverter behind it is skewed (PMOS 1.0 um, NMOS 0.84 um) to take that asymmetry out of the duty cycle. The opposite node carries an identical dummy inverter so that both sides see the same load.

The restored clock feeds two outputs. `clk` goes to the divider through a two-stage buffer. `clk_out` goes through a NAND gate and a three-stage taper (final stage NMOS 11 um, PMOS 24 um) into the 250 fF spine.

`out_en` is sampled by a TSPC flop on the rising clock edge and then passed to a second flop on the falling edge. The gate input therefore changes only while the clock is low, so `clk_out` is never cut short or started mid-phase. The first flop gives an asynchronous `out_en` half a period to settle. `clk_out` starts or stops one to two clock periods after `out_en` changes.

| Port | Direction | Description |
|---|---|---|
| vreg | supply | ring supply, 1.4 V, for the complement inverter only |
| vdd, vss | supply | tile rail |
| osc | input | ring output, `vreg` swing |
| out_en | input | 1.8 V, high enables `clk_out` |
| clk | output | 1.8 V clock to the divider |
| clk_out | output | 1.8 V clock to the spine, held low while `out_en` is low |

## Divider

The feedback divider is a chain of four 2/3 cells in the modular arrangement of Vaucher et al. Each cell contains three TSPC flops clocked by the rising edge of its input, with the next-state logic in static gates:

| Flop | Next state | Function |
|---|---|---|
| a | not (a or b) | cell output, toggles every input period |
| b | a and modin and p | holds `a` low for one extra input period |
| m | a and modin | `modout` to the previous cell |

Every cell swallows exactly one input period in each division when its `p` is set, so the ratio is N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 with `ext` low. With `ext` high, the `modin` of the third cell is forced high and the fourth cell is held in reset, giving N = 8 + 4 p2 + 2 p1 + p0. The loop uses N = 16 with p3..p0 = 0 and `ext` low, and N = 8 to 15 with `ext` high and p2..p0 = N - 8.

The end-of-cycle pulse of the first cell lasts one `clk` period. It is stretched by four flops to five periods and retimed by one more flop on `clk`, so every rising edge of `div` follows a rising edge of `clk` by one flop delay and a buffer. A detector that samples `div` at the reference edge reads a lead of up to five `clk` periods and a lag of up to N - 5 periods with the right sign. That covers the 4.5 ns plus one DCO period left after a ratio change at every ratio (6.06 ns against 7.8 ns at N = 16 and 640 MHz).

`rstb` is released through two flops, the first on the rising edge of `clk` and the second on the falling edge, so the chain leaves reset while `clk` is low and starts on the next rising edge. While it is low, the chain is held in the state that the end-of-cycle pulse leaves behind: every `a` cleared, every `b` loaded with its cell's `p`, and `m` set in cells 1 to 3 (cleared in cell 0). The first division after the release is therefore already N. The first flop is cleared by `rstb` and loads a 1 as soon as `rstb` rises while `clk` is high, so a release in the high phase starts the chain on the next rising edge, and the first rising edge of `div` is launched by the (N + 1)th rising edge of `clk` after `rstb` rises. A release in the low phase waits for the first flop's clock edge and gives the (N + 2)th. Later edges come every N rising edges. A release near a falling edge of `clk` can land on either side. In the transistor run of the loop bench at tt, `rstb` rises 191 ps before a rising edge of `clk`, and the first `div` edge follows the 18th edge. The ratio inputs must be changed only while `rstb` is low, because the reset state depends on them.

The modulator clock comes from a separate prescaler on `clk`, because the 2/3 cells stretch one period in each division. Two flops (`pa`, `pb`) count with pa+ = not (pb or (pa and not sel1)) and pb+ = pa and (sel0 or sel1), and `efm_clk` is `pa`. The select inputs are retimed by one flop each. Every high and low phase of `efm_clk` lasts a whole number of `clk` periods, so a change of `efm_sel` at any moment gives no pulse shorter than one period. The code 11 divides by 4. The prescaler has no reset and keeps running while `rstb` is low.

| efm_sel1, efm_sel0 | Ratio | efm_clk high |
|---|---|---|
| 00 | 2 | 1 of 2 periods |
| 01 | 3 | 1 of 3 periods |
| 10 | 4 | 2 of 4 periods |

| Port | Direction | Description |
|---|---|---|
| clk | input | 1.8 V clock from the level shifter |
| p0, p1, p2, p3, ext | input | ratio, static while running |
| rstb | input | low holds the chain with `div` low |
| efm_sel0, efm_sel1 | input | prescaler ratio |
| div | output | divided clock to the detector and the logic, high for five `clk` periods |
| efm_clk | output | modulator clock |

The output node of a TSPC flop floats while its clock is low. The slowest flops are in the fourth cell, whose clock runs at 1/8 of `clk`, so the longest floating time is about 16 ns at 250 MHz. The divider bench runs at 250 MHz at every corner to cover it.

## Verification

Both benches run under the sign-off configuration with the models, supply and temperature of each corner. The level shifter is driven by a ring-like source (0 to 1.4 V, 120 ps edges, 1 kΩ) and loaded by the spine and by a copy of the divider's clock buffer with 20 fF on its output, because that buffer is all of the divider that `clk` drives and the whole divider took over 90 % of the run. The divider is driven through the level shifter from the same kind of source.

| Figure | Bench | Meaning |
|---|---|---|
| `duty_pct`, `duty_320_pct` | level_shifter | `clk_out` duty cycle into 250 fF at 640 and 320 MHz, limit 45 to 55 % |
| `runt_pulses` | level_shifter | `clk_out` pulses shorter than 40 % of a period while `out_en` toggles at eleven phases |
| `power_mw` | level_shifter | tile-rail power at 640 MHz, `vreg` current counted at the tile rail, budget 1.5 mW |
| `count_errors` | divider | `div` periods other than N (N = 8, 11, 15, 16) and `efm_clk` periods other than 2, 3, 4 and 3 clock periods, at 250, 640 and 1000 MHz, and first-edge counts that differ from N + 1 |
| `efm_glitches` | divider | `efm_clk` phases shorter than 0.8 `clk` periods, select changed at uneven phases while running |
| `f_max_ok_mhz` | divider | highest tested frequency (250, 640, 1000 MHz) up to which every count is right |
| `power_mw` | divider | divider and prescaler power at 640 MHz, N = 16, prescaler at /3, budget 1.8 mW |
| `release_clk_edges` | divider | `clk` rising edges from the release of `rstb` to the first `div` edge at N = 16 |

## Results

Schematic netlists with junction areas and the wire estimates named in the decks.

| Figure | tt | ss | ff |
|---|---|---|---|
| level_shifter.duty_pct | 49.87 | 49.06 | 50.57 |
| level_shifter.duty_320_pct | 49.94 | 49.53 | 50.29 |
| level_shifter.runt_pulses | 0 | 0 | 0 |
| level_shifter.power_mw | 0.86 | 0.79 | 0.94 |
| divider.count_errors | 0 | 0 | 0 |
| divider.efm_glitches | 0 | 0 | 0 |
| divider.f_max_ok_mhz | 1000 | 1000 | 1000 |
| divider.power_mw | 0.484 | 0.450 | 0.534 |
| divider.release_clk_edges | 17 | 17 | 17 |

The divider figures are from `signoff sim signoff/pll.toml divider --corner C` on the present divider, which took 665, 530 and 936 s of CPU at tt, ss and ff on a shared machine. The level shifter figures are from earlier runs of the same bench.

With a sharp clock (200 Ω, 60 ps edges) the divider still counts N = 15 correctly at 1.3 GHz at the ss corner, and the duty cycle of `clk_out` stays between 49.0 and 50.6 % from a 50 % input at the tt, ss, ff corners and at slow NMOS, fast PMOS, 1.71 V, -40 °C. The duty cycle of `clk_out` follows that of `osc`, which the ring sets.

## Design failures met

**Duty cycle of 46.6 % at 640 MHz.** With the restoring inverter at PMOS 1.7 um and NMOS 0.84 um, its threshold sat near mid-rail. Because `ls` rises through the weak cross-coupled PMOS, its rising edge is slower than its falling edge, and the late crossing delayed every rising edge of `clk_out`. The PMOS was reduced to 1.0 um, which lowers the threshold, and the duty cycle became 49.9 % at tt, 49.1 % at ss and 50.6 % at ff.

**A lead of more than one period read as a lag.** The bare end-of-cycle pulse lasts one `clk` period, so a detector sampling `div` after it has fallen again sees a lag and speeds up a DCO that is already fast. A four-period stretch still left only 6.25 ns at N = 16 and 640 MHz, against the 6.06 ns that a ratio change can leave. `div` is now stretched to five periods.

**First division after reset fixed at 8 or 16.** With every flop of the chain cleared, the end-of-cycle pulse had not yet passed through the cells, so none of them swallowed a period in the first division. The first `div` edge came on the 9th `clk` edge after the release for every ratio from 8 to 15, and on the 17th at N = 16. After a ratio change that left the divider up to seven DCO periods early. The reset now loads the state that the chain holds just as the end-of-cycle pulse leaves it (found with a cycle-level model of the chain, which gives N + 1 at every ratio from 8 to 16), and the first edge comes on the (N + 1)th `clk` edge.

**Release racing the active clock edge.** The first clock buffer had three inversions, so every flop of the divider acted on the falling edge of `clk`. In the bench the release of `rstb` then fell on the active edge at 250 MHz (ff) and 1 GHz (tt), and the first-edge count moved by one in one ratio segment. The buffer is now two stages and non-inverting, so the flops act on the rising edge of `clk`, and the bench places the release a quarter period or more away from it at every test frequency.

**Count errors at 1 GHz at ss, 1.71 V and -40 °C.** With both release flops on the rising edge, `rr` rose 259 to 270 ps after a rising edge of the internal clock, in its high phase. Every flop whose clock was high then loaded the state it had sampled at that edge, but only once `rr` had passed the flop's output stage, and the set and clear of the `b` flops came one and two gates later still. In the N = 8 segment `a0` rose 647 ps after the edge, so cell 1's `m` flop, clocked by it, cleared `mod1` only 49 ps before the next edge, and cell 0 sent an early end-of-cycle pulse. In the N = 11 segment the set of `b0` was released 50 ps before the clock fell, and `b0` settled 240 ps after the next edge. The bench counted 6 errors at 1000 MHz (first divisions of 6 and 14 periods at N = 8 and 16, and first edges one late at N = 11 and 15). The second release flop now acts on the falling edge, so `rr` rises in the low phase (256 ps before the rising edge at that crossing) and every flop changes only on a clock edge. A release that comes late gives the same state, because a flop released in the high phase loads what it sampled at that edge. The counts at the four ratios of the bench and the first-edge count are unchanged at tt, ss and ff, and the crossing now counts without error up to 1000 MHz.

**Missing `div` edge in the bench at 250 MHz.** At N = 16 the last `div` edge measured fell after the stop time, and the stale measure counted as an error. The ratio segments are now sized from the first-edge count.
