# CI time of the block benches

The block benches run at tt, ss and ff, and the `bbpd` bench runs its 20 mismatch samples at tt. In the clean-clone run of .ci/run they took about 190 run-minutes of the 8 slots (dco 30.5, supply 43.9, divider 29.0, load_step 25.2, level_shifter 8.7, bbpd 52, regulator 0.6). Three benches were changed so that they cost less without measuring anything else. Every figure keeps its corners, samples, loads, sources, measured cycles and checks.

Each time below is the user CPU time that `/usr/bin/time -v` gave for `signoff sim signoff/pll.toml BENCH --corner CORNER --out build/signoff/NAME` (with `--samples 2 -j 1` for `bbpd`), on the shared 8-core machine while other simulations ran. Load alone moved the same run by up to about 30 %, so the number of time points that ngspice reports ("No. of Data Rows", summed over the runs of a bench) is given as well. The times before a change come from the same commands on an export of the commit before it.

## Phase detector

Every decision run of the earlier deck simulated a preset `ref` pulse, a 1.9 ns low phase and the edge under test with a 1 ps step, 6.5 ns for each of the 14 search and balance runs, and the two resolution runs went on for 19 ns at 1 ps. The deck now simulates the preset and a whole 12.5 ns low phase once with a 10 ps step, for each preset of `up`, and starts every decision run from the voltages it ends with, forced by `.ic` in the operating point. A decision run is 1.7 ns long at 1 ps. Each resolution run is such a decision run, followed by a hold run with a 10 ps step that starts from the decision run's last voltages and covers the rest of the `ref` cycle. The post script joins the two, and it also checks that the latch starts at the opposite preset and that the hold run starts where its decision run ended.

| Corner | CPU before | CPU after | Time points before and after | offset_ps before | offset_ps after | Other figures |
|---|---|---|---|---|---|---|
| tt, samples 1 and 2 | 187 s | 68 s | 271560, 76506 | 1.648, 1.572 | 2.624, 2.548 | edges within 0.001 ps, resolve_ok 1, power_uw within 0.004 |
| ff, samples 1 and 2 | 222 s | 86 s | 271562, 76511 | 1.625, 1.461 | 2.116, 1.998 | edges within 0.004 ps, resolve_ok 1, power_uw within 0.012 |
| ss, samples 1 and 2 | not run | 100 s | | | 1.483, 1.425 | resolve_ok 1 |

The offset moves by much more than the 0.05 ps of the search, and the earlier testbench was wrong. `tail` creeps up through the input pair during the whole `ref` low phase, so the offset depended on the length of that phase, by about 0.5 ps a nanosecond near 2 ns (1.21 ps after 1.0 ns and 1.65 ps after 1.9 ns in runs of sample 1 at tt that started from the operating point with the low phase shortened). The earlier testbench decided after 1.9 ns, and the loop decides after 12.5 ns. The new deck with its settle run cut to the earlier 1.9 ns low phase ends its search in exactly the earlier bracket (-5.859 to -5.811 ps of `div` delay, sample 1 at tt), so the start from the operating point changes nothing else. The 20 samples at tt (`signoff sim signoff/pll.toml bbpd --corner tt -j 1`) give -0.75 to 6.56 ps (mean 1.72 ps, sigma 2.1 ps) and resolve_ok 1 in every sample, against -1.73 to 5.59 ps (mean 0.75 ps) in the clean-clone run. They took 835 s of CPU, 42 s a sample, under a heavier load than the runs in the table.

## Level shifter

The gating run holds `out_en` high for its first 44 ns at 640 MHz, which already covers rises 10 to 18, where the duty cycle and power are read. The separate 32 ns run at 640 MHz was dropped, and the gating run now also writes `i(vdd)` and `i(vreg)`. The first 32 ns of both runs are the same simulation, so every figure is unchanged to the last digit.

