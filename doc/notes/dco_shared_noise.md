# Shared flicker noise of the DCO

## Cause

The phase-domain model takes the DCO's fractional-frequency noise from .noise of `ring1` with `ring3` held by a source, at eight levels of `ring3`, and treats everything above the 100 MHz floor at 10 kHz as flicker common to the three stages (S_y = h/f). On the blocks as first built it gave h = 8.99e-9 at tt, about -87 dBc/Hz at 1 MHz at 640 MHz.

A per-device breakdown of that deck at tt (`ring3` at 0.6 V, 10 kHz, range 1, band 1, fine 33) put the noise almost entirely in the regulator:

| Source | Share at 10 kHz (%) |
|---|---|
| bias core (xn1, xp1, xn2, xp2) and its copy into the regulator (xout_reg) | 71 |
| regulator amplifier (xamp_mirror, xamp_load, xamp_ref, xamp_fb) | 28 |
| ring inverter of stage 1 (xin1) | 0.8 |
| DCO reference path (xref, xrange, xpa, xbase, xnbias, xpmirror, xpbias) | 0.2 |

The bias core's noise reaches the DCO through `iref_reg`, not through `iref_dco`. The regulator forms its reference as `iref_reg` times a 53 kohm resistor plus V_BE, so a relative current noise of the core appears on `vref` scaled by about 0.55 V and on `vreg` by the divider ratio, and `vreg` sets the swing of every stage. The path through `iref_dco` is small because the CTAT half of `iref_dco` depends on the core only through a logarithm and the PTAT half is 1.3 uA. A relative noise of 4.4e-8 /√Hz at 10 kHz was read on a starver copy of `nbias` in a scratch deck, about 30 dB below the h/f line, so a filter on `iref_dco` inside the DCO was not built.

The spectrum is not h/f. At 100 kHz and 1 MHz the first blocks gave 2.4 and 3.7 times the density that the 10 kHz point predicts, from the channel noise of the regulator amplifier and from the flicker of the DCO's reference mirrors (xref, xnbias, xpmirror), which reaches `vreg` through the regulator's output impedance near its 1 MHz crossover.

## Fix

The regulator reference now passes a 7 Mohm, 40 pF low-pass filter (pole near 570 Hz) before the amplifier. A 40 pF capacitor cannot be charged from the 10 uA reference within the 1.5 us start-up, so a sequence inside the regulator handles start-up without a new port:

