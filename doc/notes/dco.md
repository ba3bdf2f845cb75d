# DCO

## Design

The DCO is a three-stage current-starved ring on `vreg`. The 20 uA from `iref` flows into an NMOS diode (xref), whose copies form a trimmed reference of 20 uA times (1 + 0.2 `range`) in a PMOS diode (xpa). That reference feeds the base leg (four times the reference) and the six binary fine DAC cells (1/36 of the reference for one LSB), which sum into the NMOS starver reference `nbias` through NMOS switches scaled with their cells. A unity copy gives the PMOS starver reference `pbias`. Each ring stage has a PMOS and an NMOS starver at six times its reference. Because the range trim acts on the reference, it scales the ring and DAC currents together.

The inverter devices are much stronger than the starvers (50 um PMOS, 14 um NMOS), so the starvers set the current and the frequency follows it. The starvers are wide at low overdrive and twice the minimum length, to lower their flicker noise and keep their headroom on 1.4 V. The PMOS mirrors and starvers are pfet_01v8_lvt, because a pfet_01v8 diode needs about 1.2 V of gate drive at these currents.

Every ring node carries a fixed MIM capacitor (5.5 by 5.5 um, 64 fF) and a bank of 1, 2, 4 and 8 MIM units (2.5 by 2.5 um, 14 fF each) switched to `vss` by NMOS devices on `band0` to `band3`. The fixed load is mostly MIM so that the band ratio tracks the MIM corner. An off plate floats between 0 V and the ring swing, so its switch never forward biases. An on plate moves by less than 30 mV. A buffer on `vreg` copies `ring3` to `osc`, and equal dummies load `ring1` and `ring2`. Wire loads are estimated at 10 fF on each ring node and on `osc`, 3 fF on each starver node and 20 fF on each bias line.

| Port | Direction | Description |
|---|---|---|
| `vreg`, `vss` | supply | 1.40 V regulated supply and ground |
| `iref` | input | 20 uA into the NMOS reference diode |
| `band3` to `band0` | input | capacitor bank code, frequency falls as it rises |
| `fine5` to `fine0` | input | fine DAC code, frequency rises with it |
| `range1`, `range0` | input | current trim, about 10 % a step, frequency rises with it |
| `osc` | output | buffered ring output, `vreg` swing, duty cycle about 50 % |

## Testbench

The `dco` bench runs the real chain of bias, regulator, DCO and level shifter, with 250 fF on `clk_out` and the divider input inverter on `clk`. Codes are static levels through 1 kohm. For each range, band and fine end (0 and 63) the deck runs one transient at 50 steps a cycle, measures the frequency of `clk` over cycles 6 to 16 and appends a line to `dco_table.txt` in its run folder. The stop time is set from an estimate made from the codes already measured. The post script model/dco_post.py reads the table and prints `f_min_mhz`, `f_max_mhz` and `overlap_pct`, the least overlap of adjacent bands as a share of the band step over every range setting.

## Results

Schematic figures from the `dco` bench under signoff (real bias, regulator and level shifter). Frequencies are in MHz, fine range F is the rise from fine 0 to fine 63, and the current is drawn from `vreg` at band 0 and fine 63.

| Corner | Range | Band 0, fine 0 to 63 | Band 15, fine 0 to 63 | F at band 0 / 15 (%) | Least overlap (%) | Current (mA) |
|---|---|---|---|---|---|---|
| tt | 0 | 576.1 to 707.7 | 256.5 to 322.1 | 22.8 / 25.6 | 181 | 0.84 |
| tt | 1 | 652.4 to 798.4 | 294.4 to 368.5 | 22.4 / 25.1 | 184 | 0.96 |
| tt | 2 | 722.1 to 879.9 | 329.8 to 410.5 | 21.8 / 24.5 | 183 | 1.08 |
| tt | 3 | 786.8 to 953.6 | 363.0 to 449.9 | 21.2 / 24.0 | 182 | 1.19 |
| ss | 0 | 617.7 to 737.0 | 257.6 to 318.5 | 19.3 / 23.6 | 120 | 0.93 |
| ss | 1 | 685.1 to 812.4 | 291.9 to 358.5 | 18.6 / 22.8 | 121 | 1.05 |
| ss | 2 | 744.5 to 876.0 | 322.6 to 392.9 | 17.7 / 21.8 | 117 | 1.16 |
| ss | 3 | 798.0 to 930.9 | 351.1 to 423.4 | 16.7 / 20.6 | 110 | 1.27 |

