# Bias and regulator

## Design

The bias block is a beta multiplier in weak inversion. Two NMOS devices of ratio 8 (xn1, xn2) share a PMOS mirror, and a high_po poly resistor (xrs, about 7.6 kohm) in the source of xn2 sets about 10 uA a branch at 27 °C. In weak inversion the current is the thermal voltage times ln 8 over that resistor, so it rises with absolute temperature and depends on the mobility only weakly. A PMOS copy from vdd gives `iref_reg` (10 uA). About 20 pF from the PMOS gate line (pb) to vdd holds the gate-source voltage of the output mirrors when the rail carries ripple. The mirror devices are W/L 16 at L = 2 um, so their transconductance settles that capacitance within the start-up time. While the core current is below about 2 uA, a start-up device pulls pb to ground, and `bias_en` low holds the mirrors and the core off.

The DCO current `iref_dco` is the sum of a falling and a small rising current, weighted so that the ring's frequency at fixed codes stays nearly flat over temperature. A 5 uA copy of the core flows through a wide lvt NMOS diode (xctat_diode) into four parallel PNPs (sky130_fd_pr__pnp_05v5_W3p40L3p40). An lvt follower of one sixteenth of the diode's width (xctat_follower) repeats the emitter voltage on a 38 kohm high_po resistor, less the difference of the two gate-source voltages. That difference is a PTAT step of about 0.13 V, so the resistor sees about 0.56 V at 27 °C, falling by about 1.8 mV/K, and its current falls faster than V_BE alone. The follower's drain current is mirrored 1:1 by lvt PMOS devices into `iref_dco`, and a further 1.7 uA copy of the core is added there.

| Corner | `iref_dco` at -40 °C (uA) | at 125 °C (uA) |
|---|---|---|
| tt, 1.80 V | 21.2 | 12.4 |
| ss, 1.71 V | 19.0 | 11.1 |
| ff, 1.89 V | 24.3 | 14.2 |

These currents are from the `regulator` bench below. Without the falling share, `iref_dco` rose from 18.0 to 26.1 uA over the same range at tt, and the ring's frequency at fixed codes rose by about 80 %. The ring alone, at a fixed reference current, runs about 50 % faster at 125 °C than at -40 °C, because its inverters are only lightly starved and their threshold falls with temperature. The falling current cancels most of that.

The regulator forms its reference from `iref_reg` through a high_po resistor (about 53 kohm) in series with a diode-connected PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40). The resistor voltage is the ratio of two resistors of the same poly times a PTAT voltage, so it rises with temperature at about the rate the emitter-base voltage falls, and it does not follow the resistor corner. The reference is about 1.25 V and falls by about 0.2 mV/K. A low-pass filter (about 7 Mohm and 40 pF, pole near 570 Hz) takes it to a degenerated NMOS-input error amplifier with lvt PMOS loads, whose other input is `vreg` divided by about 1.12 in high_po units. The filter keeps the flicker noise of the bias core off `vreg`. Its capacitor is precharged and its resistor bypassed during start-up by a sequence inside the regulator, which is described with the noise figures in the notes on the DCO's shared noise. The amplifier's input pair and loads are 128 um² each at W/L 4 and 8, for their own flicker noise. The amplifier drives an NMOS stage into a PMOS diode that mirrors 1:40 into the pass device (640/1 um), so the pass gate follows vdd. The dominant pole is at the amplifier output (20 kohm in series with 15 pF), and about 270 pF of NMOS capacitance decouples `vreg`.

| Port | Block | Direction | Description |
|---|---|---|---|
| `vdd`, `vss` | both | supply | tile rail and ground |
| `bias_en` | bias | input | high enables the bias, 1.8 V CMOS |
| `iref_reg` | bias | output | about 10 uA from vdd into the regulator reference |
| `iref_dco` | bias | output | about 17 uA at 27 °C from vdd into the DCO input diode, falling with temperature |
| `iref` | regulator | input | reference current, the node carries the reference voltage |
| `vreg` | regulator | output | 1.40 V for the DCO and the level shifter, up to 2 mA |

## Results

The figures are schematic figures from the `regulator` bench, run by `signoff sim signoff/pll.toml regulator --corner X` at each corner and at -40 and 125 °C. Its load is a high_po resistor that draws 2 mA at the high-resistance corner (1.6 mA at ss, 2.4 mA at ff). Start-up runs from `bias_en` crossing half the rail to the last exit of `vreg`, `iref_reg` or `iref_dco` from a 1 % band around its settled value (`startup_us`, row `bias_startup`, at most 1.5 us). Rail rejection is the ratio of the 10 MHz components of vdd and `vreg` over eight periods of a 20 mV sine.

