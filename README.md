# antler-tile

antler-tile is the clock generator of one tile of a many-tile accelerator in SKY130. It is an integer-N bang-bang digital PLL that multiplies a 40 MHz reference by N = 8 to 16, so the tile clock runs from 320 to 640 MHz and a DVFS step is one write of the ratio. It runs from the 1.8 V tile rail (±5 %) from -40 to 125 °C. The analog blocks are hand-written ngspice subcircuits on the kit's devices, the loop logic is synthesisable SystemVerilog, and the model and benches are Python.

```
            vdd 1.8 V
               |
 +--------+ iref_reg +-----------+ vreg 1.4 V +--------------------+ osc +---------------+ clk_out
 | bias   |--------->| regulator |----------->| dco                |---->| level_shifter |--------> spine
 | beta   |          +-----------+            | 3-stage starved    |     | out_en gate   |
 | mult.  | iref_dco                          | ring, 4-bit MIM    |     +-------+-------+
 |        |---------------------------------->| bank, 6-bit DAC,   |             | clk
 +---^----+                                   | 2-bit range        |             v
     | bias_en                                +---^-----------^----+     +----------------+
     |                                band, range |      fine |          | divider        |
     |              +-----------+   up   +--------+-----------+--+ efm_clk| 2/3 chain      |
     |  ref 40 MHz->| bbpd      |------->| logic: sequencer, PI  |<-------| prescaler      |
     |              | StrongARM |        | filter, lock detect,  |   div  | /2 /3 /4       |
     |       div -->| + retime  |        | code bank, modulator  |<-------|                |
     |              +-----------+        |                       |------->|                |
     +-----------------------------------+-----------------------+ p, ext, +----------------+
                                                                   rstb, efm_sel
```

The DCO's fine code is dithered by a second-order multibit error-feedback modulator with the maximum-sequence-length output feedback path (M = 2^8, a = 5), after Hosseini and Kennedy, "Architectures for Maximum-Sequence-Length Digital Delta-Sigma Modulators" (IEEE Transactions on Circuits and Systems II, 2008). Every constant fine word then gives a cycle of 251^2 steps, so no short dither pattern folds into the loop.

The datasheet (doc/datasheet.md) gives the IP's ports, characteristics, operation and open limitations for its users.

## Results

