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

The window is early on purpose, because `vreg` rises by about 18 mV over 150 ns after the ring starts and settles within about 1.5 us, so the bench reads about 0.4 % above the settled frequency, an offset common to neighbouring points.

## Results

The corner figures of the `dco` bench are in the README with the run that made them. The stored 640 MHz codes and their drift on the earlier regulator, from `signoff sim signoff/pll.toml dco --corner X` after its reference filter was added (commit ea75b64), are below. On the rebuilt regulator the drift is -2.92, +5.64 and -2.37 % (README).

| Corner | Range | Band | Fine | At the corner (MHz) | At -40 °C (MHz) | At 125 °C (MHz) | Drift (%) |
|---|---|---|---|---|---|---|---|
| tt (27 °C) | 2 | 5 | 22 | 640.3 | 637.6 | 618.0 | -3.07 |
| ss (125 °C) | 3 | 2 | 34 | 640.2 | 611.5 | 640.2 | +4.69 |
| ff (-40 °C) | 1 | 8 | 29 | 640.4 | 640.4 | 625.1 | -2.40 |

The fine LSB at fine 0 was 0.21 to 0.24 % at tt, 0.19 to 0.23 % at ss and 0.23 to 0.25 % at ff (point runs of fine 0 and 1 at ranges 0 and 3, bands 0 and 15, with the earlier range trim). The step at the major carry lies among its neighbours since the DAC's dump path.

The DCO's own reference path carries a small share of the noise at 10 kHz but most of the shared noise at 100 kHz to 1 MHz. The note on the DCO's shared noise gives the attempts to remove it, of which the filtered current path is the latest.

## Open points

- The frequency at the stored 640 MHz codes moves by -2.92 % (tt), +5.64 % (ss) and -2.37 % (ff) from -40 to 125 °C in the clean-clone run on commit a99cd23, against ±3 %. The ss case comes from the fine DAC's lost headroom at range 3 and -40 °C, which also breaks the band overlap at that crossing.
- One range setting covers 2.2 to 2.4 to 1, because the binary bank has its largest fractional step at band 0, so the range trim spans 1.9 to 2.2 to 1 (0.8 of `iref` a step) and the total reach is 5 to 1 at tt.
- At ss only range 3 reaches 640 MHz, with 17 % to spare. An extracted ring at 0.8 of the schematic would reach about 600 MHz there, so the fixed load must be revisited with the first extraction.
- At ff, range 3 draws 2.1 mA from `vreg` at band 0, fine 63, above the regulator's 2 mA rating. Calibration never selects it at ff, since 640 MHz lies in range 0 or 1 there.
- The ring start relies on `.ic` on `xdco.ring1`, which must remain a labelled net once the layout is extracted.

## Design failures

**Off DAC cells pushed charge into the mirror.** A fine DAC cell that was off had no current path, so its drain rose to `vreg`, and when its switch closed that charge went into `nbias` and `iref_pa`. The ring then ran about 10 % fast for a few periods, and at ff, where the stored word sits at the major carry, one dither visit to fine 31 moved the edges by up to 775 ps. Every cell now has a complementary switch into `ndump`, a diode copy of `xnbias`, so an off cell keeps conducting at about the voltage of `nbias`. The loop note gives the figures (section on the gap at ff).

**Frequency rose about 0.33 %/K at fixed codes.** The DCO current was a copy of the PTAT beta multiplier, and the ring itself, lightly starved, runs about 50 % faster at 125 °C than at -40 °C at a fixed current, because its inverters' threshold falls. The frequency at range 2, band 5, fine 26 rose by about 80 % from -40 to 125 °C at tt. The bias now gives a falling V_BE/R current with a small PTAT share (see the bias notes), and the range trim was widened from 20 % to 80 % of `iref` a step to cover the process spread that temperature no longer offsets. The drift row is not met, after these attempts:

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | V_BE/R alone, 21 uA at 27 °C, previous range trim, fixed codes range 2, band 0, fine 21 (scratch deck of the same chain) | -5.8 % | -4.9 % | -0.4 % |
| 2 | V_BE less a PTAT step over 38 kohm, plus 1.3 uA PTAT, range trim 0.8 a step, stored 640 MHz codes (`dco` bench) | -3.43 % | +6.91 % | -3.23 % |
| 3 | as 2 with the PMOS reference mirror and the DAC twice as wide, so the mirror keeps its headroom at ss and -40 °C (scratch, range 3, band 2, fine 44 at ss and range 3, band 9, fine 32 at tt) | -4.2 % | +6.4 % | not run |

Attempt 3 was not kept, because at ss the drift grows with the range setting (+0.8 % at range 1, +6.6 % at range 3) while at tt it falls, and the cause, the fine DAC's lost headroom at range 3 when cold, is not mended by a wider mirror (crossings note).

**Operating point at ff.** Source stepping first halved the time of an ff point but failed at range 2, band 0, fine 63, so the deck keeps ngspice's default order of gmin and source stepping.

**Fine LSB over budget.** A DAC cell of W/L 1/3 gave 0.37 to 0.42 % a code at tt. The cell is now 1/5 with the fixed load raised from 64 to 93 fF, which gives 0.21 to 0.24 % at tt and 55 % overlap at ss.

**Bench time-out at ff.** Points of 18 cycles ran past 20 minutes at ff. They now run about 10 cycles (6.2 minutes at tt, 12.9 at ff in that run).

**Bench frequency followed the regulator.** A window of cycles 6 to 16 lay in the regulator's start-up transient and read 0.5 % high while still rising, so the window now ends at rise 9 (0.4 % high, common to neighbouring points).

**PMOS mirror out of saturation.** The first reference diode was pfet_01v8 (W/L 12, L = 1 um), which needs 1.15 V at 20 uA, so the NMOS mirror below it sat at 0.26 V in triode. The PMOS diodes, DAC cells and starvers were changed to pfet_01v8_lvt, which needs about 0.55 V.

**Frequency barely followed the current.** With starvers as strong as the inverters, a 30 % current step moved the frequency by 7 % and the fine DAC covered only 3.7 %. The inverters were made about three times stronger than the starvers and the starver ratio was lowered, which gives an exponent of 0.6 to 0.7 between frequency and current.

**Band overlap lost at ss and range 3.** With ideal supply and reference, the fine range fell from 23 % at range 0 and tt to 12 % at range 3 and ss. When the devices were split into fingers with their own junctions and the band switches widened, the band step grew and the overlap there fell to 14 %. The bank unit was reduced from 2.8 to 2.5 um, which restored 38 %. Most of that compression came from the DAC switch fault below, whose drop grew with the range current.

**Fine DAC not monotonic at the major carry.** Every DAC switch was a minimum device, and the one of `fine5` dropped 0.46 V at 20 uA with its source near 0.74 V, which pushed its cell into triode. Code 32 then ran 0.8 % slower than code 30 at tt. The switches are now scaled with their cells (one minimum device per LSB), and `nbias` now rises by 0.29 to 0.35 mV at every code step from 0 to 63 (tt, range 1).

**Whole divider as the clock load.** Simulating the divider on `clk` tripled the time per point. The bench loads `clk` with a copy of the divider input inverter instead.

**Estimates lost between runs.** Vectors made by `let` belong to the current plot, so values stored before a transient are not visible after it. The running estimates are kept in control variables (`set`). A transient that stops early leaves the previous plot current, where a measure would silently succeed, so the deck checks the end time of every run and writes 0 Hz, which the post script rejects.
