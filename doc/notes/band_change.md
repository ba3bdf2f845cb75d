# Band change

## Design

The band bits drive the bank switches of the three ring nodes directly (subcircuit `dco_bank` in spice/dco.spice), so a band step lands at whatever phase of the ring the logic's edge meets. The `band_change` bench measures what that step does to `clk_out` and `clk` at eight phases each way, and the row `band_change_runts` holds it to no runt pulse. The bank met the row at tt, ss and ff. The shortest pulse was 40.4 to 40.7 % of a period against the 40 % limit before the fine DAC took its dump path, and 44.7, 43.5 and 43.4 % at tt, ss and ff with it, in the clean-clone run of .ci/run, because most of the disturbance came from the DAC's 24-code step (see Results).

"Tile clock generator architecture", section Sequences, plans latches that load each node's switches only while that node is at ground, so that no charge is shared. Such latches were designed and run (section Latched bank, below). They widened the shortest pulse to 44 to 46 %, but they slowed every transient that holds the DCO by 2.3 to 2.7 times and their operating point voided the `dco` bench at ff, so the bank stays unlatched and the latches are listed as open.

## Testbench

The `band_change` bench runs the chain of bias, regulator, DCO and level shifter with 250 fF on `clk_out` and the divider input inverter on `clk`, as the `dco` bench does. The band and fine pins that change are each driven by a kit inverter of inv_1 size with 10 fF of wire, from two complementary sources with 100 ps edges through 500 ohm, so the skew between bits is that of one driver's rise against its fall. The other codes are static levels through 1 kohm.

The codes step between band 7 at fine 5 and band 8 at fine 29, a step of one band with a pair step of 24 fine codes, which leaves the frequency within 0.8 % at tt (437.1 and 440.4 MHz in point runs). Band 7 to 8 switches all four bits, the largest charge a one-band step can move. The logic takes the step down from fine 58 to 34. The bench takes it from fine 29 to 5, which gives the bank the same bits and the fine DAC the same step, and keeps both states at nearly one frequency. The range is 1, or 0 or 2 when band 7 at fine 5 runs outside 320 to 640 MHz in the first 22 ns (range 1 at tt and ff, range 2 at ss).

The transient stops 8 ns after each change. The control section reads the last clk period and moves the sources (`alter`, then `resume`) so that the next change starts at the middle of the next eighth of a period after a clk rise. Eight steps up and eight steps down are made, one of each in every eighth. The deck writes the waveforms to band_change.txt and the range and end time to band_change_setup.txt.

The post script model/band_change_post.py counts runt pulses with the level shifter bench's own functions. A runt is a high or low pulse at a quarter of the swing that is shorter than 40 % of the median clk period after the first change. Pulses are counted on `clk` and `clk_out` from two periods before the first change. It prints `runt_pulses` (row `band_change_runts`, at most 0), the counts on each clock, the shortest pulse and the shortest and longest period as shares of the median period, and the largest gap between the phases of the changes each way. The script fails when a file is missing, when the run ends early, when a direction has other than eight changes, or when a quarter of a period has no change.

## Results

Each run is `signoff sim signoff/pll.toml band_change --corner X` on the schematic at the corner's own temperature. The rows "unlatched" are the present bank (the bank switches driven by the band pins). The rows "latched" used spice/dco.spice with the latches of the next section. The rows "DAC dump path" are the present DCO (design failures of the DCO note) in the clean-clone run of .ci/run. CPU times are from the runs with the latches, with other simulations on the machine.

| Corner | Bank | `runt_pulses` | Shortest pulse (%) | Shortest period (%) | Longest period (%) | Largest phase gap (%) | Range | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | unlatched | 0 | 40.35 | 90.3 | 104.9 | 16.2 | 1 | |
| tt | latched | 0 | 44.87 | 92.8 | 105.9 | 15.0 | 1 | 66 |
| ss | unlatched | 0 | 40.68 | 92.3 | 105.1 | 15.3 | 2 | |
| ss | latched | 0 | 45.99 | 92.9 | 107.1 | 18.6 | 2 | 35 |
| ff | unlatched | 0 | 40.48 | 88.3 | 105.8 | 14.1 | 1 | |
| ff | latched | 0 | 44.03 | 89.7 | 104.9 | 14.2 | 1 | 74 |
| tt | unlatched, DAC dump path | 0 | 44.74 | 93.6 | 102.0 | 13.3 | 1 | |
| ss | unlatched, DAC dump path | 0 | 43.47 | 93.0 | 103.6 | 16.5 | 2 | |
| ff | unlatched, DAC dump path | 0 | 43.39 | 90.4 | 102.9 | 14.9 | 1 | |

