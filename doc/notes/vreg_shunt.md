# Shunt on vreg

## Design

The ring's current from `vreg` falls as the fine code rises. A parked fine leg conducts all the time, from `vreg` through its PMOS leg, the `dump` node and its NMOS leg to `vss`, while a leg in its stage conducts only while the stage switches. At the stored 640 MHz codes each fine code lowers the DCO's mean current by 10.0 to 13.4 uA (table below), about 2.3 leg units, where the first DCO's current rose by about 2.3 uA a code. The shunt is therefore switched with the fine bits themselves, and with the complement of the range bits, since the range trim raises the current.

The shunt is a group of its own at the end of the `dco` subcircuit and uses no new port.

| Group | Gate | Switched by | Units | Current at the stored 640 MHz codes, tt (uA) |
|---|---|---|---|---|
| fine, bits 0 to 5 | `shunt_line`, filtered from `nref` | `fine0` to `fine5` | 2, 5, 9, 19, 38, 76 of the NMOS leg unit (1/0.6 um) | about 390 at fine 31 |
| range, bits 0 and 1 | `shunt_ref`, filtered from `iref` | `range0_b`, `range1_b` | 48 and 96 of the range unit (1/1 um) | about 80 at range 2 |

The fine group carries 2.37 units a code. A shunt unit, whose drain sits about 0.5 V below `vreg` behind its switch, carries about 4 % less than a unit with its drain on `vreg`, so the weight was set from the residual slope of the first trials (attempts below), and the low bits are rounded to whole units. Because the units are the legs' own, the shunt follows the range trim and the corner with the legs. The shunt is switched at its drains, not steered, because every path that it could take while off also draws from `vreg`. Its channel charge therefore steps with the code, so its gates sit on a line of their own (1 Mohm and 20 pF, pole near 8 kHz) and not on `nline`, where a step of bit 5 (about 40 fC) would move the ring's line by about 0.4 mV for the line's 100 us time constant. On `shunt_line` the same step moves bit 5's current by about 2 %. `filter_bypass` shorts the shunt's filter resistors with the ring's, so `shunt_line` follows `nline` through a range change.

The range group takes only the part of the range trim that reaches `vreg` at the code edge: the range legs' current flows twice from `vreg`, through xpa and through xncopy, so the group is twice xrange0 and xrange1. The starvers' share follows behind the line filters, about 0.4 to 0.6 mA a range step at tt once settled, and is not compensated, because a shunt step sized to it would run ahead of the ring for the whole filter settling (about 1 us with the bypass, 100 us without). The group's gate is `iref` behind 1 Mohm and 10 pF, so the bias core's noise does not reach `vreg` through it. `iref` is static, so the filter delays the group only at start-up, where it is bypassed with the lines.

With the shunt, the DCO draws about 2.2 mA at the tt 640 MHz codes (1.7 mA without), which adds about 0.9 mW at 1.8 V.

## Current from vreg by code

A scratch deck ran the bias, regulator, DCO and level shifter with the level shifter's and the DCO's supplies behind their own probes, one transient of 36 ns from the operating point per code, and averaged each probe over clk rises 3 to 9. It used the stored codes of the clean-clone run on commit b3b5ca2 (640 MHz: range 2, band 7, fine 31 at tt, 3, 3, 40 at ss, 1, 11, 36 at ff; 320 MHz: 0, 8, 36, then 0, 6, 29, then 0, 15, 27), the fine code at 0, 16, 32, 48 and 63, and each range setting at the stored band and fine code. The level shifter draws 1.0 to 3.2 uA from `vreg` at every point.

| Corner | Codes | DCO current at fine 0 / 63 without shunt (mA) | Slope (uA a code) | Leg unit (uA) | With shunt, fine 0 / 63 (mA) | Slope with shunt (uA a code) |
|---|---|---|---|---|---|---|
| tt | 640 MHz | 2.097 / 1.250 | -13.44 | 5.89 | FILL | FILL |
| tt | 320 MHz | 0.722 / 0.524 | -3.15 | | FILL | FILL |
| ss | 640 MHz | 1.694 / 1.064 | -10.00 | 4.42 | FILL | FILL |
| ss | 320 MHz | 0.510 / 0.413 | -1.54 | | FILL | FILL |
| ff | 640 MHz | 2.015 / 1.252 | -12.11 | 5.59 | FILL | FILL |
| ff | 320 MHz | 0.955 / 0.660 | -4.68 | | FILL | FILL |

The slope is linear within 1 % over the code at every corner. The leg unit is the mean current of one NMOS unit on `nline` with its drain at 1.4 V, read in the same transient.

| Corner | Codes | DCO current at range 0 / 1 / 2 / 3 without shunt (mA) | With shunt (mA) |
|---|---|---|---|
| tt | band 7, fine 31 | 0.629 / 1.219 / 1.68 / 2.067 | FILL |
| tt | band 8, fine 36 | 0.61 / 1.172 / 1.610 / 1.970 | FILL |
| ss | band 3, fine 40 | 0.468 / 0.807 / 1.073 / 1.30 | FILL |
| ss | band 6, fine 29 | 0.46 / 0.832 / 1.133 / 1.389 | FILL |
| ff | band 11, fine 36 | 0.799 / 1.58 / 2.181 / 2.673 | FILL |
| ff | band 15, fine 27 | 0.955 to 0.880 / 1.674 / 2.347 / 2.908 | FILL |

Values without a third decimal are interpolated between the fine points.

## Noise

The shunt's own noise at `vreg` was read from a scratch .noise deck at tt with the DCO on `vreg` at its operating point (the ring balanced, not oscillating), the codes of the tt 640 MHz point and the whole bias and regulator. The shunt's devices give 0.40, 0.37, 0.70 and 0.72 nV/√Hz at 50 kHz, 100 kHz, 1 MHz and 10 MHz, mostly the channel noise of fine bits 4 and 3, against 32, 21, 7.7 and 7.6 nV/√Hz in total. Added in quadrature to the `regulator_noise` row's 7.61 nV/√Hz at 1 MHz this gives 7.64.

## Regulator

The regulator already has what the quiet design asks for. The error amplifier has no source degeneration (a 3 kohm tail resistor only), its NMOS input pair is 640/1 um a side and its lvt PMOS loads 48/2 um, and 34 pF of PMOS capacitance across the upper divider resistor (xdiv_cap across xdiv1) shorts the divider's noise at `fb` above about 55 kHz. The gate driver is degenerated (xdrv, 4 kohm), which sets its gain to the pass device and adds 1.8 nV/√Hz at 1 MHz at tt.

The output impedance row `regulator_impedance` (at most 100 ohm from 50 kHz to 10 MHz) is part of the `regulator_noise` bench, with its own known-answer, worst-peak and missing-input tests. FILL

## Results

FILL

## Attempts

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | fine shunt of 2.24 units a code (2, 4, 9, 18, 36, 72) with its gates on `nline`, range group as built | slope -0.79 uA a code at tt and -0.59 at ss at the 640 MHz codes (current sweep deck) | weight raised; gates moved off `nline` before any bench ran, because of its charge steps |
| 2 | 2.33 units a code (2, 5, 9, 19, 37, 75) on `shunt_line` | slope -0.44 uA a code at tt and -0.34 at ss (fine 0 and 63 only) | weight raised |
| 3 | 2.37 units a code (2, 5, 9, 19, 38, 76) on `shunt_line` | FILL | yes |
