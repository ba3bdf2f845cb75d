# Closed loop

## Top level

spice/pll.spice wires the six blocks as in the block diagram, with the logic's signals as its ports. The loop bench's deck adds the logic, which runs in ngspice's d_cosim through Icarus's ivlng with one input vector and one output vector. The logic's inputs are read by `adc_bridge` instances at half the supply, and each output drives its analog pin through a `dac_bridge` and a kit inverter (sky130_fd_sc_hd__inv_1), so the blocks see the edges and source impedance of a standard cell. d_cosim's output delay is 200 ps, a flop's clock-to-output time, in place of its 1 ns default. The reference enters through a 200 ohm source and a kit inverter.

## Loop bench

The `loop` bench (model/loop_bench.py) finds a calibrated state at the corner by its own search, which tries the ranges in the order 1, 2, 0 and 3 and so takes range 1 at ff where the logic stores range 0 (antler-tile, section Results), settles the analog blocks in it, and then runs the two runs that the specification allows in place of a 5 us transistor run.

| Step | Simulated | Taken |
|---|---|---|
| search | bias, regulator, DCO, level shifter and the divider's input load, static codes | range, band and the fine gain from fine 16 and 48 |
| settled blocks | the same blocks for 1.5 us at the code found, 0.8 us more at each new code | every node voltage at the last instant, and the frequency over the last 60 ns |
| code periods | seven codes around the target, 40 cycles each from the settled state | the 14-bit word, solved from the periods weighted by the modulator's visits |
| alternating code | the same blocks from the settled state, the fine code found and the next alternating on every `efm_clk` edge, 40 cycles | the delay of a fine unit switched in, from the mean period against the two static periods |
| transistor run | the whole transistor deck with the logic, from the settled node voltages, eight reference cycles after the divider's release | clk over the first 20 cycles, clk edges in every div period, the detector error of every cycle, the divider's timing, power over the last four cycles |
| settling run | the product logic with a behavioural oscillator and dividers (tb/settling_cosim.sv) and the transistor bbpd, 5 us | lock time, TIE over the last 1.6 us, the detector error |

`locked` is 1 when the settling run sets `lock` before the TIE window and holds it, its clock is within 0.1 % of 640 MHz over the window, the transistor run's clk is within 0.1 % of the settled blocks' clk, every div period holds 16 clk edges, and the transistor run corrects a late `div` in the right direction by at least two proportional steps after the loop's latency. `step_error_pct` compares the model, started from the transistor run's word, periods and first error, with the transistor run's detector error cycle by cycle. The model lengthens every `efm_clk` period by the measured delay times the fine units switched in at its edge (bit k switches 2^k units), because each leg that joins its stage brings its drain node's charge from `dump` with it, so the dithered DCO runs slower than the mean of its static codes. `make loop-transistor` runs the whole deck for 5 us from the same state.

## Design failures

| Failure | Cause | Fix | Run |
|---|---|---|---|
| the whole 5 us transistor run takes over an hour a corner | about 27 ms of CPU a time step at tt | settling run and a transistor run of a few cycles | a 150 ns scratch run of the deck took 135 s |
| loop locked only from a word within a few units of the settled one | a word interpolated between fine 16 and 48 is tens of units off, because the DAC is not linear | seven codes around the target, word solved from their periods | first transistor run after the change held its error within 110 ps for five cycles |
| DCO never oscillated in the first run | d_cosim reports outputs only after its first event, so `bias_en` was low in the operating point | `bias_en` and the search's codes set by `.ic`, bridges inverted on pins that start high | |
| DCO drifted from 631 to 665 MHz during the run | codes stepped from reset values, `vreg` sagged 68 mV | the search's codes in the operating point, held until the release | |
| DCO 1.5 % fast at tt, overshoot to -1.33 ns at ss | the run started from the operating point, where the ring is still and `vreg` settles about 2 % high for over 1 us | blocks settled for 1.5 us, every node voltage taken as `.ic` | first clean-clone run; a 2 us scratch run at tt showed the overshoot |
| settling run TIE moved by ±2 ps with the step control | a bang-bang detector decides errors of a few ps, so any change of the time points changes decisions | 200 ps step limit, kept fixed | five settings on one run at tt gave 18.9 to 22.5 ps |
| time reversals of up to 122 ps in the settling run | ngspice rejects time points after the logic has run to them | bench fails when one exceeds the 200 ps step limit; still listed as `settling_time_reversals` | |
| no lock at ss | fixed steps worth 16 % less phase at the ss gain | gain trim of the steps from the measured gain | `signoff sim signoff/pll.toml loop --corner ss` after the trim: lock at 1.84 us |
| detector error fell by 405 ps a cycle at ff before the logic acted, `step_error_pct` 23.3 | an off DAC cell's drain rose to `vreg`, and turning it on pushed charge into `nbias`, so the ring ran 10 % fast for a few periods | dump path for every DAC cell | the bench by hand on a patched copy: 3.7 % at ff, 3.8 % at tt |
| detector error grew by about 340 ps over the first two cycles at tt before the slew acted, `step_error_pct` 22.2 at tt and 28.5 at ss (clean-clone run on commit b3b5ca2) | every fine leg switched in brings the charge of its drain node, parked near 0.49 V (NMOS) or 0.93 V (PMOS) on `dump`, into a starver node at 0.05 V or 1.32 V, so the modulator's dither ran the ring 0.76 % below the mean of its static periods (DCO note, parked legs) | first the legs parked on their own rails: 1.30 % at tt and dither within +0.12 %, but `vreg` after the largest code step returned in 222 ns at ss against 73, because parked legs no longer draw the current that the ring gives up, so not kept. Kept: the bench measures the delay a unit switched in and the model applies it | rails: `signoff sim signoff/pll.toml loop --corner tt` and `load_step --corner ss` on commit 9544164. Model: `signoff sim signoff/pll.toml loop` on commit c12d264, 1.55 % at tt (4.68 ps a unit) and 18.60 % at ss (3.07 ps a unit, from fine 30 and 31, which switch one unit a pair); replayed on the clean-clone run's transistor errors at tt with the delay of a scratch deck, 1.81 % |
| loop bench at ff took 31.5 CPU minutes in one process | transistor run and settling run in one process | the two runs as separate processes | clean-clone run on commit df8a4c2 |

The figures of the present design are in the README, each with the run that made it.
