# DCO

## Design

The DCO is a three-stage current-starved ring on `vreg`. Its current path is built so that nothing the three stages share carries noise near the loop bandwidth. The current from `iref` (about 29 uA at 27 °C at tt, a falling share from the bias block's V_BE branch and a rising 10 uA share from its core) flows into an NMOS diode (xref). A copy of 7.2 times `iref` (xline) feeds the PMOS line diode (xpa), and a unity PMOS copy feeds the NMOS line diode (xnd). Each diode drives its gate line (`pline`, `nline`) through 1 Mohm of xhigh_po poly into about 100 pF of MOS capacitance, so the lines' pole lies near 1.6 kHz. The PMOS line's capacitor is tied to `vreg`, so the line follows the rail above the pole and the supply does not reach the starvers' gate drive. `filter_bypass` shorts the resistors at start-up and for 40 reference cycles after a range change.

Each stage's starvers are 50 units, ten times their diode (NMOS W/L 1/0.6, PMOS lvt W/L 1/0.5). The fine DAC sits on the NMOS side only. A copy of 1.8 times `iref` passes through a PMOS diode into an NMOS diode of five fine units (W/L 0.42/0.6), which drives its own line (`fline`) through 1 Mohm into about 25 pF. Each stage carries legs of 1 to 32 of those units for bits 0 to 5, about 10 uA a unit at tt. Each leg always conducts and is steered at its drain, into its stage's starver node or into the shared `dump`, so its channel charge and the line's charge do not change with the code. A PMOS diode on `vreg` (xhold_p) carries every parked leg. The fine range is 10 to 13 % of frequency, about 0.2 % a code.

The inverter devices are much stronger than the starvers. The NMOS inverter device is twice minimum length, since its flicker noise on the edges was the second largest of a stage's own. The PMOS devices on the lines are pfet_01v8_lvt, because a pfet_01v8 diode needs about 1.2 V of gate drive at these currents.

The range is set by capacitance, so every range runs at the same current density. Each ring node carries two MIM capacitors, 150 and 300 fF, switched to `vss` by NMOS devices on the complements of `range0` and `range1`, so ranges 0 to 3 load every node with 450, 300, 150 and 0 fF. A range set by the current would step the ring's current density, and the ring's frequency at a fixed current moves with temperature by very different amounts at different densities (note on relock after a temperature change). The band bank on every node holds 1, 2, 4 and 8 MIM units (2.57 by 2.57 um, 14 fF each) switched to `vss` by NMOS devices on `band0` to `band3`. A buffer on `vreg` copies `ring3` to `osc`, and equal dummies load `ring1` and `ring2`. Wire loads are estimated at 10 fF on each ring node and on `osc`, 5 fF on each starver node and 20 fF on each line and on `dump`.

A parked leg draws from `vreg` through the dump all the time, while a leg in its stage conducts only on the stage's edges, so without a shunt the ring's current from `vreg` falls by 19.0, 14.5 and 25.1 uA a fine code at tt, ss and ff (0.9 to 1.6 mA over the DAC, at every range and band read). A shunt of 2, 4, 7, 15, 30 and 59 fine units, on a filtered line of its own (`shunt_line`), is switched at its drains to `vreg` by `fine0` to `fine5`, and the DCO's current from `vreg` then stays within 0.22, 0.17 and 0.29 mA over nine codes from range 0, band 15, fine 0 to range 3, band 0, fine 63 (scratch decks with `vreg` ideal, on the netlist of commit 40737be). The ring's current moves by less than 0.05 mA with the range and the band.

| Port | Direction | Description |
|---|---|---|
| `vreg`, `vss` | supply | 1.40 V regulated supply and ground |
| `iref` | input | about 29 uA at 27 °C into the NMOS reference diode, falling with temperature |
| `band3` to `band0` | input | capacitor bank code, frequency falls as it rises |
| `fine5` to `fine0` | input | fine DAC code, frequency rises with it |
| `range1`, `range0` | input | range capacitors, 150 fF a node off with `range0` and 300 fF with `range1`, frequency rises with the code |
| `filter_bypass` | input | high shorts the gate line filters, at start-up and after a range change |
| `osc` | output | buffered ring output, `vreg` swing, duty cycle about 50 % |

## Testbench

The `dco` bench runs the real chain of bias, regulator, DCO and level shifter, with 250 fF on `clk_out` and the divider input inverter on `clk`. Codes reach the DCO through 1 kohm from sources that the control section sets before each run and moves while it runs.

The tuning table comes from eight runs, one for each range and fine end (0 and 63). Each run starts from the operating point at band 0, in which `.ic` pulls `ring1` low to start the ring, and steps the band from 0 to 15 with 100 ps edges while the ring runs. The ring held still at the operating point draws about 0.2 mA less than the running ring, and the regulator then returns over a tail of about 100 ns set by its compensation zero, in which readings at range 0 at tt came out up to 0.85 % low. A first run of 10 ns therefore measures the running ring's extra current, and a current source (`istart`) draws it from `vreg` at the operating point of the run proper, fading out over its first nanosecond. After 40 ns each point is read on `osc`, whose slower edges give periods within about 0.01 % of each other, from the third rise after its band step (the sixth after the step from band 7 to 8, which turns every bit) to the last rise before the next step, two or three cycles. `spread_pct`, the change from the first to the last period of that window, shows whether the point has settled. A step that switches bank units off settles more slowly at ss and low frequency (band 12 at range 0 read 0.16 to 0.31 % of spread and 0.1 to 0.2 % high), so a point whose spread exceeds 0.08 % is read again over the next two or three cycles, up to five times. The step limit is a thirtieth of the period at band 0, estimated for fine 63 from the range below.

Each point appends its range, band, fine code, frequency and spread to `dco_table.txt`. The post script model/dco_post.py prints `f_min_mhz`, `f_max_mhz` and `overlap_pct`, the least overlap of adjacent bands as a share of the band step over every range setting. It rejects a table that lacks a range setting, a band or a fine end, a point with no frequency (a run that stopped early) and a point whose spread exceeds 0.1 %.

The bench is a command (model/dco_bench.py). It runs the deck benches/dco.sp for the table, then finds the codes that the logic's search stores for every ratio at the corner's own temperature (model/logic_search.py): the first range in the order 0, 1, 2, 3 whose band 15 at fine 0 and band 0 at fine 63 hold 16 N counts within the sequencer's limits, the band whose count at fine 32 lies nearest 16 N, and the fine code interpolated between the band's fine ends. Each code is then read at -40 and at 125 °C, in one run for each range in use and each temperature. A run starts from the operating point at the range's lowest band with the same start current and 60 ns to settle, and steps to the range's other codes in the running ring, each read as a table point is. The runs write `dco_drift.txt` (ratio, range, band, fine, temperature, frequency, spread). The post script prints `drift_pct`, the change from -40 to 125 °C as a share of the frequency at -40 °C for the ratio farthest from zero, with `drift_ratio`, `cold_mhz`, `hot_mhz` and `drift_spread_pct`, the largest difference between ratios (row `dco_drift`, ±3 %). It fails when a ratio or an end is missing, when a ratio is read at two codes or when a point has not settled.

The bench's tolerance is 0.05 % on a point, which moves `overlap_pct` by about one point and `drift_pct` by about 0.1 point. At ff every point moved by at most 0.015 % on the sparse solver (KLU) and by at most 0.027 % without gmin stepping, and the deck runs on KLU with ngspice's default gmin stepping, because KLU's source stepping fails at the regulator's feedback node (CI time note).

## Results

The corner figures of the `dco` bench are in the README with the run that made them. A fine unit switched in delays the ring by 0.19, 0.19 and 0.07 ps at tt, ss and ff, and the static and dithered DAC rise at every code (`dac` bench on commit 40737be).

## Open points

- The codes that the logic stores move together from -40 to 125 °C, but by -2.92, +3.08 and -6.86 % at tt, ss and ff (`dco` bench on commit 5d9c676), so `dco_drift` misses at ss and ff. The ring's own rise at a fixed current and its current exponent differ by corner (note on relock after a temperature change).
- At ss the schematic reaches 705 MHz. An extracted ring at 0.8 of the schematic would not reach 640 MHz there, so the line current and the range capacitors must be revisited with the first extraction.
- The ring start relies on `.ic` on `xdco.ring1`, which must remain a labelled net once the layout is extracted.

## Design failures

**Dithered ring slower than its static codes.** Every fine leg switched in brings its drain node's charge from `dump` into its stage, so the dithered ring ran 0.76 % below the mean of its static codes at tt (note on the fine legs' switching charge).