Every figure below is from the schematic netlists of spice/ with junction areas and estimated wire loads, and the paragraph under the table names the run that made it. The DCO is drawn, but its extraction misses the output range, so only the `dco_fastest` row is read on the extracted layout and every other figure on the schematic (section DCO layout). Model figures are from the phase-domain model fed by block simulations at the corner, and random jitter is an estimate from simulated sensitivities and device noise.

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| lowest DCO frequency | at most 320 MHz | 202.0 | 148.9 | 287.3 | `dco`, schematic |
| highest DCO frequency | at least 640 MHz | 866.7 | 705.4 | 1130.7 | `dco`, schematic |
| DCO frequency at its fastest codes, drawn and extracted | at least 640 MHz | 597.3 | 496.0 | 760.0 | `dco_fastest`, extracted layout (pending) |
| band overlap | at least 25 % | 106.5 | 83.3 | 129.0 | `dco`, schematic |
| drift from -40 to 125 °C of the codes that the logic stores, ratio farthest from zero | ±3 % | -2.92 (N = 16) | +3.08 (N = 14) | -6.86 (N = 14) | `dco`, schematic (pending) |
| period shift from 20 mV at 10 MHz on the rail, fitted peak plus two standard errors, worse of the bench's 640 and 320 MHz codes | at most 0.4 % | 0.212 | 0.298 | 0.160 | `supply`, schematic |
| `vreg` at -40 and 125 °C | 1.35 to 1.45 V | 1.389 to 1.419 | 1.377 to 1.406 | 1.398 to 1.431 | `regulator`, schematic |
| bias start-up from 0 V at -40 and 125 °C | at most 1.5 us | 1.11 to 1.38 | 1.42 to 1.46 | 0.95 to 1.18 | `regulator`, schematic |
| reference filter bypass opened after `bias_en`, -40 and 125 °C | at most 20 us | 9.20 to 12.10 | 10.93 to 16.61 | 7.69 to 9.00 | `reference_filter`, schematic |
| `vref` against the unfiltered reference at 20 us, -40 and 125 °C | at most 0.05 % | 0.003 | 0.004 | 0.006 | `reference_filter`, schematic |
| noise at `vreg` at 1 MHz, ring's 1 mA as load | at most 8 nV/√Hz (tt) | 7.61 | 10.77 | 5.90 | `regulator_noise`, schematic (ss and ff reported) |
| output impedance at `vreg`, 50 kHz to 10 MHz | at most 100 ohm | 41.2 | 61.8 | 29.4 | `regulator_noise`, schematic |
| `vreg` back within 5 mV after the largest DCO code step | at most 50 ns | 0 | 0 | 0 | `load_step`, schematic |
| clk_out duty cycle at 640 MHz | 45 to 55 % | 49.9 | 49.1 | 50.6 | `level_shifter`, schematic |
| runt pulses when gated | 0 | 0 | 0 | 0 | `level_shifter`, schematic |
| runt pulses on `clk_out` and `clk` at a band step, eight ring phases each way | 0 | 0 | 0 | 0 | `band_change`, schematic |
| divider and prescaler count errors, prescaler glitches | 0 | 0 | 0 | 0 | `divider`, schematic |
| divider count errors at ss, 1.71 V and -40 °C | 0 | | 0 | | `divider`, schematic |
| phase detector offset, 20 mismatch samples | ±10 ps | -0.75 to 6.56 | | | `bbpd`, schematic |
| lock reached and held | 1 | 1 | 1 | 1 | `loop`, settling and transistor runs |
| deterministic TIE at 640 MHz | at most 40 ps | 19.5 | 23.2 | 32.2 | `loop`, settling run |
| tile-rail power at 640 MHz | at most 14 mW | 5.68 | | | `loop`, transistor run (analog blocks and kit drivers, logic not included, spine not driven) |
| model against the transistor run, share of the start error | at most 20 % | 1.9 | 0.5 | 3.2 | `loop`, model from the transistor run's state |
| worst relock over 72 ratio changes and 20 seeds | at most 4 us | 2.50 | 2.48 | 2.48 | `model` (pending, fails for some write timings) |
| worst relock after a 20 K change since calibration | at most 4 us | 2.50 | 2.50 | 3.27 | `model` |
| largest DCO frequency excursion from the divider's release after a ratio write to the relock, reference-cycle means | reported | -1.62 (N = 10 to 8) | -1.64 (13 to 8) | -1.69 (15 to 9) | `model`, % |
| changes without relock in 10 us after the die moves to -40 or 125 °C since calibration, the logic's codes, 5 seeds | none over 4 us | 3 of 720 | 10 of 360 | 156 of 360 | `model` (pending) |
| tracking bandwidth from tones on the reference phase, ratio farthest from 1 MHz | 0.65 to 1.35 MHz | 0.769 | 0.828 | 0.842 | `model` (0.77 to 1.10 over every ratio) |
| lock drops in the model's noisy runs | 0 | 7 | 7 | 5 | `model` (pending) |
| random jitter, 10 kHz to 20 MHz at 640 MHz | at most 15 ps | 8.1 | 11.0 | 8.2 | `model`, estimate from simulated sensitivities and device noise |
| DCO phase noise at 1 MHz from 640 MHz: total, shared bias lines, each stage's own devices, `vreg` | total at most -103 dBc/Hz at tt and -100 at every corner, shared lines at most -109 | -100.4, -117.5, -103.2, -103.9 dBc/Hz | -98.6, -114.0, -102.2, -101.3 dBc/Hz | -102.1, -120.0, -103.9, -107.1 dBc/Hz | `dco_noise`, estimate from simulated sensitivities and device noise (total pending) |
| DCO phase noise of the shared bias lines at 100 kHz | at most -79 dBc/Hz | -89.3 | -89.2 | -88.6 | `dco_noise`, estimate |
| fine DAC codes not rising, 640 MHz band, operating points | 0 | 0 | 0 | 0 | `dac`, schematic |
| steps of 1/256 code at which the dithered DAC falls, 640 MHz band | 0 | 0 | 0 | 0 | `dac`, schematic operating points and the delay of a unit switched in |
| fine step of 8 codes up and back, largest gap of an eight-period mean from the settled change, 25 ns to 2 us after the edge | at most 10 % | 14.9 * | 21.8 * | 9.4 * | `make fine-step`, outside CI (pending) |
| noiseless TIE, worst ratio and constant fraction | at most 40 ps | 42.4 | 46.3 | 39.2 | `model` (pending) |
| largest dither tone within 1 MHz (stretch) | at most -60 dBc | -52.6 | -53.0 | -51.4 | `model` |
| TIE of a long noiseless run at N = 16, worst constant fraction (stretch) | at most 40 ps | 28.2 | 28.9 | 29.3 | `model` |
| modulator cycle misses, plain and HK cycles at M = 2^9 | 0, 4, 131872229 | 0, 4, 131872229 | | | `dsm`, reference |
| Price's-theorem floor, published case | -64 ± 0.5 dB | -64.19 | | | `dsm`, closed form |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic`, Icarus |
| worst lock time of the acquisition table | at most 4 us | 3.20 * | 2.40 * | 3.20 * | `python3 model/acquisition.py`, logic mirror |
| `efm_clk` setup slack at the slow Liberty, 5 % derate, unplaced | at least 0 ns | | -0.94 * | | `make efm-timing` (pending with the flow rows) |
| logic flip-flops and cell area at the typical Liberty, unplaced | | 1649, 127,505 um² * | | | `make logic-area` |

