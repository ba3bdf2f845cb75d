# Loop model and measurements

## Model bench

The `model` bench (`python3 model/bench.py model`, model/model_bench.py) simulates the blocks at the corner through the netlists that signoff supplies, fits them and runs the phase-domain model (model/phase_model.py) on the result. Every block simulation uses the chain of bias, regulator, DCO and level shifter with 250 fF on `clk_out` and the divider's input inverter on `clk`, as the DCO bench does, with static codes through 1 kohm.

| Simulation | What is taken |
|---|---|
| tuning table | frequency of `clk` at fine 0 and 63 of every range and band, each point from its own transient over 3 cycles from rise 2 at 25 steps a cycle |
| DAC curve | `nbias` at all 64 codes of the band chosen for N = 16, from an operating point at every code started from the nodesets of fine 32, with `ring3` held low, mapped to frequency by a quadratic through transients at codes 0, 16, 32, 48 and 63, then the cubic fit on x = (code - 31.5)/32 |
| impulse sensitivity | 20 charge kicks of 4 fC on each ring node in one transient, 2.05 periods apart, against a transient without them, near 640 MHz |
| device noise | .noise of `ring1` and its impedance from .ac with `ring3` held by a source at 8 levels from 0 to 1.4 V, each a sweep of one point a decade at 10 kHz, 100 kHz, 1 MHz, 10 MHz and 100 MHz, in one deck without KLU |
| temperature | frequency at the N = 16 code at the corner's temperature and 20 K from it, by `option temp` |
| detector | offset of the bbpd bench's deck without mismatch at the corner (1.44, 0.03 and 1.16 ps at tt, ss and ff), noise taken as 0.5 ps rms, not simulated |

