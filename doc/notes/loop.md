# Closed loop

## Top level

spice/pll.spice wires the six blocks as in the block diagram, with the logic's signals as its ports. The loop bench's deck adds the logic, which runs in ngspice's d_cosim through Icarus's ivlng with one input vector (`ref`, `efm_clk`, `up`, `rst_n`) and one output vector. The logic's inputs are read by `adc_bridge` instances at half the supply, and `ref`, `efm_clk` and `up` each carry a kit inverter as the input load of the logic's first gate. Every output drives its analog pin through a `dac_bridge` and a kit inverter (sky130_fd_sc_hd__inv_1), so the blocks see the edges and source impedance of a standard cell. The bridges model the boundary of the co-simulation only, and d_cosim's output delay is set to 200 ps, a flop's clock-to-output time, in place of its 1 ns default. The reference enters through a 200 ohm source and a kit inverter.

The co-simulation wrapper tb/pll_logic_cosim.sv sets the ratio and the stored state as parameters, releases the divider 1 ns after the logic does, and holds the DCO codes at the stored values until that release, so the run begins in the state a running tile would be in.

## The loop bench

The bench (`loop`, model/loop_bench.py) first finds the state that calibration would have stored at the corner, with the analog blocks settled in it, then runs two simulations.

| Step | What is simulated | What is taken |
|---|---|---|
| search | bias, regulator, DCO, level shifter and a kit inverter as the divider's input load, with static codes, each point from the operating point | range (first of 1, 2, 0, 3 whose band 0 at fine 63 and band 15 at fine 0 straddle 640 MHz), band (binary search at fine 32, then the nearer of two), and the gain from fine 16 and 48 |
| settled blocks | the same blocks for 1.5 us from the operating point at the code the search points to, then for 0.8 us more at each new code, band or range | every node voltage at the last instant, ring nodes included, and the frequency over the last 60 ns |
| code periods | seven codes around the target, each for 40 cycles from the settled node voltages | the 14-bit word, solved from the periods weighted by how often the modulator visits each code |
| transistor run | the whole transistor deck with the logic, from the settled node voltages, for ten reference cycles after the divider's release | clk frequency over the first 20 cycles, clk edges in every div period, the detector's time error in every cycle, the divider's first-edge count and delay, and the tile-rail power over the last four cycles |
| settling run | the logic with a behavioural oscillator and dividers (tb/settling_cosim.sv), the transistor bbpd, for 5 us | lock time, TIE over the last 1.6 us, the detector's time error |

The settled blocks use the instance and net names of the pll subcircuit, so their node voltages apply as `.ic` to the same nodes of the whole deck. The whole run then starts with `vreg`, the bias lines and the ring where the settled run left them, and the ring carries on in phase. The search runs from the operating point and serves only to pick range and band.

The behavioural oscillator reads a period for each fine code from the seven code periods, linear between them, and from fine 16 and 48 beyond them, scaled to the settled level. Its divider takes the transistor run's count from the release to the first `div` edge (18 at N = 16), the 5-period pulse and the measured delay from `clk` to `div`.

`locked` is 1 when the settling run sets `lock` before the TIE window and holds it to the end, its clock is within 0.1 % of 640 MHz over the window, the transistor run's clk over its first 20 cycles is within 0.1 % of the settled blocks' clk, every div period of the transistor run holds 16 clk edges, and the transistor run corrects a late `div` in the right direction: after the loop's latency the error falls on every cycle while it is positive, by at least two proportional steps in all. `tie_pp_ps` is the settling run's, against the ideal period with the best offset. `power_mw` is the transistor run's.

`make loop-transistor` runs the whole transistor deck for the full 5 us from the same settled state (bench `loop_transistor`) and prints the same figures from it.

The bench writes loop_report.txt in its run folder, and the same lines to stderr: the stored state, the settled frequencies, the code periods, both runs' figures and the CPU time of every deck.