| Corner | Temperature (°C) | vreg (V) | Reference (V) | iref_reg (uA) | iref_dco (uA) | Start-up (us) | Power (mW) | Rejection at 10 MHz (dB) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V | -40 | 1.421 | 1.269 | 9.1 | 21.2 | 1.21 | 0.330 | 27.1 |
| tt, 1.80 V | 125 | 1.393 | 1.239 | 13.2 | 12.4 | 1.10 | 0.306 | 29.0 |
| ss, 1.71 V | -40 | 1.407 | 1.258 | 8.0 | 19.0 | 1.48 | 0.275 | 23.7 |
| ss, 1.71 V | 125 | 1.379 | 1.230 | 11.8 | 11.1 | 1.27 | 0.259 | 24.6 |
| ff, 1.89 V | -40 | 1.435 | 1.280 | 10.5 | 24.3 | 1.02 | 0.400 | 28.2 |
| ff, 1.89 V | 125 | 1.405 | 1.247 | 15.1 | 14.2 | 0.89 | 0.370 | 30.8 |

The bench takes about 3 s of CPU a temperature point. The supply bench took 9.1, 8.7 and 15.6 minutes of CPU at tt, ss and ff, and the load step bench 9.0, 7.6 and 13.7, with other simulations sharing the machine. The slowest start-up is at ss and -40 °C, where the core overshoots to about 1.4 times its final current before pb settles. With the reference filter, whose bypass passes that overshoot to `vref`, it is 1.48 us against the 1.5 us limit. The amplifier tail was raised from 5 to 12 uA for the start-up, which moved `vreg` up by 1 to 17 mV and lowered the rail rejection at ss and 125 °C from 26.2 to 24.7 dB.

Two crossings were run once outside sign-off. At ff, 1.71 V and 125 °C `vreg` is 1.377 V and the rail rejection is 20.0 dB, because the pass device is in triode with 2.2 mA and 0.33 V of headroom. At ss, 1.89 V and -40 °C `vreg` is 1.418 V and the rejection is 33.2 dB.

The loop gain was simulated with the loop broken at the amplifier input by a large inductor, with resistive loads.

| Corner | Load (mA) | DC gain (dB) | Crossover (MHz) | Phase margin (°) |
|---|---|---|---|---|
| tt, 27 °C | 0.2 / 0.4 / 1.0 / 2.0 | 51 / 55 / 53 / 49 | 0.67 / 0.87 / 1.14 / 1.20 | 34 / 54 / 80 / 104 |
| ss, 125 °C | 0.2 / 0.4 / 1.0 / 2.0 | 30 / 44 / 49 / 42 | 0.45 / 0.68 / 0.83 / 0.39 | 31 / 48 / 91 / 126 |
| ff, -40 °C | 0.2 / 0.4 / 1.0 / 2.0 | 58 / 58 / 55 / 52 | 0.81 / 1.05 / 1.44 / 1.72 | 38 / 53 / 73 / 90 |

These are from the present amplifier, with the loop broken at `fb` by a 1 GH inductor in a scratch deck. The same deck gave 32 / 48 / 71 / 95° at tt for the first amplifier (devices of 8 um²).

The DCO draws about 0.8 mA at band 8, fine 32 and range 1 (tt), and at most about 1.5 mA by its budget, where the margin is above 40°. Below 0.4 mA the margin falls under 40°, and at ss and 125 °C the amplifier output approaches the floor set by the input pair, so `vreg` rises by about 30 mV at 0.2 mA and stays inside the window.

## Supply ripple

The `supply` bench runs bias, regulator, DCO and level shifter with its 250 fF load at the codes that calibration would store for 640 MHz and for 320 MHz at the corner, and adds a 20 mV, 10 MHz sine to the tile rail from 1 us on. For each target it first chooses the range whose reach, from band 15 at fine 0 to band 0 at fine 63, centres the target best with 3 % to spare, then the highest band that still reaches the target at fine 32 (one bit at a time). Of that band and the next, it keeps the one whose fine code for the target, interpolated between its fine 0 and fine 63 on a log scale, is nearer 32, as calibration does. The stored codes go to `supply_codes.txt`. It compares 150 edges of `clk` with and without the sine, as four-cycle period averages, and prints the worse target as `period_shift_pct` (row `supply_ripple`, at most 0.4 %). The post script fails when either target's period misses it by more than 2 %. Edges are paired by index from the same start, so the settling of `vreg` after the ring starts is common to both runs and drops out.

