# Relock after a temperature change

## Failure

The logic stores each ratio's range, band and word at the calibration's temperature and corrects every ratio by one drift register learnt at the active ratio. The DCO's codes move by very different amounts with temperature, so after the die warms or cools most ratio writes start far outside the slew's 1 % and do not relock. At tt the logic stores N = 8 to 13 in range 0 and N = 14 to 16 in range 1. From 27 to 125 °C range 0 moves +26 to +44 % and range 1 about +9.5 %, and from 27 to -40 °C range 0 moves -12 to -16 % and range 1 about -3.5 % (`signoff sim signoff/pll.toml model --corner tt` on commit ac942ef). 690 of the 720 changes in `relock_temperature` do not relock within 10 us, and at ss (calibrated at 125 °C, moved to -40 °C) and ff (at -40 °C, moved to 125 °C) none of the 360 does. At ff the logic stores every ratio in range 0, whose bands move +43 to +81 % from -40 to 125 °C. The `dco` bench reads the same codes from -40 to 125 °C and gives up to +62.0, +59.0 and +76.4 % at tt, ss and ff (clean-clone run on commit a1d7595).

## Cause

The ring is not starved. With `vreg` and `iref` held by ideal sources, the frequency follows the reference current only as its 0.3 to 0.6 power, and at a fixed reference of 24 uA it rises from 27 to 125 °C by +12 % at range 3 and +47 % at range 0 (band 8, fine 32, tt). At range 0 and 125 °C it hardly follows the current at all: 325.8 and 329.3 MHz at band 15 for a reference of 10.3 and 17.8 uA, with `ring1` swinging only from 0.29 to 1.03 V. The dummy switches on the starver nodes set most of that, because they double the starver nodes' capacitance and the output's charge shared into those nodes crosses the next stage's threshold without the starver. With the dummies removed, range 0, band 15 at a fixed 17.8 uA rises +30 % from 27 to 125 °C instead of +64 %. The current's fall with temperature (to 0.58 of its 27 °C value at 125 °C) then meets a different power at every range and band, so no single slope of `iref_dco` holds more than one range. The same behaviour sets the process spread (range 0, band 0, fine 63 runs 1.75 times faster at ff than at ss even with three times the MIM load), which is why the range trim spans 5.5 times the base current and the lowest range runs at the lowest current density.

## Attempts

Scratch copies of the netlists, each run on the chain of bias, regulator, DCO and level shifter at tt with the model bench's own measurements (tuning table, the logic's search, then the stored codes at 27, -40 and 125 °C). The spread is the largest difference between ratios of the shift from 27 °C.

| Change | Spread to -40 and to 125 °C | Other rows |
|---|---|---|
| present DCO | 12.4 and 34.8 % | |
| MIM load and DCO currents three times | 1.8 and 5.4 % | fastest code 758 MHz at tt; the ss run stopped at range 0, band 15, below half its estimate |
| MIM three times, currents 2.4 times, a 5 uA copy of the bias core added to `iref_dco` | 3.3 and 4.9 %, ranges 1 and 2 within 0.6 % | fastest code 766 MHz at tt |
| the same, inverters twice as wide, range currents 3.2, 4.0, 4.8 and 5.6 times the reference | 1.5 and 3.6 %, every stored code within -2.9 to +0.8 % | fastest code 565 MHz at ss, slowest 354 MHz at ff |
| dummy switches removed | range 0, band 15 moves -14.5 % to 125 °C against +54.4 % | range 1 spreads from +6.7 % at band 0 to -13.5 % at band 15 |
| the logic's range trials in the order 1, 2, 0, 3, as the benches' own search | not run | logic bench: relock from N = 9 to 14 in 4937.5 ns (`make logic-bench`) |

Larger MIM loads make the ring more uniform with temperature but not starved: the power stays 0.3 to 0.6, so a range plan narrow enough to keep every ratio at one current density cannot cover the process corners. The DCO that mends this needs starvers that set the current over the whole edge, which none of these copies reached. The rows stay pending (`relock_temperature`, `dco_drift`).