### Data for the model comparison

`closed_loop(corner, report)` returns the figures and, under `comparison`, the keyword arguments of the model comparison.

| Key | Contents |
|---|---|
| `errors_s` | the transistor run's detector error, one a reference cycle from the first `div` edge after the release, in seconds (positive is late) |
| `word` | the stored 14-bit word |
| `periods_s` | {fine code: period in seconds} of the seven codes measured from the settled state |
| `ratio` | 16 |
| `steps` | the steps the logic derives from its trim count, `trimmed_steps(trim_count(hz_per_code, 16), 16)` of model/logic_mirror.py |
| `first_error_s` | the first of `errors_s` |

The result also holds `words` (time, word, lock and up at every reference edge of the settling run, from its words.txt) and `edges_s` (the settling run's clk edges in the TIE window), for the lock-transient plot, and `hz_per_code`. `trim_count(hz_per_code, 16)` of model/logic_mirror.py, the count the gain trim would read for the measured fine gain, is passed to both co-simulation wrappers as PRESET_TRIM, and the bench prints `step_error_pct` from `model.compare.step_error_pct` on the `comparison` values.

## Design failures

### The whole transistor run is too slow for a bench

The whole deck costs about 27 ms of CPU a time step at tt (150 ns took 135 s in a scratch run of the deck), so 5 us at 50 steps a DCO cycle takes over an hour, and the 200 steps a cycle in the TIE window that "Tile clock generator architecture" (Verification) asks for more than two. The bench therefore uses the settling run and the ten-cycle transistor run, as the specification allows for runs over 30 minutes.

### Stored word not accurate enough

The model showed that, with the integral frozen in the gears and stepping a quarter unit a cycle in tracking, the loop locks in time only from a word within a few units of the settled one. A word interpolated between fine codes 16 and 48 is tens of units off, because the DAC is not linear over that span. The bench then measured seven codes around the target over 60 cycles each and solved the word from their periods weighted by the modulator's code distribution. The first transistor run after that change held the detector's error within 110 ps over the five cycles before the correction began, so the DCO ran at the stored word's frequency.

### Bias off in the operating point

The logic's outputs are all low in the operating point, because d_cosim reports the logic's outputs only after its first event and its output delay (1 ns by default), so `bias_en` was low and the bias needs about 2 us to start. The first ten-cycle run never saw the DCO oscillate. Forcing `bias_en` high by `.ic` alone was not enough, because the bridge still drove it low for the first nanosecond, and that dip upset the bias's 20 pF gate line for longer than the run, with the DCO 7 % fast. The operating point is now found with `bias_en` and the stored codes set by `.ic` on their pins, and the deck drops the bridge's inversion on every pin that starts high while the wrapper flips the same bits, so the all-low outputs of the operating point already give the stored levels and nothing moves at the start.

### DCO drifting after the codes settled

With the codes stepping from the logic's reset values to the stored ones in the first 100 ns, `vreg` sagged by 68 mV and recovered over about 400 ns, and the DCO drifted from 631 to 665 MHz while the ten-cycle run was measuring its correction. The run now starts with the stored codes in the operating point and the wrapper holding them until the release. The regulator's slow recovery is an open point of the regulator (doc/notes/bias_regulator.md).

### Transistor run started before the regulator settled

The ten-cycle run started from the operating point, where the ring is held still, so the regulator carried a lighter load than in oscillation. In the first clean-clone run the detector error at tt fell by 587, 495, 426 and 393 ps a cycle against a 224 ps proportional step, so the DCO ran about 1.5 % fast, and at ss the error overshot to -1.33 ns while the settling run held about +0.8 ns. A 2 us scratch run of bias, regulator, DCO and level shifter at tt (range 2, band 0, fine 16) showed why. From the operating point `vreg` rose from 1.408 V to 1.428 V at 200 ns and came back to 1.406 V, and the frequency peaked 2.05 % above its settled 632.84 MHz at 150 ns, was within 0.1 % only after 1.0 us and within 100 ppm after 1.4 us. The search points of the stored state measured the same overshoot, so the stored word at tt (4274, fine 16.695) sat on periods 2 % short, and the settled word is 5498 (fine 21.477).

The bench now settles the analog blocks for 1.5 us at the estimated code and takes every node voltage at the last instant as `.ic` of the next run. The code periods are measured from that state, and the whole deck starts from it, so the ring carries on in phase and `vreg` stays where it settled. The transistor run's clk over its first 20 cycles is compared with the settled blocks' clk over their last 60 ns, and `locked` fails if they differ by 0.1 % or more. In the bench's runs at tt and ff of the CPU table below they differed by -0.012 % and -0.003 %.

A code step from the settled state shows that the regulator's slow recovery also shapes the DCO's gain. Six codes up from fine 16 at tt, the DCO ran at 642.3 MHz over the first 40 ns, fell to 638.2 MHz by 160 ns and was still rising through 639.9 MHz at 520 ns. The DCO therefore has a gain of about 1.6 MHz a code for a fast step and about 1.3 MHz a code once `vreg` has recovered, with the change spread over about 1 us. The loop model and the gain trim should use the settled figure for the integral path and expect the faster one for a proportional step.

The code periods are taken within 70 ns of each code step, so the codes away from the settled one carry the fast gain, as the modulator's dither does. Two runs at tt that differed only in the cycles counted a code read fine 18 at 635.53 MHz (60 cycles) and 635.12 MHz (40 cycles), and solved the word as 5498 and 5485.

The calibration's band search will meet the same slow mode in silicon. At tt a count taken within about 1 us of the DCO starting reads up to 2 % high, and one taken soon after a six-code step up to 0.5 % off, so the search must wait for `vreg` to recover before it counts.

### Loop bench CPU time

The bench used 22.4 minutes of CPU at tt and 27.7 at ff in runs of the previous version, while the budget is about 12. The whole transistor run took 16.1 and 18.8 minutes of that, the search and code decks 4.0 and 6.6, and the settling run 2.4 at both corners.

| Part | Cause | Change |
|---|---|---|
| transistor run | the bridges make ngspice cut trtol from 7 to 1, which gave 39 % more time points than the step limit of 50 a DCO cycle | `set xtrtol=7` keeps the analog default, and the step limit still holds 50 steps a cycle |
| transistor run | the Sparse 1.3 solver | KLU (`.options klu`), 22 % less CPU a time point |
| transistor run | four reference cycles of start-up wait before the release, needed only while the bias started in the run | two cycles (STARTUP_CYCLES = 2 in the wrapper), as the blocks now start settled; the restore path writes the stored state on the third and fourth reference edges, and with one cycle the sequencer decides before the state is written and starts a search |
| search and codes | each point of the seven codes ran from the operating point, which at ff needs gmin stepping | the codes run from the settled node voltages, 40 cycles each |
| settling run | a 50 ps step limit, although nothing analog runs between the edges | a 200 ps limit, with the truncation error setting the steps at the edges |

On a 60 ns scratch run of the whole deck at tt, the default settings took 118 s for 2750 time points, `xtrtol=7` 87 s, and `xtrtol=7` with KLU 68 s for 1984 points. The clk edges of the last and the first of these runs agreed within 0.9 ps at the end of the 60 ns.

The settled blocks add 1.5 us of the small deck. The CPU minutes by part, before from runs of the previous version and after from runs of this one, each made with `signoff sim signoff/pll.toml loop --corner tt` (or `ff`):

| Part | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| range, band and gain search | 1.58 | 1.74 | 2.03 | 2.25 |
| settled blocks | | 2.39 | | 3.09 |
| code periods | 2.43 | 0.84 | 4.56 | 1.15 |
| transistor run | 16.08 | 4.97 | 18.77 | 9.31 |
| settling run | 2.36 | 0.65 | 2.38 | 1.23 |
| all simulations | 22.4 | 10.6 | 27.7 | 17.0 |

The CPU times were measured while other jobs shared the machine, so a run's figures vary with the load. Runs of the same version on other occasions took 6.18 and 6.71 minutes for the transistor run at tt and 11.31 and 12.63 at ff, and 11.5 minutes in all at tt and 21.2 at ff in the last of them. At ss, where the stored state stepped from range 1 to range 2, the bench took 17.8 minutes. At ff the whole deck costs 1.6 to 1.9 times as much CPU a time step as at tt, so the bench takes 17 to 21 minutes there, above the budget of about 12. The transistor run simulates 15 reference cycles of the whole deck, about 3.4 of them before the release, at about 0.33 to 0.45 minutes a cycle at tt and 0.62 to 0.75 at ff.

### Loop and model bench CPU time on the final logic

CI must finish within 30 minutes on 8 cores, which leaves about 9 minutes of CPU a corner for the `loop` bench and 5 for the `model` bench. On the final logic the loop bench took 14.1, 11.5 and 18.5 minutes at tt, ss and ff, and the model bench 6.4, 6.3 and 15.9 in the clean-clone run. Three changes were taken, each leaving every figure the same to the last printed digit:

| Change | Bench | Why the figures stay |
|---|---|---|
| the range and band search ends each point's window at 0.7 of the target instead of 200 MHz | `loop` | every decision compares a point with the target, and a point too slow for the window is read as 0 Hz as before, so range, band and word do not move |
| the code periods end their window at 0.9 of the target instead of 0.8 | `loop` | the codes lie within about 2 % of the target, and each period is measured over the same edges |
| the tuning table runs every band only in the ranges that the calibration takes for some ratio, and bands 0 and 15 in the others (72 points at tt and ff, 100 at ss, instead of 128) | `model` | the search reads only the end bands of a range it does not take, so the model sees the same values |

doc/plots.py, run on a new folder, draws only the end bands of the ranges that no ratio takes. Every ngspice run of the benches also appends its CPU seconds to cpu_seconds.txt in its run folder.

CPU minutes by part, each from `signoff sim signoff/pll.toml BENCH --corner CORNER`. The loop bench's times before are from the clean-clone run, whose stored state and transistor run are the same as on the final logic, and the model bench's at ff from a run of the previous commit on the same day. The machine was shared with other simulations in every run, so a part that did not change still moved by 20 to 40 % between runs.

| Part | loop tt before | loop tt after | loop ff before | loop ff after |
|---|---|---|---|---|
| range, band and gain search | 1.67 | 0.75 | 2.65 | 1.33 |
| settled blocks | 3.18 | 2.07 | 5.77 | 5.24 |
| code periods | 1.24 | 0.82 | 1.38 | 1.17 |
| transistor run | 8.98 | 9.05 | 13.83 | 13.63 |
| settling run | 0.85 | 0.95 | 1.03 | 1.42 |
| all simulations | 15.9 | 13.7 | 24.7 | 22.8 |

| Part | model tt after | model ff before | model ff after |
|---|---|---|---|
| tuning table | 1.34 | 7.29 | 5.26 |
| DAC curve (sweep and anchors) | 0.18 | 2.24 | 2.72 |
| impulse sensitivity | 1.05 | 1.37 | 1.60 |
| device noise and temperature | 0.15 | 0.98 | 1.33 |
| model | 0.8 | 0.9 | 1.1 |
| all | 3.5 | 12.8 | 12.0 |

The model bench at tt took 6.4 minutes in the clean-clone run, with no record by part. The figures did not move. The loop bench gave `locked` 1, `tie_pp_ps` 25.336 and 37.362, `step_error_pct` 18.473 and 23.347 and `power_mw` 2.5953 and 3.3182 at tt and ff, as the `signoff sim` runs on the final logic did. The model bench gave every figure of the run of the previous commit at ff (for example 97 relock misses, `rj_ps` 253.296, `spur_dbc` -49.4507, `tie_pp_ps` 32.7892) and the README's figures at tt (167 misses, `rj_ps` 1166.44, `spur_dbc` -40.2188, `tie_pp_ps` 31.6166).

At ss the loop bench took 12.6 minutes (15.7 in the clean-clone run) with the same figures (`locked` 1, `tie_pp_ps` 21.902, `step_error_pct` 13.325, `power_mw` 2.4191), and the model bench 6.4 minutes (6.3), with 100 tuning points and an impulse sensitivity run that took 1.8 minutes on the loaded machine. The block data that each model run wrote (model_blocks.json) equals the clean-clone run's in every tuning entry it keeps (36, 50 and 36 of 64 at tt, ss and ff) and in every other entry.

The model bench now meets its share at tt and misses it at ss and ff. At ff the operating point of every tuning point needs gmin stepping (1.4 s of the 3.2 s of one point in a scratch run). The loop bench misses its share at every corner because of the transistor run. It simulates 475 ns, 7.5 reference cycles of them before the release while the logic restores its state, at the 50 steps a DCO cycle that frequency measurements need, which is about 17,000 time points at about 7 Newton iterations each over about 780 transistors (517 of them in the divider). A 40 ns scratch run of the ff deck took 90 s, 42 s of it in the operating point. The following were tried on scratch decks and not taken:

| Attempt | Result |
|---|---|
| `.options bypass=1` on the ff deck, 40 ns | 45 % less time in the transient and 18 s in the operating point, but the clk edges drifted 102 ps from the default run and the supply power by 1.2 % |
| `abstol` 1e-10 or `vntol` 1e-5 on the ff deck, 40 ns | the same iterations and time |
| `reltol` 2e-3, `chgtol` 1e-13, `itl4` 5, `gmin` 1e-15 or `trtol` 3 on the analog blocks at ff, 120 ns | at most 19 % fewer iterations, and only where fewer time points were taken, which changes the waveforms |
| the logic replaced by constant drivers on the ff deck | the same iterations, so the co-simulation costs nothing measurable |
| a reference at 10 ns periods for its first five edges, so the release comes 75 ns sooner (the logic alone in Icarus) | the modulator, which runs from its reset on every `efm_clk` edge, reaches the word's load in another state, so the dither after the release and every detector error change |
| `.nodeset` of the tuning points from a neighbouring point's operating point | every point still went through gmin stepping |
| the first settled-blocks run at 25 steps a cycle for 1.3 us, then 0.2 us at 50 (tt) | 1.37 minutes against 2.07 in the bench's run, but the clk over the last 60 ns read 67 ppm below the present run and drifted -106 ppm within it (-32 ppm now), enough to move the word by several units |

The transistor run can only become shorter by changing the logic's start (the restore path and the sequencer's wait) or the devices in the deck.

