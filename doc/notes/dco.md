# DCO

## Design

The DCO is a three-stage current-starved ring on `vreg`. The current from `iref` (about 17 uA at 27 °C, falling with temperature so that the frequency at fixed codes stays nearly flat) flows into an NMOS diode (xref), whose copies form a trimmed reference of `iref` times (1 + 0.8 `range`) in a PMOS diode (xpa). That reference feeds the base leg (four times the reference) and the six binary fine DAC cells (1/60 of the reference for one LSB), which sum into the NMOS starver reference `nbias` through NMOS switches scaled with their cells. A unity copy gives the PMOS starver reference `pbias`. Each ring stage has a PMOS and an NMOS starver at six times its reference. Because the range trim acts on the reference, it scales the ring and DAC currents together.

The inverter devices are much stronger than the starvers (50 um PMOS, 14 um NMOS), so the starvers set the current and the frequency follows it. The starvers are wide at low overdrive and twice the minimum length, to lower their flicker noise and keep their headroom on 1.4 V. The PMOS mirrors and starvers are pfet_01v8_lvt, because a pfet_01v8 diode needs about 1.2 V of gate drive at these currents.

Every ring node carries a fixed MIM capacitor (6.65 by 6.65 um, 93 fF) and a bank of 1, 2, 4 and 8 MIM units (2.5 by 2.5 um, 14 fF each) switched to `vss` by NMOS devices on `band0` to `band3`. The fixed load is mostly MIM so that the band ratio tracks the MIM corner. An off plate floats between 0 V and the ring swing, so its switch never forward biases. An on plate moves by less than 30 mV. A buffer on `vreg` copies `ring3` to `osc`, and equal dummies load `ring1` and `ring2`. Wire loads are estimated at 10 fF on each ring node and on `osc`, 3 fF on each starver node and 20 fF on each bias line.

The fine LSB, the band step and the span of one range setting are set together. The DAC unit cell (W/L 1/5, L = 5 um) gives about 0.23 % of frequency a code at fine 0 and tt. The band overlap then binds at bands 0 and 1 at ss and range 3, where the fine range shrinks to 10.7 %. The fixed load was sized so that the band 0 step there is 6.6 %, which leaves 55 % overlap. The unit is about 0.07 of the band 0 node load, so the bank spans 2.0 to 1 in frequency and one range setting covers 2.2 to 2.4 to 1 with the fine range.

| Port | Direction | Description |
|---|---|---|
| `vreg`, `vss` | supply | 1.40 V regulated supply and ground |
| `iref` | input | about 17 uA at 27 °C into the NMOS reference diode, 11 to 24 uA over temperature and corners |
| `band3` to `band0` | input | capacitor bank code, frequency falls as it rises |
| `fine5` to `fine0` | input | fine DAC code, frequency rises with it |
| `range1`, `range0` | input | current trim, 80 % of `iref` a step, frequency rises with it |
| `osc` | output | buffered ring output, `vreg` swing, duty cycle about 50 % |

## Testbench

The `dco` bench runs the real chain of bias, regulator, DCO and level shifter, with 250 fF on `clk_out` and the divider input inverter on `clk`. Codes are static levels through 1 kohm. For each range, band and fine end (0 and 63) the deck runs one transient from the operating point, in which `.ic` pulls `ring1` low to start the ring. The frequency is estimated from the codes already measured, and the run lasts about 10 cycles at 50 steps a cycle. The first point has no estimate and runs 20 ns at 16 ps steps. The frequency of `clk` is measured over at most 6 cycles from rise 3, and the cycle count is taken from rises 3 and 4 and the last rise, so a ring slower than its estimate gives fewer cycles rather than a failed measure. Each point appends a line to `dco_table.txt` in its run folder. The post script model/dco_post.py reads the table and prints `f_min_mhz`, `f_max_mhz` and `overlap_pct`, the least overlap of adjacent bands as a share of the band step over every range setting. It rejects a table that lacks a range setting, a band or a fine end.

After the sweep, the deck finds the codes that calibration would store for 640 MHz at the corner's own temperature and measures them at -40 and 125 °C within the same run (`option temp` after each `reset`). The range is the one whose reach, from band 15 at fine 0 to band 0 at fine 63, centres 640 MHz best with at least 3 % to spare at both ends. Within it the band is the one whose interpolated fine code for 640 MHz is nearest 32. One point at that code and one correction by the band's mean fine step give the stored code, which runs within 1 % of 640 MHz. The two end points follow, and the deck writes the three to `dco_drift.txt`. The post script prints `drift_pct`, the change from -40 to 125 °C as a share of the frequency at -40 °C, with `cold_mhz` and `hot_mhz` (row `dco_drift`, ±3 %). It fails when a row is missing, when the codes differ between rows or when the stored code misses 640 MHz by more than 1 %.

