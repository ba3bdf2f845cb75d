# Relock after a temperature change

## Failure

The logic corrects every ratio's stored word by one drift register learnt at the active ratio, but the stored codes move apart with temperature. At tt, from 27 to 125 °C, range 0 (N = 8 to 13) moves +26 to +44 % and range 1 (N = 14 to 16) about +9.5 % (`signoff sim signoff/pll.toml model --corner tt` on commit ac942ef), so ratio writes start far outside the slew's 1 %: 690 of 720 changes in `relock_temperature` do not relock within 10 us, and none of 360 at ss or ff. The `dco` bench gives drifts up to +62.0, +59.0 and +76.4 % at tt, ss and ff (clean-clone run on commit a1d7595).

## Cause

The ring runs on a current-fed supply rather than starved. A stage switches while its input is near mid-rail, because its starver node, charged to the rail while the stage is off, gives the first part of the edge, and the current only sets how far the starver nodes sag. With ideal `vreg` and `iref` (tt, bands 0 to 15, fine 32) the frequency follows the current as its 0.3 to 0.6 power and `vreg` strongly (1.6 to 2.1 times the frequency at 1.8 V), and at a fixed current it rises from -40 to 125 °C by +105 to +121 % at range 0, +53 to +58 % at range 1 and +30 % at range 3. The range trim steps the current density 5.5 times, so no single slope of `iref_dco` holds more than one range.

## Attempts

Scratch netlists from commit 3f9f44b, run through the chain of bias, regulator, DCO and level shifter (tuning table, the logic's search, stored codes at 27, -40 and 125 °C) or with `vreg` and `iref` ideal at tt. Spread is the largest difference between ratios of the shift from 27 °C.

| Change | Result | Outcome |
|---|---|---|
| MIM load ×2 or ×3, currents raised, inverters ×2, PTAT shares, seven range plans | stored codes at tt within -1.8 to +1.5 % | range_high at ss or range_low at ff missed, 3.25 mA from `vreg` |
| no dummy switches, narrower starvers, switches at the rails, cascoded starvers, smaller or LVT inverters | slopes still differ between ranges | not kept |
| ranges as switched MIM at one current density, starvers at a quarter of their width, a 10 uA PTAT share | spread 0.5 to 1.7 %, fine LSB up to 0.43 % | not kept |
| the same with no fixed MIM, 50-unit starvers and NMOS-only fine legs on a line of their own (commit 1c2f265) | `dco_drift` -2.71, +2.91 and -6.89 %, spread 0.36 % | kept, with a shunt on `vreg` (load step 158 to 219 ns without it) |
| range taken with the target farthest inside its reach, drift carried in relative frequency (commit c19a04a) | relock misses at ff 175 of 360, logic bench relock 15 to 13 in 5.69 us | not kept |
| band pair steps counted in every stored range, with and without the drift carry (commit 6fecfda) | relock misses 6, 10 and 108, without the carry 3, 10 and 95 at tt, ss and ff | not kept, 649 flip-flops more |

## Fix

The ranges are set by switched MIM capacitors at one current density, with 50-unit starvers, NMOS-only fine legs on a line of their own, no dummy switches and a 10 uA PTAT share in `iref_dco` (DCO note), and a shunt on `vreg` switched with the fine bits carries the parked legs' current. The `dco` bench on commit 5d9c676 gives a drift of the stored codes of -2.92, +3.08 and -6.86 % at tt, ss and ff, with 0.54, 1.05 and 0.31 points between ratios. A ratio write walks as many bands as its word needs (loop logic note). The model's relock after the die moves then misses 3 of 720 changes at tt, 10 of 360 at ss and 156 of 360 at ff (`signoff sim signoff/pll.toml model` on commits 868b94b at tt and db87bb3 at ss and ff).

The common drift still depends on the corner. With `vreg` and `iref` ideal, the ring's frequency at a fixed current rises from -40 to 125 °C by +12.0, +16.1 and +8.5 % at tt, ss and ff and follows the current as its 0.30, 0.20 and 0.33 power (range 3, band 5, fine 43), while `iref_dco` falls by 27 % at every corner, so no slope of the reference holds all three corners within ±3 %. At ff the codes fall about 7 % at 125 °C, range 0 no longer reaches N = 10, and the range-boundary steps saturate because the ranges overlap widely. At every corner the drift learnt in one range is loaded in word units into ratios of another, where a fine code is a different share of frequency, and the band pair steps of N = 16's range are up to three times those of range 0.