Every row above except those marked * comes from the clean-clone run of .ci/run on commit 5379a0f with an empty HOME, read from its run folders, and so do the noise at `vreg` at tt and the output impedance. The noise at `vreg` at ss and ff, which no row judges, is from `signoff sim signoff/pll.toml regulator_noise` on commit 5d9c676. The run ended SIGNOFF OPEN on both configurations with 37 of 46 spec items of signoff/pll.toml passed, every miss on the pending list, all five faults caught and the lock comparison passed. It took 42.7 minutes on 8 cores and 231.7 CPU minutes (spec stage 33.8, faults 6.0), over the budget of 30 and 180 (CI time note, `ci_time` in signoff/pending). Figures marked * come from `make fine-step` (commit 5d9c676), `python3 model/acquisition.py` (commit 7982ebf), `make efm-timing` (commit 5d5ea4e) and `make logic-area` (commit a0ba982).

The sign-off corners pair ff with -40 °C. At the crossings (ss, 1.71 V and -40 °C, ff, 1.71 V and 125 °C, and tt with passives high and low) the DCO, band change, supply, regulator and reference filter benches meet their rows, except `dco_drift` at ff, 1.71 V and 125 °C (-6.25 %). The DCO spans 260.6 to 1025.4 MHz at ff, 1.71 V and 125 °C and 145.3 to 687.7 MHz at ss and -40 °C (crossings note).

The figures of the `supply`, `dac`, `dco_noise` and `loop` benches, and the `model` bench's relock, bandwidth, jitter and TIE, are read at the code of each bench's own search, which tries the ranges in the order 1, 2, 0 and 3. The logic's search tries 0, 1, 2 and 3 and takes the first range whose band 15 at fine 0 and band 0 at fine 63 hold the ratio with about 3 % to spare, so the two do not always agree. For N = 16 the logic stores range 3, band 4, fine 19 at tt, where the benches take band 5 near fine 36, and both take range 3, band 1 at ss and range 2, band 2 at ff, the logic's fine code lying 9 codes above the benches' there (`dco` and `dac` benches in the clean-clone run on commit a45cb40). Each bench's note names the code at which its figures were read.

