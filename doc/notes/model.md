# Loop model

The `model` bench (`python3 model/bench.py model`, model/model_bench.py) simulates the blocks at the corner through the netlists that signoff supplies, always as the chain of bias, regulator, DCO and level shifter with 250 fF on `clk_out` and the divider's input inverter on `clk`, and runs the phase-domain model (model/phase_model.py) on the result. `python3 model/model_bench.py --replay FOLDER` (with the project root on PYTHONPATH) reruns the model alone from a run folder's model_blocks.json.

| Simulation | What is taken |
|---|---|
| tuning table | `clk` at fine 0 and 63 of every band of the ranges that calibration can take |
| DAC curve | `nbias` in the operating point of every fine code of the N = 16 band, mapped to frequency through five transients |
| impulse sensitivity | 20 charge kicks of 4 fC on each ring node in one transient against a still one, and the ring's waveforms over one cycle |
| ring noise | .noise at 20 phases of that cycle (12 spaced evenly, 8 around the edges of `ring1`), every ring node held by a source at its transient voltage, output the current of `ring1`'s source, by device |
| fine step | `clk` without and with a step of 8 fine codes at the 640 MHz code, from the same start, through bias and regulator |
| detector | the `bbpd` deck's offset search on one sample without mismatch, and .noise of the StrongARM's input pair |
| temperature | frequency at the N = 16 code 20 K from the corner |

## Model

The model steps the loop one `efm_clk` edge at a time. The DCO period of each fine code comes from the tuning table and the DAC curve. A code change acts at once with the share a of its frequency step, and the rest follows through a first-order lag of time constant tau, both fitted to the fine step (`phase_model.fit_step_response`, which takes any curve of frequency against time). The step is the difference of the two runs, because the ring and the regulator are still settling from the operating point. The modulator is the bit-exact reference, the logic is the Python mirror held bit-exact to the RTL, and the detector adds its measured offset and noise and the reference's -150 dBc/Hz.

The DCO's noise is kept by path. Devices of the first stage are its own noise. The other stages reach `ring1` through `vreg` and are counted there with the regulator and the level shifter, and the rest of the DCO and the bias block make up the shared bias lines. With g the impulse sensitivity of `ring1` and S the current noise density at each phase, the own white level (100 MHz) adds as 3 mean(g² S), its excess at lower frequencies as 3 mean(|g| √S)², and each shared path as (3 mean(|g| √S))². |g| is used because every path pushes the edge under way, so the rising and falling edges add. The sum of the paths' device densities must give ngspice's total within 2 %.

The trim sets β/σ so that the linearized closed loop, with Ki/Kp = 1/32 and the loop's latency at the ratio, has its -3 dB point at 1 MHz (β/σ = 0.100 to 0.115), and σ includes the triangle limit cycle that β drives (`logic_mirror.tracking_beta_s`), which gives 3 to 4 units at a typical fine gain. σ for the bandwidth is taken over locked reference cycles only. A noisy run that drops lock, or never sets it, adds to `lock_drops`, and a ratio without a locked stretch has no bandwidth (printed as 0).

## Noise check

`make noise-check` injects a seeded PWL current of known density into `nbias` and into `vreg`, sized for S_y = 1e-14 /Hz at 1 MHz by the estimate, and compares the S_y from 1 to 10 MHz of the transient (less the quiet run at the same times) with the estimate from .ac at the same held phases and the same weighting. RESULT_LINE

## Results

RESULTS

## Design failures

**Ring held at one node.** The earlier noise deck held `ring3` at eight DC levels, which left the starvers in deep triode and saw mostly `vreg`. Holding all three nodes at their transient voltages puts the starvers on their edge currents. At tt (`signoff sim signoff/pll.toml model --corner tt`, commit 29ef0e4) the DCO moved from -81.8 dBc/Hz at 1 MHz to -76.3, with the shared bias lines at -77.1, `vreg` at -84.4 and each stage's own devices at -95.5.

**Modulator rate at N = 8.** Dividing by 3 or 4 at N = 8 moves the modulator off four times the reference but lengthens its period. On the block data of the tt run above, noiseless, without the step response and over all 256 fractions, N = 8 gave 44.1 ps at /2, 79.0 ps at /3 and 259.9 ps at /4, because the modulator's own error grows with its period (2 LSB T_efm is 43 ps at /3). The divide by 2 is kept, and the mapping in the RTL is unchanged.

**Quiet run that still settles.** The first noise check read S_y = 1.3e-13 /Hz from 1 to 10 MHz in the quiet run, above the injected level, because the frequency glides by 1.8 % over the first microsecond after the operating point. The injected runs are now taken less the quiet run at the same times, and the floor is the quiet run's level from 50 to 250 MHz (1.7e-17 /Hz).

**Fine step from the operating point.** A single step run read a change of -5 MHz for +8 codes, because the step came while the frequency was still settling. The step is now the difference of two runs from the same start.

**Ratios that never lock.** With the step response in the loop, the tt run stopped with no locked cycle at N = 12 in its noisy runs. Such a ratio now gives no bandwidth and counts as a lock drop, so the rows fail instead of the bench.