| Phase | From `bias_en` | Filter state |
|---|---|---|
| start | 0 to about 3 us | bypass switch shorts the resistor, capacitor held off `vref` and charged from a replica of the feedback divider |
| clean | about 3 us to 7.7 to 16.6 us | capacitor joins `vref`, bypass still on, the precharge error (the amplifier offset less the replica's 0.36 % trim, a few millivolts) decays through the 53 kohm reference resistor |
| filter | after | bypass open |

Two RC timers on `present` (a lifted-threshold inverter on the reference node, high once `iref` passes about 0.95 V) set the phases. They start from the reference and not from `vreg`, because with the bias off the amplifier's input pair is cut off at ss and -40 °C and `vreg` can sit anywhere up to vdd. The connect and bypass gates move slowly (about 1 pF through a weak device) so that the charge they move does not kick `iref_reg` out of its 1 % band.

The amplifier's input pair and loads were made 16 times larger at the same W/L (128 um² each), and its degeneration and tail resistors are high_po, which removed a false operating point (see Design failures). The larger amplifier changed the fall of `vreg` with temperature, so the rising share of `iref_dco` (xout_dco) was widened from 4 to 5.3 um to keep the drift of the stored 640 MHz codes within its former figures. The bias core keeps its size, because behind the filter its flicker is a few percent of h.

## Results

Model figures are from `signoff sim signoff/pll.toml model --corner CORNER --out build/signoff/noise_model_CORNER` on the present blocks, against the model bench at tt on the first blocks and the README's figures at ss and ff for them.

| Figure | tt, first | tt | ss, first | ss | ff, first | ff |
|---|---|---|---|---|---|---|
| h (S_y = h/f) | 8.99e-9 | 4.85e-10 | | 6.00e-10 | | 3.16e-10 |
| DCO noise at 1 MHz (dBc/Hz) | -87.3 | -99.1 | | -98.1 | | -101.1 |
| random jitter (ps) | 1166 | 62.6 | 317 | 79.4 | 253 | 36.9 |
| relock misses of 1440 | 167 | 1 | 138 | 5 | 97 | 1 |
| tracking bandwidth farthest from 1 MHz (MHz) | 0.059 | 0.162 | 0.131 | 0.144 | 0.132 | 2.10 |
| largest dither tone (dBc) | -40.2 | -52.1 | -52.3 | -50.8 | -49.5 | -51.6 |
| model bench CPU (min) | 4.0 | 7.7 | | 6.3 | | 19.3 |

The densities at 100 kHz and 1 MHz were computed by hand as f times S_y(f) with the model's own weighting (`dco_frequency_noise` in model/noise.py), from .noise of the bench's deck at its eight levels of `ring3` and the ISF of the tt run of the first blocks. Today's h/f line is the 10 kHz figure of the first blocks, 8.99e-9.

| Offset | first blocks | present blocks |
|---|---|---|
| 10 kHz | 8.99e-9 | 4.65e-10 |
| 100 kHz | 2.14e-8 | 4.45e-9 |
| 1 MHz | 3.34e-8 | 2.89e-8 |

The target of 20 dB (h at most 1e-10, or 100 kHz and 1 MHz 20 dB below the line) is not reached: h is 12.7 dB lower at tt, the density at 100 kHz 3 dB below the line, and at 1 MHz still above it. At 10 kHz most of the remainder is the regulator amplifier, about half of it the channel noise of its loads referred through the 44 kohm degeneration and the rest the flicker of its four devices. At 1 MHz the flicker of the DCO's reference mirrors and the amplifier's channel noise near the regulator's crossover remain.

The `reference_filter` bench starts bias and regulator from 0 V with a 2 mA load and runs 20 us at -40 and 125 °C (about 20 s of CPU a corner). The bypass opens 7.7 to 16.6 us after `bias_en` (worst at ss and -40 °C), and `vref` then lies within 0.02 % of the unfiltered reference. The sequencer's bias wait of 2 us is therefore too short for calibration to see settled frequencies, and it must be at least 20 us (800 reference cycles), the limit of the `reference_filter_release` row. The junctions of the filter switches leak into the 7 Mohm resistor, so at 125 °C `vref` settles about 0.6 mV (0.05 %) above the reference over about 0.3 ms (operating point at ss).

Rows of the blocks on the present design:

| Row | Limit | tt | ss | ff | Command |
|---|---|---|---|---|---|
| `vreg_over_temperature` | 1.35 to 1.45 V | 1.393 to 1.421 | 1.379 to 1.407 | 1.405 to 1.435 | `signoff sim signoff/pll.toml regulator --corner X` |
| `bias_startup` | at most 1.5 us | 1.21 | 1.48 | 1.02 | same |
| `range_low`, `range_high` (MHz) | at most 320, at least 640 | 204.7, 1038.6 | 137.6, 761.7 | 298.9, 1440.6 | `signoff sim signoff/pll.toml dco --corner X` |
| `band_overlap` | at least 25 % | 75.0 | 43.5 | 94.1 | same |
| `dco_drift` | ±3 % | -3.07 | +4.69 | -2.40 | same |
| `supply_ripple` | at most 0.4 % | 0.389 | 0.305 | 0.282 | `signoff sim signoff/pll.toml supply --corner X` |
| `regulator_load_step` | at most 50 ns | 1585 | not settled by 4.8 us, as before | not run | `signoff sim signoff/pll.toml load_step --corner tt` |
| `reference_filter_release` | at most 20 us | 12.1 | 16.6 | 9.0 | `signoff sim signoff/pll.toml reference_filter --corner X` |
| `reference_filter_error` | at most 0.05 % | 0.011 | 0.019 | 0.004 | same |

The filter adds about 7,000 um² of device area, most of it the 40 pF MOS capacitor (4,800 um²), the timer and gate capacitors (1,200 um²) and the resistors, and the amplifier's larger devices add about 480 um². The replica divider draws about 36 uA from `vreg`, about 65 uW from the tile rail, so the regulator bench's power rose from 0.257 to 0.330 mW at tt and -40 °C.

## Attempts

| Attempt | Change | h at tt (model weighting) | Result |
|---|---|---|---|
| 1 | bias core four times and amplifier sixteen times larger, no filter | -5 dB at 10 kHz (scratch deck, `ring3` at 0.6 V) | the core still dominated |
| 2 | as 1 with the filter and the sequence | 4.8e-10 (`model` bench) | kept, except the larger core (see Design failures) |
| 3 | amplifier degeneration 15 kohm, tail 32 uA, compensation 43 pF, input pair 512 um² | 1.8e-10 (by hand) | not kept: start-up 1.66 us at ss and -40 °C, and with the compensation resistor raised to recover it the precharge lagged `vreg` at 125 °C |
| 4 | amplifier loads degenerated by 25 kohm | 3.2e-10 (by hand) | not kept: 1.3 dB for 0.15 V of the input pair's headroom at ss and -40 °C |
| 5 | 3.5 Mohm, 20 pF filter on the DCO's reference gate line (xref to xrange) | no change at 10 kHz (scratch deck) | not kept, see Cause |
| 6 | an lvt amplifier without degeneration (58 uA, 180 pF compensation, a start-up tail boost fading from `present`), a 1:20 gate mirror and a 51 uA divider, with the DCO's reference diode behind an 800 kohm gate filter, fourfold range copies, parked range legs, PMOS fine switches and a wider PMOS reference | shared S_y 2.7e-15 at 10 kHz at tt with the amplifier alone (`model` bench), and with both -73.3 and -90.8 dBc/Hz at 100 kHz and 1 MHz at tt | not kept: the model's random jitter fell to 21.1, 56.1 and 32.0 ps at tt, ss and ff and relock was met at tt (2.48 us), but the loop bench lost lock at tt and ff, where the transistor run followed the slew's code offset at about a quarter of the DCO's static gain for at least 250 ns (`model_agreement` 36 and 34 %), while ss locked and agreed within 8.6 %. The cause was not traced |

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| `vreg` stuck at 0.94 V after start-up at tt and -40 °C | the bypass switch's gate followed `vreg` directly and never turned it on | gate driven by two inverters from vdd |
| filter stuck in its final state at ss and -40 °C | with the bias off `vreg` converged near vdd, so a timer on `vreg` was already expired | timers on the lifted-threshold sense of the reference node |
| `vref` 20 mV low for microseconds after precharge | 40 pF charged only from the 10 uA reference through the bypass | replica of the feedback divider charges the capacitor while it is held off `vref` |
| `iref_reg` left its 1 % band at 2.6 us at ff and 125 °C | the connect switch closed in nanoseconds and the precharge error kicked the reference node | slow gate edges and a replica 0.36 % low to centre the amplifier offset |
| tuning points of the `model` bench at 584 MHz instead of 421 MHz | with the larger amplifier the xhigh_po degeneration let the operating point converge to a false state with `vreg` near vdd | degeneration and tail resistors in high_po |
| `dco_drift` at ss rose from +6.91 % to +7.91 % | a core four times larger ran deeper in weak inversion, so the reference and `vreg` lost their fall with temperature | core back at its former size. A core twice as large with xrs trimmed still gave +7.24 %, and raising `vreg` by 15 mV to recover it cost 0.24 us of start-up at ss and 125 °C |
| filter resistor of 22 Mohm offset `vref` by 3.7 mV at ss and 125 °C | the junctions of the three switches on `vref` and the capacitor leak about 150 pA at 125 °C | 7 Mohm and switches 2 um wide, 0.6 mV at 125 °C |
