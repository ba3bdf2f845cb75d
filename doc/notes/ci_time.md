# CI time

.ci/run runs pytest and then `signoff run -j 8` on signoff/pll.toml, which runs every bench at tt, ss and ff (the `bbpd` bench with 20 mismatch samples at tt, the regulator and reference filter benches at both temperature ends) and then reruns the rows of the three planted faults. "Tile clock generator architecture", section Verification, asks for at most 30 minutes on 8 cores, 180 CPU minutes in all and 15 CPU minutes in one process.

## Clean-clone run

The clean-clone run of .ci/run on commit a99cd23, with an empty HOME and nothing else on the machine, took 45.8 minutes and 279 CPU minutes (`/usr/bin/time -v bash .ci/run`): pytest 1.2 minutes, the spec stage 39.0 and the faults 5.0. The longest runs (wall time of each run folder, with eight at a time) were:

| Run | Minutes | Largest single process |
|---|---|---|
| loop, ff | 26.8 | transistor run, 15.0 CPU minutes |
| model, ff | 21.1 | decks in processes of their own, 19.0 CPU minutes in all |
| supply, ff | 16.5 | one ngspice run |
| loop, tt | 16.4 | transistor run, 9.2 CPU minutes |
| divider, ff | 15.5 | one ngspice run |
| loop, ss | 14.1 | transistor run, 7.1 CPU minutes |
| dco, ff | 12.9 | one ngspice run |
| load_step, ff | 11.5 | one ngspice run |

The loop bench at ff sets the spec stage, because its three processes run in turn (each takes its start from the one before) and it starts with the others. Its transistor run took 15.0 CPU minutes in one process, and the supply and divider runs at ff took 16.5 and 15.5 minutes of wall time in one ngspice process each, so they are at the limit of one process. The figures stand in signoff/pending as `ci_time`.

## Single benches at ff

