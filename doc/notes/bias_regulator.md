# Bias and regulator

## Design

The bias block is a beta multiplier in weak inversion. Two NMOS devices of ratio 8 (xn1, xn2) share a PMOS mirror, and a high_po poly resistor (xrs, about 7.6 kohm) in the source of xn2 sets about 10 uA a branch at 27 °C. In weak inversion the current is the thermal voltage times ln 8 over that resistor, so it rises with absolute temperature and depends on the mobility only weakly. A PMOS copy from vdd gives `iref_reg` (10 uA). About 20 pF from the PMOS gate line (pb) to vdd holds the gate-source voltage of the output mirrors when the rail carries ripple. The mirror devices are W/L 16 at L = 2 um, so their transconductance settles that capacitance within the start-up time. While the core current is below about 2 uA, a start-up device pulls pb to ground, and `bias_en` low holds the mirrors and the core off.

The DCO current `iref_dco` is the sum of a falling and a small rising current, weighted so that the ring's frequency at fixed codes stays nearly flat over temperature. A 5 uA copy of the core flows through a wide lvt NMOS diode (xctat_diode) into four parallel PNPs (sky130_fd_pr__pnp_05v5_W3p40L3p40). An lvt follower of one sixteenth of the diode's width (xctat_follower) repeats the emitter voltage on a 38 kohm high_po resistor, less the difference of the two gate-source voltages. That difference is a PTAT step of about 0.13 V, so the resistor sees about 0.56 V at 27 °C, falling by about 1.8 mV/K, and its current falls faster than V_BE alone. The follower's drain current is mirrored 1:1 by lvt PMOS devices into `iref_dco`, and a further 1.3 uA copy of the core is added there.

| Corner | `iref_dco` at -40 °C (uA) | at 125 °C (uA) |
|---|---|---|
| tt, 1.80 V | 20.9 | 11.9 |
| ss, 1.71 V | 18.8 | 10.7 |
| ff, 1.89 V | 23.9 | 13.6 |

These currents are from the `regulator` bench below. Without the falling share, `iref_dco` rose from 18.0 to 26.1 uA over the same range at tt, and the ring's frequency at fixed codes rose by about 80 %. The ring alone, at a fixed reference current, runs about 50 % faster at 125 °C than at -40 °C, because its inverters are only lightly starved and their threshold falls with temperature. The falling current cancels most of that.

The regulator forms its reference from `iref_reg` through a high_po resistor (about 53 kohm) in series with a diode-connected PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40). The resistor voltage is the ratio of two resistors of the same poly times a PTAT voltage, so it rises with temperature at about the rate the emitter-base voltage falls, and it does not follow the resistor corner. The reference is about 1.25 V and falls by about 0.2 mV/K. An RC filter (68 kohm, 0.8 pF) takes it to a degenerated NMOS-input error amplifier with lvt PMOS loads, whose other input is `vreg` divided by about 1.11 in high_po units. The amplifier drives an NMOS stage into a PMOS diode that mirrors 1:40 into the pass device (640/1 um), so the pass gate follows vdd. The dominant pole is at the amplifier output (20 kohm in series with 15 pF), and about 270 pF of NMOS capacitance decouples `vreg`.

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
| tt, 1.80 V | -40 | 1.418 | 1.270 | 9.1 | 20.9 | 1.22 | 0.257 | 28.9 |
| tt, 1.80 V | 125 | 1.402 | 1.241 | 13.2 | 11.9 | 0.95 | 0.242 | 29.2 |
| ss, 1.71 V | -40 | 1.397 | 1.261 | 8.0 | 18.8 | 1.38 | 0.215 | 25.8 |
| ss, 1.71 V | 125 | 1.384 | 1.234 | 11.8 | 10.7 | 1.03 | 0.204 | 24.7 |
| ff, 1.89 V | -40 | 1.438 | 1.280 | 10.5 | 23.9 | 1.09 | 0.314 | 29.7 |
| ff, 1.89 V | 125 | 1.418 | 1.248 | 15.1 | 13.6 | 0.88 | 0.295 | 31.1 |

The bench takes about 3 s of CPU a temperature point. The supply bench took 9.1, 8.7 and 15.6 minutes of CPU at tt, ss and ff, and the load step bench 9.0, 7.6 and 13.7, with three other workers simulating on the machine. The slowest start-up is at ss and -40 °C, where the core overshoots to about 1.4 times its final current before pb settles. The amplifier tail was raised from 5 to 12 uA for the start-up, which moved `vreg` up by 1 to 17 mV and lowered the rail rejection at ss and 125 °C from 26.2 to 24.7 dB.

Two crossings were run once outside sign-off. At ff, 1.71 V and 125 °C `vreg` is 1.377 V and the rail rejection is 20.0 dB, because the pass device is in triode with 2.2 mA and 0.33 V of headroom. At ss, 1.89 V and -40 °C `vreg` is 1.418 V and the rejection is 33.2 dB.

The loop gain was simulated with the loop broken at the amplifier input by a large inductor, with resistive loads.