### Settling run figures move with the step control

With the inputs of one settling run at tt held fixed, five step settings gave TIE of 21.17 ps (50 ps limit, trtol 1, the previous setting), 22.48 (50 ps, trtol 7), 18.86 (200 ps and 500 ps, trtol 7) and 19.78 ps (500 ps, trtol 1). Lock was set at 1.763 us in four of them and at 3.363 us with the 50 ps limit and trtol 7. The bang-bang detector decides errors of a few picoseconds, so any change of the time points changes some decisions, and the TIE figure carries a spread of about ±2 ps from that alone. The lock time spread shows that the lock detector at tt can come within 40 ns of the TIE window, which `locked` would then fail. The bench uses the 200 ps limit, which took 57 s of CPU against 140 s for the 50 ps limit. The 500 ps limit gave the same figures in 39 s, but its rejected steps left the analog time up to 53 ps (71 ps in a later run) behind the logic, against 16 to 21 ps for the 50 and 200 ps limits.

### Time reversal in the co-simulation

Every settling run logs between 6 and 25 lines of "time reversal ... in Icarus Shim VPI", the runs with the 50 ps step limit included. They appear when ngspice rejects a time point after the logic has already run to it. The logic cannot step back, so an input reaches it up to that interval late. The settling run reports their number and the largest interval, and the bench fails when one exceeds the 200 ps step limit, because the adc bridges already sample the logic's inputs up to one step late. With that limit the largest were 36.5 ps at tt, 23.5 ps at ff and 121.6 ps at ss. The transistor runs have logged none.