| Corner | CPU before | CPU after | Time points before and after | Figures before and after |
|---|---|---|---|---|
| tt | 151 s | 132 s | 11572, 9692 | duty 49.8707 %, 320 MHz duty 49.9351 %, 0.872673 mW, 0 runt pulses, 28 gated pulses, shortest 53.6861 % |
| ff | 186 s | 136 s | 11658, 9758 | duty 50.5707 %, 320 MHz duty 50.2852 %, 0.954511 mW, 0 runt pulses, 28 gated pulses, shortest 53.5718 % |

## Supply

The clean and rippled runs of each target ran to 1.6 us, while the post script reads 150 edges after the sine starts at 1 us, which end near 1.24 us at 640 MHz and 1.47 us at 320 MHz. The runs now end ten target periods after the 150th edge (1.25 us and 1.5 us). The time steps up to there are those of the earlier runs.

| Corner | CPU before | CPU after | Time points before and after | Figures before and after |
|---|---|---|---|---|
| tt | 525 s | 513 s | 202009, 177704 | shift 0.213915 % at 640 MHz, 0.274814 % at 320 MHz, periods 1.56757 ns and 3.12445 ns |
| ff | 887 s | 1115 s | 224068, 196091 | shift 0.248289 % at 640 MHz, 0.311522 % at 320 MHz, periods 1.56927 ns and 3.12941 ns |

The figures are unchanged to the last digit. The run takes about 12 % fewer time points, and the CPU times after the change were taken under a heavier load (a load average above 8), which hid that gain. A run at tt with a 62.5 ps limit at 320 MHz (50 steps a cycle), which also used `.option gminsteps=10`, gave 0.451 % at 320 MHz and 0.238 % at 640 MHz, so the 40 ps limit stays.

## Model bench

The DAC curve was read from one DC sweep of the fine code with `ring3` held low. At ff every one of the 64 points failed dynamic gmin stepping and needed true gmin stepping, although each started from the code before, and the sweep took 188 s of CPU (the run below). Raising the sweep's iteration limit (`itl2=400`) did not help and took 533 s. The deck now finds the operating point at fine 32 once, with gmin stepping, and gives its node voltages as `.nodeset` to an `op` at every code, leaving out the nodes that sources hold (`code`, `ring3`, the code pins and their sources). Newton then converges directly at every code, and the two decks take 7 s at ff. At tt one code and at ss 53 codes still fall back to gmin stepping from these nodesets, and reach the same solution. `nbias` is unchanged within the printed digits (within 0.35 nV at ff, 1.0 nV at tt and 0.43 nV at ss), so `dac_reversals`, the DAC curve and every figure that follows from it are unchanged.

| Corner | CPU before | CPU after | Figures before and after |
|---|---|---|---|
| tt | 387 s (DAC sweep 22 s) | 373 s (5.5 s) | equal to every printed digit (`rj_ps` 227.25, `bandwidth_mhz` 0.13213, `dac_a2` -0.014848, `dac_reversals` 0) |
| ss | 352 s (22 s) | 336 s (18 s) | equal to every printed digit (`rj_ps` 254.56, `bandwidth_mhz` 0.086871, `dac_a2` -0.03602, `dac_reversals` 0) |
| ff | 923 s (188 s) | 766 s (6.9 s) | equal to every printed digit (`rj_ps` 128.42, `bandwidth_mhz` 0.1459, `dac_a2` -0.03367, `dac_reversals` 0) |

The CPU is the user time of `signoff sim signoff/pll.toml model --corner CORNER --out build/signoff/NAME`, at tt and ss before the change on an export of the commit before it. The load average was 7 to 11 during these runs. The DAC curve moved by at most 1e-8 of its frequency and the impulse sensitivity at ff by 5e-5 of its peak, because its kicks are spaced by the period that the curve gives. One line of the report that no row reads moved more, the noiseless TIE by ratio at N = 14 and 15 at ff (33.2 and 37.0 ps before, 35.9 and 33.6 ps after), because a noiseless bang-bang run turns so small a change of the periods into other decisions.

