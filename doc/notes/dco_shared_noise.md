# Shared noise of the DCO

Whatever the three ring stages share moves all of them together, so its noise is not averaged by the ring. In the present DCO the fine DAC sums its current at `nbias`, the node that also carries the noise of the reference, range and diode mirrors, so that noise cannot be filtered without filtering the code. The model's estimate by path (`model` bench in the clean-clone run of .ci/run on commit a99cd23, 1 MHz from 640 MHz, dBc/Hz) is:

| Corner | Each stage's own devices | Shared bias lines | `vreg` | Total |
|---|---|---|---|---|
| tt | -94.5 | -75.0 | -103.5 | -75.0 |
| ss | -97.4 | -77.1 | -101.2 | -77.1 |
| ff | -93.9 | -75.3 | -105.5 | -75.2 |

The shared lines are mostly the DCO's own mirror devices (xpmirror, xnbias, xref, xrange). The budget of "Tile clock generator architecture", section Timing jitter and bandwidth, is -109 for the shared lines and for `vreg` and -103 in total, so the shared path is about 34 dB over, while the rebuilt regulator has brought `vreg` to -103.5 dBc/Hz at tt.

## Attempts

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | bias core four times and regulator amplifier sixteen times larger | -5 dB at 10 kHz, the bias core still dominated | amplifier only |
| 2 | 7 Mohm, 40 pF filter on the regulator's reference, with its start-up sequence | -12.7 dB at 10 kHz, little at 1 MHz | yes |
| 3 | amplifier degeneration 15 kohm, tail 32 uA | start-up 1.66 us at ss and -40 °C | no |
| 4 | amplifier loads degenerated | 1.3 dB for 0.15 V of the input pair's headroom at ss and -40 °C | no |
| 5 | 3.5 Mohm, 20 pF filter on the DCO's reference gate line | no change at 10 kHz | no |
| 6 | lvt amplifier without degeneration, reference diode behind an 800 kohm gate filter, fourfold range copies, parked range legs | model random jitter 21, 56 and 32 ps at tt, ss and ff, but the loop bench lost lock at tt and ff: the DCO followed a code step at a quarter of its gain for 250 ns, because the fine code acted upstream of the gate filter | no |
| 7 | filtered current path (below) | rows lost at ss and on the supply and band change benches | no |

## Filtered current path

The seventh attempt built the current path of the plan's revision 4. The reference diode is a long NMOS (2/8 um). Range copies are switched at their drains, 0.6 of `iref` at range 0 and 0.8 a step more. The PMOS and NMOS line diodes are 48 unit fingers of the starvers' own device, so the mirror ratio of ten holds at every corner, and each starver has 480 fingers, about eight times the first DCO's area. Both gate lines pass 1 Mohm of xhigh_po poly into 40 pF of MOS capacitance (to `vss` on the NMOS line, to `vreg` on the PMOS line), with poles near 3 kHz, and lvt PMOS switches with about 100 ns edges short the resistors while `filter_bypass` is high. Each stage carries six binary fine legs on each line, steered at the drain, and a parked leg pulls its drain to its source, so it draws no current. A shunt of six binary legs at 1/19 of the trimmed reference draws while its fine bit is low. A scratch .noise at tt gave 0.20 nV/√Hz on the NMOS line and 0.28 on the PMOS line at 1 MHz, against 1.3 in the budget.

A code step reached 0.23 % a code within 20 ns. The rows that were met before did not hold (`signoff sim signoff/pll.toml BENCH --corner X` on that netlist):

| Row | tt | ss | ff |
|---|---|---|---|
| `range_low`, `range_high`, `band_overlap` | 224.0, 1206.5, 32.8 (met) | no figure | 298.8, 1604.3, 47.8 (met) |
| `dco_drift` | +38.4 % | no figure | +36.8 % |
| `supply_ripple` | no figure | not run | not run |
| `band_change_runts` | 2, shortest pulse 29.0 % | not run | not run |
| `fine_step` | 43.9 % | not run | not run |

The cause is the starvers' channel charge. Its mean depends on the ring's state (a starver in triode at the rail or conducting), so when a bench starts the ring from its operating point, or a code steps, that charge moves onto the filtered lines, and only the 1 Mohm resistor returns it, over about 60 us. In a scratch run the NMOS line sat 6 to 7 mV above its diode for microseconds. Every bench that starts the ring from its operating point and reads it within tens of nanoseconds therefore reads displaced lines, and at ss the fine code stopped moving range 0 from band 10 up. The drift is larger because this ring rises about 75 % from -40 to 125 °C at a fixed reference current, where the first ring rose 50 %, and the bias was sized for the first ring.

The next attempt needs benches and model points that settle each range with the bypass closed for about 1 us in one continuous transient, a bias whose falling current is retuned for this ring, and a line filter that returns the starvers' charge within the 1 us bypass (a smaller resistor with a larger capacitor, or a buffered line).
