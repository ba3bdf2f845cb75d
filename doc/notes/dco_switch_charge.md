# Switching charge of the fine legs

A fine leg's drain node sits on `dump` while the leg is parked and on its starver node while it is on. Whatever charge that node carries between the two voltages enters the stage when the modulator switches the leg in and slows the next edges, so the dithered ring runs below the mean of its static codes, and in the model the dithered DAC is not monotonic near its large carries.

## Before: one dump for both sides

With legs on both sides parked on one `dump` (near 0.49 V for an NMOS leg and 0.93 V for a PMOS leg at tt, against starver nodes near 0.05 and 1.32 V), scratch decks of the chain at tt, stepped every two DCO periods, gave:

| Fine code | Legs parked on `dump` (commit 79d9a01) | Legs parked on their rails (commit 9544164) |
|---|---|---|
| the modulator's dither at fraction 99 (38 to 41), against the mean of its static periods | -0.758 % | +0.118 % |
| 39 and 40 alternating every two DCO periods | -1.054 % | +0.143 % |

That is about 4.4 ps of delay a unit switched in, and in the phase-domain model the dithered ring's mean frequency fell 11.2 MHz (about 7 codes) below the carry into `fine5`. One node cannot sit near both starver nodes. Parking each leg on its own rail left about -0.6 ps a unit, but a parked leg then drew no current, and `vreg` returned from the largest code step in 222 ns at ss against 73 (`signoff sim signoff/pll.toml load_step --corner ss`, commit 9544164), so that was not kept.

## Now: NMOS legs, dump on a follower

With the fine legs on the NMOS side only, `dump` needs to sit near one starver voltage alone. A stage's starver node rests at about 5 mV when the stage starts to fall and peaks near 0.2 V during its falling edge (47 mV mean at tt). `dump` is the source of an NMOS follower on `nline` (100 line units) with a 30-unit bleed to `vss`, so it sits at about 45 mV at tt, where a parked leg still draws about half of its current. A leg switched in now brings the charge of its drain node across about 40 mV instead of 0.44 V, and its switch's own channel charge.

The delay of a unit switched in, from `alternating_period` and `switch_delay_s` of model/loop_bench.py in a scratch driver, with the fine code and the next alternating on every `efm_clk` edge at N = 16 from the settled blocks at the model's 640 MHz code at tt:

| Netlist | Settle | Code | Period against the static mean | Delay a unit switched in |
|---|---|---|---|---|
| before (commit 91efa9c) | 1.0 us | 41 | +0.081 % | 2.51 ps |
| NMOS legs, dummies, dump at 45 mV (scratch) | 1.0 us | 22 | +0.009 % | 0.80 ps |
| legs on both sides as before, each side's `dump` on a follower of its own line (`dump_n` at about 45 mV, `dump_p` near `vreg`), not kept | 1.0 us | 41 | +0.020 % | 0.61 ps |
| committed (no dummies), dump at 45 mV | 1.0 us | 35 | -0.002 % | -0.03 ps |
| before (commit 91efa9c) | 1.5 us | 41 | +0.085 % | 2.65 ps |
| committed | 1.5 us | 38 | +0.001 % | 0.05 ps |

The loop bench measures the same delay at the stored code with a 1.5 us settle and applies it in its model; its figure is in the README with the run that made it.
