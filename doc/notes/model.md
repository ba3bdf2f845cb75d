# Loop model and measurements

## Loop model

The phase-domain model (model/loop_model.py) steps the closed loop one DCO cycle at a time. The DCO frequency comes from a tuning table in the same form as the DCO bench's (fine code 0 and 63 for every range and band) and is linear in the fine code within a band. The fine code is updated on every `efm_clk` edge (every third DCO edge at N = 16) from the register bank word and the product modulator reference (`product_run` in model/efm.py). The divider gives a `div` edge every N DCO edges.

On every rising edge of `ref` the detector compares the nearest `div` edge with the reference edge, adds its offset and optional Gaussian time noise, and decides `up`. The filter, gear shift and lock detector are a Python mirror of `pll_logic`. The decision of edge m is used by the filter on edge m + 1. The new fraction enters the modulator on the fifth `efm_clk` edge after that (toggle synchroniser and fraction register), and the integer part follows three edges later, when the modulator's output first carries the new fraction, as in the code bank of `pll_logic`. That is 37 ns at N = 16. The integral is frozen in the gears unless `gear_integral_shift` is set.

The run starts on the reference edge that releases the divider, with `up` = 1 for that edge because `div` was held low. The first `div` edge is placed `start_error_s` after the next reference edge for a DCO running at the preset word. The acquisition step taken on the release edge reaches the DCO a few ns after that first `div` edge, so the detector sees the whole 1 ns release offset on its first decision.

The tracking bandwidth is the -3 dB frequency of the linearized closed loop. The detector gain is sqrt(2/pi)/sigma, where sigma is the rms time error at the detector after lock (offset and detector noise included), and the loop delay is the one above.

## Measurements

model/measure.py holds the measurements used by the benches and the model. Every function raises ValueError on a missing, mismatched, non-finite or non-monotonic input.

| Function | Returns |
|---|---|
| `crossings(t, v, level, edge="rise")` | linearly interpolated crossing times, `edge` is "rise" or "fall", error if none |
| `frequency_hz(edges)` | reciprocal of the least-squares slope of edge time on index, at least 3 edges |
| `tie_pp_s(edges, period=None)` | peak-to-peak error of the edges against a fitted line, or against `period` |
| `time_error_s(reference_edges, feedback_edges)` | each feedback edge minus the nearest reference edge (positive when late) |
| `block_means(values, size=8)` | means of whole blocks of `size` values |
| `average_power_w(t, current, volts)` | trapezoidal mean of -v*i over the window (ngspice source current) |
| `band_overlaps(table)`, `band_overlap(table)`, `worst_band_pair(table)` | per-pair overlap in %, the dict `f_min_hz`, `f_max_hz`, `overlap_pct`, and the (range, band) pair with the least overlap |
| `lock_from_flag(t, flag, hold_s, level=0.9)` | time of the last rise of a flag that stays high to the end for at least `hold_s`, otherwise None |
| `sample_bus(t, bits, times, level=0.9)` | integer value of a bus (least significant bit first) at given times |

## Results at N = 16

The figures below were computed with the earlier code bank, in which the word reached the bank on the third `efm_clk` edge and the integer part was applied at once. They are kept as the record of those runs.

Default gains (KP_ACQ = 1140, KP_TRACK = 6, KI = 64), default tuning table (fine LSB 0.23 % at 640 MHz, settled word 7756.8), release 1 ns late, noiseless unless stated.

| Case | Lock time | TIE, 1.6 us after lock | Sigma at detector | Bandwidth |
|---|---|---|---|---|
| stored word exact | 2.38 us | 25.7 ps | 3.7 ps | 4.4 MHz |
| stored word +3 units | 2.38 us | 21.7 ps | 4.0 ps | 4.0 MHz |
| stored word -3 units | 2.38 us | 22.2 ps | 4.1 ps | 3.9 MHz |
| stored word +5 or -5 units | 3.18 us | 21.8 to 23.1 ps | 3.6 to 3.8 ps | 4.2 to 4.5 MHz |
| stored word +3 units, 5.5 ps detector noise | 2.38 us | 28.7 ps | 7.1 ps | 1.9 MHz |
| same with KP_TRACK = 3 | 3.18 us | 26.7 ps | 7.0 ps | 1.1 MHz |

A noiseless 20 us run gives 27.7 ps of TIE. For a stored word within ±3 units, the first 8-cycle average of the detector's time error is 86 to 90 ps, the second -26 to -42 ps, and from the seventh block on they stay within 4 ps. After lock the word moves between 7750 and 7764, and the `up` pattern is irregular because the dither (sigma about 4 ps) is larger than the tracking step (1.35 ps), so no clean bang-bang limit cycle is seen. Lock is declared at the end of the third or fourth 32-cycle window, because the gear shift ends 44 cycles after the release.

## Design failures

### Stored word more than a few units off

With the integral frozen in the gears and stepping 0.25 unit a cycle in tracking, the loop cannot follow a frequency error larger than the tracking step of 6 units (0.023 fine code). The first runs of the model restarted the gear shift on every unbalanced window, as an early reading of the lock rules had it, and then a word 64 units off never locked. With the logic's rule, which restarts the gears only when lock is cleared, `python3 model/acquisition.py` gives 3.17 us from a word 5 units off, 7.17 us from 20 units, and no lock within 10 us from 64 units (a quarter code). KI = 256 shortens the 20-unit case to 5.58 us and does not help at 64 units. An integral geared with the proportional step (KP_now/16 or KP_now/64 in the gears) locked erratically, not even from the exact word, so it was not taken.

The transistor run must therefore start from a word within a few units of the settled word. An interpolation of the tuning curve between fine codes 16 and 48 is not accurate enough for that, so the loop bench solves the word from the periods of the codes around the target, weighted as the modulator visits them.

### Bandwidth above the estimate

The estimate BW = 5.1 MHz × beta/sigma holds for a loop without delay. With the decision used one reference cycle later and the word reaching the DCO 0.56 cycle after that, the closed loop peaks by about 2 dB and its -3 dB frequency is 1.9 times the estimate. At sigma = 7 ps the default KP_TRACK = 6 gives 1.9 MHz, above the 1.35 MHz limit. KP_TRACK = 3 gives 1.1 MHz at the same sigma and also locks, so the trim must set the tracking step from the full closed-loop response rather than from the estimate. Sigma here includes 5.5 ps of Gaussian detector noise standing in for the DCO noise, which the model does not yet take from the impulse sensitivity function.