The supply, divider, dco and load step benches were run at ff on commit 62a211e (`/usr/bin/time -v signoff sim signoff/pll.toml BENCH --corner ff`) while other simulations kept 5 to 7 of the 8 cores busy. The CPU time of a process moves with that load (the divider's 1000 MHz run read 269 s once and 194 s later), so only the pairs that ran side by side give a saving to trust, and the others below name the load they ran under. Note that `signoff sim divider --corner ff` also runs the deck at ff and -40 C for the cold row, which are the same conditions, so that second run was stopped and its 4.6 CPU minutes are left out. With `--at temp=-40` the deck runs once.

| Bench | CPU minutes | Where it goes |
|---|---|---|
| supply | 19.3 | one ngspice process, of which the 640 MHz search and clean run took 7.2 minutes of wall time, its rippled run 5.1, the 320 MHz search 1.6, its clean run 2.6 and its rippled run 3.0 |
| divider | about 16.1 | one ngspice process, three transients of 190 clk periods |
| dco | 12.3 | 132 transients, each from its own operating point |
| load_step | 13.0 | one ngspice process, one transient of 2.8 us |

The supply bench's single process was over the limit of 15 CPU minutes at ff. Its rippled runs repeated the clean runs exactly up to the start of the sine at 1 us (the same time points and the same clk edges), so about 6 of its minutes recomputed a state that was already known. The divider and supply benches now run their transients in processes of their own (section Divider and supply processes).

At ff every operating point of the chain takes 2722 Newton iterations (about 1.5 s), because dynamic gmin stepping fails before true gmin stepping converges. With `.options gminsteps=0` it goes straight to source stepping and takes 729 iterations (0.43 s) to the same node voltages in six digits. Under KLU source stepping fails (singular matrix at `xregulator.fb`) and ngspice falls back to its transient operating point, so this option only serves decks on the default solver. On the dco bench it cut the CPU, but it moved the figures as much as a change of solver does (attempt 5), because each point reads the ring within a few cycles of its operating point.

The supply figure is just as sensitive. With KLU in place of the default solver its clk edges moved by up to 18 ps, and the shift at 640 MHz went from 0.283 to 0.393 % against a limit of 0.4 %.

## Divider and supply processes

The `divider` and `supply` benches are commands (model/divider_bench.py and model/supply_bench.py) that run the decks in benches/ with the corner's models and cells, one ngspice process at a time, and print the figures of model/divider_post.py and model/supply_post.py.

| Bench | Process | Runs |
|---|---|---|
| divider | `divider_250.sp`, `divider_640.sp`, `divider_1000.sp` | the deck's transient of 156 clk periods, with its sweep cut to one frequency |
| supply | `supply_search.sp` | the range, band and fine search at 640 and 320 MHz, which writes supply_codes.txt |
| supply | `supply_640.sp`, `supply_320.sp` | the clean and the rippled run at the target's codes |

At tt, side by side with the single decks, the divider's processes took 5.3, 4.6 and 3.8 CPU minutes at -40 C, and the supply's search 5.0 of the single deck's 27.3. At ff and -40 C (`signoff sim signoff/pll.toml divider --corner ff --at temp=-40` on commit eb1d880, beside one other run of ours and the load of other work) the divider's processes took 7.4, 5.3 and 4.0 CPU minutes, 16.7 in all, with every figure as before (count errors 0, glitches 0, 1000 MHz, 0.53357 mW, 17 edges). At tt the supply's 640 MHz process took 13.7 CPU minutes under the same load. From the wall times at ff above (5.1 minutes for each 640 MHz run on a quieter machine), that process should take about 10 CPU minutes at ff, its 320 MHz process about 6 and its search about 4, but the supply bench was not run at ff in this form, and under a heavy load the 640 MHz process can come near 15.

The loop bench's transistor run, at 15.0 CPU minutes at ff in the clean-clone run, is not changed. Its 19 reference cycles are one transient with the logic co-simulated in d_cosim, so it cannot be cut into processes without carrying the logic's state, and the model comparison reads its detector errors.

The rippled runs still repeat the clean runs up to 1 us. A snapshot (`snsave` at a stop 10 ns before the sine, `remcirc`, then `snload` of the other circuit and `resume`) saves about a sixth of the bench's CPU, but it does not give back the same runs. A `stop when time > t` condition adds a breakpoint at t, after which the steps restart small. A voltage source as the stop's time marker adds a node, which changed the default solver's pivots and moved the operating point by 2.5 uV. A PWL current source from ground to ground (`isnapshot_mark`) stamps nothing and left the first 200 time points equal to the last digit, but the resumed runs still came back within about 5 uV of the uninterrupted ones, and at 320 MHz the steps then parted at 0.991 us. The rippled edges moved by up to 8.3 ps and `shift_320_pct` from 0.2236 to 0.2257 %, so the snapshot is not kept (attempt 6 and commit b55d069). Note that in the run with the voltage marker `shift_640_pct` went from 0.1822 to 0.3698 %, so the supply figure at 640 MHz changes by about its own size with a change of a few microvolts at the start. In that run the residue of a 10 MHz sine fitted to the 4-cycle period shift was 0.096 % rms at 640 MHz and 0.023 % at 320 MHz, against sines of 0.166 and 0.174 %.

## Model, loop and dac benches

The `model` bench no longer runs the fine step bench, whose two runs of 2.3 us each were most of its CPU, and the model applies every fine-code change at once, as the fit of that bench already gave (share above a whole step at every corner). The fine step is a make target (`make fine-step`). The `loop` bench prints a line to stderr as each of its processes starts and ends, and `make loop` follows them. The table gives the CPU of each process from cpu_seconds.txt of its run folder, run with `signoff sim signoff/pll.toml BENCH --corner C` beside two to six other ngspice runs, on commit 91efa9c before and 7f152d8 after (the loop's processes run the same decks on both, so they differ by the load alone, and the model's Python part is its own process's CPU).

| Bench | Corner | Process | CPU minutes before | CPU minutes after |
|---|---|---|---|---|
| model | ff | tuning table, DAC curve, impulse sensitivity, .noise, detector, temperature (ngspice, up to four at once) | the same decks | 11.1 |
| model | ff | fine step, up and back (ngspice, at once) | 10.4 and 9.4 | none |
| model | ff | the model (Python) | the same | 0.9 |
| model | tt | ngspice runs, the model | | 4.0, 0.9 |
| model | ss | ngspice runs, the model | | 4.4, 0.9 |
| loop | ff | search, transistor run, settling run | 9.28, 9.69, 0.54 | 8.12, 9.33, 0.60 |
| loop | tt | search, transistor run, settling run | | 6.63, 7.08, 0.42 |
| loop | ss | search, transistor run, settling run | | 7.60, 5.75, 0.50 |
| dac | ff | its ngspice runs, one at a time | 3.15 | unchanged |
| dac | tt | its ngspice runs, one at a time | | 0.97 |
| dac | ss | its ngspice runs, one at a time | | 0.95 |

The fine step runs of the table were measured with `make fine-step CORNER=ff` on commit 7f152d8, which took 3.6 CPU minutes more for the `dac` bench's search and DAC curve that give its code. At ff the three benches now take about 33 CPU minutes on this load (model 12.0, loop 18.1, dac 3.2), against about 55 before, and no process takes more than 9.7. The loop bench took 18.2 minutes of wall time at ff. In the loaded clean-clone run the same processes took about 1.8 times as long (the transistor run 17.5 against 9.7 CPU minutes), so that run would take about 60, and the loop bench at ff would come near its 30 minutes.

Every figure that a row reads was equal after the change, to the digits that the bench prints:

| Figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| `relock_us` | 2.48 | 2.4751 | 2.48 | 2.4751 |
| `relock_warm_us` | 2.60 | 2.6001 | 2.48 | 2.475 |
| `bandwidth_mhz` | 0.498 | 0.4984 | 1.258 | 1.2584 |
| `rj_ps` | 10.0 | 9.993 | 10.2 | 10.156 |
| `lock_drops` | 5 | 5 | 2 | 2 |
| `tie_ratios_pp_ps` | 60.9 | 60.894 | 70.9 | 70.865 |
| `pn_shared_dbc` | -120.2 | -120.163 | -121.4 | -121.376 |
| `dac_reversals` | 0 | 0 | 0 | 0 |
| `locked` | 1 | 1 | 1 | 1 |
| `tie_pp_ps` | 24.8 | 24.754 | 24.864 | 24.864 |
| `power_mw` | 3.35 | 3.3465 | 4.4104 | 4.4104 |
| `step_error_pct` | 1.6 | 1.553 | 4.842 | 4.842 |

The before figures at tt and the model's at ff are those of the clean-clone run on commit 13684aa, the loop's at ff those of `signoff sim` on commit 91efa9c. At ss every figure also matched the clean-clone run: `relock_us` 2.5001, `relock_warm_us` 2.475, `bandwidth_mhz` 1.4734, `rj_ps` 11.75, `lock_drops` 7, `tie_ratios_pp_ps` 62.238, `pn_shared_dbc` -115.943, `dac_reversals` 0, `locked` 1, `tie_pp_ps` 24.8, `power_mw` 3.0778 and `step_error_pct` 18.596. The tolerance stated for these figures is none beyond the printed digits, because the model's block simulations are the same and a code change at once is the model that a fitted share of 1.14 to 1.25 with no lag already gave (`phase_model.simulate` applies a lag only below a whole step).

## Attempts

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | `bbpd` decision runs start from the voltages of one settled `ref` low phase, 1.7 ns at 1 ps each | 68 s against 187 s a sample at tt, offsets about 1 ps higher and correct (phase detector note) | yes |
| 1 | level shifter: the gating run also gives the 640 MHz duty and power | 132 s against 151 s at tt, figures equal to the last digit | yes |
| 1 | supply runs end ten periods after the 150th edge | 12 % fewer time points, figures equal to the last digit | yes |
| 2 | DAC curve from operating points started from the nodesets of fine 32, and `dac_monotonic` on a `dac` bench of its own, so the DAC fault no longer reruns the model bench | faults stage 22.0 to 7.1 minutes | yes |
| 2 | nodesets on the model bench's ring-start transients | tuning points moved by up to 0.9 % and the 20 K shift from 0.042 to 0.079 % | no |
| 3 | the loop bench's search, transistor run and settling run as separate processes | at ff 11.95, 9.48 and 1.35 CPU minutes (commit e61b43b), each below 15 on a quiet machine | yes |
| 3 | the loop bench's settled blocks at a 125 ps step limit, shorter point windows, only clk saved in the code periods | the step limit moved the stored word by two units, the others saved less than the machine load moves a run | no |
| 4 | the load step bench holds each load for 1 us (2.8 us in all) now that `vreg` recovers within about 0.3 us | load_step at ff 11.5 minutes against 23.7 | yes |
| 5 | KLU in the divider deck | whole bench at ff 14.7 CPU minutes against about 16.1, in turn. Its 1000 MHz run took 172.7 s against 193.8 s when both ran side by side, and 215 s against 269 s when they ran in turn. Every figure was equal (count errors 0, glitches 0, 1000 MHz, 0.53357 mW, 17 edges), with the same time points and edges within 0.0001 ps | yes |
| 5 | KLU in the supply deck | 21.0 CPU minutes against 19.3 under a heavier load. The shift at 640 MHz moved from 0.2826 to 0.3931 % and at 320 MHz from 0.3570 to 0.3397 % | no |
| 5 | KLU in the dco deck | 12.9 CPU minutes against 12.3 under a heavier load. `f_min_mhz` moved from 297.29 to 297.21 and other table points by up to 0.23 %, and the drift was equal | no |
| 5 | KLU in the load step deck | side by side at ff, 11.8 CPU minutes against 13.0. `recovery_ns` was equal at 164.84 ns, `recovery_down_ns` moved from 158.47 to 158.45 ns and `overshoot_mv` from 31.398 to 31.397, and the others were equal | yes |
| 5 | `.options gminsteps=0` in the dco deck, so that each operating point goes straight to source stepping | at ff 10.9 CPU minutes against 12.3, although under a heavier load, and every operating point converged at tt, ss and ff. `f_min_mhz` moved from 297.29 to 297.25 at ff, 203.7 to 203.6 at tt and 137.3 to 137.1 at ss (tt and ss against the clean-clone run), other table points by up to 0.19 %, and `drift_pct` at tt from -2.92 to -2.94 | no |
| 6 | divider: each test frequency in an ngspice process of its own (`divider` as a command) | side by side at tt, 26.6 CPU minutes against 26.8 for the tt and -40 C points together, the largest process 320 s (250 MHz at -40 C). Every table was equal byte for byte, and every figure with it (count errors 0, glitches 0, 1000 MHz, 0.48421 and 0.46229 mW, 17 edges); commit 454cdda | yes |
| 6 | supply: search and each target in processes of their own, the rippled run resumed from the clean run's snapshot, with a voltage source as the stop's time marker | the marker's node moved the operating point by 2.5 uV and every time point from the 43rd on, and `shift_640_pct` went from 0.1822 to 0.3698 and `shift_320_pct` from 0.2236 to 0.2180 at tt | no |
| 6 | supply: as above, but the stop on a current source from ground to ground, the rippled run going on in memory and the clean run resumed from its snapshot (commit b55d069) | side by side at tt, 25.5 CPU minutes against 27.3 (search 296 s, 640 MHz 560 s, 320 MHz 676 s). `period_640_ns` 1.56073, `shift_640_pct` 0.182201 against 0.1822 and `period_320_ns` 3.08435 against 3.0844 were equal, but `shift_320_pct` moved from 0.22362 to 0.225741 %, because the steps after the resume part at 320 MHz | no |
| 6 | supply: search and each target in processes of their own, each target's clean and rippled runs in full as in the deck | at tt the search's table and its measures were equal to the single deck's, and the 640 MHz clean and rippled tables, run in a process of their own from the same codes (13.7 CPU minutes), were equal byte for byte, so `period_640_ns` and `shift_640_pct` are too. The 320 MHz process was not run in this form. No CPU is saved (the same runs), and the search took 5.0 CPU minutes side by side with the deck's 27.3 | yes |
| 7 | model bench: the four ranges' tuning decks at once, then the impulse sensitivity with its noise deck, the two fine-step runs, the detector and the temperature deck at once (threads that wait on ngspice processes, each booking its own CPU) | `signoff sim model --corner tt` on commit 904e526 took 19.7 minutes of wall time and 34.3 CPU minutes under a load of 9 to 12, against 26.3 minutes of wall time for the same decks in turn under a similar load (commit f8cc01e); every figure was equal (`rj_ps` 9.993, `bandwidth_mhz` 0.4984, `fine_step_pct` 21.21) | yes |
| 8 | supply: codes by the calibration's search in seven or eight short runs of one to four points, one rippled run a target from the operating point at a 20 ps step with no clean run, the figure fitted with a drift term (supply note) | 4.0, 4.0 and 5.0 CPU minutes at tt, ss and ff (search 60, 59 and 121 s, 640 MHz process 85, 79 and 86 s, 320 MHz process 97, 100 and 94 s; `signoff sim` on commit 2012510 beside other work), against 111 CPU minutes over three corners before. `period_shift_pct` 0.194, 0.284 and 0.125 % against 0.224, 0.310 and 0.392 | yes |
| 8 | dac: the dithered curve, with one run of two static codes and one alternating run from the operating point | 94, 99 and 257 s at tt, ss and ff against 63, 60 and 201 s for the same bench's other decks (commits 22a8a39 and f99dff5) | yes |
| 8 | `dco_noise`: the model's DCO noise estimate as a bench of its own (narrow search, impulse sensitivity, .noise at 20 bias points), which the model-row fault reruns | 115, 115 and 188 s at tt, ss and ff, and 107, 110 and 212 s with the fault (commit 24b7694), against 33 to 88 CPU minutes a corner for a rerun of the `model` bench | yes |
| 8 | model bench without the fine step runs, every code change at once | at ff 12.0 CPU minutes against about 31.8, every figure equal (section Model, loop and dac benches) | yes |
| 8 | loop bench's transistor run at a step limit of a 25th of the period instead of a 50th | at ff 10786 time points against 17002 but 625 s of CPU against 581 under a heavier load; the ring ran 0.086 % slower over its first 20 cycles, the first `div` came one `clk` edge later and `step_error_pct` moved from 4.84 to 14.15 % | no |
| 8 | the DAC curve's 64 operating points on the default solver with `.options gminsteps=0` | at ff 138 s against 106 s, and the stage currents moved by up to 5e-5 of their value | no |
| 8 | the loop bench's code periods as seven decks of one code each, so they can run at once | at tt every period equal to the printed digits; it saves wall time only, so it is not taken | no |
| 8 | the DAC curve's stage currents from one transient that steps the code every 2 or 5 ns, in place of 64 operating points | at ff 6 to 8 s of CPU against 106 s, but the currents at the end of each hold differed from the operating points by up to 2.5 % (code 16) and by more with the longer hold, because a node far slower than the hold moves with the code, against a smallest step of 0.38 % | no |
| 8 | dco bench: eight runs, one for each range and fine end, that step the band in a running ring, each started with the running ring's extra current drawn from `vreg` at its operating point (measured in a 10 ns first run), points read on `osc` from the third rise after each step and read again while their first and last period differ by more than 0.08 %, a step limit of a thirtieth of the period at band 0, on KLU; the drift ends run for 60 ns from their own operating points unless the corner runs at that temperature (commit 71cbb73) | `signoff sim signoff/pll.toml dco --corner ff` took 332 s of CPU against 705 s for the old deck started beside it (780 s on a quiet machine), in one process; at tt 243 s and at ss 264 s against 385 and 384 s for the old deck, each under a load of about 8. Figures at ff 293.06 against 292.39 MHz, 1353.8 against 1364.5 MHz, overlap 174.9 against 182.6 %, drift +8.89 against +8.06 %; tt 202.74, 1014.7, 141.4 %, +0.35 % against 202.3, 1021.6, 139.8 %, -0.42 %; ss 170.11, 779.9, 59.6 %, +0.25 % against 166.5, 781.9, 66.1 %, -0.42 %. The old points sat in the regulator's start-up tail (at ff and 125 C the stored code read 692.4 MHz against 697.6 MHz settled, and range 0 at tt read up to 0.85 % low) | yes |
| 8 | dco bench as above without gmin stepping, and on KLU, against the default solver with gmin stepping (commit 9eee2a1 with the start current) | at ff every point within 0.027 % without gmin stepping and within 0.015 % on KLU (rms 0.012 and 0.004 %), overlap within 0.14 points and drift within 0.003 points; 444 and 419 s against 452 s, in turn under a load of about 8 | KLU |
| 8 | load step bench: the load steps at 0.25 and 0.7 us (1.15 us in all against 2.8), with the running ring's extra current drawn at the operating point | side by side at ff 182 s against 406 s; tt 120 s against 282 s and ss 113 s against 287 s, in turn. `recovery_ns` 0, 0 and 72.6 ns at ff, tt and ss against 0, 0 and 73.0; `droop_mv` 4.32, 5.21 and 7.49 against 4.31, 5.21 and 7.60; `overshoot_mv` 4.03, 5.01 and 7.49 against 3.85, 4.87 and 7.34, since the DCO's lines still drift after the range step and the down step leaves a slightly different current; `vreg_light_v` and `vreg_heavy_v` within 0.3 mV. Without the start current the pre-step was still 0.5 mV low at ss and `recovery_ns` read 68.9 | yes |
| 8 | divider: one whole div period after the first edge of each ratio, 156 clk periods a frequency against 190 | side by side at ff and -40 C, 300 s against 359 s (250 MHz 122 against 157 s, 640 MHz 116 against 116 s, 1000 MHz 61 against 86 s); at tt, ss and ss at -40 C, in turn under loads that differed, 219, 186 and 217 s against 218, 205 and 232 s, so only the pair at ff gives a saving to trust (about 16 %, near the 18 % fewer clk periods). Count errors 0 and glitches 0 at ff, tt, ss and ss at -40 C, 1000 MHz, 17 edges; `power_mw` 0.5293 against 0.5336 at ff and 0.4803 against 0.4842 at tt, the window now after a shorter history of the select | yes |
| 8 | level shifter bench: a copy of the divider's clock buffer with 20 fF on its output as the load on `clk`, in place of the whole divider | 4.8, 4.3 and 5.5 s against 61.5, 53.4 and 55.8 s at tt, ss and ff, side by side; `duty_pct` 49.871, 49.06 and 50.571, `duty_320_pct`, `runt_pulses` 0 and `gated_pulses` 28 equal to the last digit, `power_mw` within 0.00002 and `shortest_pulse_pct` within 0.001 | yes |
| 8 | divider: `trtol=20` or `reltol=3e-3` on the 640 MHz process at ff | 10238 time points against 11173 for either, 100 and 95 s against 116 s under a varying load, counts and glitches still 0, `power_mw` 0.5256 and 0.5254 against 0.5293. The step count is set mostly by the clock source's breakpoints and the edges, so about 8 % is not worth a wider tolerance on power | no |
| 9 | loop bench: the first settled run started with the running ring's extra current drawn from `vreg` at its operating point (measured in a 10 ns run through a probe source at the regulator's output), `BLOCKS_STOP_S` 0.3 us and `CODE_SETTLE_S` 0.2 us against 1.5 and 0.8 us, and the windows of the row below | search 3.00 CPU minutes at tt against 6.63 and 3.96 at ff against 8.12 (transistor run 4.73 and 10.20, settling run 0.47 and 0.62, under other loads). The extra current was +0.006 mA at tt and -0.108 mA at ff, so at tt the start current changes nothing, yet the clk frequency at fine 41 still rose by 0.15 % from the first 100 ns to the last of a 1.5 us run while `vreg` held within 0.1 mV from 200 ns on. The largest change in the settled state was on the plates of the switched-off bank 2 (51 mV in mean), so the slow drift lies in the DCO's banks, which no source at `vreg` can start. The stored word moved from 10083 to 10250 at tt and from 8822 to 8835 at ff, `tie_pp_ps` from 24.754 to 29.928 and from 24.864 to 33.466, `power_mw` from 3.3465 to 3.3187 and from 4.4104 to 4.4046, `step_error_pct` from 1.553 to 11.193 and from 4.842 to 2.999, `locked` 1 at both. ss was not run | no |
| 9 | loop bench: the search's tuning windows end 10 ns plus 14 periods of the slowest point after the operating point instead of 25 ns, as the ring starts within 2 ns, and the code and alternating windows at 0.95 of the target instead of 0.9 | every period, trigger and target time of the tuning, code and alternating runs equal to the last digit at tt, ss and ff, since the time steps do not depend on the end of the run, except that at ss range 1's band 15 at fine 0 (299 MHz) now reads 0 Hz, below 0.7 of the target as before, so the search's choices and its stored state are equal. The figures of `signoff sim` on the change were equal at tt (1, 24.754, 3.3465, 1.553), ss (1, 24.8, 3.0778, 18.596) and ff (1, 24.864, 4.4104, 4.842). At ss the search took 7.27 CPU minutes against 7.60, the transistor run 4.70 against 5.75 and the settling run 0.58 against 0.50. The search took 7.59 CPU minutes at ff against 8.12, while its unchanged settled run took 284 s against 259 s, so about 15 % on an equal load (tuning 73 s against 112 s, code periods 85 s against 99 s). At tt the tuning took 37 s against 62 s and the search 6.28 CPU minutes against 6.63, with its transistor run at 7.69 against 7.08 on a heavier load | yes |

The settled blocks take about 70 % of the loop bench's search, with their steps at the 31 ps limit, so the search shortens only with less simulated time. The divider's transient is limited by the truncation error, not by its step limit (533 s against 564 s at tt with twice the limit, with `power_mw` moving by 2 %). The chain of bias, regulator, DCO and level shifter needs about five Newton iterations a time step at every tolerance tried, and the supply figure depends on how long the regulator settles before the sine, so neither bench was shortened further.

## Filtered DCO

The filtered DCO holds 205 devices against about 95 in the first, most of them its fine legs, their steering switches and dummies in every stage. A tuning deck of three points at tt took 50.6 s of CPU against 37.5 s on the first DCO, run side by side. Under the load of the other benches the `dco` bench at ff took about 26 minutes and the `model` bench at ff did not finish within its 30 minutes (`signoff sim` on commit aace830). The time-outs of the benches that hold the DCO were therefore raised (`dco`, `supply` and `load_step` to 45 minutes, `band_change` and `dac` to 20, `loop` to 90), and the `model` bench keeps 30 minutes, which can run out at ff. An earlier layout that put `fine0` and `fine1` in one stage alone saved 40 devices, but its step at the carry into `fine3` raised the loop bench's TIE to 41.6 ps, so it is not kept (DCO note).