Neither bank gave a runt at these sixteen phases, but the unlatched bank came within 0.7 % of a period of the limit at every corner, and a changed edge time or extraction could cross it. In every run the shortest pulse is a pulse of `clk` just after the first step up. With the latches it comes mostly from the fine DAC. With the band pins held at band 7 and the fine code stepping alone, the same deck gave a shortest pulse of 45.6 % and periods from 92.1 to 107.6 % at tt (a scratch run of the deck). The fine DAC's step of 24 codes shortens the next period by up to 8 %. Its cause was not analysed.

## Latched bank

In the latched bank the band bits reach the capacitor bank of each ring node through four latches on `vreg`. A latch passes its bit to the switch gate only inside a load window, which is open while the node is low and the next ring node, which the node drives, has risen above about half of `vreg`. By then the node has reached its ground level. An off plate follows the node up from 0 V and back, so at that moment every plate sits at ground, and a switch that opens or closes moves no charge. The window closes as soon as the node starts to rise, so a bit that arrives later waits for the next cycle. The window is a NAND of `next` and `low`, where `low` is an inverter on the node whose NMOS is twice as wide as its PMOS. Each latch is a clocked inverter into a store, a keeper that is clocked off while the latch is open, and the switch gate driver (10 transistors a bit). Every ring node carries the same clock load. The latches slowed the ring by 1.6 to 2.0 % at the fastest codes and 0.7 to 1.0 % at the slowest (point runs of the chain at each corner).

### DCO bench with the latches

The `dco` bench was run with the latches (`signoff sim signoff/pll.toml dco --corner X`) and, at tt only, with the unlatched bank on the same machine load. Both took their CPU time with other simulations on the machine.

| Figure | Row | tt, previous | tt, latched | ss, latched | ff, latched |
|---|---|---|---|---|---|
| `f_min_mhz` | at most 320 | 202.58 | 200.94 | 133.20 | no value |
| `f_max_mhz` | at least 640 | 1030.3 | 1011.7 | 736.72 | no value |
| `overlap_pct` | at least 25 | 74.16 | 76.91 | 43.49 | no value |
| `drift_pct` | -3 to 3 | -3.43 | -3.63 | +2.32 | no value |
| CPU (min) | | 6.4 | 14.6 | 15.2 | 24.8 |

The unlatched bank gave 134.3, 749.4, 36.0 and +6.91 at ss in its last runs (DCO note). At ss the slower ring moves the stored 640 MHz code from range 3, band 2, fine 44 to range 3, band 1, fine 15, where the fine DAC keeps its headroom when cold, so `drift_pct` falls inside ±3 % at ss without any change to the temperature behaviour. At tt the stored code moves from fine 26 to fine 32 and the drift from -3.43 to -3.63 %.

At ff the bench gave no value. ngspice printed 35 errors, each an overflow in the body expression of the regulator's kit resistor `xtail`, raised while dynamic gmin stepping failed in the operating point of a point. True gmin stepping then converged and the table is complete. The post script, run by hand on that run folder, reads 294.8 MHz, 1408.8 MHz, 93.5 % and -3.45 % (the unlatched bank gave 297.8, 1436.6, 93.6 and -3.23 in the README), but a run with an ngspice error gives no value. Dynamic gmin stepping fails at every ff point with the unlatched bank too, as the DCO note records, but without the error. In a scratch deck that repeats the bench's sequence, four ff points gave no error with the unlatched bank and one with the latches, and eight points gave two with the latches, one with a latch that has no keeper, and none with the window logic alone (switches on the band pins) or the unlatched bank. The latches trigger it, but the cause was not found, so the rows `range_low`, `range_high` and `band_overlap` are not shown at ff with the latches.