| Corner | Load (mA) | DC gain (dB) | Crossover (MHz) | Phase margin (°) |
|---|---|---|---|---|
| tt, 27 °C | 0.2 / 0.4 / 1.0 / 2.0 | 34 / 36 / 33 / 30 | 0.59 / 0.79 / 1.04 / 1.07 | 28 / 44 / 67 / 90 |
| ss, 125 °C | 0.2 / 0.4 / 1.0 / 2.0 | 15 / 29 / 29 / 23 | 0.41 / 0.63 / 0.77 / 0.41 | 37 / 47 / 75 / 105 |
| ff, -40 °C | 0.2 / 0.4 / 1.0 / 2.0 | 39 / 39 / 37 / 34 | 0.72 / 0.96 / 1.33 / 1.58 | 27 / 41 / 62 / 80 |

The DCO draws about 0.8 mA at band 8, fine 32 and range 1 (tt), and at most about 1.5 mA by its budget, where the margin is above 40°. Below 0.4 mA the margin falls under 40°, and at ss and 125 °C the amplifier output approaches the floor set by the input pair, so `vreg` rises by about 30 mV at 0.2 mA and stays inside the window.

## Supply ripple

The `supply` bench runs bias, regulator, DCO and level shifter with its 250 fF load at the codes that calibration would store for 640 MHz and for 320 MHz at the corner, and adds a 20 mV, 10 MHz sine to the tile rail from 1 us on. For each target it first chooses the range whose reach, from band 15 at fine 0 to band 0 at fine 63, centres the target best with 3 % to spare, then the highest band that still reaches the target at fine 32 (one bit at a time). Of that band and the next, it keeps the one whose fine code for the target, interpolated between its fine 0 and fine 63 on a log scale, is nearer 32, as calibration does. The stored codes go to `supply_codes.txt`. It compares 150 edges of `clk` with and without the sine, as four-cycle period averages, and prints the worse target as `period_shift_pct` (row `supply_ripple`, at most 0.4 %). The post script fails when either target's period misses it by more than 2 %. Edges are paired by index from the same start, so the settling of `vreg` after the ring starts is common to both runs and drops out.

| Corner | 640 MHz codes (range, band, fine) | Shift (%) | 320 MHz codes | Shift (%) | CPU (min) |
|---|---|---|---|---|---|
| tt | 2, 5, 26 | 0.214 | 0, 6, 39 | 0.275 | 9.1 |
| ss | 3, 2, 43 | 0.273 | 1, 7, 37 | 0.194 | 8.7 |
| ff | 1, 8, 30 | 0.248 | 0, 15, 32 | 0.312 | 15.6 |

With 1.6 pF on pb, when `iref_dco` carried 1.15 % of current ripple, the change was 0.63 % (band 8, fine 32, range 1 of the previous range trim).

## Load step

The `load_step` bench runs bias, regulator, DCO and level shifter with its loads from the operating point, steps every code of the DCO together at 0.8 us from band 15, fine 0, range 0 to band 0, fine 63, range 3 (the largest change of its current, about 0.5 to 1.6 mA at tt), and back at 2.8 us, through 1 kohm with 100 ps edges. The post script model/load_step_post.py averages `vreg` over each `clk` cycle, so the ring's own ripple drops out, and takes the settled value as the mean of the last 100 ns before the next step. `recovery_ns` is the time from a step to the end of the last cycle whose mean lies more than 5 mV from that value, the worse of the two steps (row `regulator_load_step`, at most 50 ns). The script fails if fewer than 10 cycles fall in a window or if `vreg` still moves by more than 1 mV across the settled window.

| Corner | Recovery after the step up / down (ns) | Droop / overshoot (mV) | vreg light / heavy (V) | CPU (min) |
|---|---|---|---|---|
| tt | 1589 / 1358 | 274 / 282 | 1.421 / 1.407 | 9.0 |
| ss | not settled 2 us after either step | 284 / 233 | about 1.40 / 1.38 | 7.6 |
| ff | 1442 / 813 | 266 / 314 | 1.449 / 1.438 | 13.7 |

At ss `vreg` was still 14 mV below its light-load value and rising 2 us after the step down, so the post script gives no figure there. The row is not met. The droop comes from the 270 pF on `vreg` against a current step of about 1.1 mA before the loop, whose crossover is near 1 MHz, responds. Holding 5 mV within 50 ns would take a crossover above 100 MHz or about 11 nF on `vreg`. The three attempts below ran at tt.

| Attempt | Change | Recovery after the step up (ns) | Droop (mV) |
|---|---|---|---|
| 1 | as built: 15 pF compensation, 12 uA tail (`load_step` bench) | 1589 | 274 |
| 2 | compensation halved to about 7.5 pF (scratch deck, step up only) | 742 | 255 |
| 3 | compensation halved and tail doubled to about 24 uA (scratch deck, step up only) | 726 | 254 |

Attempts 2 and 3 were not kept, because their phase margin at light load and their start-up and rail rejection were not checked. A load that keeps the regulator's current constant while the DCO changes codes, or codes that step in small increments, would remove the step at its source.

## Known limits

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