### Range too slow at ss once settled

The search picks the first range whose band 0 at fine 63 reaches 640 MHz, read from the operating point. At ss range 1 read 642.2 MHz there, but settled it gave 636.4 MHz at fine 58, short of the target within the fine codes the word may use (5 to 58). The stored state now steps the band when the settled code falls outside 5 to 58, and steps the range and searches its bands again when the band runs out. At ss it moved to range 2 and settled at band 0, fine 11 (word 3043).

Two codes from the settled state, the code periods at ss read fine 11 at 638.92 MHz, while fine 11 settled for 0.8 us gave 637.85 MHz. The word at ss is therefore about 0.17 % slow once the regulator has recovered, the difference between the fast and the settled DCO gain over two codes.

### No lock at ss

At ss the start error is 3.9 ns and the DCO gain 1.08 MHz a code, 16 % below the 1.29 MHz of tt, so the fixed proportional steps of the gear shift are worth less phase and leave about 0.9 ns when tracking begins. The tracking step of 1.4 ps a cycle and the integral's quarter unit a cycle do not remove that within the run, and lock is not set (settling run of the loop bench at ss, in the run of `make test` recorded in the README). The gain trim, which scales the steps with the measured DCO gain, is the fix. With it and the settled start the loop locks at ss (`signoff sim signoff/pll.toml loop --corner ss`: lock at 1.838 us, TIE 25.66 ps).