The noise deck takes one sweep of one point a decade per level for .noise and one for .ac, 16 operating points in all where the earlier deck with a separate analysis per frequency took 32. On the netlists of the first version of the DCO with the filtered regulator reference at ff it used 51 s of CPU, against 114 s for the earlier deck with two frequencies (both run by hand with the bench's ngspice settings).

The bench exits non-zero when a simulation fails, a measure is missing, the table is not monotonic in fine code or band, or a figure cannot be formed. It writes model_blocks.json (the block data), model_data.json (block data, fits, noise densities and a lock transient) and model_report.txt in its run folder. `python3 model/model_bench.py --replay FOLDER` reruns the model alone from a run folder's model_blocks.json.

## Phase-domain model

The model steps the loop one `efm_clk` edge at a time. The DCO period of each fine code comes from the tuning table of its range and band and from the shape of the DAC curve, which is taken to be the same in every band because the DAC adds current and the bank adds capacitance. The product modulator is stepped on the scaling and the step of the bit-exact reference (model/efm.py), and a test holds it equal to `product_run`. A word reaches the bank on the fifth `efm_clk` edge after the reference edge that issues it, and its integer part three edges later. The divider gives a `div` edge every N DCO edges, and the detector compares the nearest `div` edge with each reference edge and adds its offset, its noise and the reference's jitter (-150 dBc/Hz, 0.35 ps). The DCO's frequency noise is added to every `efm_clk` period. Its white part is drawn for each period, and its shared part is synthesised by an inverse FFT from the measured density below, so a density that falls faster than 1/f above a corner is followed as measured.

The logic is the Python mirror of the RTL's filter, lock detector and trim (model/logic_mirror.py), which tests/test_logic_mirror.py holds bit-exact to the RTL in Icarus. Its trim sets the slew to 256 ps a cycle and the tracking step from the modulator's sigma at the ratio, as the section Timing jitter and bandwidth of the architecture plans, with Ki/Kp = 1/32 in tracking.

Calibration follows "Tile clock generator architecture", section Sequences. Each ratio takes the first of ranges 1, 2, 0 and 3 that holds the target 3 % inside band 0 at fine 63 and band 15 at fine 0, the band whose count at fine 32 (efm_clk at /4 over 64 cycles) is nearest 16N, and the trimmed steps from the gain between fine 16 and 48. The loop then locks once from the word solved from the tuning, and the mean word over the last 32 cycles of that run is stored as the settled word. The search from fine 32 to that first lock is the sequencer's and is not modelled.

## Figures

| Figure | Definition |
|---|---|
| `relock_us` | worst time from a ratio write to lock set and every 8-period mean of the `div` frequency within 0.1 %, over all 72 changes and 20 seeds, from the stored state. The new ratio's word is its stored word plus the drift (the old ratio's settled word, from a 3 us run, minus its stored word), the divider is released 75 ns after the write with a phase error of (0.7 ns plus one DCO period) times a uniform draw (the whole of it for seed 0). A change without relock within 10 us counts as 10.075 us. |
| `relock_warm_us` | the same after a 20 K change since calibration. Every DCO frequency is scaled by the shift that the bench measures at the N = 16 code 20 K above the corner's temperature (20 K below it at ss, to stay within 125 °C). Where the drift-corrected word leaves fine codes 6 to 57, the model clamps it instead of stepping the band. |
| `dco_shift_20k_pct` | that frequency shift |
| `relock_misses`, `calibration_misses` | changes without relock within 10 us, ratios whose calibration lock was not set |
| `bandwidth_mhz` | the -3 dB frequency of the linearized closed loop at the ratio farthest from 1 MHz, with the detector as sqrt(2/pi)/sigma and sigma the rms time error of a 12 us noisy run of the model after lock |
| `bandwidth_min_mhz`, `bandwidth_max_mhz` | the lowest and highest over N = 8 to 16 |
| `rj_ps` | random jitter from 10 kHz to 20 MHz at 640 MHz, the root sum of squares of the parts below. It is an estimate from simulated sensitivities and device noise. |
| `rj_dco_thermal_ps`, `rj_dco_flicker_ps` | the stages' own noise and the shared part of the DCO's noise, through the loop's high pass |
| `dco_noise_100khz_dbc`, `dco_noise_1mhz_dbc` | L(f) of the DCO alone at 640 MHz, 100 kHz and 1 MHz from the carrier |
| `rj_bang_bang_ps` | the detector's quantization, (pi/2 - 1) sigma^2 a decision, through the loop's low pass |
| `rj_modulator_ps` | the modulator's shaped error and the floor that the DAC's cubic raises (Price's-theorem method, model/price.py), through the high pass |
| `rj_reference_ps`, `rj_detector_ps` | -150 dBc/Hz on the reference and the detector's noise, through the low pass |
| `spur_dbc` | largest tone within 1 MHz of the carrier over all 256 fractions at the integer of the N = 16 word, from one whole modulator cycle (251^2 edges) with the DAC curve, after the loop's high pass |
| `tie_pp_ps` | peak-to-peak TIE of the DCO's edges against the ideal 640 MHz period over the last 8 us of a 12 us noiseless run, worst of the 256 fractions, each fraction set by scaling the band so that the settled word ends on it |
| `dac_reversals` | fine codes whose DAC output does not rise above the code below. The `dac_monotonic` row reads the same figure from the `dac` bench, which measures only the tuning points of the N = 16 search and the DAC curve in its band |

The DCO's noise comes from the impulse sensitivity g of `ring1` (edge shift per coulomb against the phase of the kick) and the current noise into `ring1` at the bias of each phase (the `ring3` level that drives that stage). The density at 100 MHz is taken as each stage's own noise, which is white. It adds as the mean of g^2 times the density over the cycle and in power over the three stages. The excess over it at 10 kHz, 100 kHz, 1 MHz and 10 MHz is the shared part, which adds as the square of the mean of g times its amplitude and in amplitude over the stages. The fractional-frequency density S_y(f) is the white level plus the shared part, which is interpolated in log-log between the four points and continued beyond them with the slope of the end segment (model/noise.py, `Spectrum`). A point without excess is held at 1e-9 of the largest so that the logarithm stays finite. Block data of the earlier bench holds 10 kHz and 100 MHz only, and a replay of it continues the shared part as 1/f from 10 kHz, which gives the earlier h/f figures exactly. A .noise breakdown at tt with `ring3` at 0.2 V puts 74 % of the 10 kHz noise in the bias block (xn1, xn2, xp1 of the beta multiplier), 26 % in the regulator's amplifier and 0.3 % in the ring, and at 100 MHz 99.8 % in the ring, so flicker is taken as shared by the stages.

## Comparison with the transistor run

model/compare.py gives the loop bench its agreement figure. It runs no simulator.

| Function | Returns |
|---|---|
| `step_error_pct(errors_s, word, periods_s, ratio, steps, first_error_s=None)` | (largest gap in %, model errors in s). The model starts from the stored word, the periods {code: seconds} measured near it (linear between them and beyond), the trimmed steps and the first detector error (or `errors_s[0]`), noiseless and without offset. The gap is taken between 8-cycle means when the run holds 16 cycles or more, else cycle by cycle, and divided by the start error. |
| `largest_gap(measured, modelled, start)` | the same gap for two sequences |
| `period_table(periods_s)` | the period of every fine code |

## Plots

doc/plots.py draws doc/model_tuning.png (the bands of the model bench's tuning table at each corner run), doc/model_phase_noise.png (L(f) by source at tt) and doc/model_lock.png (the model's lock at N = 16 from the stored word with `div` 1 ns late) from model_data.json of the runs given on its command line. The settling run of the loop bench is not plotted beside the model, because that bench takes about 24 minutes of CPU a corner.

## Results

Figures of the first version of the bench under `signoff sim signoff/pll.toml model --corner CORNER` on the schematic netlists, with a stand-in of the logic built on the early filter and with the DCO before its temperature-flat current. They are kept as the record of the tracking-step attempts below. The figures of the present design, on the logic mirror, are in the README, and the plots in doc/ were made by `python3 doc/plots.py` from the `model` bench folders of the clean-clone run of .ci/run at tt, ss and ff that the README's table comes from. Random jitter is an estimate from simulated sensitivities and device noise.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| `relock_us` | at most 4 us | 10.075 | 10.075 | 10.075 |
| `relock_misses` |  | 150 | 169 | 21 |
| `relock_warm_us` |  | 10.075 | 10.075 | 10.075 |
| `relock_warm_misses` |  | 1440 | 1338 | 1440 |
| `dco_shift_20k_pct` |  | +7.51 | -5.60 | +9.14 |
| `calibration_misses` |  | 0 | 0 | 0 |
| `bandwidth_mhz` | 0.65 to 1.35 MHz | 2.823 | 2.634 | 3.487 |
| `bandwidth_min_mhz` |  | 0.923 | 0.821 | 0.763 |
| `bandwidth_max_mhz` |  | 2.823 | 2.634 | 3.487 |
| `rj_ps` | at most 15 ps (stretch 11) | 26.90 | 28.98 | 21.03 |
| `rj_dco_thermal_ps` |  | 3.27 | 3.36 | 3.42 |
| `rj_dco_flicker_ps` |  | 23.47 | 25.31 | 16.98 |
| `rj_bang_bang_ps` |  | 12.71 | 13.69 | 11.90 |
| `rj_modulator_ps` |  | 0.40 | 0.37 | 0.40 |
| `rj_reference_ps` |  | 0.41 | 0.40 | 0.45 |
| `rj_detector_ps` |  | 0.48 | 0.47 | 0.53 |
| `sigma_16_ps` |  | 32.8 | 36.0 | 28.0 |
| `dco_noise_1mhz_dbc` |  | -87.6 | -87.1 | -89.5 |
| `spur_dbc` | stretch, at most -60 dBc | -60.0 | -59.8 | -62.7 |
| `tie_pp_ps` | stretch, at most 40 ps | 83.1 | 83.2 | 83.3 |
| `dac_reversals` | 0 (project row) | 0 | 0 | 0 |
| `dac_a2` |  | -0.0297 | -0.0394 | -0.0237 |
| `dac_a3` |  | 0.00173 | 0.00242 | 0.00127 |

The worst relock is printed as 10.075 us whenever a change does not relock within the 10 us run, which happens at every corner, so `relock_us` gives no margin figure. Within 4 us relocked 600 of 1440 changes at tt, 536 at ss and 901 at ff, with medians of 4.05, 4.05 and 3.25 us (model_report.txt of each run). The DCO frequency at fixed codes moves by 7.5 % (tt), -5.6 % (ss, 20 K down from 125 °C) and 9.1 % (ff) over 20 K, so after 20 K the stored bands no longer hold most ratios, and the model, which does not step the band in lock, counts those changes as not relocked. The noiseless TIE, worst of 16 fractions, is 70 to 108 ps at every ratio and corner, set by the tracking step of 30 to 34 units that the flicker forces on the stand-in's trim.

The bench took 5.5 minutes of CPU at tt (4.4 of them in ngspice), 6.6 at ss and 14.0 at ff, where the chain's operating point needs gmin stepping at every point of the tuning table (about 4 s a point). The ff figure is over the 8 minutes set for the bench.

### Present logic on the DCO with the filtered regulator reference

The figures below come from `signoff sim signoff/pll.toml model --corner CORNER` on the present logic (lock cleared by two bad windows) and the DCO with the filtered regulator reference, the larger bias core and amplifier, and the regulator's resistors in high_po with the 7 Mohm filter resistor. The first version of that DCO, before the resistor change, stopped the bench at ss in the impulse sensitivity (136 edges in the kicked run against 135), and a rerun by hand with the same ngspice settings read `nbias` at 0.494 V at fine 4 of the DAC sweep, against 0.724 V at its neighbours. The present version runs at every corner.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| `relock_us` | at most 4 us | 10.075 | 10.075 | 10.075 |
| `relock_misses` |  | 126 | 180 | 23 |
| `relock_warm_us` | at most 4 us | 10.075 | 10.075 | 10.075 |
| `relock_warm_misses` |  | 145 | 181 | 38 |
| `calibration_misses` |  | 0 | 3 | 3 |
| `bandwidth_mhz` | 0.65 to 1.35 MHz | 0.121 | 0.092 | 0.138 |
| `bandwidth_max_mhz` |  | 0.172 | 0.152 | 0.197 |
| `rj_ps` | at most 15 ps | 188.4 | 268.0 | 102.5 |
| `rj_dco_thermal_ps` |  | 9.42 | 13.96 | 6.30 |
| `rj_dco_flicker_ps` |  | 187.6 | 266.9 | 101.8 |
| `rj_bang_bang_ps` |  | 14.4 | 20.0 | 10.8 |
| `rj_modulator_ps` |  | 0.43 | 0.37 | 0.44 |
| `rj_reference_ps`, `rj_detector_ps` |  | 0.11, 0.14 | 0.11, 0.13 | 0.12, 0.14 |
| `sigma_16_ps` |  | 131.8 | 191.1 | 96.3 |
| `dco_noise_100khz_dbc` |  | -60.1 | -58.9 | -64.4 |
| `dco_noise_1mhz_dbc` |  | -81.9 | -81.6 | -85.7 |
| `spur_dbc` | stretch, at most -60 dBc | -51.9 | -51.7 | -53.8 |
| `tie_pp_ps` | stretch, at most 40 ps | 32.6 | 28.7 | 34.7 |

The bench used 7.5 minutes of CPU in ngspice and 1.1 in the model at tt, 7.3 and 1.1 at ss, and 15.0 and 0.9 at ff (model_report.txt), with the machine loaded by other simulations. The same replay of the clean-clone run's block data with the node noise rerun at five frequencies (the DCO before these changes) gives 1553 ps at tt, 581 ps at ss and 369 ps at ff, against 1166, 317 and 253 ps with its shared noise taken as h/f.

## Design failures

### DCO flicker noise shared by the stages

The .noise breakdown at tt (one bias point, `ring3` at 0.2 V, run by hand on the bench's noise deck with per-device output) puts nearly all of the DCO's 10 kHz noise in the bias block's beta multiplier and the regulator's amplifier, which feed every stage. Taken as shared, it gives a flicker level S_y = h/f with h near 8e-9 at tt, about -88 dBc/Hz at 1 MHz, and 25 ps of the random jitter. It also wanders the frequency by about 0.03 % rms over a 10 us run, more than a tracking step of a few units can follow, so the bang-bang loop slews, sigma grows to 35 to 90 ps and lock is lost. The fix belongs to the blocks: a low-pass filter on `iref_dco` inside the DCO and less flicker in the beta multiplier and the regulator's amplifier (longer devices). No block was changed here.

### Tracking step against the flicker

Three settings of the stand-in's trim were run at tt with the DCO noise measured by the bench.

| Attempt | Tracking step (units), Ki/Kp | Result at tt |
|---|---|---|
| the plan's sigma (5.5 ps for the DCO) | 3 to 4, 1/24 | N = 8, 12 and 16 only, with the first flicker estimate (stages independent, h = 2.2e-9): no lock within 8 us at any of them, sigma 26 to 350 ps |
| 30 ps for the DCO | 15 to 17, 1/8 | all ratios, on the block data of one tt run: with the stages independent (h = 2.8e-9) bandwidth 0.57 to 2.18 MHz, 326 of 1440 changes without relock, 18.7 ps; with the flicker shared (h = 8.4e-9) no calibration lock at 5 ratios, bandwidth 0.30 to 1.25 MHz, 1134 changes without relock, 39.9 ps |
| 60 ps for the DCO (kept) | 30 to 34, 1/8 | all ratios, same block data, flicker shared: every calibration lock set, bandwidth 1.16 to 2.56 MHz, 156 of 1440 changes without relock, 28.6 ps |

A sweep at N = 16 with a smaller flicker level (h = 2.2e-9) gave the same picture: tracking steps of 4 and 8 units lost lock (sigma 50 to 290 ps), 16 units held it with sigma 11 to 25 ps and 1.6 to 3.7 MHz, 32 and 64 units 4 to 5.9 MHz. No step gives 0.65 to 1.35 MHz and holds lock against this flicker, so the bandwidth, relock and random jitter rows stay unmet until the DCO's flicker falls.

### DCO noise between 100 kHz and 1 MHz

The bench first read the node noise at 10 kHz and 100 MHz and took the shared part as h/f through the 10 kHz point. The five-point measurement shows that this understated the noise where the loop has to follow it. On the clean-clone run's netlists at tt (`block_measure.node_noise` rerun by hand at the run's N = 16 code) the shared S_y is 9.0e-13, 2.1e-13, 3.3e-14 and 6.2e-16 /Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz, where h/f gives 9.0e-13, 9.0e-14, 9.0e-15 and 9.0e-16. At 1 MHz the measured density is 5.7 dB above the h/f estimate.

The `model` bench at tt on the first version of the DCO with the filtered regulator reference and the larger bias core and amplifier (`signoff sim signoff/pll.toml model --corner tt`) gives 4.0e-14, 4.2e-14, 3.0e-14 and 6.7e-16 /Hz, or -60.6 dBc/Hz at 100 kHz and -82.1 dBc/Hz at 1 MHz. The change took 13.5 dB off at 10 kHz and 7 dB at 100 kHz, and nothing at 1 MHz. Its present version gives 4.8e-14, 4.8e-14, 3.1e-14 and 6.7e-16 /Hz at tt (-60.1 and -81.9 dBc/Hz). A .noise breakdown of the first version's deck at tt (`ring3` at 0.2 V, one point a decade with per-device output, run by hand) names the sources.

| Frequency | Noise at `ring1`, V^2/Hz | Largest groups | Largest devices |
|---|---|---|---|
| 10 kHz | 1.34e-14 | regulator 96 % | amplifier loads and input pair |
| 100 kHz | 1.59e-14 | regulator 60 %, DCO 39 % | amplifier loads, then the DCO's `xref`, `xpmirror`, `xnbias` |
| 1 MHz | 5.60e-14 | DCO 68 %, regulator 27 % | `xdco.xref` 25 %, `xpmirror` 14 %, `xnbias` 13 %, `xregulator.xdrv` 9 %, `xdco.xrange` 8 % |
| 10 MHz | 2.30e-16 | DCO 75 % | the same DCO mirror devices |

The same breakdown on the clean-clone netlists gives the DCO's mirror 55 % of the 1 MHz noise, so this part was there before and was hidden by the h/f estimate. About 58 % of it is flicker of those devices. The noise at `ring1` rises from 100 kHz to 1 MHz, so the path from the mirror to the ring peaks near 1 MHz. The shared part at 100 kHz to 1 MHz must fall by about 20 dB before any tracking step holds lock (next section).

### Tracking step for the lower-noise DCO

The tracking step sets the bandwidth through β/σ, and σ at the detector is about 5 to 8 ps once the loop follows the DCO, most of it the modulator's. The linearized closed loop of model/loop_model.py gives a -3 dB frequency of about 8.8 MHz × β/σ at Ki/Kp = 1/32 (8.7 to 9.1 MHz over the ratios) and 10.6 MHz at 1/16. A bandwidth of 0.65 to 1.35 MHz therefore needs β of about 0.6 to 0.9 ps, three to four word units, where the plan's trim gives 1.4 ps (6 to 8 units) and 2 to 3.5 MHz. The steps were studied with `PYTHONPATH=. python3 model/tracking_study.py FOLDER`, which reruns the bench's calibration, bandwidth, jitter and relock on a run folder's block data, with what-if options that scale the shared noise (`--shared-db`), roll it off by two poles (`--corner-hz`) and change the trim target (`--dco-sigma-ps`, `--bandwidth-per-beta`, `--integral-shift`). The block data were the clean-clone run's at tt, ss and ff with the node noise rerun at five frequencies as above, and the `model` bench's own at tt on the DCO of the previous section. A ratio counts as slipping when the bench's sigma exceeds 20 ps.

| Attempt | Steps (units) | Result |
|---|---|---|
| the plan's β, Ki/Kp 1/32, lock cleared by one bad window | 6 to 9 | with the shared noise 20 dB down and rolled off above 100 kHz: every ratio holds at tt, ss and ff, 2.2 to 3.6 MHz, 2.7 to 3.2 ps, relock within 2.48 us at tt. With it 20 dB down and not rolled off, 4 to 6 ratios slip at each corner |
| β for about 1 MHz (`--bandwidth-per-beta 10e6` to `14e6`), Ki/Kp 1/32 to 1/8, one bad window | 2 to 4 | 3 to 6 ratios slip at tt even with the shared noise 60 dB down or removed. The stages' own white noise (1.1e-16 /Hz, a random walk of 1.2 ps rms a reference period) gives windows of more than 28 equal decisions, each of which clears the lock and restarts the slew. With the white noise 6 dB lower (`--white-db -6`) and the shared noise removed, no ratio slipped, 0.65 to 1.38 MHz at `--bandwidth-per-beta 14e6` |
| the same with the lock cleared by the second of two bad windows in a row (taken into the logic) | 3 to 5 | `--bandwidth-per-beta 10e6`, shared noise 20 dB down and rolled off above 100 kHz: no ratio slips, 0.80 to 1.35 MHz at tt, 0.89 to 1.46 at ss, 0.91 to 1.46 at ff, 3.3 to 3.8 ps, relock within 2.48 us at tt. With it 30 dB down and not rolled off, 2 ratios slip at ss and at ff, and 20 dB down, most ratios slip |
| the same with a tracking step of four fraction bits in the RTL and the mirror | 3.1 to 4.7 | `--bandwidth-per-beta 10e6`, 20 dB down and rolled off: 0.89 to 1.21 MHz at tt, 1.02 to 1.44 at ff, N = 9 slips at ss. The logic bench passed at a near target (`--dco-sigma-ps 4.4 --bandwidth-per-beta 8.8e6`), but at the plan's β the same logic gave one relock of 4137.5 ns (N = 9 to 13), so the fraction bits were not kept |
| Ki/Kp 1/16 with β scaled to keep the bandwidth, four fraction bits | 2.5 to 4.3 | more ratios slip than at 1/32 in four of six cases, fewer in one |
| the first version of the DCO with the filtered reference (previous section), two bad windows, integer steps | 3 to 8 | every ratio slips at the plan's β (0.14 to 0.17 MHz, 184 ps) and at `--bandwidth-per-beta 10e6` (0.07 to 0.12 MHz, 244 ps). With the shared noise 20 dB lower the plan's β holds every ratio (1.87 to 2.84 MHz, 4.7 ps) while the 1 MHz target slips at 3. With it 30 dB lower both hold, the plan's β at 2.09 to 3.71 MHz and 3.3 ps, the 1 MHz target at 0.84 to 1.19 MHz and 3.7 ps |

On the present version of that DCO (`signoff sim` block data at tt and ss) the picture is the same. With the shared noise 20 dB lower the plan's β holds every ratio, at 1.66 to 2.66 MHz and 4.7 ps at tt and 1.80 to 2.83 MHz and 5.3 ps at ss, while the 1 MHz target slips at 4 and 6 ratios. With it 30 dB lower the 1 MHz target holds at ss (0.85 to 1.27 MHz, 4.7 ps) and still slips at 2 ratios at tt.

The rows with one bad window were run with the logic as it stood before the change of the lock detector. The fraction bits were tried in the mirror and the RTL and are not in the present logic.

No target gives 0.65 to 1.35 MHz at every ratio and corner and holds lock against the DCO's present noise, so the bandwidth row stays unmet. The plan's β is kept, because it holds lock at the highest noise of all the targets tried, which the relock and random jitter rows need first. The lock detector now clears the flag on the second of two bad windows in a row, which removed the slips of a tracking loop near 1 MHz with the shared noise 20 dB down and rolled off, and the 22 of 4500 losses of lock in the acquisition table. The 1 MHz target (`--bandwidth-per-beta 10e6`) becomes the choice once the shared noise is about 30 dB below the present DCO's at 100 kHz to 1 MHz, and four fraction bits on the tracking step would then keep its spread from ratio to ratio small.

### DAC curve from frequency transients

The first DAC curve was read from a transient at every code, and the codes read 0.1 % apart from point to point (half an LSB), with one point at 852 MHz in the 640 MHz band. A single transient stepping the code read dips of 0.7 % after the major carries, because the regulator and the bias lines had not settled within a hold of ten cycles. The curve is now read from `nbias` in the operating point of every code and mapped to frequency through five transients.

### Charge kicks at the wrong codes

The kicked transient of the impulse sensitivity ran at 488 MHz while the still one ran at 644 MHz, because `reset` after `alterparam` also undid the `alter` of the code sources. The codes are now set again after the reset.

### Operating points by source stepping

To shorten the bench at ff, every deck was sent to source stepping at once (`option noopiter gminsteps=0`), which took 40 % less time for one tuning point at tt and ff. In the code sweep of the DAC it settled on a false operating point at code 46 (`nbias` 4.6 mV high), which the `dac_monotonic` row would have caught, and it moved the flicker estimate by 12 %. The change was withdrawn, so the time at ff stays over budget.

### Values split by ngspice's notes

At ss a printed value read `7Note: Starting dynamic gmin stepping`, because the notes that ngspice writes to its error stream cut into the line. Every value is now printed to a file of its own.

## Early loop model

The early model (model/loop_model.py), which the acquisition table and the filter tests still use, steps the closed loop one DCO cycle at a time. The DCO frequency comes from a tuning table in the same form as the DCO bench's (fine code 0 and 63 for every range and band) and is linear in the fine code within a band. The fine code is updated on every `efm_clk` edge (every third DCO edge at N = 16) from the register bank word and the product modulator reference (`product_run` in model/efm.py). The divider gives a `div` edge every N DCO edges.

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
