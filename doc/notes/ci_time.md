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

The settled blocks take about 70 % of the loop bench's search, with their steps at the 31 ps limit, so the search shortens only with less simulated time. The divider's transient is limited by the truncation error, not by its step limit (533 s against 564 s at tt with twice the limit, with `power_mw` moving by 2 %). The chain of bias, regulator, DCO and level shifter needs about five Newton iterations a time step at every tolerance tried, and the supply figure depends on how long the regulator settles before the sine, so neither bench was shortened further.
