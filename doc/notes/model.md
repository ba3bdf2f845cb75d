# Loop model

The `model` bench (`python3 model/bench.py model`) simulates the chain of bias, regulator, DCO and level shifter at the corner through the netlists that signoff supplies and runs the phase-domain model (model/phase_model.py) on the result. `python3 model/model_bench.py --replay FOLDER` (with the project root on PYTHONPATH) reruns the model alone from a run folder's model_blocks.json.

It simulates the tuning table, the DAC curve at the N = 16 band, 20 charge kicks on each ring node for the impulse sensitivity, .noise at 20 phases of the oscillating ring (every ring node held at its transient voltage, 8 of the phases around the edges of `ring1`), the `bbpd` deck's offset search on one sample without mismatch with .noise of the StrongARM's input pair, the frequency 20 K from the corner, and every code that the logic's own search stores (model/logic_search.py), read at the corner's temperature and at each end of -40 to 125 °C. The calibration behind its relock, bandwidth, jitter and TIE figures tries the ranges in the order 1, 2, 0 and 3, where the logic's search tries 0 first, so at ff it reads N = 16 at range 1 where the logic stores range 0 (antler-tile, section Results).

## Model

The model steps the loop one `efm_clk` edge at a time on the tuning table and the DAC curve. A code change acts at once, because the fine step bench's fit of a share at once and a first-order lag (`phase_model.fit_step_response`) stops above a whole step (section Fine step). The modulator is the bit-exact reference, the logic the Python mirror of the RTL, and the detector adds its measured offset and noise and the reference's -150 dBc/Hz.

The DCO's noise into `ring1` is split by device: the first stage's own devices, `vreg` (regulator, level shifter, and the other stages, which reach `ring1` only through `vreg`) and the shared bias lines (the rest of the DCO and the bias block). The paths must sum to ngspice's total within 2 %. With g the impulse sensitivity and S the density at each phase, the own white level (100 MHz) adds as 3 mean(g² S), its excess below as 3 mean(|g| √S)², and each shared path as (3 mean(|g| √S))². |g| is used because every path pushes the edge under way.

For `relock_temperature` the model calibrates a second time by the logic's own search, moves each stored band by the shift measured at its stored code to each end of the temperature range, and relocks every ratio change from the drift register learnt at the old ratio, for 5 seeds. A band that no longer holds its ratio counts as no relock, since the model does not step bands.