The window is early on purpose. When the ring starts, its load on the regulator changes, and `vreg` rises by about 18 mV over 150 ns and settles back to its operating point within about 1.5 us. With the previous DAC and fixed load, at range 1, band 2 and fine 36 (tt), the frequency read 637.9 MHz over cycles 3 to 9, 638.8 MHz over cycles 6 to 16, 649 MHz at 150 to 200 ns and 635.5 MHz after 1.5 us. The bench therefore reads about 0.4 % above the settled frequency. The offset is common to neighbouring points, so the overlap is barely affected.

The bench took 6.2 minutes at tt, 6.0 minutes at ss and 12.9 minutes at ff, with the three corners running at once on a shared machine. At ff the operating point of the chain needs source stepping after both gmin stepping methods fail (about 3000 iterations, against 220 at tt), which doubles the time a point.

## Results

Schematic figures from the `dco` bench under signoff at each corner (schematic netlists of bias, regulator, dco and level_shifter). Frequencies are in MHz, the fine range F is the rise from fine 0 to fine 63, and the current is drawn from `vreg` at band 0 and fine 63.

| Corner | Range | Band 0, fine 0 to 63 | Band 15, fine 0 to 63 | F at band 0 / 15 (%) | Least overlap (%) | Current (mA) |
|---|---|---|---|---|---|---|
| tt | 0 | 485.6 to 552.0 | 236.4 to 271.1 | 13.7 / 14.7 | 96 | 0.75 |
| tt | 1 | 551.7 to 626.2 | 271.9 to 311.0 | 13.5 / 14.4 | 99 | 0.87 |
| tt | 2 | 612.5 to 693.6 | 303.6 to 347.7 | 13.2 / 14.5 | 100 | 0.97 |
| tt | 3 | 668.9 to 755.6 | 334.5 to 381.7 | 13.0 / 14.1 | 99 | 1.08 |
| ss | 0 | 515.1 to 578.3 | 237.4 to 270.6 | 12.3 / 14.0 | 63 | 0.84 |
| ss | 1 | 574.5 to 642.0 | 268.9 to 305.4 | 11.8 / 13.6 | 62 | 0.95 |
| ss | 2 | 626.5 to 697.1 | 297.0 to 336.1 | 11.3 / 13.1 | 60 | 1.06 |
| ss | 3 | 673.5 to 745.4 | 322.9 to 363.4 | 10.7 / 12.5 | 55 | 1.15 |
| ff | 0 | 517.0 to 589.3 | 265.3 to 304.9 | 14.0 / 14.9 | 120 | 0.74 |
| ff | 1 | 592.9 to 676.2 | 307.2 to 352.3 | 14.0 / 14.7 | 129 | 0.86 |
| ff | 2 | 664.5 to 757.5 | 346.0 to 397.5 | 14.0 / 14.9 | 128 | 0.98 |
| ff | 3 | 732.0 to 833.8 | 383.6 to 440.9 | 13.9 / 14.9 | 132 | 1.09 |

The least overlap is always between bands 0 and 1. The band step falls from 5.7 to 7.1 % at band 0 to 3.1 to 3.6 % at band 14.

| Figure | tt | ss | ff |
|---|---|---|---|
| `f_min_mhz` | 236.4 | 237.4 | 265.3 |
| `f_max_mhz` | 755.6 | 745.4 | 833.8 |
| `overlap_pct` | 96.2 | 55.0 | 120.4 |

The range trim must find a setting whose band 15 at fine 0 runs below 320 MHz and whose band 0 at fine 63 runs above 640 MHz. At least one setting does so at each corner, and the table lists the one with the larger margins.

| Corner | Range | Band 15, fine 0 (MHz) | Band 0, fine 63 (MHz) | Margins (%) |
|---|---|---|---|---|
| tt | 2 | 303.6 | 693.6 | 5.4 / 8.4 |
| ss | 2 | 297.0 | 697.1 | 7.7 / 8.9 |
| ff | 1 | 307.2 | 676.2 | 4.2 / 5.7 |

The fine LSB at fine 0 comes from point runs of fine 0 and 1 on the same chain, each over six cycles from rise 3 at 16 ps steps.

| Corner | Range | LSB at band 0 (%) | LSB at band 15 (%) |
|---|---|---|---|
| tt | 0 | 0.226 | 0.241 |
| tt | 1 | 0.230 | 0.242 |
| tt | 2 | 0.218 | 0.239 |
| tt | 3 | 0.209 | 0.236 |
| ss | 0 | 0.207 | 0.233 |
| ss | 3 | 0.191 | 0.213 |
| ff | 0 | 0.227 | 0.248 |
| ff | 3 | 0.242 | 0.249 |

The step at the major carry (fine 31 to 32) is 0.197 % at tt, range 3, band 0, 0.218 % at tt, range 0, band 15 and 0.168 % at ss, range 3, band 0, in line with the steps beside it (0.17 % from fine 15 to 16 at ss).