| Figure | tt | ss | ff |
|---|---|---|---|
| `f_min_mhz` | 256.5 | 257.6 | 287.6 |
| `f_max_mhz` | 953.6 | 930.9 | 1055.8 or more |
| `overlap_pct` | 181 | 110 | 225 |

The ff run reached the bench time limit of 20 minutes at range 3, band 1, so its overlap covers ranges 0 to 2. At ff, band 0 spans 609.1 to 755.8 MHz at range 0 and 854.8 to 1055.8 MHz at range 3, and band 15 at range 0 spans 287.6 to 363.5 MHz.

At tt the fine LSB at fine 0 is 0.39 % (band 0) and 0.42 % (band 15) at range 0, and 0.37 % and 0.40 % at range 3. Near 640 MHz (range 1, band 2) the gain is 2.07 MHz a code, linear within 1 % from fine 28 to 36. At 640 MHz the DCO draws 0.87 mA from `vreg`. The codes below are measured at tt with 20 cycles a point.

| Target | Range | Band | Fine | Frequency (MHz) |
|---|---|---|---|---|
| 640 MHz | 1 | 2 | 36 | 639.8 |
| 320 MHz | 1 | 15 | 20 | 320.0 |

## Open points

- The fine LSB is 0.37 to 0.42 % at fine 0, against 0.23 % in the budget. The overlap left at ss (110 %) allows the DAC to be cut to about two thirds (unit cell W/L from 1/3 to about 2/9), which gives about 0.26 % with 40 % overlap. That change has not been simulated.
- The bench took 16 minutes at tt and 15 minutes at ss on a machine with every core busy, against a target of 10 minutes on one core.
- The ring start relies on `.ic` on `xdco.ring1`, which must remain a labelled net once the layout is extracted.

## Design failures

**PMOS mirror out of saturation.** The first reference diode was pfet_01v8 (W/L 12, L = 1 um), which needs 1.15 V at 20 uA, so the NMOS mirror below it sat at 0.26 V in triode. The PMOS diodes, DAC cells and starvers were changed to pfet_01v8_lvt, which needs about 0.55 V.

**Frequency barely followed the current.** With starvers as strong as the inverters, a 30 % current step moved the frequency by 7 % and the fine DAC covered only 3.7 %. The inverters were made about three times stronger than the starvers and the starver ratio was lowered, which gives an exponent of 0.6 to 0.7 between frequency and current.

**Band overlap lost at ss and range 3.** With ideal supply and reference, the fine range fell from 23 % at range 0 and tt to 12 % at range 3 and ss. When the devices were split into fingers with their own junctions and the band switches widened, the band step grew and the overlap there fell to 14 %. The bank unit was reduced from 2.8 to 2.5 um, which restored 38 %. Most of that compression came from the DAC switch fault below, whose drop grew with the range current.

**Fine DAC not monotonic at the major carry.** Every DAC switch was a minimum device, and the one of `fine5` dropped 0.46 V at 20 uA with its source near 0.74 V, which pushed its cell into triode. Code 32 then ran 0.8 % slower than code 30 at tt. The switches are now scaled with their cells (one minimum device per LSB), and `nbias` now rises by 0.29 to 0.35 mV at every code step from 0 to 63 (tt, range 1).

**Whole divider as the clock load.** Simulating the divider on `clk` tripled the time per point. The bench loads `clk` with a copy of the divider input inverter instead.

**Estimates lost between runs.** Vectors made by `let` belong to the current plot, so values stored before a transient are not visible after it. The running estimates are kept in control variables (`set`). A transient that stops early leaves the previous plot current, where a measure would silently succeed, so the deck checks the end time of every run and writes 0 Hz, which the post script rejects.
