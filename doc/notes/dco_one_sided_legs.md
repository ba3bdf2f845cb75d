# Fine legs on the NMOS side only

A DCO with fewer devices and no switching charge was drawn and run (commits 7313100 to 266860a), and it was not kept, because the model lost relock and random jitter at ss with it. The present DCO has its fine legs on the NMOS side only in another form, with the ranges set by capacitance and the legs on a line of their own (DCO note).

## The change

The fine legs (1 to 32 NMOS units a bit) sat on the NMOS side of each stage only, with no PMOS legs and no dummy switches. The PMOS starver grew to 340 units against 200 on the NMOS side, the NMOS line unit became 1/1, the range legs 1.4 + 3.6 `range0` + 5.4 `range1` times `iref`, and the bank unit 2.25 um. The dump was the source of a follower on `nline` (100 units with a 30-unit bleed), so it sat about 45 mV above `vss`, near the starver nodes.

| Figure | Before | One-sided legs |
|---|---|---|
| device lines (instances with the banks flattened) | 205 (218) | 111 (124) |
| CPU of 200 ns of the loop bench's blocks deck at tt, side by side | 129 s a microsecond (median of five) | 85 s (paired ratio 0.66 to 0.80) |
| delay of a unit switched in, loop bench at tt | 4.5 ps | 0.20 ps |
| fine step bench at tt, ss | 21.2, 40.2 % | 5.9, 6.6 % |
| DCO noise at 1 MHz at tt: own, shared, `vreg`, total (dBc/Hz) | -98.7, -120.2, -103.8, -97.5 | -101.2, -117.6, -101.8, -98.4 |
| the same at ss | -99.2, -115.9, -101.1, -97.0 | -99.4, -115.4, -98.9, -96.1 |
| band overlap at tt, ss, ff (%) | 139.8, 66.1, 182.6 | 85.8, 41.7, 101.3 |
| drift of the 640 MHz codes at tt, ss, ff (%) | -0.42, -0.42, +8.06 | +2.07, -0.24, +40.7 |
| relock at tt, ss (us) | 2.48, 2.50 | 2.53, 10.1 (one miss) |
| random jitter at tt, ss (ps) | 10.0, 11.8 | 9.0, 22.6 |
| load step at ss (ns) | 73 | 187.6 |

`signoff sim signoff/pll.toml BENCH --corner C` on commit 5dec2e3 for the benches, scratch decks of the chain for the CPU and the delay. The model bench at ff, the loop bench at ss and ff and the supply bench were not run on it.

## Why it failed

The fine step fell across the band, 0.30 % a code at fine 0 to 0.13 % at fine 63 at tt, because without dummies a leg's drain node joins its starver node with the leg, so the added capacitance speeds the edge most at low code and current. At ss the model put N = 16 at the top of range 1, the lowest current density that reaches it, where the step is smallest and `vreg` reaches the ring most, so the trimmed bandwidth fell to 0.45 to 0.56 MHz at four ratios and relock and random jitter failed there. The supply bench's search, which takes every fine step as the same share of frequency, missed its 320 MHz code at ss. Range legs of 3.0 and 6.0 with 335 PMOS units moved N = 16 into range 2 at ss (random jitter 12.1 ps) but gave +5.25 % of drift and a 10.1 us relock after 20 K at tt.

The noise hardly moved. The `vreg` path alone was -103.7 dBc/Hz at tt before, and every variant kept the ring's sensitivity at 1.3 to 1.7 % for 10 mV, so the budget of -103 in total needs the regulator's noise or the ring's sensitivity to `vreg` down by about 3 dB besides about 7 dB off the stages' own devices. A ring of twice the size gave -100.3 in total in a scratch run, and twice the regulator's input pair 0.5 dB.

## What it leaves

The follower dump removes the switching charge (0.20 ps a unit against 4.5) and fits any leg arrangement. A DCO that keeps the fine step even across the band (a fixed capacitance on the starver node that the code does not change) with legs on one side, and a range plan that keeps N = 16 away from the lowest current density at ss, is the next form to try. The rows it touches stay pending: `dac_monotonic`, `dco_noise_total`, `dco_noise_total_typical`, `fine_step`, `regulator_load_step` and `dco_drift` at ff.