The model applies every fine-code change at once. The fine step bench's back step runs past its settled change within about 40 ns of its edge, so its fit of a share at once and a lag stops above a whole step (1.13 at tt). The bench holds two 2.3 us runs of the chain at each corner and runs outside CI as `make fine-step CORNER=tt` (or ss, ff), with its last recorded figures under `fine_step` in signoff/pending.

The DCO's current path is filtered. Both starver gate lines pass 1 Mohm into about 100 pF, a pole near 1.6 kHz, and the six fine bits act after the filters as NMOS legs on a filtered line of their own in every stage, each always conducting and steered at its drain into its stage or into a shared dump. The range is set by MIM capacitors on the ring nodes, so every range runs at the same current density and the codes that the logic stores move together with temperature (within 0.3 to 1.1 points of each other from -40 to 125 °C). A shunt on `vreg`, switched with the fine bits, draws what the parked legs no longer draw, so the regulator's load stays within 0.3 mA from the slowest code to the fastest. `filter_bypass` shorts the filters at start-up and after a range change. The model estimates the DCO's phase noise from .noise at 20 bias points of the oscillating ring, weighted by the impulse sensitivity and split into each stage's own devices, the shared bias lines and `vreg`. The remaining noise is the flicker of each stage's own devices and of the regulator near 100 kHz, which still drops lock in some of the model's noisy runs. The estimate runs as a bench of its own, `dco_noise`, which finds the N = 16 code by a narrow search and gives the paths in two to four CPU minutes a corner, so the planted fault of the NMOS line's filter is rerun at every corner. The total meets -100 dBc/Hz at tt and ff and misses it at ss, and misses the plan's -103 at tt (pending).

Every fine leg switched in brings its drain node's charge from the dump into its stage. The `dac` bench therefore reads the DAC twice: the static curve from the operating points of every code, and the dithered curve, the mean frequency at every 1/256 step of the word as the product's modulator drives the code, from the static curve and the delay of a unit switched in, measured with the code alternating across the carry nearest the N = 16 code. That delay is 0.19, 0.19 and 0.07 ps at tt, ss and ff, and the dithered DAC rises at every step.

