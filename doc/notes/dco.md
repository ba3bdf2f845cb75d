# DCO

## Design

The DCO is a three-stage current-starved ring on `vreg`. Its current path is built so that nothing the three stages share carries noise near the loop bandwidth. The current from `iref` (about 18 uA at 27 °C, falling with temperature so that the frequency at fixed codes stays nearly flat) flows into an NMOS diode (xref), whose copies of 1.6 + 2.4 `range` times `iref` are switched at their drains into the PMOS line diode (xpa). A unity PMOS copy feeds the NMOS line diode (xnd). Each diode drives its gate line (`pline`, `nline`) through 1 Mohm of xhigh_po poly into about 100 pF of MOS capacitance, so the lines' pole lies near 1.6 kHz. The PMOS line's capacitor is tied to `vreg`, so the line follows the rail above the pole and the supply does not reach the starvers' gate drive. `filter_bypass` shorts both resistors at start-up and for 40 reference cycles after a range change, when the lines must follow a new reference within 1 us.

Every device on a line is one unit (NMOS W/L 1/0.6, PMOS lvt W/L 1/0.5), so the ratios hold at every corner. Each stage's starvers are 200 units, ten times their diode, and beside them sit the fine legs of bits 0 to 5 (1 to 32 units) on each line. One unit is about 0.5 % of a starver's current, which gives 0.19 to 0.25 % of frequency a code. Each leg always conducts and is steered at its drain, into its stage's starver node or into the shared `dump` node, so its channel charge and the lines' charge do not change with the code. Parked PMOS legs feed parked NMOS legs through `dump`, and a pair of diodes there carries only their mismatch. A parked leg conducts from `vreg` all the time, while a leg in its stage conducts only while the stage switches, so the ring's current from `vreg` falls by 10 to 13 uA a fine code at the stored 640 MHz codes. A shunt on `vreg` that would hold the load nearly constant was drawn and left out, because it cost rail rejection (note on the shunt on `vreg`). While a leg is parked, a dummy switch whose source is drawn as large as the leg's drain node takes its place on the starver node, because the starver node's capacitance alone moves the frequency with the code (see failures).

The inverter devices are much stronger than the starvers, so the starvers set the current. The NMOS inverter device is twice minimum length, since its flicker noise on the edges was the second largest of a stage's own. The PMOS devices on the lines are pfet_01v8_lvt, because a pfet_01v8 diode needs about 1.2 V of gate drive at these currents.

Every ring node carries a fixed MIM capacitor (6.65 by 6.65 um, 93 fF) and a bank of 1, 2, 4 and 8 MIM units (2.35 by 2.35 um, 12 fF each) switched to `vss` by NMOS devices on `band0` to `band3`. The fixed load is mostly MIM so that the band ratio tracks the MIM corner. The unit sets a band step of about 6.6 % at ss, where the fine range is narrowest (9 % at range 0). A buffer on `vreg` copies `ring3` to `osc`, and equal dummies load `ring1` and `ring2`. Wire loads are estimated at 10 fF on each ring node and on `osc`, 5 fF on each starver node and 20 fF on each line and on `dump`.

| Port | Direction | Description |
|---|---|---|
| `vreg`, `vss` | supply | 1.40 V regulated supply and ground |
| `iref` | input | about 18 uA at 27 °C into the NMOS reference diode, falling with temperature |
| `band3` to `band0` | input | capacitor bank code, frequency falls as it rises |
| `fine5` to `fine0` | input | fine DAC code, frequency rises with it |
| `range1`, `range0` | input | current trim, 2.4 times `iref` a step over a base of 1.6, frequency rises with it |
| `filter_bypass` | input | high shorts the gate line filters, at start-up and after a range change |
| `osc` | output | buffered ring output, `vreg` swing, duty cycle about 50 % |

## Testbench

The `dco` bench runs the real chain of bias, regulator, DCO and level shifter, with 250 fF on `clk_out` and the divider input inverter on `clk`. Codes are static levels through 1 kohm. For each range, band and fine end (0 and 63) the deck runs one transient from the operating point, in which `.ic` pulls `ring1` low to start the ring. The frequency is estimated from the codes already measured, and the run lasts about 10 cycles at 50 steps a cycle. The first point has no estimate and runs 20 ns at 16 ps steps. The frequency of `clk` is measured over at most 6 cycles from rise 3, and the cycle count is taken from rises 3 and 4 and the last rise, so a ring slower than its estimate gives fewer cycles rather than a failed measure. Each point appends a line to `dco_table.txt` in its run folder. The post script model/dco_post.py reads the table and prints `f_min_mhz`, `f_max_mhz` and `overlap_pct`, the least overlap of adjacent bands as a share of the band step over every range setting. It rejects a table that lacks a range setting, a band or a fine end.

After the sweep, the deck finds the codes that calibration would store for 640 MHz at the corner's own temperature and measures them at -40 and 125 °C within the same run (`option temp` after each `reset`). The range is the one whose reach, from band 15 at fine 0 to band 0 at fine 63, centres 640 MHz best with at least 3 % to spare at both ends. Within it the band is the one whose interpolated fine code for 640 MHz is nearest 32. One point at that code and one correction by the band's mean fine step give the stored code, which runs within 1 % of 640 MHz. The two end points follow, and the deck writes the three to `dco_drift.txt`. The post script prints `drift_pct`, the change from -40 to 125 °C as a share of the frequency at -40 °C, with `cold_mhz` and `hot_mhz` (row `dco_drift`, ±3 %). It fails when a row is missing, when the codes differ between rows or when the stored code misses 640 MHz by more than 1 %.