The `supply` bench at tt gave `period_shift_pct` 0.291 % with the latches (row `supply_ripple`, at most 0.4 %), against 0.275 % with the unlatched bank in the README, and took 24.5 minutes of CPU against 9.1 in the bias and regulator note.

The latches add 144 transistors to the 133 of the chain of bias, regulator, DCO and level shifter, and every transient that holds the DCO slows by about as much. The `dco` bench at tt took 2.3 times the CPU of the unlatched bank.

## Open points of the latched bank

- A bit that changes just as a window closes can be caught by some latches of a bank and not by others, so that bank holds a mixed code for one cycle, and a switch can move as the node starts to rise. The runs did not isolate this case.
- The fine DAC's glitch after a pair step is now the largest disturbance of the clock at a band change.
- The `dco` bench at ff gives no value with the latches (see above), which leaves `range_low`, `range_high` and `band_overlap` unshown at ff.
- Every bench that simulates the DCO on transistors (`dco`, `supply`, `load_step`, `loop`, `model`, `band_change`) slows by about 2.3 to 2.7 times. A latch without its keeper (6 devices a bit) would save 48 transistors, but see the design failures.
- The window is shortest at the fastest codes. Point runs at ff, range 3 (band 8 at fine 63 and band 15 at fine 0) loaded their bands with the latches, within 1.1 % of the unlatched bank's frequency.

## Design failures of the latched bank

**Window closed late.** The first latch was open while its node was low and the node before it was still high. The ring's edges last about a third of a period, and the NAND's threshold on the earlier node was below the ring inverter's, so the node had already risen to 0.4 to 0.6 V when the switches changed, and a period moved by up to 9 % with the band stepping alone. The window now opens on the next node, which has risen only once the node is at ground.

**Window never opened at fast codes.** A window of both neighbours high (the node before and the node after) never opened at range 1, fine 63 at tt (711 MHz), where the neighbours cross near 1.0 V and are both high for too short a time to switch the NAND. The banks kept their operating-point codes, and the `dco` bench read the frequency of band 0 for bands 4 and 8 to 14 at range 1, fine 63. The window now uses the node itself and the next node, which is high for the whole bottom of the node.

**Register too slow to simulate.** A master-slave register with a keeper (16 devices a bit) sampled the bits only as the window opened. In a 40 ns point run at tt it made the transient 3.4 times slower (32.2 s against 9.4 s), which would have pushed the `dco` bench beyond the time that CI allows. The present latch (10 devices a bit) costs 51 % in the same run (14.2 s).

**Store without a level.** A latch with a dynamic store and no keeper (6 devices a bit, 16 % in that run) passed the band change bench, but one of the 128 points of the `dco` bench at tt (range 2, band 11, fine 0) started from an operating point with `vreg` at 1.737 V and read 565 MHz, and the bench gave no value. An operating point of the same codes alone gave 1.420 V, so the cause was not isolated. Floating nodes invite such solutions, and the store now has a keeper.

**Keeper fought the writes.** A weak static keeper (an inverter of 0.42/1 um) held the stores against the short window, and the bands stuck (range 3, band 0, fine 63 read 642 MHz at tt). At 0.42/4 um the bands loaded, but the longest period after a change reached 112.7 % at ff against 106.0 % without a keeper. The keeper is now clocked off while the latch is open.

**Window too narrow at ff.** With a long, weak pull-up on `low` (0.42/0.5 um), `low` reached only 0.5 V in the short bottom of the node at ff, range 3, and the window never opened. Band 8 at fine 63 read 1107 MHz against 1001 MHz with the unlatched bank. A minimum PMOS fixed it (990 MHz).

**Change phases drifted.** Change times fixed in advance, and then a second pass corrected from the first, left the phases clustered (a largest gap of 36 % of a period), because each change moves the ring's later phase by an amount that depends on its own phase. The transient now pauses before each change and places it from the clk edges just measured.
