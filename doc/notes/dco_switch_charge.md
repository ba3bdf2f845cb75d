# Switching charge of the fine legs

A leg's drain node sits on `dump` while the leg is parked (near 0.49 V for an NMOS leg and 0.93 V for a PMOS leg at tt) and on its starver node while it is on (0.05 V and 1.32 V). Every leg that the modulator switches in brings that charge into its stage and slows the next edges, so the dithered ring runs below the mean of its static codes. Scratch decks of the bias, regulator, DCO and level shifter at tt, started from the loop bench's settled state at range 1, band 3 and run for 600 ns with the fine code from piecewise-linear sources stepped every two DCO periods (3.125 ns), gave the following, with the frequency of `clk` read from 150 ns on.

| Fine code | Legs parked on `dump` (commit 79d9a01) | Legs parked on their rails (commit 9544164) |
|---|---|---|
| static 38, 39, 40 and 41 | 638.01, 639.50, 640.95 and 642.41 MHz | 638.61, 640.08, 641.50 and 642.95 MHz |
| the modulator's dither at fraction 99 (38 to 41), against the mean of the static periods weighted by its visits | -0.758 % | +0.118 % |
| 39 and 40 alternating every two DCO periods | -1.054 % | +0.143 % |
| 40 for 37.5 % of every 100 ns, else 39 | -0.070 % | not run |

The shift follows the number of units switched in a second. Scaled by the units that the dither switches in (5.4 an edge against 7.5 for the alternation), the alternation predicts -0.762 % for the dither, so the charge at the steering edges is the whole cause. It is about 4.4 ps of delay for every unit switched in. In the phase-domain model on the tt periods, extended linearly, the dithered ring's mean frequency then falls by 1.2 MHz as the word rises from 38.44 to 39.37 and by 11.2 MHz (about 7 codes) from 30.1 to 31.4, below the carry into `fine5`, so the dithered DAC is not monotonic near its large carries.

One node cannot sit near both starver nodes, because the two swings add up to the distance between them at any voltage of the node. Parking each leg on its own rail (`vss` or `vreg`) left +0.12 % (about -0.6 ps a unit, a dip of 0.25 MHz below the carry into `fine5`) and brought the loop bench's model agreement to 1.30 % at tt. The `dco` bench at tt still met its rows (202.5 to 1021.6 MHz, 134.9 % overlap against 139.8, -0.47 % drift against -0.42). A parked leg then draws no current, however, so the load step bench's largest code step moved `vreg` by 25.4 mV and it returned in 222 ns at ss against 73 ns (`signoff sim signoff/pll.toml load_step --corner ss`, commit 9544164). The change is not kept. It can return once the shunt on `vreg` also carries the parked legs' current. Meanwhile the loop bench measures the delay of a unit switched in and its model applies it (loop note).

## Dithered DAC bench

The `dac` bench holds the dithered DAC to `dac_monotonic`. It takes the static curve from the DCO's operating points at every fine code in the band that the model bench's search takes for 640 MHz (ranges in the order 1, 2, 0 and 3, so range 1 at ff where the logic stores range 0), and measures the delay of a unit switched in from three runs of the analog blocks from their operating point, over the same 40 periods: the code just below the carry into `fine3` or a higher bit that lies nearest the N = 16 code, the code above it, and the two alternating on every `efm_clk` edge at N = 16. A pair across such a carry alternates at least 15 units, so the delay stands well above the runs' own spread. The mean frequency at every word from 1.0 to 61.996 codes then follows from the modulator's pairs of successive dither values over a whole cycle of 251² edges, each `efm_clk` period lasting three DCO periods of its code plus the delay for the units switched in at its edge. `dac_reversals` counts the steps of 1/256 code at which that mean falls. Fractions that scale to one modulator input give equal frequencies, and such flat steps are not counted. `dac_static_reversals` (row `dac_static_monotonic`) counts the static codes that do not rise.

`signoff sim signoff/pll.toml dac --corner X` on commit 22a8a39 (tt, ss) and on commit f99dff5 (ff), whose choice of the alternating pair gives the same pair at tt and ss:

| Corner | Band, N = 16 code | Alternating pair (units a pair) | Delay a unit switched in | Static codes not rising | Word steps falling | Deepest dip | CPU |
|---|---|---|---|---|---|---|---|
| tt | range 1, band 3, fine 39 | 39 and 40 (15) | 5.01 ps | 0 | 2555 of 15615 | 12.6 MHz at 31.48 | 94 s |
| ss | range 2, band 1, fine 31 | 31 and 32 (63) | 12.70 ps | 0 | 6240 | 35.7 MHz at 31.50 | 99 s |
| ff | range 1, band 11, fine 33 | 31 and 32 (63) | 4.13 ps | 0 | 1779 | 10.1 MHz at 31.47 | 257 s |

The falling steps lie in the two codes below each carry into `fine3` and higher bits, where the dither visits the carry more often as the word rises. The delay at ss is about 2.5 times that at tt and ff. Whether it grows with the units switched at once, rather than with the corner, was not run. The same decks without the three runs of the delay took 63, 60 and 201 s. The row fails at every corner with the present DCO and stands in signoff/pending. The planted fault `circuit_model_dac_cell` (half of stage 2's `fine5` leg) is held by `dac_static_monotonic`, which passes without it and reads 1 with it at tt, ss and ff (`signoff sim` on a copy of commit f99dff5 with the patch).

## NMOS-only legs

The DCO now has its fine legs on the NMOS side only, with 50-unit starvers and the ranges set by capacitance (DCO note). A unit switched in delays the ring by 0.19, 0.19 and 0.07 ps at tt, ss and ff, and the dithered DAC rises at every step of 1/256 code (`signoff sim signoff/pll.toml dac` on commit 40737be).
