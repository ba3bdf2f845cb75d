# DCO

## Design

A three-stage current-starved ring on `vreg` (ports: `vreg`, `vss`, `iref`, `band3:0` with frequency falling, `fine5:0` and `range1:0` with frequency rising, `filter_bypass`, `osc`). `iref` (about 18 uA at 27 °C, falling with temperature) feeds an NMOS diode whose copies of 1.4 + 3.6 `range0` + 5.4 `range1` times `iref` drive the PMOS line diode; a unity PMOS copy drives the NMOS line diode. Each line (`pline`, `nline`) passes 1 Mohm of xhigh_po into about 100 pF, a pole near 1.6 kHz; `pline`'s capacitor is tied to `vreg`. `filter_bypass` shorts both resistors at start-up and after a range change. Every device on a line is one unit (NMOS 1/1, PMOS lvt 1/0.5), so the ratios hold at every corner.

Each stage has 200 NMOS and 340 PMOS starver units, so the PMOS side is lightly starved and the NMOS side sets most of the period; the PMOS size also sets the drift over temperature (about +2 % at tt for 20 more units). The fine legs (1 to 32 NMOS units) sit on the NMOS side only, each always conducting and steered at its drain into its starver node or into `dump`. `dump` is the source of a follower on `nline` (100 units, 30-unit bleed), about 45 mV above `vss` at tt, near the starver nodes (about 5 mV when a stage starts to fall), so a leg switched in brings almost no charge into its stage (note on the switching charge), and a parked leg still draws about half its current from `vreg`. There are no dummy switches: a leg's drain node joins its starver node with it, which speeds the edge most at low current (+33 % from fine 0 to 63 at range 0, +7 % at range 3, tt, from the capacitance alone) and keeps the fine range up at ss and in range 0. Its cost is a fine step that falls across the band, 0.30 % at fine 0 to 0.13 % at fine 63 (0.211 % mean, 0.225 % at the 640 MHz code, `dac` bench at tt).

The inverters are much stronger than the starvers; the NMOS inverter is twice minimum length. Each ring node carries 93 fF of MIM and a bank of 1, 2, 4 and 8 MIM units of 2.25 by 2.25 um switched to `vss`. A buffer copies `ring3` to `osc`, and 4 fF on `ring1` and `ring2` stand for its input. The DCO has 111 device lines, 124 instances with the banks flattened, 107 of them MOS (205, 218 and 201 before).

## Results

`signoff sim signoff/pll.toml BENCH --corner X` on commit 5dec2e3 (3dd4be8 differs in a comment), against the README's figures before.

| Row | tt | ss | ff | Before (tt; ss; ff) |
|---|---|---|---|---|
| f_min, f_max (MHz) | 199.0, 1121.2 | 137.9, 869.0 | 291.5, 1483.9 | 202.3, 1021.6; 166.5, 781.9; 292.4, 1364.5 |
| band overlap (%) | 85.8 | 41.7 | 101.3 | 139.8; 66.1; 182.6 |
| drift of the 640 MHz codes (%) | +2.07 (range 1) | -0.24 (range 3) | +40.7 (range 0, pending) | -0.42; -0.42; +8.06 |
| DAC reversals | 0 | | | 0 |
| `loop`: lock, TIE, power, model agreement | 1, 20.7 ps, 3.59 mW, 2.83 % | | | 1, 24.8, 3.35, 1.6 |
| `model`: relock, relock after 20 K | 2.53, 2.63 us | **10.1 us (one miss)**, 2.48 us | | 2.48, 2.60; 2.50, 2.48 |
| `model`: random jitter, fine step | 9.0 ps, 5.9 % | **22.6 ps**, 6.6 % | | 10.0, 21.2; 11.8, 40.2 |
| `model`: bandwidth, lock drops, TIE every ratio, dither tone | 1.379 MHz, 3, 73.4 ps, -50.9 dBc | 0.447 MHz, 14, 69.3 ps, -52.7 dBc | | 0.498, 5, 60.9, -56.4; 1.473, 7, 62.2, -60.6 |
| `model` noise at 1 MHz: own, shared, `vreg`, total (dBc/Hz) | -101.2, -117.6, -101.8, -98.4 | -99.4, -115.4, -98.9, -96.1 | | -98.7, -120.2, -103.8, -97.5; -99.2, -115.9, -101.1, -97.0 |
| `band_change` runts | | 0 (shortest 41.6 %) | | 0 |
| `load_step` recovery | | 187.6 ns (pending) | | 73 ns |
| `supply` | | not measured (below) | | 0.310 % |

Every ratio from 8 to 16 finds a range with 3 % to spare at every corner. At ss the model puts N = 16 at the top of range 1, the lowest current density that reaches it, where the fine step is smallest and `vreg` reaches the ring most; the trimmed bandwidth falls to 0.45 to 0.56 MHz at N = 11, 13, 14 and 16 and relock and random jitter fail there. The `supply` bench interpolates its 320 MHz code as if every fine step were the same share of frequency, so its code ran at 327.7 MHz, outside its tolerance. At ff the 640 MHz code sits at the top of range 0 and drifts +40.7 %.

## Attempts

Scratch decks (build/, not kept) at the model's and the bench's 640 MHz codes; LSB is the mean fine step of the 640 MHz band, overlap the least of bands 0/1 and 14/15.

| Change | tt | ss | Kept |
|---|---|---|---|
| NMOS legs only, 2 units a code, dummies, 200 to 260 PMOS and 168 to 200 NMOS units | LSB 0.14 (0.08 to 0.21), overlap 27 to 43, drift -7.9 to -14.4 | | no |
| no PMOS starvers, 1 unit a code, dummies | LSB 0.18 to 0.21, f_min 370, drift +14 to +24 | | no |
| 600 to 1400 PMOS, 260 NMOS, dummies | LSB 0.15 to 0.18, uniform, drift +16.7 to +24.6 | | no |
| 380 to 450 PMOS, 170 to 210 NMOS, NMOS 1/1, dummies | drift +4 to +16 | overlap 0 to 15 | no |
| 200, 800 fF MIM on each starver node | LSB 0.14 and 0.05 | | no |
| no dummies, 340 PMOS, 200 NMOS, ranges 12/36/54, bank 2.2 um | LSB 0.216, overlap 86, drift +1.44 | overlap 50, drift -0.57 | no: N = 12 had no range at tt |
| range base 14 (commit 2fb2f24) | `model`: relock after 20 K 10.1 us | | no: N = 8 had no range at ff |
| bank unit 2.25 um (commit 5dec2e3) | Results | Results | yes |
| range legs 3.0 and 6.0, 335 PMOS (scratch copy, `signoff sim`) | drift +5.25, relock after 20 K 10.1 us | random jitter 12.1 ps, relock 7.3 us | no |

## Open points

- The rows lost at ss (relock, random jitter) and the `supply` bench's search follow from the fine step that falls across the band and from N = 16 at low current density at ss. Legs on both sides with dummies kept the step within 1.3 to 1 at the cost of the devices this change removes.
- Drift moves several percent with the range that holds 640 MHz; a range plan or a bias slope for each range is not built.
- At ss the schematic reaches 869 MHz, so a ring extracted at 0.8 of it still reaches 640 MHz; the first extraction must confirm it.
- The ring start relies on `.ic` on `xdco.ring1`, which must stay a labelled net.
- Earlier failures are in this note's history: legs switched at their sources moved the filtered lines, narrow legs broke the unit ratio, junction dummies stalled the transient, a leg with no current path kicked the mirror.
