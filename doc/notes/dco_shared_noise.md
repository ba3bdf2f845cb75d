# Noise of the DCO

Whatever the three ring stages share moves all of them together, so its noise is not averaged by the ring. In the first DCO the fine DAC summed its current at the starvers' gate reference, so the shared lines gave -75.0, -77.1 and -75.3 dBc/Hz at 1 MHz from 640 MHz at tt, ss and ff (commit a99cd23), against -109 in the budget of "Tile clock generator architecture", section Timing jitter and bandwidth. Both gate lines are now filtered near 1.6 kHz and the fine code acts after the filters, so the shared lines lie 15 to 20 dB below the other paths.

## Shared-line attempts

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 to 4 | bias core and regulator amplifier enlarged, 7 Mohm and 40 pF on the regulator's reference, degeneration tried | -12.7 dB at 10 kHz from the reference filter; degeneration cost start-up or headroom at ss | reference filter and amplifier |
| 5, 6 | filters on the reference gate line, fine code upstream of them | the DCO followed a code step at a quarter of its gain for 250 ns and the loop lost lock | no |
| 7 | 1 Mohm and 40 pF lines, parked legs with drains pulled to their sources | parked legs' charge displaced the lines for about 60 us | no |
| 8, 8a | unit diodes, 200-unit starvers, legs steered at their drains after the filters, lines of 1 Mohm and 100 pF | shared lines -120.2 dBc/Hz at 1 MHz, random jitter 15.2 ps, lock drops 14 to 8 | yes |

Two slips of the NMOS line's filter (commit ae90745, `model` bench at tt): the capacitor on the diode side of its resistor gave -109.9 dBc/Hz at 1 MHz and random jitter 20.7 ps, the bypass gate on `vreg` -112.5 and 16.8 ps, so random jitter is the row that the planted fault `circuit_line_cap_side` fails.

## Own devices and `vreg`

The plan's -103 dBc/Hz at tt (-100 at ss and ff) cannot be met by the stages alone: with the clean-clone figures (own -98.7, `vreg` -103.8, shared -120.2 dBc/Hz at tt) the `vreg` path alone adds to -103.7, so a stage 3 dB quieter (-101.7) already exceeds the total. Own -106 and `vreg` -107 give -103.4 at tt, and own -103 with `vreg` -104.5 give -100.6 at ss, so both paths must fall, the own devices by about 7 dB at tt and `vreg` by about 3.

A scratch driver ran `impulse_sensitivity`, `ring_noise` and `dco_noise_by_path` at the model's 640 MHz code and ranked each device by the same rule. On the design before this change at tt (own -99.2, shared -120.6, `vreg` -104.3, total -98.0 dBc/Hz), the leaders at 1 MHz were the NMOS starver xsn1 (-103.5, flicker, -77.6 at 100 kHz), the NMOS inverter xin1 (-106.1), the regulator's input pair (-109.0 each side), the NMOS fine legs (-110.6) and the PMOS starver (-111.1). The ring's frequency rises 1.71 % for 10 mV on an ideal `vreg`.

| Change (scratch, tt unless named) | own | `vreg` | total | Notes |
|---|---|---|---|---|
| NMOS legs only, 2 units a code, dummies | -102.7 | -104.9 | -100.6 | xin1 leads (-106.3); `vreg` 1.31 %/10 mV |
| the same with NMOS units 1/1.2 | -101.9 | -104.9 | -100.1 | the PMOS starver rises to -107.6 as the NMOS side loses control |
| 200, 800 fF MIM and 400 fF to `vreg` on each starver node | -101.3 to -102.3 | -102.8 to -103.9 | -98.9 to -99.8 | the fine range collapses, `vreg` sensitivity rises to 1.66 % |
| 400-unit PMOS starvers, NMOS unit 1/1 or NMOS inverter 0.5 um | -101.4 to -102.1 | -102.5 | -98.9 to -99.2 | each lever worth 1.5 to 3.5 dB on its device; the inverter's length cost 25 % of the top frequency |
| committed DCO, tt and ss (`model` bench, commit 5dec2e3) | -101.2, -99.4 | -101.8, -98.9 | -98.4, -96.1 | scratch at tt: xsn1 -105.3, xin1 -107.3, regulator pair -106.8 each; `vreg` 1.51 %/10 mV |
| committed DCO at ff, scratch (range 0, band 0, fine 42) | -97.4 | -104.0 | -96.5 | against -99.3, -105.8, -98.4 before: 640 MHz sits at the top of range 0 at ff |
| committed DCO with the whole ring doubled (units, inverters, MIM), scratch | -104.8 | -102.4 | -100.3 | 3.6 dB on the own devices for twice the ring current |
| committed DCO with the regulator's input pair doubled, scratch | -101.4 | -102.3 | -98.8 | the pair is not the whole `vreg` path |

Longer NMOS units and a lightly starved PMOS side move the own noise by 1 to 3 dB, and every change that quiets the NMOS side hands the lead to another device or to `vreg`. At ss the model's N = 16 code sits at the top of range 1, where `vreg` reaches the ring most (-98.9 dBc/Hz). The `vreg` path follows the ring's sensitivity (1.3 to 1.7 % for 10 mV in every variant) and the regulator's input pair; neither moved enough here, so the plan's -103 dBc/Hz is not met (pending as dco_flicker).