The same nodesets were tried on the operating points of the tuning points, the impulse sensitivity and the temperature points, and were not kept. Newton converged directly there too, the node voltages agreed within 0.3 uV with the gmin-stepped solution, and the tuning table took 287 s at ff against 447 s. Each of these transients starts the ring from its operating point and reads it within a few cycles, and that start amplifies the 0.3 uV. Tuning points moved by up to 0.9 %, the impulse sensitivity by 13 to 81 % of its peak, and the 20 K shift from 0.042 to 0.079 %. At ff `rj_ps` then read 136.3 ps against 128.4 ps, `bandwidth_mhz` 0.123 MHz against 0.146 MHz and `relock_warm_misses` 48 against 81. The points of the first deck, which ran without nodesets in both runs, agreed to the last digit, so the runs are repeatable and the spread is the numerical noise of a start from a slightly different operating point. It is far larger than a change of the operating point should cause, so the transients were left as they were.

To size that noise, the model bench was run once more at tt and ff with every deck on the sparse solver in place of KLU, which changes only the rounding (on a scratch copy, not kept). At tt 0.2 % was the largest move of a tuning point, most points did not move, and the figures moved by less than 1 % (`rj_ps` 226.35 ps, `bandwidth_mhz` 0.13307 MHz, `relock_misses` 155 against 161). At ff 39 of the 72 tuning points moved, by up to 1.5 %, and the figures that follow from them moved more (`bandwidth_max_mhz` 0.188 MHz against 0.338 MHz, `relock_warm_misses` 65 against 81, `calibration_misses` 0 against 1, `rj_ps` 129.48 ps against 128.42 ps), while `dco_shift_20k_pct` stayed at 0.042 %. The tuning table at ff therefore carries about 1 % of numerical noise from the ring's start alone, as much as the nodesets caused, but the nodesets moved the 20 K shift far beyond it. Nodesets on the tuning table alone (about 160 s of CPU at ff) may be within the noise and were not tried for lack of time.

## DAC bench

A planted fault reruns its row's bench at every corner, and the DAC fault (circuit_model_dac_cell) reran the whole model bench, about 28 run-minutes in the clean-clone run. The `dac_monotonic` row now reads `dac.dac_reversals` from a bench of its own (`python3 model/bench.py dac`), which measures only the points that the model bench's search for N = 16 reads. It runs the ends of the ranges in the search's order up to the first that holds 640 MHz with the 3 % margin, and then fine 0 and 63 of the bands that a bisection of the band counts and their neighbours need (five bands at each corner), each point with the estimate and window that the model bench gives it. It then reads the DAC curve in that band as the model bench does. Where the counts never rise with the band, the bisection takes the band that the search over all 16 takes (tests/test_model_blocks.py holds this in both orders of a near tie and on equal counts). The DAC bench does not check the bands it does not read, which the model bench still does.

At every corner the DAC bench took the range and band that the model bench took, and its DAC curve equals the model bench's within 0.84 nV of `nbias` and 1e-8 of frequency. With the fault patched into a copy it reads 2 reversals at tt, ss and ff, so the row still fails under the fault. The fault was run with `signoff sim` on a patched copy. `signoff run signoff/pll.toml --only faults` was started once and stopped, because after the logic and start-up faults it began a clean run of the spec rows with the DCO bench, so signoff's own fault check of the DAC bench has not been run.

| Corner | CPU | Range, band | `dac_reversals` | Under the fault |
|---|---|---|---|---|
| tt | 53 s | 1, 1 | 0 | 2 (40 s) |
| ss | 71 s | 2, 0 | 0 | 2 (59 s) |
| ff | 131 s | 1, 8 | 0 | 2 (114 s) |

## Benches left as they were

Divider. Its transient is limited by the truncation error, not by the step limit of 1/50 of a clk period. With a limit of 1/25 of a period the tt run took 533 s against 564 s, and `power_mw` moved from 0.4772 to 0.4668 mW, so the limit stays.

