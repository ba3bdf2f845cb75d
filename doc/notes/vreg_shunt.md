# Shunt on vreg

The shunt below was drawn as a group of its own at the end of the `dco` subcircuit (commit c2141a0) and run at tt and ss. It holds `vreg` within 5 mV of the largest code step at ss, but it raised the supply bench's shift at 640 MHz from 0.310 to 0.392 % at ss against the row's 0.4 %, and ff, where the shift was already 0.392 % without it, was not run. The shunt is therefore not in the netlist until the regulator's rail rejection carries the larger load.

## Design

The ring's current from `vreg` falls as the fine code rises. A parked fine leg conducts all the time, from `vreg` through its PMOS leg, the `dump` node and its NMOS leg to `vss`, while a leg in its stage conducts only while the stage switches. At the stored 640 MHz codes each fine code lowers the DCO's mean current by 10.0 to 13.4 uA (table below), about 2.3 leg units, where the first DCO's current rose by about 2.3 uA a code. The fine shunt is therefore switched with the fine bits themselves. The range trim raises the current, so the range shunt is switched with the complement of the range bits, and the band shunt with the band bits, since the ring draws more as the band falls and the ring speeds up.

The shunt uses no new port.

| Group | Gate | Switched by | Units | Current at the tt 640 MHz codes (uA) |
|---|---|---|---|---|
| fine, bits 0 to 5 | `shunt_line`, filtered from `nref` | `fine0` to `fine5` | 2, 5, 9, 19, 38, 76 of the NMOS leg unit (1/0.6 um) | about 400 at fine 31 |
| range, bits 0 and 1 | `shunt_ref`, filtered from `iref` | `range0_b`, `range1_b` | 48 and 96 of the range unit (1/1 um) | about 90 at range 2 |
| band, bits 0 to 3 | `shunt_ref` | `band0` to `band3` | 5, 10, 20, 40 of the range unit | about 65 at band 7 |

The fine group carries 2.37 units a code. A shunt unit, whose drain sits about 0.5 V below `vreg` behind its switch, carries about 4 % less than a unit with its drain on `vreg`, so the weight was set from the residual slope of the first trials (attempts below), and the low bits are rounded to whole units. Because the units are the legs' own, the fine group follows the range trim and the corner with the legs. The shunt is switched at its drains, not steered, because every path that it could take while off also draws from `vreg`. Its channel charge therefore steps with the code, so its gates sit on a line of their own (1 Mohm and 20 pF, pole near 8 kHz) and not on `nline`, where a step of bit 5 (about 40 fC) would move the ring's line by about 0.4 mV for the line's 100 us time constant. On `shunt_line` the same step moves bit 5's current by about 2 %. `filter_bypass` shorts the shunt's filter resistors with the ring's, so `shunt_line` follows `nline` through a range change.

The range group takes only the part of the range trim that reaches `vreg` at the code edge. The range legs' current flows twice from `vreg`, through xpa and through xncopy, so the group is twice xrange0 and xrange1. The starvers' share follows behind the line filters, 0.4 to 0.65 mA a range step at tt once settled, and is not compensated, because a shunt step sized to it would run ahead of the ring for the whole filter settling (about 1 us with the bypass, 100 us without). The band effect was about 72 uA from band 15 to band 0 at ss and range 3 and about the same at range 0 in the load step, so the band group is on the range unit, whose current does not follow the range trim. Both groups take their gate from `iref` behind 1 Mohm and 10 pF, so the bias core's noise does not reach `vreg` through them. `iref` is static, so the filter delays them only at start-up, where it is bypassed with the lines.

With the shunt the DCO would draw about 2.2 mA at the tt 640 MHz codes (1.7 mA without), which adds about 1 mW at 1.8 V.

## Current from vreg by code

