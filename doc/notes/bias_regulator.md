# Bias and regulator

## Design

The bias block is unchanged. A beta multiplier in weak inversion (xn1, xn2 of ratio 8, xrs of about 7.6 kohm in high_po) gives `iref_reg`, about 10 uA rising with temperature, and `iref_dco` adds a falling V_BE/R current of about 18 uA at 27 °C to a 10 uA copy of it (xout_ptat), so that the ring's frequency at fixed codes stays within a few percent over temperature (DCO note). A weak start-up device pulls the PMOS gate line to ground until the core passes about 2 uA.

The regulator holds `vreg` at 1.40 V for the DCO. Its reference is `iref_reg` through a 53 kohm high_po resistor and a diode-connected PNP (about 1.25 V), filtered by 7 Mohm and 40 pF (pole near 570 Hz). The start-up sequence of the filter is kept: a replica divider precharges the 40 pF while a bypass shorts the filter resistor, the capacitor is connected at about 3 us and the bypass opens 8 to 17 us after `bias_en`. The release falls within the logic's 20 us wait only when `bias_en` rises after the tile rail has settled and after it has been low long enough for the filter to discharge. With vdd and `bias_en` ramped together over 100 us, `vreg` at the end of the wait was 1.21 V at ss and 1.12 V at ff and 125 °C, and after a reset that held `bias_en` low for 5 us it was 1.29 V at tt and 1.23 V at ss (runs on the present netlists). It then recovers over about a millisecond, so calibration is taken on a low `vreg`. The connect switch is now a wide lvt device (24/0.35 um), because the channel resistance of the former 2 um switch put 8 nV/√Hz on `vreg`. A second lvt switch (xfb_precharge) holds `fb` on the replica during the precharge, so the divider's bypass capacitor does not set the start-up.

The error amplifier has no degeneration. Its NMOS input pair (640/1 um each, 640 um²) runs near weak inversion at about 97 uA a side (gm 2.25 mS at tt) from a 3 kohm tail resistor, into lvt PMOS mirror loads (48/2 um) with a quarter of the pair's gm. A series 3.5 kohm and 27 pF network on the amplifier output sets a flat mid-band gain above a zero near 1.7 MHz. The output drives an NMOS stage with a 4 kohm source resistor, so the current gain to the pass device does not follow the load, into an lvt PMOS diode that mirrors 1:40 into the lvt pass device (320/0.5 um). The pass device and the diode are lvt because with regular devices `pg` sat near 0.6 V and left the driver in triode at 2 mA. The divider is about 96 kohm over 810 kohm in high_po (1.5 uA), and 34 pF of PMOS capacitance in accumulation (gate on `vreg`, well on `fb`, 0.15 V apart) across its upper resistor shorts its noise at `fb` above about 55 kHz. About 400 pF of NMOS capacitance (48,000 um²) decouples `vreg`.

The loop crosses over well above 1 MHz, so `vreg` is a low, flat impedance across the DCO loop's bandwidth. With the loop broken at the gate of xamp_fb by a 1 GH inductor in a scratch deck, at 1 mA of load, the crossover and phase margin are 11.8 MHz and 53° at tt, 7.9 MHz and 57° at ss, and 16.2 MHz and 51° at ff.

| Port | Block | Direction | Description |
|---|---|---|---|
| `vdd`, `vss` | both | supply | tile rail and ground |
| `bias_en` | bias | input | high enables the bias, 1.8 V CMOS, to rise only on a settled rail with the reference filter discharged |
| `iref_reg` | bias | output | about 10 uA into the regulator reference |
| `iref_dco` | bias | output | about 29 uA at 27 °C into the DCO, falling by 27 % from -40 to 125 °C |
| `iref` | regulator | input | reference current, the node carries the reference voltage |
| `vreg` | regulator | output | 1.40 V for the DCO and the level shifter, up to 2 mA |

## Results

The `regulator`, `reference_filter` and `regulator_noise` figures come from `signoff sim signoff/pll.toml BENCH --corner X` at commit 681e3e9, the `supply` and `load_step` figures from the same command at commit 36aeea6, whose netlist differs from 681e3e9 in comments only. The `regulator` bench loads `vreg` with 2 mA of poly at -40 and 125 °C, and its rejection is the ratio of the 10 MHz tones of vdd and `vreg` for a 20 mV sine.

| Corner | Temperature (°C) | vreg (V) | Start-up (us) | Power (mW) | Rejection at 10 MHz (dB) | Filter release (us) | Filter error (%) |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V | -40 / 125 | 1.419 / 1.389 | 1.10 / 1.37 | 0.658 / 0.647 | 23.7 / 20.8 | 12.1 / 9.2 | 0.0034 / 0.0004 |
| ss, 1.71 V | -40 / 125 | 1.406 / 1.378 | 1.46 / 1.42 | 0.553 / 0.552 | 20.7 / 18.4 | 16.6 / 10.9 | 0.0023 / 0.0041 |
| ff, 1.89 V | -40 / 125 | 1.431 / 1.398 | 0.93 / 1.18 | 0.796 / 0.777 | 25.6 / 22.6 | 9.0 / 7.7 | 0.0034 / 0.0056 |

The `regulator_noise` bench loads `vreg` with 1.34 kohm of poly for the ring's 1 mA at 640 MHz, runs .noise from vdd to `vreg` and an AC analysis with a test current on `vreg` at the corner's own temperature, and writes the device contributions to regulator_noise_contributors.txt. It takes about 3 s of CPU a corner.