Near 640 MHz at tt the gain is 1.31 MHz a code (0.205 %) at range 2, band 0 and 1.22 MHz a code (0.191 %) at range 3, band 2, linear within 1 % over 8 codes. At 0.205 % a code the modulator's deterministic TIE at N = 16 is about 19 ps (2 LSB times 4.69 ns). At 640 MHz the DCO draws 0.89 mA from `vreg` at range 2, band 0 and 1.02 mA at range 3, band 2. The codes below come from the same point runs. The first row of each corner is in the range that the trim chooses, at the band whose code is nearer 32, and the other rows are alternatives.

| Corner | Target | Range | Band | Fine | Frequency (MHz) |
|---|---|---|---|---|---|
| tt | 640 MHz | 2 | 0 | 21 | 640.6 |
| tt | 640 MHz | 3 | 2 | 39 | 640.5 |
| tt | 320 MHz | 2 | 15 | 22 | 319.7 |
| ss | 640 MHz | 2 | 1 | 51 | 639.9 |
| ss | 640 MHz | 2 | 0 | 11 | 640.0 |
| ss | 640 MHz | 3 | 2 | 47 | 640.3 |
| ff | 640 MHz | 1 | 0 | 36 | 640.5 |
| ff | 640 MHz | 2 | 2 | 36 | 639.9 |

## Open points

- One range setting covers 2.2 to 2.4 to 1, against 2.9 in the budget, because the binary bank has its largest fractional step at band 0 and the overlap binds there. Bands 14 and 15 overlap by 244 to 348 %, most of which is unused. A bank with equal fractional steps would need a decoder on the band code. The margins of the range trim at ff (4.2 and 5.7 %) are the smallest.
- The extracted ring will run slower than these figures, and the range trim spans only 1.3 to 1.4 to 1. The fixed load should be revisited with the first extraction.
- The ring start relies on `.ic` on `xdco.ring1`, which must remain a labelled net once the layout is extracted.

## Design failures

**Fine LSB over budget.** With a DAC unit cell of W/L 1/3 (1/36 of the reference), the LSB at fine 0 was 0.37 to 0.42 % at tt. A cell of 2/9 alone gave 0.25 % and left 40 % overlap at ss and range 3, so the band step had to shrink with the fine range. The cell is now 1/5 and the fixed load was raised from 64 to 93 fF, which gives 0.21 to 0.24 % at tt and 55 % overlap at ss. The frequencies at fixed codes fell by 8 % (band 15) to 16 % (band 0), which the range trim takes up.

**Bench time-out at ff.** Each point ran 18 cycles at 85 % of its estimate, about 1060 steps, and the operating point at ff needs more than ten times the iterations of tt. The ff run stopped at 20 minutes in range 3. The points now run about 10 cycles, which gave 6.2 minutes at tt and 12.9 minutes at ff.

**Bench frequency followed the regulator.** The window of cycles 6 to 16 fell inside the regulator's start-up transient, so each point read about 0.5 % above the settled frequency while the frequency still rose by 0.03 % a cycle. The window now ends at rise 9, where the reading is 0.4 % high and the rise within the window is smaller.

**PMOS mirror out of saturation.** The first reference diode was pfet_01v8 (W/L 12, L = 1 um), which needs 1.15 V at 20 uA, so the NMOS mirror below it sat at 0.26 V in triode. The PMOS diodes, DAC cells and starvers were changed to pfet_01v8_lvt, which needs about 0.55 V.

**Frequency barely followed the current.** With starvers as strong as the inverters, a 30 % current step moved the frequency by 7 % and the fine DAC covered only 3.7 %. The inverters were made about three times stronger than the starvers and the starver ratio was lowered, which gives an exponent of 0.6 to 0.7 between frequency and current.

**Band overlap lost at ss and range 3.** With ideal supply and reference, the fine range fell from 23 % at range 0 and tt to 12 % at range 3 and ss. When the devices were split into fingers with their own junctions and the band switches widened, the band step grew and the overlap there fell to 14 %. The bank unit was reduced from 2.8 to 2.5 um, which restored 38 %. Most of that compression came from the DAC switch fault below, whose drop grew with the range current.

**Fine DAC not monotonic at the major carry.** Every DAC switch was a minimum device, and the one of `fine5` dropped 0.46 V at 20 uA with its source near 0.74 V, which pushed its cell into triode. Code 32 then ran 0.8 % slower than code 30 at tt. The switches are now scaled with their cells (one minimum device per LSB), and `nbias` now rises by 0.29 to 0.35 mV at every code step from 0 to 63 (tt, range 1).

**Whole divider as the clock load.** Simulating the divider on `clk` tripled the time per point. The bench loads `clk` with a copy of the divider input inverter instead.

**Estimates lost between runs.** Vectors made by `let` belong to the current plot, so values stored before a transient are not visible after it. The running estimates are kept in control variables (`set`). A transient that stops early leaves the previous plot current, where a measure would silently succeed, so the deck checks the end time of every run and writes 0 Hz, which the post script rejects.