A scratch deck ran the bias, regulator, DCO and level shifter with the DCO's and the level shifter's supplies behind their own probes, one 36 ns transient from the operating point per code, and averaged each probe over clk rises 3 to 9. It used the stored codes of the clean-clone run on commit b3b5ca2 (640 MHz: range 2, band 7, fine 31 at tt, 3, 3, 40 at ss and 1, 11, 36 at ff; 320 MHz: 0, 8, 36, then 0, 6, 29, then 0, 15, 27), the fine code at 0, 16, 32, 48 and 63, and each range setting at the stored band and fine code. The level shifter draws 1.0 to 3.2 uA from `vreg` at every point. The leg unit is the mean current of one NMOS unit on `nline` with its drain at 1.4 V, read in the same transient.

| Corner | Codes | DCO current at fine 0 / 63 without shunt (mA) | Slope (uA a code) | Leg unit (uA) |
|---|---|---|---|---|
| tt | 640 MHz | 2.097 / 1.250 | -13.44 | 5.89 |
| tt | 320 MHz | 0.722 / 0.524 | -3.15 | |
| ss | 640 MHz | 1.694 / 1.064 | -10.00 | 4.42 |
| ss | 320 MHz | 0.510 / 0.413 | -1.54 | |
| ff | 640 MHz | 2.015 / 1.252 | -12.11 | 5.59 |
| ff | 320 MHz | 0.955 / 0.660 | -4.68 | |

The slope is linear within 1 % over the code at every corner, and 2.0 to 2.3 leg units a code. With the fine shunt of 2.37 units a code (attempt 3, before the band group was added) the tt slope is -0.26 uA a code at the 640 MHz codes (2.180 / 2.164 mA) and +0.70 at the 320 MHz codes (0.972 / 1.016 mA), where range 0 needs about 2.1 units. The range and settled band dependence stays.

| Corner | Codes | DCO current at range 0 / 1 / 2 / 3 without shunt (mA) | With the fine and range groups (mA) |
|---|---|---|---|
| tt | band 7, fine 31 | 0.629 / 1.219 / 1.68 / 2.067 | 0.998 / 1.653 / 2.175 / 2.605 |
| tt | band 8, fine 36 | 0.61 / 1.172 / 1.610 / 1.970 | 0.99 / 1.651 / 2.167 / 2.597 |
| ss | band 3, fine 40 | 0.468 / 0.807 / 1.073 / 1.30 | not run |
| ss | band 6, fine 29 | 0.46 / 0.832 / 1.133 / 1.389 | not run |
| ff | band 11, fine 36 | 0.799 / 1.58 / 2.181 / 2.673 | not run |
| ff | band 15, fine 27 | 0.79 / 1.674 / 2.347 / 2.908 | not run |

Values without a third decimal are interpolated between the fine points. The ss and ff rows with the shunt were not run on the final weights.

## Noise

The shunt's own noise at `vreg` was read from a scratch .noise deck at tt with the DCO on `vreg` at its operating point (the ring balanced, not oscillating), the codes of the tt 640 MHz point, the whole bias and regulator, and the fine and range groups of attempt 3. They give 0.40, 0.37, 0.70 and 0.72 nV/√Hz at 50 kHz, 100 kHz, 1 MHz and 10 MHz, mostly the channel noise of fine bits 4 and 3, against 32, 21, 7.7 and 7.6 nV/√Hz in total. Added in quadrature to the `regulator_noise` row's 7.61 nV/√Hz at 1 MHz this gives 7.64. The band group, 65 uA on the same gate as the range group, was not in that deck.

## Regulator

The regulator already has what the quiet design asks for. The error amplifier has no source degeneration (a 3 kohm tail resistor only), its NMOS input pair is 640/1 um a side and its lvt PMOS loads 48/2 um, and 34 pF of PMOS capacitance across the upper divider resistor (xdiv_cap across xdiv1) shorts the divider's noise at `fb` above about 55 kHz. The gate driver is degenerated (xdrv, 4 kohm), which sets its gain to the pass device and adds 1.8 nV/√Hz at 1 MHz at tt.

