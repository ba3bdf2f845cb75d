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

The supply bench's single process is over the limit of 15 CPU minutes at ff. Its rippled runs repeat the clean runs exactly up to the start of the sine at 1 us (the same time points and the same clk edges), so about 6 of its minutes recompute a state that is already known. ngspice 45 has `snsave` and `snload`, which could carry the clean run's state at 1 us into the rippled run, but this was not tried.

At ff every operating point of the chain takes 2722 Newton iterations (about 1.5 s), because dynamic gmin stepping fails before true gmin stepping converges. With `.options gminsteps=0` it goes straight to source stepping and takes 729 iterations (0.43 s) to the same node voltages in six digits. Under KLU source stepping fails (singular matrix at `xregulator.fb`) and ngspice falls back to its transient operating point, so this option only serves decks on the default solver. On the dco bench it cut the CPU, but it moved the figures as much as a change of solver does (attempt 5), because each point reads the ring within a few cycles of its operating point.

The supply figure is just as sensitive. With KLU in place of the default solver its clk edges moved by up to 18 ps, and the shift at 640 MHz went from 0.283 to 0.393 % against a limit of 0.4 %.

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

The settled blocks take about 70 % of the loop bench's search, with their steps at the 31 ps limit, so the search shortens only with less simulated time. The divider's transient is limited by the truncation error, not by its step limit (533 s against 564 s at tt with twice the limit, with `power_mw` moving by 2 %). The chain of bias, regulator, DCO and level shifter needs about five Newton iterations a time step at every tolerance tried, and the supply figure depends on how long the regulator settles before the sine, so neither bench was shortened further.

## Filtered DCO

The filtered DCO holds 205 devices against about 95 in the first, most of them its fine legs, their steering switches and dummies in every stage. A tuning deck of three points at tt took 50.6 s of CPU against 37.5 s on the first DCO, run side by side. Under the load of the other benches the `dco` bench at ff took about 26 minutes and the `model` bench at ff did not finish within its 30 minutes (`signoff sim` on commit aace830). The time-outs of the benches that hold the DCO were therefore raised (`dco`, `supply` and `load_step` to 45 minutes, `band_change` and `dac` to 20, `loop` to 90), and the `model` bench keeps 30 minutes, which can run out at ff. An earlier layout that put `fine0` and `fine1` in one stage alone saved 40 devices, but its step at the carry into `fine3` raised the loop bench's TIE to 41.6 ps, so it is not kept (DCO note).
