# Shunt on vreg

The DCO's shunt on `vreg` is a group of its own at the end of the `dco` subcircuit, switched at its drains by the fine bits (DCO note). With the NMOS-only fine legs it holds `vreg` within 5 mV of the largest code step at tt, ss and ff (droop 0.19, 0.26 and 0.13 mV), where the same netlist without it returns in 184, 224 and 160 ns, and the supply figure is 0.212, 0.298 and 0.160 % at tt, ss and ff (`signoff sim signoff/pll.toml load_step` and `supply`, with the shunt on commit 40737be and without it on commit e1ea40e). The sections below record the first shunt, drawn for the earlier DCO whose parked PMOS legs fed parked NMOS legs (commit c2141a0), which was left out of that netlist.

## Ring current by code

A parked fine leg conducts all the time, from `vreg` through its PMOS leg, `dump` and its NMOS leg to `vss`, while a leg in its stage conducts only while the stage switches. The ring's current from `vreg` therefore falls as the fine code rises, where the plan assumed a rise of about 2.3 uA a code. A scratch deck of bias, regulator, DCO and level shifter, one 36 ns transient a code averaged over clk rises 3 to 9, read at the 640 MHz codes that the benches' own search found in the clean-clone run on commit b3b5ca2:

| Corner | DCO current at fine 0 and 63 (mA) | Slope (uA a code) | Leg unit (uA) |
|---|---|---|---|
| tt | 2.097, 1.250 | -13.44 | 5.89 |
| ss | 1.694, 1.064 | -10.00 | 4.42 |
| ff | 2.015, 1.252 | -12.11 | 5.59 |

The slope is linear within 1 % and 2.0 to 2.3 leg units a code. At the 320 MHz codes (range 0) it is -1.5 to -4.7 uA a code. The ring's current also rises by 0.4 to 0.65 mA a range step at tt once the lines settle.

## Design

| Group | Gate | Switched by | Units |
|---|---|---|---|
| fine | `shunt_line`, filtered from `nref` (1 Mohm, 20 pF) | `fine0` to `fine5` | 2, 5, 9, 19, 38, 76 of the NMOS leg unit, 2.37 a code |
| range | `shunt_ref`, filtered from `iref` | `range0_b`, `range1_b` | 48 and 96 of the range unit, twice the range legs |
| band | `shunt_ref` | `band0` to `band3` | 5, 10, 20, 40 of the range unit |

The fine group is switched with the fine bits, not their complement, because of the sign above. Its gates sit on a line of their own so that their charge steps stay off `nline`. The range group takes only the range legs' current that reaches `vreg` at the code edge (through xpa and xncopy), because a step sized to the settled ring would run ahead of the filtered lines. The band group covers about 5 uA a band step at ss. The shunt adds about 0.5 mA at the tt 640 MHz codes. A scratch .noise deck at tt put the fine and range groups' noise at 0.70 nV/√Hz at `vreg` at 1 MHz, which raises the regulator's 7.61 nV/√Hz to 7.64.

## Results

`signoff sim signoff/pll.toml BENCH --corner X`, against the clean-clone run on commit b3b5ca2:

| Bench | Corner | Commit | With the shunt | Without |
|---|---|---|---|---|
| `load_step` | ss | c2141a0 | within 5 mV, droop 3.87 mV | 73.0 ns, droop 7.60 mV |
| `load_step` | tt | c2141a0 | within 5 mV, droop 1.36 mV | within 5 mV, droop 5.21 mV |
| `dco` | tt | cd3be96 | 201.4 to 1017.0 MHz, overlap 135.8 %, drift -0.38 % | 202.3 to 1021.6 MHz, 139.8 %, -0.42 % |
| `supply` | tt | cd3be96 | 0.359 % | 0.224 % |
| `supply` | ss | c2141a0 | 0.392 % | 0.310 % |

The cause of the supply shift's rise was not traced on that figure. At 10 MHz the regulator's rejection is the ratio of the pass device's output conductance to the decoupling, which grows with the load. The supply figure is also sensitive to the state it starts from (CI time note, attempt 6), so one run per corner does not separate the two.

The regulator already has no degeneration in its amplifier (a 3 kohm tail resistor only), a 640/1 um input pair, 48/2 um lvt loads and 34 pF across the upper divider resistor. Loaded to 1.8 to 2.6 mA in scratch copies of the `regulator_noise` bench, its output impedance from 50 kHz to 10 MHz stays within 34.5, 51.8 and 24.7 ohm at tt, ss and ff.

## Fitted supply figure

The shunt of commit c2141a0 was applied to a scratch copy of commit 2012510 and run with `signoff sim signoff/pll.toml BENCH --corner X`. The figures without it are from the same commit (supply note).

| Bench | Corner | With the shunt | Without |
|---|---|---|---|
| `supply` | tt | 0.232 % (640 MHz 0.207, 320 MHz 0.232) | 0.194 % (0.167, 0.194) |
| `supply` | ss | 0.344 % (0.344, 0.274) | 0.284 % (0.284, 0.226) |
| `supply` | ff | 0.140 % (0.140, 0.136) | 0.125 % (0.116, 0.125) |
| `load_step` | ss | within 5 mV, droop 3.87 mV, overshoot 4.08 mV | 73.0 ns (clean-clone run on commit b3b5ca2) |
| `dco_noise` | tt | own -98.7, shared -119.1, `vreg` -103.8, total -97.5 dBc/Hz at 1 MHz (fine 40) | -98.5, -120.1, -103.7, -97.3 (fine 41) |

Every standard error was 0.0044 % or less. The shunt raises the period's response to the ripple by 11 to 24 % at every corner and target, which the fitted figure now shows apart from the run's noise. Its standing load of about 0.5 mA lowers the regulator's rejection at 10 MHz, whose passive ratio of the pass device's output conductance to the decoupling grows with the load.

## Attempts

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | fine group of 2.24 units a code with its gates on `nline` | slope -0.79 uA a code at tt | no, its gates moved off `nline` |
| 2 | 2.33 units a code on `shunt_line` | slope -0.44 uA a code at tt | no |
| 3 | 2.37 units a code (commit cd3be96) | slope -0.26 uA a code at tt, load step at ss 84.1 ns | yes |
| 4 | band group of 3 units a band step | dip at ss from 7.2 to 4.9 mV in a scratch copy of the load step | no |
| 5 | band group of 5 units a band step (commit c2141a0) | load step within 5 mV at tt and ss, supply shift 0.392 % at ss | left out of the netlist |
| 6 | attempt 5 on the fitted supply figure (commit 2012510 with the shunt in a scratch copy) | supply shift 0.232, 0.344 and 0.140 % at tt, ss and ff against 0.4, load step at ss within 5 mV | left out of the netlist, for the DCO's own landing |
