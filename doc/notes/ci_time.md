# CI time

.ci/run runs pytest, draws and extracts the DCO's layout (`make layout`), runs `signoff run -j 8` on signoff/dco.toml and then on signoff/pll.toml, which runs every bench at tt, ss and ff (the `bbpd` bench with 20 mismatch samples at tt, the regulator and reference filter benches at both temperature ends, the divider once more at ss and -40 °C) and then reruns the rows of the four planted faults. "Tile clock generator architecture", section Verification, allows 30 minutes on 8 cores, 180 CPU minutes in all and 15 CPU minutes in one process.

## Clean-clone run

The clean-clone run of .ci/run on commit 5379a0f, cloned beside the shared folder so that the lock comparison ran, with an empty HOME and nothing else on the machine (`/usr/bin/time -v bash .ci/run`), took 42.7 minutes and 231.7 CPU minutes, over the budget of 30 minutes and 180 CPU minutes. It ended SIGNOFF OPEN on both configurations, with the lock comparison passed and every fault caught. pytest, `make layout` and signoff/dco.toml took about 3 minutes before signoff/pll.toml, whose spec stage took 33.8 minutes and its faults 6.0.

The run on commit 43bbe70 took 22.5 minutes and 128.8 CPU minutes with the same decks of every bench but `loop`, and every failing row read the same figure in both runs, yet every bench used 35 to 120 % more CPU in this one (about twice as much in the `model`, `dco` and `divider` benches). The same loop bench at tt took 9.5 CPU minutes in its transistor run alone on the machine and 9.4 within CI, and 8.9 alone with two cycles more, so the CPU of one deck varies by 10 to 20 % from run to run here (scratch runs of `signoff sim signoff/pll.toml loop --corner tt` on commits a0ba982 and 5379a0f). The budget is missed on the figures of this run, and the row `ci_time` in signoff/pending says so. CPU minutes are from each run folder's cpu_seconds.txt, which books every ngspice process. The model bench's own Python is not in these figures.

| Bench | tt | ss | ff | Largest process |
|---|---|---|---|---|
| `loop` (search, transistor run, settling run) | 19.0 | 13.9 | 24.4 | transistor run at ff, 11.9 |
| `model` (block decks, up to four at once) | 10.1 | 6.8 | 18.3 | `tuning0` at ff, 3.3 |
| `dco` (table, then the stored codes at -40 and 125 °C) | 6.4 | 6.1 | 10.0 | the table at ff, 7.8 |
| `divider` (250, 640 and 1000 MHz runs) | 5.5 | 4.6 | 6.9 | 250 MHz at ff, 3.1 |
| `supply` (search, 640 and 320 MHz runs) | 5.1 | 4.5 | 5.5 | 320 MHz run at ff, 1.8 |
| `dac` | 1.7 | 1.5 | 3.4 | |
| `dco_noise` | 2.2 | 2.1 | 3.5 | |
| `dco_fastest` (signoff/dco.toml, extracted DCO) | 0.8 | 0.6 | 0.7 | |
| `load_step`, `band_change`, `bbpd` with 20 samples, `logic`, level shifter, regulator, reference filter, regulator noise, dsm | not sampled in this run; 1.8 to 3.3, 0.4 to 0.9, 7.1, 3.2 and under 0.2 each on commit 7d38759 | | | |
| faults, all four of signoff/pll.toml | 6.0 minutes of wall time in all | | | |

The loop bench at ff sets the spec stage, because its three processes run in turn (each takes its start from the one before). Its transistor run ends eight reference cycles after the divider's release. With ten, the clean-clone run on commit f047274 took 15.1 CPU minutes in that process at ff, over the 15 of one process, because the logic now releases the divider two reference cycles later and the run had been lengthened by two cycles to keep ten after the release.

## Attempts

Figures are CPU of one bench or process, measured side by side where a saving is claimed. Each row's run is in the commit history of this note.

| Change | Result | Kept |
|---|---|---|
| `bbpd` decisions from one settled `ref` low phase | 68 s against 187 s a sample | yes |
| level shifter: duty and power from the gating run | 132 s against 151 s, equal figures | yes |
| supply runs end ten periods after the 150th edge | 12 % fewer points | yes |
| DAC curve from operating points, `dac_monotonic` on a `dac` bench | faults stage 22.0 to 7.1 minutes | yes |
| nodesets on the model bench's ring starts | points moved up to 0.9 % | no |
| loop bench as three processes | each under 15 CPU minutes | yes |
| loop bench's blocks at a 125 ps step limit | solved word moved two units | no |
| load step holds of 1 us | 11.5 against 23.7 minutes at ff | yes |
| KLU in the divider and load step decks | 9 to 10 % less, equal figures | yes |
| KLU in the supply deck (old figure) | shift at 640 MHz 0.28 to 0.39 % | no |
| KLU and `gminsteps=0` in the old dco deck | points moved up to 0.23 % | no |
| divider and supply runs in processes of their own | no process over 15 | yes |
| supply rippled run resumed from a snapshot | edges moved up to 8.3 ps | no |
| model bench's decks at once | 19.7 against 26.3 minutes of wall time | yes |
| supply: fitted periodic response, one rippled run a target, codes by the calibration's search | 4.0 to 5.0 against 27 to 37 CPU minutes a corner | yes |
| `dco_noise` as a bench of its own for the model-row fault | 2 to 3 minutes a corner against the model bench | yes |
| fine step out of the model bench, into `make fine-step` | model at ff 12.0 against 31.8, equal figures | yes |
| loop transistor run at a 25th of the period | no saving, agreement 4.8 to 14.2 % | no |
| DAC operating points with `gminsteps=0` | 138 against 106 s | no |
| DAC currents from one stepped transient | 7 against 106 s, but 2.5 % off | no |
| dco bench: eight running rings that step the band, start current drawn at the operating point, settled cycles, KLU | at ff 332 against 705 s side by side, points within 0.05 % | yes |
| load step: running ring's current at the operating point, 1.15 us | at ff 182 against 406 s | yes |
| divider: 156 clk periods a frequency against 190 | about 16 % at ff, equal counts | yes |
| level shifter: the divider's input buffer as the `clk` load | 5 against 56 s, equal figures | yes |
| divider `trtol=20` or `reltol=3e-3` | 8 % fewer points, power moved 0.7 % | no |
| loop search: tuning windows 10 ns after the start, code windows to 0.95 of the target | search about 15 % less, equal figures | yes |
| loop search: start current at the operating point, settles of 0.3 and 0.2 us | search 3.0 against 6.3 minutes at tt, but TIE 24.8 to 29.9 ps and the word 167 units off, because the switched-off bank plates still drift | no |