Load step, DCO and supply. The chain of bias, regulator, DCO and level shifter needs about five Newton iterations a time step at every tolerance tried (a 200 ns run at the 640 MHz codes at tt: 28707 iterations as it is, 24619 with abstol 1e-10, 25076 with reltol 2e-3 and 38210 with gear integration), and its steps sit near the 40 ps limit. The load step bench is one 4.8 us run, and its recovery figures (1589 ns after the step up and 1358 ns after the step down at tt, 559 s of CPU) need the whole of it. The supply figure also depends on how long the regulator settles before the sine starts, so that time cannot be cut. At tt the 640 MHz shift is 0.299 % with the sine from 0.5 us, 0.268 % from 0.7 us and 0.214 % from 1 us. The same runs with the KLU solver, which only changes the rounding, give 0.194 % at 1 us, so the figure carries about ±0.02 % of numerical noise.

At ff the operating point of the chain fails dynamic gmin stepping before true gmin stepping converges, about 2600 Newton iterations against about 620 with `.option gminsteps=10` (a 2 ns run at the supply bench's 640 MHz codes), and the node voltages agree within 1e-8 V. The option was not kept. The ring then starts differently, so the tenth clk edge moves by 1.4 ps, and in the DCO bench at ff the failing gmin steps print "out of range for ^" errors from the models, which void the run. That run took 438 s of CPU against 657 s without the option, which gave f_min 297.806 MHz, f_max 1436.63 MHz, overlap 93.6158 % and drift -3.22949 %.

## Clean-clone run

One clean-clone run of .ci/run on the present design, after the noise, dump-path and bench changes, took 67.5 minutes on 8 cores: 43.7 in the spec stage and 22.0 in the faults. The run-minutes below are the wall time of each run folder, summed over corners, samples and temperatures, with 8 runs at a time.

| Bench | Run-minutes |
|---|---|
| loop | 68.3 |
| supply | 46.9 |
| load_step | 40.2 |
| divider | 33.7 |
| dco | 33.1 |
| model | 29.5 |
| model fault (circuit_model_dac_cell), three corners | 27.8 |
| bbpd, 20 samples | 16.3 |
| level_shifter | 8.2 |
| logic, and its fault | 5.7, 5.6 |
| band_change, regulator, reference_filter, dsm, start-up fault | 4.1 |
| total | about 320 |

The longest single runs were the loop bench at ff (31.9 minutes), supply at ff (21.0), the loop bench at tt (20.6) and load step at ff (18.8). The faults stage runs the model bench again at three corners, two at a time, so its length is about twice the model bench at ff. The 30 minutes of the specification need about half of these run-minutes and no run over about 12 minutes.

## Estimate after the DAC changes

The following is estimated from the runs above and has not been measured by a clean-clone run. The model bench takes about 11 % less CPU over its three corners (1475 s against 1662 s), so about 26 of its 29.5 run-minutes remain. The DAC fault now reruns the DAC bench (about 4 run-minutes for its three corners instead of 27.8), and the DAC bench adds about 5 run-minutes to the spec stage. That gives about 300 run-minutes in all. The faults stage should shrink from 22 minutes to about the logic fault's 6, so the whole run would take about 50 minutes. The longest runs are unchanged (the loop bench at ff, supply at ff, the loop bench at tt and load step at ff), and the spec stage stays near its 43.7 minutes.


## Clean-clone run after the DAC changes

One clean-clone run of .ci/run on the present design, with the `dac` bench, the nodeset-started DAC operating points, the logic bench's second run at the 800-cycle start-up wait and the `divider_counts_cold` row, took 53.7 minutes on 8 cores (45.2 in the spec stage, 7.1 in the faults) and 296 minutes of user CPU, against 67.5 minutes before. The faults stage fell from 22.0 to 7.1 minutes, because the DAC fault now reruns the `dac` bench (1 to 2 minutes a corner) instead of the model bench. The spec stage did not shorten. The loop bench at ff still took 31.5 minutes of simulation CPU, and the load step bench at ff started 29 minutes into the run and ran about 16 minutes, to the end of the stage.

## Loop bench search

The search for the stored state is the first of the loop bench's three processes. In the bench's runs on commits 46ae645 (tt) and e61b43b (ff), made with `/usr/bin/time -v signoff sim signoff/pll.toml loop --corner CORNER --out build/signoff/NAME`, its decks took the CPU below (cpu_seconds.txt of the run folder).

| Deck | Simulated | tt | ff |
|---|---|---|---|
| eight range, band and gain points, each from the operating point | 56 ns each | 59 s | 101 s |
| analog blocks at the estimated code, from the operating point | 1.5 us | 181 s | 261 s |
| analog blocks at the centre code | 0.8 us | 98 s | 134 s |
| seven code periods | 77 ns each | 59 s | 93 s |
| analog blocks at the stored word's code | 0.8 us | not run | 125 s |
| search process | | 6.66 min | 11.95 min |

The settled blocks take 70 % of the search at tt and 73 % at ff, and their time steps sit at the 31 ps limit (about 2050 points in the last 60 ns). The settles at the centre code and at the word's code could be left out only if the first settle started at the right code, which the points from the operating point cannot give, because they read up to 2 % fast.

The following were measured on the bench's own decks, run alone with the start-up file that signoff writes (without it the kit models gave code periods 0.1 % apart), and none was kept:

| Change | CPU | What moved |
|---|---|---|
| a step limit of 125 ps (four times the bench's) in the settled blocks | 16.7 s against 31.8 s for 200 ns at tt | with the first settle at that limit and its last 60 ns at 31 ps, the settled clk moved by -11 ppm at fine 30 and -27 ppm at fine 31, the code periods by -34 to +5 ppm and the word from 8069 to 8071 |
| the points' window ending at 24 ns instead of 56 ns | 8.2 s for one point at ff, against 10.6 s in the bench run | nothing, the period is equal to the last digit |
| only clk kept in the code period deck | 122 s against 138 s side by side at ff, no gain beyond the load's spread in the bench runs below | nothing |
| only clk kept in a deck of two points | 30.6 s against 30.0 s at ff | nothing |

The one run with a changed settling history moved the stored word by two units, so the settles keep the bench's step limit and lengths. The shorter windows would save about 20 s at ff, less than the load moves a run. Running the seven code periods as seven processes would shorten the bench by about a minute at ff and add seven start-ups of about 2.6 s of CPU each. The search was left as it was. The bench's runs on commit a4b064b, whose code period deck kept only clk, under a load average of 3 to 8:

| Corner | Search | Transistor run | Settling run | Whole bench (user) | Wall | Stored state | Figures |
|---|---|---|---|---|---|---|---|
| tt | 7.90 min (6.66 before) | 10.88 min (8.31) | 1.02 min (0.72) | 19.7 min (15.6) | 19.9 min (16.9) | range 1, band 1, word 8069, settled clk 639.4025 MHz, code periods equal to every printed digit | locked 1, TIE 22.452 ps, 2.682 mW, step error 9.726 %, all as before |
| ff | 15.85 min (11.95 before) | 16.80 min (9.48) | 1.37 min (1.35) | 33.9 min (22.7) | 34.2 min (23.2) | range 1, band 8, word 7978, settled clk 640.0374 MHz, code periods equal to every printed digit | locked 1, TIE 17.39 ps, 3.4311 mW, step error 10.434 %, all as before |

The decks and their results are those of the runs before, and every deck took 6 to 77 % more CPU (the settled blocks at the estimated code 218 s at tt and 338 s at ff, the transistor run at ff 1007 s against 568 s), so the load alone took the search at ff above 15 minutes and the bench at ff to 34 minutes of wall time.
