# Band change

The band bits drive the bank switches of the three ring nodes directly (subcircuit `dco_bank` in spice/dco.spice), so a band step lands at whatever phase of the ring the logic's edge meets. The `band_change` bench runs bias, regulator, DCO and level shifter with 250 fF on `clk_out` and the divider's input inverter on `clk`. It runs at range 2, or at range 1 or 3 where band 7 at fine 5 would lie outside 320 to 640 MHz (range 3 at ss), and steps between band 7 at fine 5 and band 8 at fine 29, which switches all four bank bits with a pair step of 24 fine codes and leaves the frequency within 0.8 %. Each changing pin is driven by a kit inverter from sources with 100 ps edges. The control section pauses the transient before each change and places it from the clk edges just measured, so that eight steps each way fall one in every eighth of a period. model/band_change_post.py counts runt pulses (a high or low pulse at a quarter of the swing shorter than 40 % of the median period) on `clk` and `clk_out`, and fails when a file is missing, the run ends early, a direction has other than eight changes, or an eighth of a period has no change.

## Latched bank, not kept

"Tile clock generator architecture", section Sequences, plans latches that load each node's switches only while that node is at ground, so that no charge is shared. A latch of 10 devices a bit, open while its node is low and the next node has risen, was built and run. It gave no runt pulse and widened the shortest pulse from about 40.5 % to 44 to 46 % of a period at tt, ss and ff, but it made every transient that holds the DCO 2.3 to 2.7 times slower, and its operating point raised overflow errors in the regulator's `xtail` at ff, so the `dco` bench gave no value there (runs of `signoff sim signoff/pll.toml band_change` and `dco` on the latched netlist, in the commit that recorded them). The bank is unlatched and the latches stand in signoff/pending as `band_latches`.

On the way, these latch designs failed:

| Failure | Cause | Fix |
|---|---|---|
| a period moved by up to 9 % with the band stepping alone | the window opened on the node before, whose threshold left the node at 0.4 to 0.6 V | window opened on the next node |
| banks kept their start codes at range 1, fine 63 (711 MHz) | a window of both neighbours high was too short to switch the NAND | window from the node and the next node |
| a transient 3.4 times slower | master-slave register of 16 devices a bit | 10-device latch |
| one `dco` point started with `vreg` at 1.737 V | dynamic store without a keeper | keeper on the store |
| bands stuck at 0.42/1 um keeper | static keeper fought the short write window | keeper clocked off while open |
| window never opened at ff, range 3 | weak pull-up on `low` | minimum PMOS |

## Unlatched bank

The shortest pulse first came within 0.7 % of a period of the limit at every corner. Most of the disturbance was the fine DAC's 24-code step, which shortened the next period by up to 8 % with the band held (a scratch run of the deck at tt). With the DAC's dump path it widened to 44.7, 43.5 and 43.4 % at tt, ss and ff in the clean-clone run of .ci/run on commit df8a4c2, with no runt pulse.

With the range capacitors and the NMOS-only fine legs the shortest pulse is 48.2, 42.5 and 48.5 % of a period at tt, ss and ff, with no runt pulse (`signoff sim signoff/pll.toml band_change` on commit 40737be). The bench first started at range 1, where that DCO runs below 320 MHz at ss, and its window of 6 ns for the last two clk rises then found only one.