| Corner | 640 MHz codes (range, band, fine) | Shift (%) | 320 MHz codes | Shift (%) | CPU (min) |
|---|---|---|---|---|---|
| tt | 2, 5, 26 | 0.214 | 0, 6, 39 | 0.275 | 9.1 |
| ss | 3, 2, 43 | 0.273 | 1, 7, 37 | 0.194 | 8.7 |
| ff | 1, 8, 30 | 0.248 | 0, 15, 32 | 0.312 | 15.6 |

With the reference filter and the larger amplifier (`signoff sim signoff/pll.toml supply --corner X --out build/signoff/noise_supply_X`) the figures are:

| Corner | 640 MHz codes (range, band, fine) | Shift (%) | 320 MHz codes | Shift (%) |
|---|---|---|---|---|
| tt | 2, 5, 21 | 0.389 | 0, 6, 35 | 0.246 |
| ss | 3, 2, 33 | 0.305 | 1, 7, 27 | 0.192 |
| ff | 1, 8, 29 | 0.154 | 0, 15, 30 | 0.282 |

The 640 MHz code at tt is now within 0.011 points of the row. Its shift grew from 0.214 to 0.389 %, and the cause was not separated. The candidates are the wider rising share of `iref_dco`, which copies the ripple on pb, and the lower rail rejection of `vreg` at tt and -40 °C (27.1 against 28.9 dB).

With 1.6 pF on pb, when `iref_dco` carried 1.15 % of current ripple, the change was 0.63 % (band 8, fine 32, range 1 of the previous range trim).

## Load step

The `load_step` bench runs bias, regulator, DCO and level shifter with its loads from the operating point, steps every code of the DCO together at 0.8 us from band 15, fine 0, range 0 to band 0, fine 63, range 3 (the largest change of its current, about 0.5 to 1.6 mA at tt), and back at 2.8 us, through 1 kohm with 100 ps edges. The post script model/load_step_post.py averages `vreg` over each `clk` cycle, so the ring's own ripple drops out, and takes the settled value as the mean of the last 100 ns before the next step. `recovery_ns` is the time from a step to the end of the last cycle whose mean lies more than 5 mV from that value, the worse of the two steps (row `regulator_load_step`, at most 50 ns). The script fails if fewer than 10 cycles fall in a window or if `vreg` still moves by more than 1 mV across the settled window.

| Corner | Recovery after the step up / down (ns) | Droop / overshoot (mV) | vreg light / heavy (V) | CPU (min) |
|---|---|---|---|---|
| tt | 1589 / 1358 | 274 / 282 | 1.421 / 1.407 | 9.0 |
| ss | not settled 2 us after either step | 284 / 233 | about 1.40 / 1.38 | 7.6 |
| ff | 1442 / 813 | 266 / 314 | 1.449 / 1.438 | 13.7 |

With the reference filter and the larger amplifier the bench gives 1585 / 1216 ns, 279 / 288 mV and 1.411 / 1.404 V at tt (`signoff sim signoff/pll.toml load_step --corner tt --out build/signoff/noise_load_step_tt`). At ss `vreg` still moves by more than 1 mV at 4.8 us, as before, so the bench gives no value there. ff was not run.

At ss `vreg` was still 14 mV below its light-load value and rising 2 us after the step down, so the post script gives no figure there. The row is not met. The droop comes from the 270 pF on `vreg` against a current step of about 1.1 mA before the loop, whose crossover is near 1 MHz, responds. Holding 5 mV within 50 ns would take a crossover above 100 MHz or about 11 nF on `vreg`. The three attempts below ran at tt.

| Attempt | Change | Recovery after the step up (ns) | Droop (mV) |
|---|---|---|---|
| 1 | as built: 15 pF compensation, 12 uA tail (`load_step` bench) | 1589 | 274 |
| 2 | compensation halved to about 7.5 pF (scratch deck, step up only) | 742 | 255 |
| 3 | compensation halved and tail doubled to about 24 uA (scratch deck, step up only) | 726 | 254 |

Attempts 2 and 3 were not kept, because their phase margin at light load and their start-up and rail rejection were not checked. A load that keeps the regulator's current constant while the DCO changes codes, or codes that step in small increments, would remove the step at its source.