The output impedance row `regulator_impedance` (at most 100 ohm from 50 kHz to 10 MHz) is part of the `regulator_noise` bench, whose post script has known-answer, worst-peak, band-edge and missing-input tests. The bench loads `vreg` with poly for about 1 mA, below what the DCO now draws with its shunt, so the same deck was also run with the load resistor at 10.2 um instead of 22.4 um (scratch copies of the bench's run folders).

| Corner | Load (mA) | Largest impedance, 50 kHz to 10 MHz (ohm) | At 1 MHz (ohm) | Noise at 1 MHz (nV/√Hz) |
|---|---|---|---|---|
| tt | 1.05 / 2.16 | 41.2 at 9.4 MHz / 34.5 at 9.4 MHz | 19.5 / 17.8 | 7.61 / 7.55 |
| ss | 0.86 / 1.77 | 61.8 at 5.0 MHz / 51.8 at 4.7 MHz | 34.8 / 32.4 | 10.77 / 10.35 |
| ff | 1.28 / 2.64 | 29.4 at 10 MHz / 24.7 at 10 MHz | 12.3 / 11.1 | 5.90 / 5.89 |

The bench's own figures come from `signoff sim signoff/pll.toml regulator_noise --corner X` on commit c2141a0, whose regulator is unchanged from the clean-clone run.

## Results

Each bench ran with `signoff sim signoff/pll.toml BENCH --corner X`. The figures without the shunt are from the clean-clone run on commit b3b5ca2.

| Bench | Corner | Commit | Figures with the shunt | Without the shunt |
|---|---|---|---|---|
| `load_step` | ss | c2141a0 | stays within 5 mV (recovery 0 ns), droop 3.87 mV, overshoot 4.08 mV | 73.0 ns, 7.60 and 7.33 mV |
| `load_step` | tt | c2141a0 | stays within 5 mV, droop 1.36 mV, overshoot 0.95 mV | within 5 mV, 5.21 and 4.87 mV |
| `load_step` | ss | cd3be96 (no band group) | 84.1 ns, droop 7.71 mV, overshoot 8.10 mV | |
| `dco` | tt | cd3be96 (no band group) | 201.4 to 1017.0 MHz, overlap 135.8 %, drift -0.38 % | 202.3 to 1021.6 MHz, 139.8 %, -0.42 % |
| `supply` | tt | cd3be96 (no band group) | 0.359 % (0.359 at 640 MHz, 0.268 at 320 MHz) | 0.224 % (0.182 and 0.224) |
| `supply` | ss | c2141a0 | 0.392 % (0.392 at 640 MHz, 0.337 at 320 MHz) | 0.310 % (0.310 and 0.268) |

The load step at ff and the `dco` and `supply` benches at ss and ff were not run with the shunt, and the `dco` and `supply` benches at tt ran before the band group was added.

The shunt raises the DCO's standing current at the 640 MHz codes by about 0.5 mA at tt, and the supply bench's shift at 640 MHz rose from 0.182 to 0.359 % at tt and from 0.310 to 0.392 % at ss, 0.008 points inside the row's 0.4 %. At 10 MHz the loop gain is near one and the rejection is the ratio of the pass device's output conductance to the decoupling, which grows with the load, but the cause of so large a rise is not traced.

## Attempts

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | fine shunt of 2.24 units a code (2, 4, 9, 18, 36, 72) with its gates on `nline`, range group as built | slope -0.79 uA a code at tt and -0.59 at ss at the 640 MHz codes (current sweep deck) | weight raised, and the gates moved off `nline` before any bench ran, because of their charge steps |
| 2 | 2.33 units a code (2, 5, 9, 19, 37, 75) on `shunt_line` | slope -0.44 uA a code at tt and -0.34 at ss (fine 0 and 63 only) | weight raised |
| 3 | 2.37 units a code (2, 5, 9, 19, 38, 76) on `shunt_line` (commit cd3be96) | slope -0.26 uA a code at tt; `load_step` at ss 84.1 ns, droop 7.7 mV, overshoot 8.1 mV (73.0 ns, 7.6 and 7.3 mV without the shunt); `dco` and `supply` at tt below | yes |
| 4 | band group of 3 units a band step | in a 0.55 us scratch copy of the load step at ss, the DCO's current step fell from 125 to 85 uA and the dip from 7.2 to 4.9 mV | weight raised |
| 5 | band group of 5 units a band step (commit c2141a0) | `load_step` within 5 mV at ss and tt (droop 3.87 and 1.36 mV) | yes |
