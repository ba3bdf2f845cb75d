# DCO

## Design

The DCO is a three-stage current-starved ring on `vreg`. The current from `iref` (about 18 uA at 27 °C, falling with temperature) flows into an NMOS diode (xref), whose copies of 1.4 + 3.6 `range0` + 5.4 `range1` times `iref` are switched at their drains into the PMOS line diode (xpa). A unity PMOS copy feeds the NMOS line diode (xnd). Each diode drives its gate line (`pline`, `nline`) through 1 Mohm of xhigh_po poly into about 100 pF of MOS capacitance, a pole near 1.6 kHz. The PMOS line's capacitor is tied to `vreg`, so the line follows the rail above the pole. `filter_bypass` shorts both resistors at start-up and for 40 reference cycles after a range change.

Every device on a line is one unit (NMOS W/L 1/1, PMOS lvt 1/0.5), so the ratios hold at every corner. Each stage has 200 NMOS starver units and 340 PMOS starver units, so the PMOS side is lightly starved and the NMOS side sets most of the period. The fine legs of bits 0 to 5 (1 to 32 NMOS units) sit on the NMOS side only. Each leg always conducts and is steered at its drain, into its stage's starver node or into `dump`, so the line sees no step of charge. `dump` is the source of a follower on `nline` (xdump_follower, 100 units, with a 30-unit bleed), so it sits about 45 mV above `vss` at tt, near the starver nodes (about 5 mV when a stage starts to fall, 47 mV mean), and a leg switched in brings almost no charge into its stage. A parked leg conducts from `vreg` through the follower all the time, at about half its current in the stage, so the ring's current from `vreg` still falls with the code as before.

A leg's drain node joins its starver node with it, so the code also adds starver node capacitance, which speeds the falling edge most at low current (the capacitance alone moves the frequency by +33 % from fine 0 to 63 at range 0 and +7 % at range 3, tt). There are no dummy switches: the capacitance keeps the fine range up at ss and in range 0, where the NMOS current alone moves the frequency least, and it rises with the code as the current does, so the DAC stays monotonic. Its cost is a fine step that falls across the band, 0.30 % a code at fine 0 to 0.13 % at fine 63 (0.211 % mean, 0.225 % at the 640 MHz code) in the 640 MHz band at tt (`dac` bench).

The inverter devices are much stronger than the starvers. The NMOS inverter device is twice minimum length for its flicker on the edges. Every ring node carries a fixed MIM capacitor (93 fF) and a bank of 1, 2, 4 and 8 MIM units (2.25 by 2.25 um, about 11 fF each) switched to `vss` on `band0` to `band3`. A buffer on `vreg` copies `ring3` to `osc`, and 4 fF on `ring1` and `ring2` stand for its input. Wire loads are estimated at 10 fF on each ring node and on `osc`, 5 fF on each starver node and 20 fF on each line and on `dump`.

The DCO has 111 device lines (124 instances with the banks flattened, 107 of them MOS devices), against 205 (218, 201) before the fine legs moved to one side.

| Port | Direction | Description |
|---|---|---|
| `vreg`, `vss` | supply | 1.40 V regulated supply and ground |
| `iref` | input | about 18 uA at 27 °C into the NMOS reference diode, falling with temperature |
| `band3` to `band0` | input | capacitor bank code, frequency falls as it rises |
| `fine5` to `fine0` | input | fine DAC code, frequency rises with it |
| `range1`, `range0` | input | current trim, frequency rises with it |
| `filter_bypass` | input | high shorts the gate line filters, at start-up and after a range change |
| `osc` | output | buffered ring output, `vreg` swing |

## Testbench

The `dco` bench runs the chain of bias, regulator, DCO and level shifter with the codes as static levels through 1 kohm. Each range, band and fine end runs one transient from the operating point (`.ic` pulls `ring1` low), about 10 cycles long, and `model/dco_post.py` prints `f_min_mhz`, `f_max_mhz` and `overlap_pct`. The deck then finds the codes that calibration would store for 640 MHz (the range whose reach centres 640 MHz best with 3 % to spare, the band whose fine code is nearest 32) and measures them at -40 and 125 °C (`drift_pct`). The window reads about 0.4 % above the settled frequency, because `vreg` is still rising.

## Results