With the settled start the first detector error of the transistor run at ss is 2.8 ns instead of 3.9 ns, and the word is solved on settled periods. The settling run, rerun in a scratch folder on the inputs of the bench's run at ss, locked at 2.563 us with TIE 19.96 ps with the logic's present steps. As an experiment only, KP_ACQ, KP_TRACK and KI were scaled by the tt-to-ss gain ratio of 1.146 (1.279 against 1.116 MHz a code) to 1306, 7 and 73 through a scratch copy of the wrapper that passes them to pll_logic, and the settling run then locked at 1.763 us with TIE 22.51 ps, 640.0003 MHz over the window. No step is fixed per corner in the product. The gain trim sets them from the measured gain.

The bench's own run at ss now gives `tie_pp_ps` 21.20 and lock at 2.563 us in the settling run, but `locked` is 0, because the transistor run's error rose on two of the cycles after the loop's latency (detector error 2821, 3000, 3031, 2318, 2418, 2049, 1733, 1882, 1473, 1317 and 1437 ps against a 194 ps proportional step). The DCO at the stored word settles about 0.17 % slow at ss (above), which takes about 40 ps a cycle from the correction, and each code step of the proportional path gives a fast rise of frequency that the regulator then takes partly back. The correction check is kept as it stands, and the row stays unmet at ss.


