# Closed loop

## Top level

spice/pll.spice wires the six blocks as in the block diagram, with the logic's signals as its ports. The loop bench's deck adds the logic, which runs in ngspice's d_cosim through Icarus's ivlng with one input vector (`ref`, `efm_clk`, `up`, `rst_n`) and one output vector. The logic's inputs are read by `adc_bridge` instances at half the supply, and `ref`, `efm_clk` and `up` each carry a kit inverter as the input load of the logic's first gate. Every output drives its analog pin through a `dac_bridge` and a kit inverter (sky130_fd_sc_hd__inv_1), so the blocks see the edges and source impedance of a standard cell. The bridges model the boundary of the co-simulation only, and d_cosim's output delay is set to 200 ps, a flop's clock-to-output time, in place of its 1 ns default. The reference enters through a 200 ohm source and a kit inverter.

The co-simulation wrapper tb/pll_logic_cosim.sv sets the ratio and the stored state as parameters, releases the divider 1 ns after the logic does, and holds the DCO codes at the stored values until that release, so the run begins in the state a running tile would be in.

## The loop bench

The bench (`loop`, model/loop_bench.py) first finds the state that calibration would have stored at the corner, then runs two simulations.

| Step | What is simulated | What is taken |
|---|---|---|
| stored state | bias, regulator, DCO, level shifter and a kit inverter as the divider's input load, with static codes | range (first of 1, 2, 0, 3 whose band 0 at fine 63 and band 15 at fine 0 straddle 640 MHz), band (binary search at fine 32, then the nearer of two), and the 14-bit word solved from the periods of seven codes around the target, each weighted by how often the modulator visits it |
| transistor run | the whole transistor deck with the logic, for ten reference cycles after the divider's release | clk edges in every div period, the detector's time error in every cycle, the divider's first-edge count and delay, and the tile-rail power over the last four cycles |
| settling run | the logic with a behavioural oscillator and dividers (tb/settling_cosim.sv), the transistor bbpd, for 5 us | lock time, TIE over the last 1.6 us, the detector's time error |

The behavioural oscillator reads a period for each fine code from the periods measured at the corner, linear between them. Its divider takes the transistor run's count from the release to the first `div` edge (17 at N = 16), the 5-period pulse and the measured delay from `clk` to `div`.

`locked` is 1 when the settling run sets `lock` before the TIE window and holds it to the end, its clock is within 0.1 % of 640 MHz over the window, every div period of the transistor run holds 16 clk edges, and the transistor run corrects a late `div` in the right direction: after the loop's latency the error falls on every cycle while it is positive, by at least two proportional steps in all. `tie_pp_ps` is the settling run's, against the ideal period with the best offset. `power_mw` is the transistor run's.

`make loop-transistor` runs the whole transistor deck for the full 5 us (bench `loop_transistor`) and prints the same figures from it.

## Design failures

### The whole transistor run is too slow for a bench

The whole deck costs about 27 ms of CPU a time step at tt (150 ns took 135 s in a scratch run of the deck), so 5 us at 50 steps a DCO cycle takes over an hour, and the 200 steps a cycle in the TIE window that "Tile clock generator architecture" (Verification) asks for more than two. The bench therefore uses the settling run and the ten-cycle transistor run, as the specification allows for runs over 30 minutes.

### Stored word not accurate enough

The model showed that, with the integral frozen in the gears and stepping a quarter unit a cycle in tracking, the loop locks in time only from a word within a few units of the settled one. A word interpolated between fine codes 16 and 48 is tens of units off, because the DAC is not linear over that span. The bench now measures seven codes around the target over 60 cycles each and solves the word from their periods weighted by the modulator's code distribution. The first transistor run after that change held the detector's error within 110 ps over the five cycles before the correction began, so the DCO ran at the stored word's frequency.

### Bias off in the operating point

The logic's outputs are all low in the operating point, because d_cosim reports the logic's outputs only after its first event and its output delay (1 ns by default), so `bias_en` was low and the bias needs about 2 us to start. The first ten-cycle run never saw the DCO oscillate. Forcing `bias_en` high by `.ic` alone was not enough, because the bridge still drove it low for the first nanosecond, and that dip upset the bias's 20 pF gate line for longer than the run, with the DCO 7 % fast. The operating point is now found with `bias_en` and the stored codes set by `.ic` on their pins, and the deck drops the bridge's inversion on every pin that starts high while the wrapper flips the same bits, so the all-low outputs of the operating point already give the stored levels and nothing moves at the start.

### DCO drifting after the codes settled

With the codes stepping from the logic's reset values to the stored ones in the first 100 ns, `vreg` sagged by 68 mV and recovered over about 400 ns, and the DCO drifted from 631 to 665 MHz while the ten-cycle run was measuring its correction. The run now starts with the stored codes in the operating point and the wrapper holding them until the release. The regulator's slow recovery is an open point of the regulator (doc/notes/bias_regulator.md).

### No lock at ss

At ss the start error is 3.9 ns and the DCO gain 1.08 MHz a code, 16 % below the 1.29 MHz of tt, so the fixed proportional steps of the gear shift are worth less phase and leave about 0.9 ns when tracking begins. The tracking step of 1.4 ps a cycle and the integral's quarter unit a cycle do not remove that within the run, and lock is not set (settling run of the loop bench at ss, in the run of `make test` recorded in the README). The gain trim, which scales the steps with the measured DCO gain, is the fix and is not built yet.