## Known limits

- The reference filter's bypass opens up to 16.6 us after `bias_en` (ss and -40 °C), so the sequencer's bias wait must grow from 2 to 20 us before calibration sees settled frequencies.
- The decoupling is about 32000 um² of MOS capacitance, set by the rail rejection at ss where the pass device works in triode.
- Rail rejection at the ff, 1.71 V, 125 °C crossing is 20.0 dB.
- Rail rejection at ss and 125 °C is 24.7 dB, below the 26 dB of the supply budget, since the amplifier tail was raised for the start-up. The `supply` row is judged directly on the DCO period.
- The regulator recovers slowly from a step of the DCO's current (see Load step). In a debug run of the loop bench's transistor deck at tt, the codes stepped from the logic's reset values (band 0, range 0) to band 2, range 1 within the first 100 ns, and `vreg` fell from 1.407 V to 1.339 V over 200 ns and was back at 1.397 V only 440 ns after the start. The DCO followed it from 631 MHz to 665 MHz. The loop bench starts with the stored codes in the operating point, so its runs begin with `vreg` settled.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Reference followed the rail (-11 dB at 10 MHz) | three MOS capacitors had gate and drain swapped, so they were only junctions | gate on the node, source, drain and body on the return |
| Rail rejection 7 dB at 10 MHz | the pass gate was driven by the amplifier output, which carried the ripple | NMOS stage into a PMOS diode mirroring the pass device, so the gate follows vdd |
| Operating point with `vreg` at -1.7 V | the xhigh poly model depends on its own voltage, and the divider converged to a false solution | divider in high_po, whose model is linear |
| Phase margin near zero at light load | the output pole falls with the load current below the crossover | series resistor with the compensation capacitor and a degenerated input pair |
| Start-up over 3 us | a 1.3 uA tail slewing 50 pF, and a slow reference filter | 5 uA tail with source degeneration, 15 pF, smaller reference capacitor and filter |
| Bias stuck at 1.4 uA at -40 °C | the start-up device pulled the PMOS gate toward nb and held a second equilibrium with the two equal | start-up device pulls to ground |
| ngspice fatal error at ss and -40 °C | the start-up pull-up at l=20 falls in a PMOS model bin with negative pclm | l=8 |
| `vreg` at 1.484 V at ff and 125 °C | a core in moderate inversion depends on mobility, and an xhigh core resistor against a high_po reference resistor does not track | core in weak inversion with the same poly as the reference resistor, spread now ±2 mV in the reference |
| `vreg` 45 mV low at ss, 1.71 V, -40 °C | the PMOS loads needed so much gate voltage that the input pair left saturation | lvt PMOS loads |
| `vreg` 30 mV high at light load | with a wide gate driver the amplifier output had to fall below the floor of the input pair | three driver units instead of eight |
| DCO period moved by 0.63 % at tt in the `supply` bench | the drain capacitance of xn2 kept pb from following vdd (8 % short at 10 MHz), so `iref_dco` carried 1.15 % of ripple | pb capacitor to vdd raised from 1.6 pF to 20 pF, ripple on `iref_dco` 0.24 % |
| Start-up 2.4 us at ss after the pb capacitor grew | a strong start-up device drove pb to 0.2 V, and the core and the reference then recovered from three times their current | start-up device back to w=1 |
| Start-up 2.15 us at ss and -40 °C, against the sequencer's 2 us wait | the core's own loop settles pb with a time constant of about 0.6 us, set by 20 pF over the transconductance of a long PMOS mirror (W/L 4 at L = 4 um) in strong inversion, and the regulator's 5 uA tail slewed its compensation slowly at 125 °C | core mirrors at W/L 16 and L = 2 um, amplifier tail at about 12 uA, start-up 1.38 us at worst |
| DCO frequency at fixed codes rose by about 80 % from -40 to 125 °C | `iref_dco` was a copy of the PTAT core, and the lightly starved ring itself speeds up with temperature | a falling V_BE/R current with a small PTAT share (see the DCO notes for the drift that remains) |
| DCO flicker at h = 9e-9 (tt), common to the three stages | the bias core's flicker reached `vreg` through `iref_reg` and the reference resistor, and the amplifier's 8 um² devices added their own | reference filter with a start-up sequence and an amplifier of 128 um² devices (see the notes on the DCO's shared noise) |