### Detector error falling at ff before the logic acts

At ff the transistor run's detector error fell by 405 and 280 ps on the first two cycles after the release, while the model, started from the same word, periods and first error, holds it until the first acquisition step reaches the DCO in the third cycle. That gap gave `step_error_pct` 23.3 at ff (`signoff sim signoff/pll.toml loop --corner ff` on the final logic).

The stored word at ff is 8245 (fine 32.207), so the modulator's dither visits fine 31 to 34 and crosses the DAC's major carry whenever it visits 31. Before the release the transistor run's clk periods were 1562.8 ps. From 197 ns they fell to between 1391 and 1485 ps for six periods and then rose to about 1600 ps for ten, and the same pattern came again from 224 and 248 ns, while the logic still held its word. In a run of the product logic alone in Icarus from the same stored state, the dither visits fine 31 once in each of these stretches (at 202.7, 230.9 and 254.3 ns).

A scratch run of the analog blocks from the bench's settled state at ff (range 1, band 8, fine 32) measured the effect of one such visit. With fine 31 for one efm_clk period (4.69 ns) the clk edges ran up to 775 ps ahead of a run held at fine 32, and still 294 ps ahead 100 ns later. The slower code alone would have put them about 13 ps behind.

Each DAC cell is switched into `nbias` by an NMOS switch and has no path while it is off, so its drain rises to `vreg` and the cell drops into triode. When the switch closes, the charge on that drain and the change of the cell's gate charge are pushed into `nbias` and `iref_pa`. The ring then runs about 10 % fast for a few periods and about 2 % slow for some 15 ns while `iref_pa` recovers. The error grows with the number of cells that turn on, so it is largest at the major carry, but every code step that turns on a cell adds some of it. The model takes one period for each code and cannot show it, and no change of the comparison would be a fix.