**Starver node capacitance moved the frequency with the code.** With the legs steered at their drains, a leg's drain node joined the starver node only while the leg was on, and that capacitance alone raised the frequency from fine 0 to 63 by 26 % at range 0 and 7 % at range 3 at tt (legs' gates tied off in a scratch deck). Dummy switches with an equal drain area then held the starver node's capacitance while a leg was parked. The present DCO has no dummies: with 50-unit starvers, NMOS legs only and the range set by capacitance its static and dithered DAC rise at every code.

**Legs switched at their sources.** Switching the legs at their sources keeps the starver node's capacitance fixed with half the devices, but an 8-code step at tt settled at 0.67 % of frequency instead of about 1.6 %, and the gap closed over microseconds, because each leg's channel charge moved its filtered line. The legs are steered at their drains.

**Low bits in one stage.** With the legs of `fine0` and `fine1` in stage 1 alone at three times their weight, to save 40 devices, the step from fine 39 to 40 at tt was 1.89 MHz among neighbours of 1.55 to 1.60 MHz, and the loop bench's TIE rose to 41.6 ps (`signoff run`, commit 7f69472). Every stage carries all six bits.

**Narrow fine legs.** Fine legs 1 um wide beside starvers of 2.5 um fingers gave 0.37 % a code, because narrow devices carry more current per width. Every device on the starver lines is the same 1 um unit, and the fine legs are 0.42 um units on a line of their own.

**Frequency rose with temperature.** With the earlier bias (V_BE less a PTAT step, plus a PTAT share) the bench's 640 MHz codes drifted +10.6, +8.1 and +21.0 % at tt, ss and ff. A current that fell to 0.45 of its cold value at 125 °C held those codes at tt and ss but not the lowest range, because the range trim stepped the ring's current density, and the codes of different ranges drifted apart by up to 54 points (note on relock after a temperature change). The ranges are now set by capacitance.

**Smaller failures.** A DAC cell of the first DCO that was off had no current path, so its charge kicked the mirror when it turned on (every leg now conducts in both states). Source stepping first failed at ff at range 2, band 0, fine 63 (the default order of gmin and source stepping is kept). A window in the regulator's start-up transient read 0.5 % high, and points read within a few cycles of their operating point moved by up to 0.23 % with the solver; the bench now starts with `istart` and reads settled cycles after band steps in a running ring. A pfet_01v8 reference diode left the NMOS mirror in triode (the PMOS devices are lvt). Starvers as strong as the inverters let a 30 % current step move the frequency by 7 % (the inverters are about three times stronger). The whole divider on `clk` tripled the time per point (a copy of its input inverter loads `clk`). Vectors made by `let` are lost at the next transient, so running estimates are control variables, and a transient that stops early writes 0 Hz, which the post script rejects.