| Row | tt | ss | ff | Before (tt, ss, ff) |
|---|---|---|---|---|
| f_min, f_max (MHz) | 199.0, 1121.2 | 137.9, 869.0 | 291.5, 1483.9 | 202.3, 1021.6; 166.5, 781.9; 292.4, 1364.5 |
| band overlap (%) | 85.8 | 41.7 | 101.3 | 139.8, 66.1, 182.6 |
| drift of the 640 MHz codes (%) | +2.07 (range 1) | -0.24 (range 3) | +40.7 (range 0) | -0.42, -0.42, +8.06 |
| DAC reversals, 640 MHz band | 0 | | | 0 |

`signoff sim` of the `dco` bench at each corner and of the `dac` bench at tt on commit 5dec2e3. Every ratio from 8 to 16 finds a range with 3 % to spare at every corner. At ff the 640 MHz code now sits at the top of range 0, the lowest current density, so its drift is far worse than before (pending row).

## Attempts

Scratch decks of the chain (build/, not kept) at the model's and the bench's 640 MHz codes. LSB is the mean fine step of the 640 MHz band (min to max), overlap the least of bands 0/1 and 14/15 over the ranges, drift the bench's codes from -40 to 125 °C.

| Change, against the committed design before | tt | ss | Kept |
|---|---|---|---|
| NMOS legs only, 2 units a code, dummies, 200/200 starvers | LSB 0.14 (0.08 to 0.21), overlap 27, drift -14.4 (range 3) | | no |
| the same with 231/168 and 260/168 PMOS/NMOS starvers | overlap 37 to 43, drift -7.9 to -12.8 (range 2) | | no |
| no PMOS starvers, 1 unit a code, dummies | LSB 0.19 (0.18 to 0.21), f_min 370, drift +14 to +24 | | no |
| PMOS starvers of 600 to 1400 units, 260 NMOS, dummies | LSB 0.15 to 0.18, uniform, drift +16.7 to +24.6 (range 1) | | no |
| 380 to 450 PMOS, 170 to 210 NMOS, NMOS unit 1/1, dummies | LSB 0.15 to 0.23, drift +4 to +16 (range 1 or 2) | overlap 0 to 15, drift +1 to +3 | no |
| 200 fF and 800 fF MIM on each starver node | fine step 0.14 and 0.05 %, `vreg` sensitivity up | | no |
| no dummies, 340 PMOS, 200 NMOS, range legs 12/36/54, bank unit 2.2 um | LSB 0.216 (0.14 to 0.31), overlap 86, drift +1.44 | LSB 0.16, overlap 50, drift -0.57 | no: N = 12 missed range 0 at tt |
| the same with range base 14 (commit 2fb2f24, `signoff sim`) | f_min 214.1, overlap 111.6, drift +2.00; `model`: relock_warm 10.1 us (one miss) | f_min 153.5, overlap 63.1, drift -0.35 | no: range 0 started at 311 MHz at ff, so N = 8 had no range with 3 % to spare |
| bank unit 2.25 um (commit 5dec2e3, committed) | see Results | see Results | yes |

## Open points

- The fine step falls across the band (0.31 to 0.13 % at tt), because both the NMOS current's share and the starver node capacitance act less as the code rises. The mean (0.211 %) and the step at the 640 MHz code (0.225 %) are within the 0.23 % of the plan, the steps below fine 15 are not (up to 0.30 %).
- The drift over temperature depends on the current density at the stored code, so it moves by several percent with the range that holds 640 MHz; the PMOS starver size sets it (about +2 % at tt for 20 more units). At ff the 640 MHz code sits at the top of range 0 and drifts +40.7 % (+8.06 % before, both pending); a range plan that puts it higher at ff, or a bias slope for each range, is not built.
- At ss the schematic reaches 861 MHz, so an extracted ring at 0.8 of it still reaches 640 MHz; the first extraction must confirm it.
- The ring start relies on `.ic` on `xdco.ring1`, which must remain a labelled net once the layout is extracted.

## Design failures kept in mind

Earlier failures are in the history of this note. Those that still shape the design: switching legs at their sources moved the filtered lines (legs are steered at their drains); legs 1 um wide beside wider starvers broke the unit ratio (every line device is one unit); junction diodes as dummies stalled the transient; a leg off with no current path kicked the mirror when it turned on (every leg conducts in both states); the bench's 18-cycle points at ff ran past 20 minutes (about 10 cycles now).