The supply figure is the peak of the period's fitted response to the rail's 10 MHz ripple (the fundamental and two harmonics with a quadratic drift, fitted to four-cycle periods of one rippled run a target, the four-cycle mean's attenuation divided out) plus two standard errors. A standard error of 0.04 % or more, a tenth of the limit, fails the bench, so a run too noisy to judge never passes (supply note).

The tracking bandwidth is held by the logic's loop-gain trim. It adds a small pseudo-random sequence to the word, correlates `up` with it four to seven reference cycles later, and moves each ratio's tracking step toward the loop gain of a 1 MHz bandwidth, first in calibration and then in use. Because the trim reads the detector's gain from the loop, a detector error that grows with the corner or the ratio is seen, which the crossover rule's fixed β/σ could not see. The model reads the bandwidth from six 2 ps tones on the reference phase, as the plan asks, and prints the figure from σ beside it. The logic's code crossing applies band, range and the integer part of the word on the `efm_clk` edge at which the modulator's output first carries their fraction, as the model's code path does, so the model's figures stand for the logic (code crossing note). The lower steps let more of the DCO's flicker through, so the model's noisy runs drop lock more often than at the rule's steps (model note).

The regulator was rebuilt for noise. Its amplifier has no degeneration and large input devices, and a capacitor bypasses the upper resistor of its feedback divider, so its noise at `vreg` is 7.6 nV/√Hz at 1 MHz at tt with an output impedance of at most 62 ohm from 50 kHz to 10 MHz. With the DCO's shunt, `vreg` never leaves 5 mV of its settled level after the largest code step at any corner (note on the shunt on `vreg`). Each row not met stands in signoff/pending with its reason.

### The closed-loop runs

The whole transistor deck (about 490 kit devices and the logic in d_cosim) costs about 27 ms of CPU a time step at tt, so the 5 us run of "Tile clock generator architecture", section Verification, takes over an hour of CPU a corner. The `loop` bench therefore uses the two runs that the specification allows in its place:

| Run | Contents | Figures |
|---|---|---|
| transistor run | the whole transistor deck (spice/pll.spice) from the settled node voltages of its analog blocks at the search's codes, divider released 1 ns late, eight reference cycles after the release | clk over its first 20 cycles within 0.1 % of the settled clk, 16 clk edges in every div period, a late `div` pulled in on every cycle after the loop's latency by at least two slew steps in all, `power_mw` over the last four cycles with the spine not driven, the divider's timing for the settling run, and the detector error of every cycle for the model comparison |
| settling run | the product logic with a behavioural oscillator and dividers (tb/settling_cosim.sv), fitted to the DCO's periods and the divider's timing measured on transistors at the same corner, and the transistor bbpd, for 5 us | lock time, `locked` (lock set before the 1.6 us TIE window and held, on frequency, and the transistor run's checks passed), `tie_pp_ps` over the window |

Both start from a calibrated state entered through the logic's restore path: range and band from the bench's own search (ranges in the order 1, 2, 0 and 3, so range 1 at ff where the logic stores range 0), the gain trim's count for the measured fine gain, and the 14-bit word solved from the DCO's periods at the codes the modulator visits. No trimmed step is restored, so the logic tracks at the crossover rule's step with the trim's ±1-unit sequence on, and no trim window ends within the runs. The analog blocks are first run for 1.5 us at those codes until the regulator settles, and the periods are measured from that settled state, because the regulator overshoots by about 2 % for over a microsecond after the operating point. `step_error_pct` is the largest gap between the model, started from the transistor run's word, periods and first detector error, and the transistor run's detector error, cycle by cycle, as a share of that first error. Every fine leg switched in brings its drain node's charge from `dump` into its stage, so the model lengthens each `efm_clk` period by the delay of a unit switched in times the units switched in at its edge, a delay that the bench measures with the search's fine code and the next alternating on every `efm_clk` edge. With it the model agrees within 1.55, 18.60 and 4.84 % at tt, ss and ff (clean-clone run on commit 7d38759), against 22.2 and 28.5 % at tt and ss without it. `make loop-transistor` runs the whole transistor deck for the full 5 us (bench `loop_transistor`, which no row reads); it has not been run yet and is listed in signoff/pending.

`lock` needs two 32-cycle windows, so it cannot be set within the eight reference cycles of the transistor run. `out_en`, which rises only with `lock`, is therefore low in that run, and the 250 fF spine is not driven in its `power_mw`. With the spine driven at 640 MHz, the analog blocks, the divider and the detector drew 4.06 mW at tt in a transistor run on the present netlists.

The `loop` bench runs its search, its transistor run and its settling run as three processes in turn, because each takes its start from the one before, and prints a line to stderr as each starts and ends, which `make loop` shows. At ff they took 8.1, 9.3 and 0.6 minutes of CPU and the `model` bench 12.0, which runs its independent decks at once (`signoff sim` on commit 7f152d8, cpu_seconds.txt in each run folder, CI time note).

### Loop logic

`bias_en` is low while `rst_n` is low and rises on the first `ref` edge after its release, and the logic then waits 20 us (800 reference cycles) for the bias and the regulator's reference filter. It then calibrates every ratio (or only the programmed one): a range and band search counting `efm_clk` at /4 over 64 reference cycles, the band pair steps and the range steps of every boundary up to one range above that of N = 16, at N = 16 over 256 cycles and held in codes at each band's own frequency, the gain trim (fine 16 and 48 over 128 cycles each), and one lock per ratio followed by 24 windows of the loop-gain trim, after which range, band, trim count, trimmed tracking step and the 14-bit word are stored. Acquisition is a slew of 256 ps a reference cycle with the integral frozen until `up` first changes sign, then gears that halve the proportional step down to the trimmed tracking step, each lasting at least 8 edges and ending three edges after the second sign change of `up` in it, then tracking at Ki/Kp = 1/16. In tracking with `lock` set the loop-gain trim adds ±1 word unit from a 23-bit LFSR to the word, correlates `up` with that sequence 4 to 7 edges later, and every 2^18 locked cycles moves the step by 1/32 toward a loop gain of 88/1024 a cycle, the gain of a 1 MHz tracking bandwidth. In calibration it runs with ±4 units over 4096-cycle windows. A ratio write loads the stored state plus the drift register, walks one band a cycle within the stored range, each step by that pair's stored step, until the word lies within 6 to 57 or the walk reaches band 0 or 15, orders `efm_sel` against the codes so `efm_clk` never exceeds 280 MHz, releases the divider four reference cycles after the codes load, once they have passed the code crossing, and runs the acquisition again. In lock the logic steps band or range when the integer part leaves 6 to 57. Two windows with the count of `up` outside 4 to 28 restart the gears from the 64 ps step. A window whose `efm_clk` count is more than two counts from its target clears `lock`, and because the slew alone moves the frequency by only 1 %, the word then holds the integral for one window with the divider in reset, the integral moves by that window's frequency error, and the divider is released with the slew. A loss of lock for 8 us lowers `out_en` and searches again. `filter_bypass` is high through the 20 us bias wait and for 40 reference cycles from every change of the range register, and shorts the DCO's gate line filters while it is high. The logic is described in doc/notes/logic.md.

The 20 us wait covers the release of the reference filter only when `bias_en` rises after the tile rail has settled, and after `bias_en` has been low long enough for the filter to discharge. `rst_n` must therefore be released after the rail has settled, and a reset of a running tile must hold it low for that time, which a 5 us reset does not. Otherwise `vreg` is still low at the end of the wait and recovers over about a millisecond, so calibration is taken on a low `vreg` (bias and regulator note).

The logic is placed and routed by the stock OpenROAD flow for sky130hd (`make flow`, configured in flow/), which repairs timing once after the clock tree at the slow and fast Liberty with a 5 % derate and then times the routed database at each corner alone. It does not close yet. On the routed database the worst setup slack at the slow Liberty is -10.54 ns on the path from `up` through the loop-gain trim into its step, -3.75 ns in the `efm_clk` domain and -3.47 ns on the bound of the code bank's crossing, hold is +0.158 ns at the fast Liberty, detailed routing leaves 0 violations, and the cells take 167,743 um². The run took 75.9 CPU minutes and 40 minutes of wall time with 2 threads, most of it in detailed routing and its three passes of pin access (note on the logic flow). The flow therefore runs only as `make flow`, CI runs no flow bench, and the three flow rows are pending.

The register block is written on `ref` through `reg_write`, `reg_address` and `reg_wdata`, and read on `reg_rdata`:

| Address | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | `ratio` | 4:0 | rw | 16 | programmed N. A write outside 8 to 16 is refused, keeps the old value and sets `ratio_error` |
| 0x00 | `calibrate_all` | 8 | rw | 1 | 1 calibrates every ratio after the start-up wait, 0 only the programmed one, when it is not calibrated |
| 0x01 | `lock` | 0 | r | 0 | lock flag |
| 0x01 | `cal_fail` | 1 | r | 0 | a search missed its target, cleared when a write of a calibrated or searchable ratio ends the wait that follows a failed programmed ratio |
| 0x01 | `searching` | 2 | r | 0 | a search, trim or pair measurement is running |
| 0x01 | `ratio_error` | 3 | r | 0 | the last ratio write was refused |
| 0x01 | `out_en` | 4 | r | 0 | spine gate |
| 0x01 | `tracking` | 5 | r | 0 | the filter is in its tracking gear |
| 0x01 | `calibrated` | 6 | r | 0 | the programmed ratio is calibrated |
| 0x02 | `word`, `band`, `range` | 13:0, 19:16, 21:20 | r | 8192, 0, 0 | present word and codes of the `ref` domain |
| 0x03 | `drift` | 31:0 | r | 0 | drift register, signed word units |
| 0x04 | `steps_valid` | 0 | rw | 0 | band pair steps present |
| 0x04 | `range_up_valid` | 3:1 | rw | 0 | bit 1 + r: the step from range r to r + 1 is present (r = 0 to 2) |
| 0x04 | `range_down_valid` | 6:4 | rw | 0 | bit 3 + r: the step from range r to r − 1 is present (r = 1 to 3) |
| 0x05 + r | `range_up_step` | 13:0 | rw | 0 | word step from band 0 of range r to band 0 of range r + 1 (r = 0 to 2) |
| 0x07 + r | `range_down_step` | 13:0 | rw | 0 | word step from band 15 of range r to band 15 of range r − 1 (r = 1 to 3) |
| 0x10 + N − 8 | `word` | 13:0 | rw | 8192 | stored settled word of ratio N |
| 0x10 + N − 8 | `band` | 17:14 | rw | 0 | stored band of ratio N |
| 0x10 + N − 8 | `range` | 19:18 | rw | 0 | stored range of ratio N |
| 0x10 + N − 8 | `trim` | 27:20 | rw | 36 | trim count of ratio N |
| 0x10 + N − 8 | `failed` | 30 | r | 0 | the search of ratio N set `cal_fail` |
| 0x10 + N − 8 | `calibrated` | 31 | rw | 0 | ratio N is calibrated |
| 0x20 + b | `band_step` | 13:0 | rw | 6144 | word step between bands b and b + 1 (b = 0 to 14) |
| 0x30 + N − 8 | `step` | 11:0 | rw | 0 | trimmed tracking step of ratio N in word units with four fraction bits, 0 for the crossover rule's step |

A write of a stored ratio (0x10 to 0x18) is the restore path. It sets the word, band, range and trim count of that ratio and its `calibrated` bit, and clears its `failed` bit, so a tile can start from a stored calibration without a search. Its trimmed step (0x30 to 0x38) is restored by a write of its own, and a ratio without one starts from the crossover rule's step. Restored calibrations carry no band pair steps unless 0x04 to 0x0A and 0x20 to 0x2E are written as well, and without them no band step is taken in lock.


The acquisition schedule was sized from the table of `python3 model/acquisition.py` (20 noise seeds, word errors up to ±512 units, phase errors up to 3.8 ns, the DCO gains of tt, ss and ff, N = 8, 12 and 16), whose worst entry is 3.20 us at tt, 2.40 us at ss and 3.20 us at ff with the lock flag set. `make efm-timing` synthesises the logic for the slow Liberty (sky130_fd_sc_hd, ss, 100 °C, 1.60 V) and times the `efm_clk` domain unplaced with a 5 % derate: the worst setup slack is -0.94 ns at 3.6 ns, on the modulator's recurrence.

The relock row fails for some write timings. `lock` is set only at the end of a later 32-cycle window, so the relock time depends on where the write falls against the windows. The model bench's 2.48 us does not cover this. In the logic bench a shift of the calibration's timing alone moved the relock from N = 10 to 13 to 4137.5 ns, and a run of the present logic at ff took about 4.2 us for the same change. The row stands in signoff/pending as `relock` (logic note).

### Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and the row beside it must then fail at every corner.

| Fault | Slip | Row that catches it |
|---|---|---|
| `circuit_startup_kick` | the bias start-up kick drawn at minimum width with a long channel, so the bias settles too late at ss | `bias_startup` (`regulator` bench) |
| `circuit_model_dac_cell` | one fine leg of stage 2 drawn with half its units | `dac_static_monotonic` (`dac` bench, the DAC's operating-point curve) |
| `circuit_line_cap_side` | the NMOS gate line's filter capacitor tied to the diode side of its resistor, so the line is unfiltered | `dco_shared_noise_100k` (`dco_noise` bench, the shared lines at 100 kHz in the model's noise estimate) |
| `logic_drift_band_steps` | the drift register leaves out the band steps taken in lock, so a ratio write loads a word a band step away | `logic_bench` (`logic` bench) |
| `layout_gate_connector` | the metal1 connector beside each drawn MOSFET covers only its upper row of gate contacts, so the gates are open | LVS of the drawn DCO (signoff/dco.toml) |

### DCO layout

The DCO is drawn in Magic from the kit's device generators by layout/dco.py, which reads spice/dco.spice and places and routes every device in rows (doc/dco_layout.png, 145,071 um²). `make layout` draws it, extracts it with Magic's wiring capacitance and merges the fingers of each device into one instance, and signoff/dco.toml checks its DRC and LVS and simulates that netlist in the `dco_fastest` bench with the schematic bias, regulator and level shifter. DRC and LVS pass. At its fastest codes the extracted DCO runs at 597.3, 496.0 and 760.0 MHz at tt, ss and ff against 640 (clean-clone run on commit cb2749e), because each ring node carries 109 to 118 fF of wiring and the plates of the switched-off capacitors add more, against 10 fF estimated on the schematic. The row is pending, and the loop's benches keep the schematic until a compact ring and a higher ring current hold the range (note on the DCO layout).

## Commands

| Command | Does |
|---|---|
| `make loop` | the main job: the typical-corner loop bench and its figures (`CORNER=ss` or `ff` for another corner) |
| `make test` | the tests: pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make venv` | builds build/venv from requirements.txt; `make loop` and `make test` do it first |
| `make loop-transistor` | the whole transistor loop at one corner, for the record (hours of CPU) |
| `make logic-bench` | the logic's self-checking bench, a second run of its range and band end cases with the 800-cycle start-up wait, and the reset test in Icarus |
| `make efm-timing` | synthesises the logic for the slow Liberty and prints the worst `efm_clk` setup slack |
| `make logic-area` | the logic's flip-flop count and cell area at the typical Liberty, unplaced |
| `make flow` | the logic through the stock OpenROAD flow for sky130hd to the routed database, then the worst setup and hold slack at the slow and fast Liberty and the route's violations |
| `make noise-check` | the model's DCO noise estimate against a seeded injection into the NMOS gate line `nline` and `vreg` at tt |
| `make fine-step` | the fine step bench at one corner (`CORNER=ss` or `ff`), two 2.3 us runs of the chain, outside CI |
| `make layout` | draws the DCO in Magic, extracts it and merges its fingers (build/layout/); `$PYTHON_EXE layout/plot.py` then writes doc/dco_layout.png |
| `make dsm` | the modulator reference bench |
| `python3 model/acquisition.py` | the acquisition table of the logic mirror (about a minute) |
| `python3 doc/plots.py FOLDER ...` | the model plots in doc/ from `model` bench run folders |
| `PYTHONPATH=. python3 model/tracking_study.py FOLDER` | the tracking-step study on a `model` bench run folder, with what-if options that no bench uses |

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog's ivlng, Icarus Verilog 13, Yosys (with read_slang) and Verilator for the logic, Magic for the DCO's layout, KLayout's Python for its plot, OpenROAD with its flow scripts for `make flow`, Python 3 with numpy, numba, matplotlib and pytest, which make installs into build/venv from requirements.txt, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of signoff/pll.toml and signoff/dco.toml at the tt, ss and ff corners and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. .ci/run installs make, rsync and python3-venv where they are missing and runs `make test`, which builds build/venv first.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and pll.spice, the top level |
| benches/ | ngspice decks of the block benches |
| rtl/ | the loop logic and the modulator |
| tb/ | logic testbenches and the co-simulation wrappers |
| model/ | the modulator reference, the loop model, the measurements and the command benches |
| layout/ | the DCO's layout script, the merge of its extraction and the layout plot |
| flow/ | the logic's OpenROAD configuration, constraints and script |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes of each block, model plots and their script |
