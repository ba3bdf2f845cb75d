# Relock after a temperature change

## Failure

The logic corrects every ratio's stored word by one drift register learnt at the active ratio, but the stored codes move apart with temperature. At tt, from 27 to 125 °C, range 0 (N = 8 to 13) moves +26 to +44 % and range 1 (N = 14 to 16) about +9.5 % (`signoff sim signoff/pll.toml model --corner tt` on commit ac942ef), so ratio writes start far outside the slew's 1 %: 690 of 720 changes in `relock_temperature` do not relock within 10 us, and none of 360 at ss or ff. The `dco` bench gives drifts up to +62.0, +59.0 and +76.4 % at tt, ss and ff (clean-clone run on commit a1d7595).

## Cause

The ring runs on a current-fed supply rather than starved. A stage switches while its input is near mid-rail, because its starver node, charged to the rail while the stage is off, gives the first part of the edge; the current only sets how far the starver nodes sag (at range 0 and 125 °C `ring1` swings 0.29 to 1.03 V). With ideal `vreg` and `iref` (tt, bands 0 to 15, fine 32) the frequency follows the current as its 0.3 to 0.6 power and `vreg` strongly (1.6 to 2.1 times the frequency at 1.8 V), and at a fixed current it rises from -40 to 125 °C by +105 to +121 % at range 0, +53 to +58 % at range 1 and +30 % at range 3: the swing sits nearer the threshold at low current density. The range trim steps the density 5.5 times, so no single slope of `iref_dco` holds more than one range.

## Attempts

Scratch netlists from commit 3f9f44b. Chain: bias, regulator, DCO and level shifter through the model bench's measurements (tuning table, the logic's search, stored codes at 27, -40 and 125 °C). Ideal: `vreg` and `iref` ideal, tt. Spread: largest difference between ratios of the shift from 27 °C, to -40 and to 125 °C.

| Change | Result | Not kept because |
|---|---|---|
| present DCO (chain) | spread 12.4 and 34.8 % at tt | |
| MIM load and currents ×3 (chain) | 1.8 and 5.4 % | the ss search stopped at range 0, band 15 |
| the same, currents ×2.4, 5 uA PTAT share in `iref_dco` (chain) | 3.3 and 4.9 % | fastest code 766 MHz at tt |
| MIM ×3, inverters ×2, 5 uA PTAT share, ranges 7.7 to 13.4 times the reference (chain) | 1.5 and 3.6 % | fastest 565 MHz at ss, slowest 354 MHz at ff |
| the same, ranges 6.7 to 13.9 times (chain) | every stored code -1.8 to +1.5 % from 27 °C at tt (+3.4 % at most from -40 to 125 °C) | fastest 571 MHz at ss, slowest 323 MHz at ff; 3.25 mA from an ideal `vreg` at 640 MHz against 1.17 mA, beyond the regulator's 2 mA |
| the same, ranges 5.5 to 17.5 times (chain) | slowest 284 MHz at ff | 9.4 % spread at ff, fastest 609 MHz at ss |
| fixed MIM ×2, ranges 6.0 to 15.6 times (chain) | fastest 711 MHz at ss | slowest 330 MHz at ff, 6.7 % spread at ss |
| band unit ×1.3, ranges 6.0 to 16.2 times, then a 10 uA PTAT share (chain) | 2.5 and 3.8 %, then 4.6 and 7.1 % | fastest 598 and 627 MHz at ss |
| no dummy switches (chain) | range 0, band 15 to 125 °C -14.5 % against +54.4 % | range 1 spreads +6.7 to -13.5 % over its bands |
| switches at the rails, starvers on the ring node (ideal) | 103 MHz at range 2, band 8, against 615 | the node between switch and starver feeds the opposite edge; 90 to 114 MHz with twice the current |
| starvers and fine legs at 0.42 of their width, no dummy switches (ideal) | power 0.42 to 0.73; slope +47 to +64, +33 to +38 and +20 % at ranges 0, 1 and 3 | slopes still differ between ranges; the starvers' flicker by area rises about 3.8 dB (not run) |
| inverters a fifth as wide, or LVT inverters (ideal) | slope at fixed current +18 to +45 %, with LVT -21 to +55 % | the ring then follows its current only as its 0.04 to 0.48 power, too little for the fine DAC and the range trim |
| a cascode between starver and switch (ideal) | power 0.31 to 0.45, slope +11 to +34 % | 0.57 to 0.72 of the frequency; the node behind the cascode still gives its charge |
| MIM ×3, inverters ×2, 5 uA PTAT share, a bank of the same units on each starver node, ranges 9.0 to 15.6 times (chain) | 2.2 and 3.3 %; with the band unit ×1.5, 2.5 and 4.0 % | fastest 595 MHz at ss, slowest 426 and 355 MHz at ff |
| a band bank on the starver nodes too (ideal) | power 0.38 to 0.40 over range 0's bands against 0.38 to 0.52 | slopes at fixed current still differ between ranges |
| the logic's range trials in the order 1, 2, 0, 3 | not run on the chain | logic bench relock from N = 9 to 14 in 4937.5 ns (`make logic-bench`) |

## What the mend needs

A ring whose frequency follows its current. One code runs 1.72 to 1.74 times faster at ff and -40 °C than at ss and 125 °C on the present DCO (range_low and range_high, clean-clone run on commit faf0158) and 1.74 to 1.86 times on the copies with a bank on the starver nodes, so the range trim must step the current density widely, and the density sets the temperature slope; the plan's range steps of about 20 % cannot cover that spread. What keeps the ring from being starved is the charge that each starver node stores at the rail while its stage is off. Most of it is the starvers' own junctions and overlap, whose area the noise budget sets, with the dummy switches and the inverters' sources. A starver that conducts while its stage is off (steered to a dump) holds that node but draws its current all the time, and a cascode does not hold it. Raising the load instead (the MIM ×3 copies) brings the stored codes together at tt but costs three times the current and a regulator pass device for it, and still misses the reach. The rows stay pending (`relock_temperature`, `dco_drift`).