The window is early on purpose, because `vreg` rises by about 18 mV over 150 ns after the ring starts and settles within about 1.5 us, so the bench reads about 0.4 % above the settled frequency, an offset common to neighbouring points.

## Results

The corner figures of the `dco` bench are in the README with the run that made them. Scratch runs of the tuning deck on the committed design gave a fine step of 0.19 to 0.25 % a code over the 640 MHz band at tt (`dac` bench, DAC curve).

## Open points

- The stored 640 MHz codes move by -0.45 % at tt and -0.44 % at ss from -40 to 125 °C, but by +8.06 % at ff, where they sit at range 1 (clean-clone run on commit b3b5ca2). The slope depends on the range, that is on the current density of the ring. A 60 ns transient of the bias, regulator, DCO and level shifter at ff on commit 79d9a01 read +7.4 % at range 1, band 11, fine 34 and -5.2 % at range 2, band 15, fine 32, while `iref` fell from 26.4 to 11.8 uA and `vreg` from 1.433 to 1.393 V. One slope of the reference therefore cannot hold every range. A base current with a steeper fall and range legs with a flatter one would give each range its own slope, but this is not built.
- At ss the schematic reaches 782 MHz. An extracted ring at 0.8 of the schematic would barely reach 640 MHz there, so the fixed load and the range trim must be revisited with the first extraction.
- The ring start relies on `.ic` on `xdco.ring1`, which must remain a labelled net once the layout is extracted.

## Design failures

**Dithered ring slower than its static codes.** Every fine leg switched in brings its drain node's charge from `dump` into its stage, so the dithered ring ran 0.76 % below the mean of its static codes at tt (note on the fine legs' switching charge).

**Starver node capacitance moved the frequency with the code.** With the fine legs first steered at their drains, a leg's drain node joined the starver node only while the leg was on. With the legs' gates tied off in a scratch tuning deck at tt, that capacitance alone raised the frequency from fine 0 to 63 by 26 % at range 0 and 7 % at range 3, because the charge a starver node shares with the ring node speeds the edge most at low current. With the legs conducting, the fine range was 43 % at range 0 and 19 % at range 3. A dummy switch now puts an equal drain area on the starver node while its leg is parked, and the gates-off deck moves by -1.2 % and -0.4 %.

**Legs switched at their sources.** Switching the legs at their sources keeps the starver node's capacitance fixed with half the devices, but an 8-code step at tt settled at 0.67 % of frequency instead of about 1.6 %, and the gap closed over microseconds, because each leg's channel charge moved its filtered line. The legs are steered at their drains.

**Junction dummies stalled the transient.** Kit junction diodes in place of the dummy devices left floating nodes that made the time step collapse (three tuning points ran past 15 minutes at tt). The dummy is the steering switch's own source junction, drawn larger.

**Low bits in one stage.** With the legs of `fine0` and `fine1` in stage 1 alone at three times their weight, to save 40 devices, the step from fine 39 to 40 at tt was 1.89 MHz among neighbours of 1.55 to 1.60 MHz, and the loop bench's TIE rose to 41.6 ps (`signoff run`, commit 7f69472). Every stage carries all six bits.

**Narrow fine legs.** Fine legs 1 um wide beside starvers of 2.5 um fingers gave 0.37 % a code, because narrow devices carry more current per width. Every device on a line is now the same 1 um unit.

**Frequency rose with temperature.** The ring runs faster when hot at a fixed current, because its devices' threshold falls, and with the starver nodes' larger capacitance the frequency follows the current only as its 0.35 to 0.5 power. With the earlier bias (V_BE less a PTAT step over 38 kohm, plus a 1.7 uA PTAT share) the stored codes drifted +10.6, +8.1 and +21.0 % at tt, ss and ff. The PTAT share is removed and the V_BE diode is 96 times the follower, so the current falls to 0.45 of its cold value at 125 °C (0.58 before), which gives -0.45 and -0.44 % at tt and ss.

**Off DAC cells pushed charge into the mirror.** In the first DCO, whose DAC summed its cells at one mirror node, a cell that was off had no current path, so its drain rose to `vreg` and its charge kicked the mirror when it turned on, and the ring ran about 10 % fast for a few periods. Every fine leg now conducts in both states.

**Operating point at ff.** Source stepping first halved the time of an ff point but failed at range 2, band 0, fine 63, so the deck keeps ngspice's default order of gmin and source stepping.

**Bench time-out at ff.** Points of 18 cycles ran past 20 minutes at ff. They now run about 10 cycles.

**Bench frequency followed the regulator.** A window of cycles 6 to 16 lay in the regulator's start-up transient and read 0.5 % high while still rising, so the window now ends at rise 9 (0.4 % high, common to neighbouring points).

**PMOS mirror out of saturation.** A pfet_01v8 reference diode needs 1.15 V at 20 uA, which left the NMOS mirror below it in triode. The PMOS devices are pfet_01v8_lvt, which need about 0.55 V.

**Frequency barely followed the current.** With starvers as strong as the inverters, a 30 % current step moved the frequency by 7 %. The inverters are about three times stronger than the starvers.

**Whole divider as the clock load.** Simulating the divider on `clk` tripled the time per point. The bench loads `clk` with a copy of the divider input inverter instead.

**Estimates lost between runs.** Vectors made by `let` belong to the current plot, so values stored before a transient are not visible after it. The running estimates are kept in control variables (`set`). A transient that stops early leaves the previous plot current, where a measure would silently succeed, so the deck checks the end time of every run and writes 0 Hz, which the post script rejects.
