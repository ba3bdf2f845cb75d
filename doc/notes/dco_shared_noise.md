# Shared noise of the DCO

Whatever the three ring stages share moves all of them together, so its noise is not averaged by the ring. In the first DCO the fine DAC summed its current at the starvers' gate reference, the node that also carried the noise of the reference, range and diode mirrors, so that noise could not be filtered without filtering the code. The shared lines gave -75.0, -77.1 and -75.3 dBc/Hz at 1 MHz from 640 MHz at tt, ss and ff in the model's estimate by path (clean-clone run of .ci/run on commit a99cd23), against -109 in the budget of "Tile clock generator architecture", section Timing jitter and bandwidth.

The present DCO (attempt 8) filters both gate lines near 1.6 kHz and steers its fine legs at their drains in every stage, so the code acts after the filters. The DCO note describes it. The model's estimate by path is in the README with the run that made it.

## Attempts

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | bias core four times and regulator amplifier sixteen times larger | -5 dB at 10 kHz, the bias core still dominated | amplifier only |
| 2 | 7 Mohm, 40 pF filter on the regulator's reference, with its start-up sequence | -12.7 dB at 10 kHz, little at 1 MHz | yes |
| 3 | amplifier degeneration 15 kohm, tail 32 uA | start-up 1.66 us at ss and -40 °C | no |
| 4 | amplifier loads degenerated | 1.3 dB for 0.15 V of the input pair's headroom at ss and -40 °C | no |
| 5 | 3.5 Mohm, 20 pF filter on the DCO's reference gate line | no change at 10 kHz | no |
| 6 | lvt amplifier without degeneration, reference diode behind an 800 kohm gate filter, fourfold range copies, parked range legs | model random jitter 21, 56 and 32 ps at tt, ss and ff, but the loop bench lost lock at tt and ff: the DCO followed a code step at a quarter of its gain for 250 ns, because the fine code acted upstream of the gate filter | no |
| 7 | filtered current path, 1 Mohm and 40 pF on each gate line, 480-finger starvers, parked fine legs with their drains pulled to their sources | the parked legs' channel charge and the starvers' charge at ring start displaced the lines by 6 to 7 mV, which returned only through the 1 Mohm over about 60 us, so the range at ss, the supply and band change benches and a fine step (43.9 %) were lost | no |
| 8 | lines of 200 kohm and 100 pF from unit diodes, 200-unit starvers, fine legs that always conduct and are steered at their drains with a dummy on the starver node, bias slope retuned | shared lines -114.6 dBc/Hz at 1 MHz and -71.7 at 100 kHz at tt (`model` bench), model random jitter 22.9 ps, bandwidth 0.49 to 0.99 MHz; the ring start displaces the NMOS line by about 0.6 mV, an 8-code step lands within 10 ns | yes |
| 8a | the line resistors 1 Mohm, pole near 1.6 kHz | shared lines -120.2 dBc/Hz at 1 MHz and -84.8 at 100 kHz, random jitter 15.2 ps, bandwidth 0.61 to 1.29 MHz, lock drops 14 to 8 (`model` bench at tt, scratch run of this netlist) | yes |

## Filter faults

Two slips in the NMOS line's filter were run through the `model` bench at tt on commit ae90745, each applied to a copy of the netlist. The figures without a slip are from the clean-clone run on commit b3b5ca2, whose netlist is the same. Neither moves the shared path much at 1 MHz, where the plan budgets it (-109 dBc/Hz), because the filter's work is done below the loop bandwidth. Both raise the random jitter and the shared lines at 100 kHz. The planted fault `circuit_line_cap_side` (the first slip) is caught at every corner by `dco_shared_noise_100k` of the `dco_noise` bench, which gives the same estimate in about two CPU minutes (note on the DCO noise bench).

| Slip | Shared lines at 100 kHz and 1 MHz (dBc/Hz) | Random jitter | Other rows |
|---|---|---|---|
| none | -84.8, -120.2 | 10.5 ps | lock drops 5 |
| capacitor on the diode side of the resistor | -64.5, -109.9 | 20.7 ps | relock after 20 K 10.1 us, lock drops 27, bandwidth 0.34 MHz |
| bypass switch's gate on `vreg`, so the resistor is shorted | -71.3, -112.5 | 16.8 ps | lock drops 15 |