The calibration runs the logic's loop-gain trim at every ratio through the mirror, as the sequencer does after that ratio's first lock, and stores the mean of the steps after its last 16 windows (loop logic note, section Loop-gain trim; its bandwidth and failures are in the note on the loop-gain trim). Every later run starts from that stored step with the tracking sequence of ±1 unit, whose 2^18-cycle windows no run of the model reaches. The bandwidth is read in tracking from six tones of 2 ps on the reference phase (0.5 to 2.83 MHz, half an octave apart, Schroeder phases, on whole cycles of a 2^17-cycle run from the ratio's stored state), each tone's closed-loop magnitude taken by correlation over the locked samples and the -3 dB point log-interpolated. The -3 dB point of the linearized loop with the detector's gain sqrt(2/π)/σ, σ taken over locked cycles only, is printed beside it. A noisy run that drops lock, or never sets it, adds to `lock_drops`, and a ratio whose tones do not bracket -3 dB prints no bandwidth (0).

## Noise check

`make noise-check` injects a seeded PWL current of known density into the NMOS gate line `nline` and into `vreg`, sized for S_y = 1e-14 /Hz at 1 MHz, and compares the transient's S_y from 1 to 10 MHz (less the quiet run at the same times) with the estimate from .ac at the same held phases and weighting. At tt on the filtered DCO with its first line resistors of 200 kohm (the same functions on a `dac` bench folder at tt, range 1, band 2, fine 23, recorded in tests/cases/noise_check_tt.json; not yet repeated with the 1 Mohm resistors) the estimate agrees for `vreg` and not for `nline`.

| Injection | Density | S_y from 1 to 10 MHz, transient | Estimate | Difference |
|---|---|---|---|---|
| `nline` | 10.1 pA/√Hz | 4.53e-15 /Hz | 1.13e-15 /Hz | +6.0 dB |
| `vreg` | 2.8 nA/√Hz | 2.23e-14 /Hz | 2.71e-14 /Hz | -0.9 dB |

The quiet run's floor is 1.4e-17 /Hz. On the first DCO, whose starver reference had no filter, the same check gave +0.5 dB on that line and +4.3 dB on `vreg` (commit e6d983e). The filtered line's transfer is therefore read about 6 dB low, so the shared path's estimate of -114.6 dBc/Hz at 1 MHz (tt) may stand near -109. The cause is not traced. A single 1.8 us record spreads by about ±2 dB from seed to seed.

## Results

The figures are from the clean-clone run of .ci/run on commit 43bbe70, equal in every printed digit to the model reruns (`python3 model/model_bench.py --replay FOLDER`) on commit 01aaaba from the block data of `signoff sim signoff/pll.toml model` at each corner on commit 7982ebf. Random jitter is an estimate from simulated sensitivities and device noise.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| `relock_us`, `relock_warm_us` (changes without relock in 10 us) | at most 4 us | 2.500, 2.500 (0, 0) | 2.475, 2.500 (0, 0) | 2.475, 3.275 (0, 0) |
| `relock_temperature_us`, changes without relock in 10 us after a move to each end of -40 to 125 °C | at most 4 us | 10.075, 3 of 720 | 10.075, 10 of 360 | 10.075, 156 of 360 |
| `lock_drops` | 0 | 7 | 7 | 5 |
| `bandwidth_mhz` from the tones (lowest and highest of the ratios) | 0.65 to 1.35 MHz | 0.769 (0.769, 1.060) | 0.828 (0.828, 1.098) | 0.842 (0.842, 1.015) |
| bandwidth from σ (lowest and highest) | | 0.663, 1.308 | 0.808, 1.439 | 0.773, 1.231 |
| trimmed tracking step over the ratios (word units) | | 5.06 to 6.13 | 6.06 to 7.75 | 4.56 to 5.75 |
| `rj_ps` (DCO flicker part) | at most 15 ps | 8.14 (7.35) | 11.03 (9.97) | 8.25 (7.53) |
| `pn_own_dbc`, `pn_shared_dbc`, `pn_vreg_dbc` | shared at most -109 dBc/Hz | -103.0, -117.6, -104.1 | -102.2, -113.8, -101.0 | -103.7, -118.4, -105.3 |
| `pn_1mhz_dbc` | | -100.4 | -98.4 | -101.3 |
| `tie_pp_ps`, `tie_ratios_pp_ps` | at most 40 ps | 28.2, 42.4 | 28.9, 46.3 | 29.3, 39.2 |
| `spur_dbc` | at most -60 dBc | -52.6 | -53.0 | -51.4 |
| `detector_offset_ps`, `detector_noise_ps` | | 1.44, 0.032 | 0.03, 1.22 | 1.16, 0.024 |

The tones read the closed loop at 1.1 to 1.5 at 0.5 MHz, a peak from the loop's latency and the integral path. The bandwidth from σ spreads twice as far over the ratios, because near the slew limit the detector's error is heavy-tailed and σ reads the gain low where the tones and the trim's correlation see it on target. The lower steps let more of the DCO's flicker through, so the lock drops rose from 2, 6 and 1 at the crossover rule's steps, whose bandwidth from σ was 1.14 to 2.15, 0.61 to 1.55 and 1.54 to 2.56 MHz. The model took 2.4 to 2.5 minutes of CPU a corner.

## Fine step

The fine step bench runs outside CI (`make fine-step`), and its figures, its fit and its spread are in the note on the fine step. Its steps run past their settled change for 100 to 300 ns with `vreg`, which is an overshoot rather than a lag, so the model takes none of it.

## Design failures

**Ring held at one node.** The earlier deck held `ring3` at DC levels, which left the starvers in deep triode. With all three nodes held at their transient voltages the DCO at tt moved from -81.8 to -76.3 dBc/Hz at 1 MHz (`signoff sim signoff/pll.toml model --corner tt`, commit 29ef0e4).

**Modulator rate at N = 8.** Dividing by 3 or 4 moves the modulator off four times the reference but lengthens its period. On the block data of the tt run of commit 915b67d, noiseless, without the step response, over all 256 fractions, N = 8 gave 44.1 ps at /2, 79.0 ps at /3 and 259.9 ps at /4 (2 LSB T_efm alone is 43 ps at /3). The divide by 2 is kept and the RTL's mapping is unchanged.

**Quiet run that still settles.** The first noise check read 1.3e-13 /Hz from 1 to 10 MHz without injection, because the frequency glides 1.8 % over the first microsecond. The quiet run is now subtracted, and the floor is its level from 50 to 250 MHz.

**Fine step from the operating point.** A single run read -5 MHz for +8 codes for the same reason, so the step was first taken as the difference of two runs from the same start. On the filtered DCO the ring glides by only 0.17 % after its start, so the fine step bench lets it run 300 ns before the edge and takes the settled change within each run.

**Ratios that never lock.** With the step lag in the loop the tt bench stopped with no locked cycle at N = 12. Such a ratio now gives no bandwidth and counts as a drop, so the rows fail instead of the bench.

**Trim constant from the model's own bandwidth.** The -3 dB point of the linearized loop at Ki/Kp = 1/16 with the loop's latency gives β/σ of 0.091 to 0.095, about half the step of the crossover rule (finding 46 of the design review). At Ki/Kp = 1/32 that step dropped lock 131 and 99 times on the logic bench's 30 K ramps at N = 16 and 12 (`make logic-bench`, commit 31aa19c). At 1/16 the ramps held, but on the present noisy DCO the halved step made 162 of 4500 runs of the acquisition table lose lock again and relocked the logic bench's 3 ns phase wander only at its 4 us limit (commit 40204e3 merged with the logic's lock rules). The crossover rule was kept until the DCO was quiet.