The fix belongs to the DCO. A scratch copy of the DCO with a complementary switch on every cell into a diode-connected copy of the `nbias` device, driven by minimum inverters on `vreg`, cut the same excursion to 118 ps at its peak and 80 ps after 100 ns. The rest, presumably the switches' own channel charge, was not analysed further.

The same scratch DCO in a copy of the netlist of each corner, run through the loop bench by hand (`python3 model/bench.py loop` with the `SIGNOFF_` variables pointing at that copy), gave these figures:

| Figure | tt, as drawn | tt, dump switches | ss, as drawn | ss, dump switches | ff, as drawn | ff, dump switches |
|---|---|---|---|---|---|---|
| stored word | 8934 (fine 34.898) | 9005 (fine 35.176) | 13793 (fine 53.879) | 13714 (fine 53.570) | 8245 (fine 32.207) | 8408 (fine 32.844) |
| detector error over the first three cycles (ps) | 3387.6, 3289.8, 3360.7 | 3821.0, 3807.6, 3798.9 | 2952.6, 2827.1, 2806.5 | 4063.3, 4050.0, 4048.9 | 2966.8, 2561.4, 2281.7 | 3671.7, 3670.4, 3688.2 |
| `step_error_pct` | 18.473 | 3.808 | 13.325 | 9.805 | 23.347 | 3.716 |
| `locked` | 1 | 1 | 1 | 1 | 1 | 1 |
| `tie_pp_ps` | 25.336 | 18.740 | 21.902 | 18.898 | 37.362 | 22.270 |
| `power_mw` | 2.5953 | 2.6015 | 2.4191 | 2.4195 | 3.3182 | 3.3368 |
| code period step from fine 31 to 32 (MHz) | 2.22 | 1.22 | | | 1.83 | 1.23 |

The code periods are measured within 70 ns of each code step, so the larger step at the major carry at ff (design review, finding 29) came mostly from the same cause, and with the dump switches it lies among its neighbours (1.17 to 1.25 MHz). At tt the first acquisition steps and the dither turn on cells of up to 8 LSB, and the detector error there also moved by up to 583 ps a cycle against a 259 ps step, which is why tt gave 18.5 %. At ss the rest of the gap, 9.8 %, comes from the later cycles, where the transistor run's error falls by 130 to 200 ps a cycle against 200 to 213 ps in the model, which fits the regulator taking back part of each proportional step (see Transistor run started before the regulator settled). The DCO now has this dump path (spice/dco.spice, `xfine0_dump` to `xfine5_dump` and `xdump`), and the clean-clone run of .ci/run gives the figures in the README.
