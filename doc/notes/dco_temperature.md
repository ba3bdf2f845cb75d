# Relock after a temperature change

## Failure

The logic corrects every ratio's stored word by one drift register learnt at the active ratio, but the stored codes move apart with temperature. At tt, from 27 to 125 °C, range 0 (N = 8 to 13) moves +26 to +44 % and range 1 (N = 14 to 16) about +9.5 % (`signoff sim signoff/pll.toml model --corner tt` on commit ac942ef), so ratio writes start far outside the slew's 1 %: 690 of 720 changes in `relock_temperature` do not relock within 10 us, and none of 360 at ss or ff. The `dco` bench gives drifts up to +62.0, +59.0 and +76.4 % at tt, ss and ff (clean-clone run on commit a1d7595).

## Cause

The ring runs on a current-fed supply rather than starved. A stage switches while its input is near mid-rail, because its starver node, charged to the rail while the stage is off, gives the first part of the edge, and the current only sets how far the starver nodes sag. With ideal `vreg` and `iref` (tt, bands 0 to 15, fine 32) the frequency follows the current as its 0.3 to 0.6 power and `vreg` strongly (1.6 to 2.1 times the frequency at 1.8 V), and at a fixed current it rises from -40 to 125 °C by +105 to +121 % at range 0, +53 to +58 % at range 1 and +30 % at range 3. The range trim steps the current density 5.5 times, so no single slope of `iref_dco` holds more than one range.

## Attempts

Scratch netlists from commit 3f9f44b. Chain: bias, regulator, DCO and level shifter through the model bench's measurements (tuning table, the logic's search, stored codes at 27, -40 and 125 °C). Ideal: `vreg` and `iref` ideal, tt. Spread: largest difference between ratios of the shift from 27 °C. The present DCO gives 12.4 % to -40 °C and 34.8 % to 125 °C at tt.

| Change | Result | Outcome |
|---|---|---|
| MIM load ×2 or ×3, currents raised, inverters ×2, PTAT shares of 5 or 10 uA, seven range plans (chain) | best: stored codes at tt within -1.8 to +1.5 % of 27 °C | range_high at ss (565 to 627 MHz) or range_low at ff (323 to 354 MHz) missed; 3.25 mA from `vreg` against 1.17 mA |
| no dummy switches (chain); starvers at 0.42 of their width (ideal) | range 0, band 15 to 125 °C -14.5 % against +54.4 % | slopes still differ between ranges and bands |
| switches at the rails, starvers on the ring node (ideal) | 103 MHz at range 2, band 8, against 615 | the node between switch and starver feeds the opposite edge |
| a cascode between starver and switch; inverters a fifth as wide or LVT (ideal) | power of the current 0.04 to 0.48 | the ring no longer follows its current |
| ranges as switched MIM at one current density, starvers at a quarter of their width, no dummies, a 10 uA PTAT share (chain, then the model bench at tt on a scratch tree) | spread 0.5 to 1.7 % at every corner; 11 relock misses of 720 at tt | fine LSB 0.37 to 0.43 % against 0.26 to 0.33 %, since the legs' drain nodes load the starver nodes, and `tie_long_run` 53.5 ps at tt; dummies bring the LSB back but spread the codes by up to 3.9 % |
| the same with no fixed MIM, 50-unit starvers and the fine legs on the NMOS side only, on a line of their own (whole sign-off run from a clean clone of a scratch branch, commit 1c2f265) | `dco_drift` -2.71, +2.91 and -6.89 % at tt, ss and ff, 0.36 % between ratios; relock misses 1 of 720 at tt and 15 of 360 at ss; `dac_monotonic` met | kept, with the shunt on `vreg` for `regulator_load_step` (158 to 219 ns without it) and the `band_change` bench started at range 2 (no edge read at ss from range 1) |
| the logic's range trials in the order 1, 2, 0, 3 | not run on the chain | logic bench relock from N = 9 to 14 in 4937.5 ns (`make logic-bench`) |

## Fix

The ranges are now set by switched MIM capacitors at one current density, with 50-unit starvers, NMOS-only fine legs on a line of their own, no dummy switches and a 10 uA PTAT share in `iref_dco` (DCO note). A shunt on `vreg` switched with the fine bits carries the parked legs' current, which otherwise held `regulator_load_step` at 160 to 224 ns at every corner. The `dco` bench on commit 5d9c676 gives a drift of the stored codes of -2.92, +3.08 and -6.86 % at tt, ss and ff, with 0.54, 1.05 and 0.31 points between ratios (`signoff sim signoff/pll.toml dco --corner X`).

The codes now move together, but the common drift still depends on the corner. With `vreg` and `iref` ideal, the ring's frequency at a fixed current rises from -40 to 125 °C by +12.0, +16.1 and +8.5 % at tt, ss and ff and follows the current as its 0.30, 0.20 and 0.33 power (range 3, band 5, fine 43), while `iref_dco` falls by 27 % at every corner. No slope of the reference holds all three corners within ±3 %, so `dco_drift` stays pending at ss and ff.