| Corner | Noise at 10 kHz / 100 kHz / 1 MHz / 10 MHz (nV/√Hz) | Largest at 1 MHz (nV/√Hz) | Largest impedance, 50 kHz to 10 MHz (ohm) | At 1 MHz (ohm) |
|---|---|---|---|---|
| tt | 55.9 / 21.1 / 7.61 / 7.60 | xamp_fb 4.40, xamp_ref 4.38, xfilt_connect 1.96, xdiv1 1.96, xdrv 1.84 | 41.2 at 9.4 MHz | 19.5 |
| ss | 64.7 / 30.7 / 10.77 / 8.61 | xamp_fb 6.01, xamp_ref 5.87, xdiv1 3.21, xdrv 2.80, xfilt_connect 2.67 | 61.9 at 5.0 MHz | 34.8 |
| ff | 51.8 / 16.9 / 5.90 / 5.80 | xamp_ref 3.50, xamp_fb 3.48, xfilt_connect 1.47, xdiv1 1.47, xdrv 1.34 | 29.4 at 10 MHz | 12.3 |

Below 100 kHz the divider (xdiv1, 39 nV/√Hz at 10 kHz at tt) and the bias core's flicker behind the reference filter (xn1, 22 nV/√Hz) lead. The largest impedance lies at 5 to 10 MHz, well above the DCO loop's 1 MHz, at every corner. The row `regulator_noise` is held at tt, where the phase-noise budget places it, and ss misses 8 nV/√Hz by the channel noise of the pair at 125 °C.

| Corner | Supply shift at 640 / 320 MHz (%) | Codes (range, band, fine) | CPU (min) | Load step recovery up / down (ns) | Droop / overshoot (mV) | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 0.269 / 0.290 | 2, 5, 27 and 0, 6, 38 | 9.9 | 204 / 193 | 35.7 / 33.3 | 9.9 |
| ss | 0.397 / 0.267 | 3, 2, 40 and 1, 7, 30 | 8.9 | 271 / 265 | 41.7 / 38.6 | 9.0 |
| ff | 0.283 / 0.357 | 1, 8, 33 and 0, 15, 34 | 14.7 | 168 / 161 | 34.2 / 31.4 | 23.7 |

At tt with 1 mA the regulator and bias draw 0.335 mA beyond the load (0.60 mW): about 195 uA in the amplifier, 36 uA in the replica divider, 31 uA in the driver and about 70 uA in the bias with `iref_dco`. The pair's current is set by its channel noise. The CPU times were taken with the machine shared by other simulations, and the load step bench at ff exceeds the plan's 15 CPU minutes for one process. The supply row at ss meets 0.4 % by 0.003 points, and the rail rejection is below the budget's 26 dB at every corner, because at 10 MHz the loop gain is near one and the rejection is the passive ratio of the pass device's output conductance to the decoupling.

## Load step

`regulator_load_step` (at most 50 ns) is not met. The droop is now set by the mid-band output impedance (about 30 ohm against the 1.1 mA step) and the recovery by the zero of the compensation (about 95 ns). Holding 5 mV within 50 ns needs about 5 ohm, or a zero above 6 MHz, which the phase margin does not allow. The DCO's shunt will remove most of the step.

| Attempt | Change | Recovery after the step up at tt (ns) | Droop (mV) |
|---|---|---|---|
| 1 | former regulator: 15 pF compensation, 12 uA tail (`load_step` bench) | 1589 | 274 |
| 2 | former compensation halved (scratch deck) | 742 | 255 |
| 3 | former compensation halved and tail doubled (scratch deck) | 726 | 254 |
| 4 | present regulator (`load_step` bench, commit 36aeea6) | 204 | 35.7 |
| 5 | present regulator with 13.5 pF compensation (`load_step` bench on a patched copy) | 103 | 34.2 |

Attempt 5 moves the zero to about 3.4 MHz. It was not kept, because in the scratch loop-gain deck the phase margin fell to 45 to 48° and the rail rejection at ss by 0.9 dB, where the `supply` row at ss has 0.003 points of margin. Attempts 2, 3 and 5 ran at tt only.

## Design failures met

| Failure | Cause | Fix | Run |
|---|---|---|---|
| 146 nV/√Hz at `vreg` at 1 MHz, 487 ohm at 1.3 MHz | the degenerated pair's Gm of about 23 uS referred the loads' channel noise up, and the 1 MHz crossover left 270 pF alone to hold `vreg` | undegenerated 640 um² pair, and a flat mid-band gain with the crossover near 12 MHz | scratch .noise and AC deck at tt, 1 mA |
| phase margin 20 to 31°, 195 ohm peak at 6 MHz | poles of the 256 um² loads at L = 4 um (about 14 MHz) and of the 640/1 um pass gate within a few times the crossover | loads at L = 2 um, pass 320/0.5 um lvt, zero capacitor 27 pF | scratch loop-gain deck |
| `vreg` 20 to 30 mV low at 2 mA | a regular pass device put `pg` near 0.6 V, the driver's source resistor then left it in triode, and with a 1:20 mirror the amplifier output reached its mirror's edge | lvt pass and diode, 1:40, wider driver | `regulator` bench, tt and -40 °C |
| start-up 2.3 to 3.9 us | the bypass capacitor across the 96 kohm divider resistor kept the start-up overshoot of `vreg` for about 3 us, and the connect event then pulled `iref` by 30 mV | `fb` held on the replica during the precharge by an lvt switch (a regular device barely conducted at ss and -40 °C) | `regulator` bench, ss |
| `supply_ripple` 0.422 % at ss | rejection 20 dB at 10 MHz with 270 pF, where the loop gain is near one; a capacitor on `pg` or a longer pass device cost phase margin and lowered it further | 400 pF on `vreg` | `supply` bench at ss, 0.397 % |
| pfet_01v8_lvt at L = 0.15 um refused | no model below L = 0.35 um | connect switch at 24/0.35 um | scratch deck |
