# Loop logic

The loop logic (`pll_logic`) closes the bang-bang loop between the detector's `up` decision and the DCO codes, calibrates every ratio from a cold start, and holds the stored calibration in a small register block. All of it runs on the rising edge of `ref` except the code bank, the modulator (`efm`) and the `efm_clk` counter, which run on `efm_clk`. The two domains meet in two crossings only, and each domain releases its reset through its own synchroniser.

| Module | Clock | Contents |
|---|---|---|
| `pll_logic` | both | top level |
| `sequencer` | `ref` | start-up wait, band search, gain trim, band pair steps, lock sequence, ratio writes, band step in lock, register block and per-ratio storage |
| `loop_core` | `ref` | the filter and the lock detector, the part that the Python mirror reproduces |
| `pi_filter` | `ref` | slew, geared PI and tracking, word clamp |
| `lock_detect` | `ref` | 32-cycle windows, run length, frequency term, lock set and clear |
| `step_table` | `ref` | proportional and integral steps from the trim count and the ratio |
| `code_crossing` | both | toggle synchroniser and the `efm_clk` bank for band, range and fine |
| `count_crossing` | both | 10-bit Gray count of `efm_clk` and its synchroniser into `ref` |
| `reset_sync` | either | asynchronous assertion, release two edges after `rst_n` rises |
| `efm` | `efm_clk` | second-order error-feedback modulator with its prefix adders |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref` | in | 1 | 40 MHz reference |
| `efm_clk` | in | 1 | modulator clock from the divider's prescaler |
| `up` | in | 1 | detector decision, 1 when `div` lags |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `reg_write` | in | 1 | register write strobe, sampled on `ref` |
| `reg_address` | in | 6 | register address |
| `reg_wdata` | in | 32 | register write data |
| `bias_en` | out | 1 | bias enable |
| `out_en` | out | 1 | spine clock gate |
| `band` | out | 4 | DCO band from the `efm_clk` bank |
| `range` | out | 2 | DCO range from the `efm_clk` bank |
| `fine` | out | 6 | DCO fine code from the `efm_clk` bank |
| `p` | out | 4 | divider 2/3 controls |
| `ext` | out | 1 | divider range extension |
| `div_rstb` | out | 1 | divider reset, active low |
| `efm_sel` | out | 2 | prescaler select (0 is /2, 1 is /3, 2 is /4) |
| `lock` | out | 1 | lock flag |
| `ratio_error` | out | 1 | last ratio write refused |
| `cal_fail` | out | 1 | the band search could not reach the target |
| `word` | out | 14 | present filter word |
| `reg_rdata` | out | 32 | register read data, combinational from `reg_address` |

`ref` is a SystemVerilog keyword, so the port is declared as the escaped identifier `\ref `. Its name in every tool and in VPI is `ref`, and an instance connects it as `.\ref (net)` with a space before the parenthesis.

## Registers

Writes take effect on the `ref` edge that samples `reg_write`. Reads are combinational.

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

A write of a stored ratio (0x10 to 0x18) is the restore path. It sets the word, band, range and trim count of that ratio and its `calibrated` bit, and clears its `failed` bit, so a tile can start from a stored calibration without a search. Restored calibrations carry no band pair steps unless 0x04 to 0x0A and 0x20 to 0x2E are written as well, and without them no band step is taken in lock.

## Start-up and calibration

Reference edges are counted from the first one after `rst_n` rises. The first two release the reset synchroniser, `bias_en` rises on edge 3, and the start-up wait of `STARTUP_CYCLES` (800, 20 us) follows, which covers the start-up sequence of the regulator's reference filter. Then the sequencer calibrates every ratio that is not calibrated (or only the programmed one when `calibrate_all` is 0), in order from N = 8, and finally locks the programmed ratio. `out_en` is low from reset and during every search, trim and pair measurement, and rises on the edge that sets `lock` for the programmed ratio.

Every count is taken with `efm_sel` at /4 and the divider held in reset, after a wait of six edges for the new codes, as the difference of two samples of the synchronised Gray count. The target at N is 16N over 64 cycles and 32N over 128 cycles.

| Step | Codes | Cycles | Result |
|---|---|---|---|
| range | each range from 0: band 15 at fine 0, band 0 at fine 63 | 64 each | the first range whose band 15 count is at most 97 % of the target and whose band 0 count is at least 103 %, else `cal_fail` |
| band | binary search at fine 32 | 64 each | the highest band still at or above the target, then the nearer of it and the next band |
| ends | chosen band at fine 0 and 63 | 64 each | `cal_fail` unless the target lies within one count of the band's fine range |
| trim | fine 16 and 48 | 128 each | trim count D = count at 48 − count at 16 |
| start word | | 23 | 16 + 32 (32N − count at 16) / D codes, by long division |
| pair steps (N = 16 only) | every band at fine 32 | 256 each | word steps, count difference × 2^22 / (D × mean count of the two bands) |
| range steps (N = 16 only) | band 0 and band 15 at fine 32 of every other range up to one above that of N = 16 | 256 each | word step of every boundary whose two ranges were counted, up at band 0 and down at band 15, scaled as the pair steps |

A step count divided by D alone gives codes at the frequency of N = 16, and the mean count of the two bands over 1024 (the count of N = 16) turns it into codes at the band's own frequency, which holds at every ratio because a fine code is the same share of frequency in every band. Counts are kept modulo 1024 and are unwrapped from the count of the band of N = 16, which lies within 8 % of 1024 at fine 32. Each step takes two long divisions, the first by the mean count and the second by D.
| lock | stored codes and start word | | the settled word (the integral's top 14 bits) when `lock` sets, stored with range, band and trim |

A ratio whose search sets `cal_fail` is marked failed and never locks. When it is the programmed ratio, the sequencer waits with `out_en` low until another ratio is written.

## Filter

The word W has 6 integer and 8 fraction bits, and the integral I has 8 more fraction bits. On every running edge, with s = +1 for `up` = 1 and s = −1 otherwise, W becomes (I >> 8) + s·Kp computed on the old I, with its integer part held within 1 to 61, and I moves by s·Ki and saturates at 0 and 2^22 − 1. Every load sets I to the loaded word << 8 and W to the word.

The acquisition starts on the edge that releases the divider, or on the edge on which lock is lost, with I kept. That edge holds the word.

| Phase | Kp | Ki | Ends |
|---|---|---|---|
| blind, 1 edge | 0 | 0 | after one edge, whose decision was taken while the divider was held |
| slew | slew step (256 ps) | 0 | on the first decision that differs from the first slew decision |
| gear 1 | slew step | Kp << 4 (Ki/Kp = 1/16) | three edges after the second change of sign of `up`, and not before its eighth edge |
| gear k + 1 | gear k's Kp >> 1 | Kp << 4 | likewise, while Kp >> 1 exceeds the tracking step |
| tracking | tracking step | tracking step << 3 (Ki/Kp = 1/32) | |

The edge on which the slew ends already uses gear 1's integral step. A gentle start, after a band step in lock, skips the blind edge and the slew and opens gear 1 at the gentle step (64 ps), so the spine moves by at most 0.5 %. Each gear ends three edges after the second change of sign of `up` in it, and lasts at least eight edges. With the loop delay of the code crossing a gear's decisions run in stretches of about seven, and a gear that ended on the change of sign itself handed on a phase already three edges of the old step past zero. Three edges later, the loop delay, the phase is back near zero and the integral near its mean, so the first stretch of the next gear is short. The hold was two edges until the bench's exact DCO periods showed two relocks at the fifth window (design failures, Relocks at the fifth window with exact periods).

### Steps from the trim

The steps are set in time for each ratio. A word unit moves the detector by LSB/256 of a reference period a period, where LSB is the fine step as a share of frequency, and the trim count gives LSB = D / (1024 N). `step_table` derives the steps from the stored trim count of the active ratio, with D clamped to 8 to 63 and R = round(2^16 / D).

| Step | Value (word units) | Time a reference period |
|---|---|---|
| slew | (2684 N R + 2^15) >> 16, at most 4095 | 256 ps |
| gentle | slew >> 2 | 64 ps |
| tracking | (slew × F(N) + 2^15) >> 16, at least 1 | β(N) |
| integral (tracking) | tracking << 3 | |

F(N) is 2^16 β(N) / 256 ps, where β(N) = σ(N) / 5.1 gives a 1 MHz bandwidth for the rms detector error σ(N) of that ratio. σ(N) is the root sum of squares of the DCO's 5.5 ps and the modulator's 4.4 ps scaled by the modulator period (T_efm / 4.69 ns). F runs from 339 (N = 12) to 404 (N = 8), and the tracking step is 6 or 7 word units at the typical gain. The trim count holds the steps at their times from corner to corner, so β/σ, and the bandwidth with it, follows the DCO gain only through σ's modulator share.

| Corner (LSB) | N | D | slew | gentle | tracking | integral |
|---|---|---|---|---|---|---|
| tt (0.230 %) | 8 | 19 | 1130 | 282 | 7 | 56 |
| tt | 16 | 38 | 1130 | 282 | 6 | 48 |
| ss (0.193 %) | 16 | 32 | 1342 | 335 | 7 | 56 |
| ff (0.248 %) | 16 | 41 | 1047 | 261 | 6 | 48 |

### Bandwidth against the model's definition

The plan's relation BW ≈ 5.1 MHz × β/σ is the crossover of the linearized loop gain. The loop model's `bandwidth_hz` (model/loop_model.py), the −3 dB point of the closed-loop transfer, gives about twice that. With the trimmed steps and the rms detector error of the acquisition loop in lock (2 ps rms of DCO noise a period, seeds 1 to 3, 6 to 16 us, zero start error), it reads as follows (MHz, with `sync_fraction` set to eight `efm_clk` periods over a reference period).

| Corner | N = 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.80 | 3.01 | 2.13 | 2.71 | 2.59 | 3.28 | 3.02 | 2.21 | 2.62 |
| ss | 2.90 | 3.20 | 2.50 | 2.68 | 2.69 | 3.38 | 3.33 | 2.50 | 0.31 |
| ff | 2.84 | 2.79 | 2.45 | 2.85 | 2.01 | 2.88 | 2.79 | 2.29 | 3.20 |

The ss entry at N = 16 comes from a run that lost lock (σ 48 ps). Halving β to reach 1 MHz by this definition (tracking steps of 3 or 4 word units) left the same loop unable to follow the DCO noise: σ rose to 50 to 98 ps and most runs lost lock. The steps are therefore kept at the plan's β. The model bench, with the DCO's measured noise in place of the 2 ps assumed here, reaches the same conclusion, and its study of the tracking step is in the model design note, section Tracking step for the lower-noise DCO.

## Lock detector

Windows are consecutive runs of 32 reference edges counted from the start of an acquisition. A window is good when its count of `up` lies in 8 to 24, no run of equal decisions ending in it exceeds 16 (a run is counted from its first decision, which may lie in the previous window), and its `efm_clk` count c meets |c·d − 32N| ≤ d, where d is 2 or 3 for the ratio's prescaler. `lock` is set at the end of the second consecutive good window. Once set, it is cleared by the second of two consecutive windows whose count of `up` lies outside 4 to 28, or on any edge on which the integer part of W is 1 or less or 61 or more. That edge starts a new acquisition with the slew and I kept. Before the first lock a poor window only delays the flag. A frequency error alone never clears a set lock.

## Ratio writes and drift

A valid write of a new ratio is acted on from the next edge, in any state of the lock sequence or the locked state. The new ratio's stored word plus the drift register is loaded, and where the sum leaves 6 to 57 in its integer part, the neighbouring band is loaded with the word shifted by that pair's step. A ratio that is not calibrated is searched first, with `out_en` low. The drift register is the settled word of the active ratio minus its stored word minus the band steps taken since that word was loaded, and it is updated on every edge while `lock` is set.

| Edge | The prescaler divides more at the new ratio | It divides less or the same |
|---|---|---|
| W | write accepted into `ratio` | write accepted into `ratio` |
| W + 1 | `div_rstb` low | `div_rstb` low |
| W + 2 | `efm_sel`, `p` and `ext` set | codes loaded, `p` and `ext` set |
| W + 4 | codes loaded | `efm_sel` set |
| W + 6 | `div_rstb` released, acquisition starts | `div_rstb` released, acquisition starts |

When `efm_sel` does not change, the step on W + 4 is skipped and the divider is released on W + 4. The codes reach the DCO through the crossing within eight `efm_clk` periods, which is under two reference periods at every ratio, so two edges between the select and the codes keep `efm_clk` below 280 MHz. `out_en` is not touched by a ratio write. Without lock 8 us (320 edges) after the release, `out_en` falls, the ratio is marked not calibrated, and its search runs again.

| N | `p` | `ext` | `efm_sel` |
|---|---|---|---|
| 8 to 12 | N − 8 | 1 | 0 (/2) |
| 13 to 15 | N − 8 | 1 | 1 (/3) |
| 16 | 0 | 0 | 1 (/3) |

## Band step in lock

While `lock` is set, an integer part of the settled word above 57 moves the DCO to the faster neighbouring band (band − 1, word − step), or at band 0 to band 1 of the next range up. An integer part below 6 moves it to the slower band (band + 1, word + step), or at band 15 to band 14 of the next range down. A range step is about as large as the 6 to 57 window (about 50 codes at tt), so a move to band 0 or 15 of the new range would land near the far edge of the window or beyond it. The move to the next band of the new range shifts the word by the step of the boundary it crosses less that band's pair step, which puts it near the middle, in one move. The word loads on the edge after the decision, and band and range change on the same edge, so all three cross together. The acquisition then restarts with a gentle start. `out_en` stays high, and `lock` falls and rises again after two windows. The band pair steps and range steps come from the N = 16 calibration and are used at every ratio.

## Crossings

| Signals | From, to | Method | Timing to constrain |
|---|---|---|---|
| band, range, word | `ref` to `efm_clk` | toggle flipped on every reference edge, two synchroniser stages and an edge detector | data path within 7 ns |
| `efm_clk` count | `efm_clk` to `ref` | 10-bit Gray count, two synchroniser stages | bus skew within 3.6 ns |
| `rst_n` | to each domain | asynchronous assertion, release two edges later | false path into the synchronisers |

The bank takes the fraction, and holding registers take band, range and the four fine codes, on the second `efm_clk` edge after the synchroniser captures the toggle. Band, range and the integer part reach the outputs together five edges later (`LATENCY`), on the edge where the modulator's output first carries the new fraction.

## Modulator adder

The modulator's recurrence v[n] = 2v[n−1] + S(y[n−1]) is formed as four sums in parallel, one for each level that y[n−1] can take, each a Kogge-Stone prefix adder written in the RTL (`prefix_adder`), and the level just reached selects among them. The select comes straight from the state register, so it settles while the adders do, and the loop holds one prefix adder and one 4-to-1 multiplexer. The 251/256 scaling of the fraction is the fraction less the number of thresholds that five times the fraction has passed (128, 384, 640, 896 and 1152), read from a thermometer code. That count is registered beside the fraction and subtracted in the next stage together with each level's offset, on four more prefix adders, so neither stage holds a multiplier or two adders in series. The pipeline keeps its length and is bit-exact with the reference (tests/test_efm_rtl.py, tests/test_efm.py).

`make efm-timing` synthesises `pll_logic` with Yosys (read_slang, `synth -noabc`, then ABC mapping to the slow sky130_fd_sc_hd Liberty, ss 100 °C 1.60 V, with buffering and gate sizing but no logic restructuring, so the prefix adders keep their form) and times it with OpenSTA at a 3.6 ns `efm_clk`, ideal clocks and a 5 % late derate. Recovery checks of the unbuffered reset tree are left to the placed flow.

| Attempt | Worst `efm_clk` setup slack | Worst path |
|---|---|---|
| synthesised ripple adder behind the select, full ABC | −6.98 ns | recurrence (`state`) |
| four prefix adders ahead of the select, scaling by the multiplier, full ABC | −5.31 ns | scaling multiplier into `scaled_q` |
| the same with the scaling as a chain of subtractions, full ABC | −4.16 ns | recurrence, which ABC maps back into a ripple of majority cells |
| the same mapped without restructuring | −3.76 ns | scaling into `scaled_q` |
| the scaling from the thermometer code, mapped without restructuring | −1.82 ns | scaling into `scaled_q`, with the recurrence at −0.94 ns |
| the threshold count registered beside the fraction and subtracted with the level's offset | −1.14 ns | fraction plus offset (`input_hold`) |
| that addition and the subtraction of the low byte also on prefix adders | −1.30 ns | low byte subtraction (`sum_up`), mapped into weak cells |
| the fraction plus offset on prefix adders, the subtraction left to Yosys (`make efm-timing`) | −0.94 ns | recurrence (`state`) |
| carry-save recurrence: the two operands registered and resolved by one prefix adder at the start of the cycle | −2.52 ns | resolution, then the subtraction of the low byte |
| the same with the low byte subtracted in a 3:2 stage ahead of the resolving adder | −3.60 ns | resolved `dither` into the code bank's fine code sum |
| the present form with a copy of the low byte of `state` for each adder | −0.94 ns | recurrence, from `state` bit 7 with 17 loads, because Yosys merged the copies |

The slack is not met, and the recurrence itself is now the worst path at −0.94 ns. The netlist is unplaced, and every cell starts at drive 1 before ABC's sizing, so the figure is pessimistic next to a placed and repaired run, which gave about 4 ns better on the first logic. The carry-save form was tried in two versions, both bit-exact (tests/test_efm_rtl.py), and both were slower. It cannot take the carry resolution out of the loop, because the level that selects the next input is the top three bits of the sum and depends on the carry out of the low byte. It only moves the resolution, either in series with the subtraction of the low byte or onto `dither`, which the code bank adds to the integer part in the same cycle. The present form is kept. Its worst path starts at a drive-1 flip-flop whose clock-to-output delay is 1.66 ns under 17 loads, so buffering or sizing that register in the placed flow is the next step.

## Acquisition table

`python3 model/acquisition.py` (about 40 s) runs the mirror in a phase-domain loop at the reference rate. The DCO is linear in the fine code with the corner's LSB (0.23 % at tt, 16 % lower at ss, 8 % higher at ff), its fine code is the integer part plus the product modulator's output on every `efm_clk` edge, and a new word reaches it eight `efm_clk` edges after the logic edge. The DCO adds a random walk of 2 ps rms a reference period (seeds 1 to 20), which gives an rms detector error of 6.4 ps at N = 16 in lock (4.5 ps without it). The steps are the trimmed steps of the corner. The first two decisions after the release are stale (`up` = 1). The lock time is the first edge on which `lock` sets with the next 32-cycle window within 0.1 % of the target frequency. A cell gives the worst of the 20 seeds in us, and /k marks k seeds that lost lock again before 8 us.

| Corner, N | Word error | −3.8 ns | −2.0 ns | 0 | +2.0 ns | +3.8 ns |
|---|---|---|---|---|---|---|
| tt, 8 | -512 | 2.40 | 2.40 | 2.40 | 2.40 | 3.20 |
| tt, 8 | -256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 8 | 0 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 8 | 256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 8 | 512 | 3.20 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 12 | -512 | 2.40 | 2.40 | 2.40 | 2.40 | 3.20 |
| tt, 12 | -256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 12 | 0 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 12 | 256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 12 | 512 | 3.20 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 16 | -512 | 2.40 | 2.40 | 2.40 | 2.40 | 3.20 |
| tt, 16 | -256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 16 | 0 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 16 | 256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| tt, 16 | 512 | 3.20 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 8 | -512 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 8 | -256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 8 | 0 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 8 | 256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 8 | 512 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 12 | -512 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 12 | -256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 12 | 0 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 12 | 256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 12 | 512 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 16 | -512 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 16 | -256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 16 | 0 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 16 | 256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ss, 16 | 512 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 8 | -512 | 2.40 | 2.40 | 2.40 | 2.40 | 3.20 |
| ff, 8 | -256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 8 | 0 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 8 | 256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 8 | 512 | 3.20 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 12 | -512 | 2.40 | 2.40 | 2.40 | 2.40 | 3.20 |
| ff, 12 | -256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 12 | 0 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 12 | 256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 12 | 512 | 3.20 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 16 | -512 | 2.40 | 2.40 | 2.40 | 2.40 | 3.20 |
| ff, 16 | -256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 16 | 0 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 16 | 256 | 2.40 | 2.40 | 2.40 | 2.40 | 2.40 |
| ff, 16 | 512 | 3.20 | 2.40 | 2.40 | 2.40 | 2.40 |

Worst lock time over the table: 3.20 us, which meets 4 us. The worst entry is 3.20 us at tt and ff (word errors of ±512 with 3.8 ns of phase against them) and 2.40 us at ss. With the lock cleared by one bad window, 22 of the 4500 runs lost lock again before 8 us. The loss traced (tt, N = 16, seed 10, with an earlier schedule) came from a tracking window with fewer than 4 up decisions in 32. With the present lock detector none does.

The schedule was sized from this table. With gears of fixed length and the first gear at half the slew step, the slew ended about 1.1 ns past zero (three edges of loop delay at 256 ps plus the frequency error), and gear 1's integral wound up while its proportional step, barely above a frequency error of 115 ps a cycle, removed that phase. The table's worst entries were 7.2 us and some runs did not lock. Holding the slew step in gear 1 and ending each gear on its second change of sign brought the first lock within 3.2 us at every entry (sweep over gear lengths 3 to 12, Ki/Kp of 1/8 to 1/32 and one or two crossings, five seeds). The gears were then lengthened from 8 to 16 edges, because in the noiseless logic bench a gear of 8 edges at Kp = 18 ended on two quick crossings while its integral was still 11 word units off, so the next gear's Kp of 9 could not hold the phase, a run of 23 equal decisions spoiled two windows, and one relock (N = 11 to 8) took 4.89 us. The table is unchanged in its worst entry at 16 edges. Ending each gear on its third change of sign instead of its second, against the slow relocks of the logic bench (see the design failures), raised the worst entry from 3.20 to 4.00 us, at tt, N = 8, word error −512 and +2.0 or +3.8 ns, where the frequency error works against the slew and the slew alone takes about 35 edges. It still meets 4 us and is the table above.

### Time to the tracking gear

The gears are slow to hand over to tracking. In the loop bench's settling run at tt (N = 16, 3.4 ns start error, about 1.27 MHz a code) the lock flag set at 2.64 us while the filter was still in its gears at 5 us, with the word stepping by 40 to 160 units, and the TIE over 3.4 to 5.0 us was 99 ps against the 40 ps of the `tie` row. The time from the divider release to the first edge in the tracking gear was measured in the acquisition table's loop above, with the first tracking edge of each run recorded, for start errors of ±3.4 ns, word errors of 0 and ±512 units, fine gains of 1.10, 1.27 and 1.35 MHz a code at N = 16 and the same share of frequency at N = 8 (0.55 to 0.675 MHz a code), and seeds 1 to 5. A cell gives the worst of the five seeds in us.

| N, gain (MHz a code) | −512, −3.4 ns | −512, +3.4 ns | 0, −3.4 ns | 0, +3.4 ns | +512, −3.4 ns | +512, +3.4 ns |
|---|---|---|---|---|---|---|
| 16, 1.10 | 5.33 | 5.70 | 5.40 | 5.03 | 5.97 | 5.35 |
| 16, 1.27 | 5.72 | 5.97 | 5.22 | 5.22 | 5.62 | 5.67 |
| 16, 1.35 | 5.50 | 5.75 | 5.52 | 5.67 | 5.75 | 5.52 |
| 8, 0.550 | 6.32 | 6.40 | 6.17 | 6.15 | 6.52 | 6.35 |
| 8, 0.635 | 6.12 | 6.57 | 6.12 | 6.60 | 6.32 | 6.00 |
| 8, 0.675 | 6.15 | 6.12 | 6.15 | 6.05 | 6.40 | 5.85 |

Each gear takes 20 to 25 edges. After the slew the decisions run in stretches of about seven, the limit cycle of the loop delay, and the first stretch after each halving lasts 10 to 15 edges, because the gear changes on a change of sign, when the phase is already about three edges of the old step past zero. Eight gears from the slew step (1100 to 1500 word units) down to the tracking step (about 7) therefore take about 5 us. The tracking gear can only be entered with the integral within about one tracking step of its settled value, because the tracking integral moves by less than a quarter of a word unit a cycle. In a quartered schedule an error of 15 word units at entry gave runs of 17 to 20 equal decisions in tracking and delayed the lock flag by a window.

Schedules tried in the mirror, against a target of about 2.5 us to tracking, are listed below. Figures marked full come from five seeds of the tracking measurement and from `python3 model/acquisition.py` with its 20 seeds. The others come from a sweep, with seeds 1 to 3 of the tracking measurement and the acquisition loop at tt, ss and ff, N = 8 and 16, word errors 0 and ±512, phases 0 and ±3.8 ns and seeds 1 and 2 (108 runs). The one marked taken is the present schedule.

| Schedule | Worst time to tracking | Worst lock time | Runs without lock, or that lost it again |
|---|---|---|---|
| previous: halving, gears of 16 edges and three changes of sign | 6.60 us (full) | 4.00 us (full) | 0, 49 of 4500 lost lock again |
| Kp quartered per gear, 16 edges, three changes of sign | 5.30 us | 6.40 us | 22 of 108 |
| halving, gears from 8 times the tracking step after gear 1 | none within 10 us | 6.40 us | 94 of 108 |
| halving, gear ends on its third change of sign after 16 edges or at 24 edges | 5.55 us | 3.20 us | 0 |
| same, Kp quartered | 3.15 us | 6.40 us | 55 of 108 |
| halving, 8 edges and one change of sign | 3.98 us | 5.60 us | 0 |
| halving, 8 edges and two changes of sign | 5.22 us | 3.20 us | 0 |
| Kp quartered, 8 edges and two changes of sign | 3.90 us | 6.40 us | 0 |
| Ki/Kp 1/8 in the gears, halving or quartering, 6 to 16 edges | 3.95 us, or none within 10 us | 5.60 to 6.40 us | 37 to 108 of 108 |
| Ki geared twice as fast as Kp (Ki/Kp from 1/16 down to 1/128), quartering | 5.42 us | 6.40 us | 14 of 108 |
| Ki/Kp 1/32 in every gear, Kp quartered, gear ends 2 or 3 edges after its second change of sign | 3.98 to 4.20 us | 6.40 us | 0 |
| halving, 8 edges, gear ends 2 edges after its second change of sign (taken) | 4.75 us (full) | 3.20 us (full) | 0, 22 of 4500 lost lock again |
| Kp quartered, 8 edges, gear ends 3 edges after its second change of sign, gear 1 three changes of sign | 3.25 us (full) | none (full) | 110 of 4500 lost lock again |
| Kp quartered, 8 edges, gear ends 2 edges after its second change of sign, last gear four changes of sign | 3.45 us (full) | none (full) | 60 of 4500 lost lock again |

Ending a gear a few edges after its change of sign instead of on it changes the step about when the phase returns to zero and the integral passes its mean, which shortened the first stretch of each gear and brought the table's worst lock time from 4.00 to 3.20 us. Quartering Kp needs the integral within about a quarter of the old step at the change, which the gears' Ki/Kp of 1/16 does not give, and a smaller Ki/Kp left the frequency error of gear 1 uncaptured. Every quartered schedule spoiled windows with runs of more than 16 equal decisions in the last gear or early in tracking, and some runs did not lock within 8 us. The shortest schedule that kept the table within 4 us reached tracking within 3.5 to 4.75 us in the acquisition loop, short of the target of about 2.5 us. It was taken, because the loop bench's settling run at tt reaches tracking before the TIE window with it.

The schedule that ended each gear two edges after its second change of sign, with gears of at least 8 edges, was taken, and its hold was later raised to three edges (design failures, Relocks at the fifth window with exact periods). The mirror stayed bit-exact (tests/test_logic_mirror.py, test_logic_acquisition.py and test_logic_cosim.py passed). `make logic-bench` gave `failures = 0` and `reset_unknowns = 0`, with the slowest of the 73 relocks at 2537.5 ns from the write and the least `efm_clk` period at 3.788 ns, in 305 s of CPU. Its acquisition table's worst entries were 3.20 us at tt, 2.40 us at ss and 3.20 us at ff. In the settling wrapper of tests/test_logic_cosim.py (1.47 MHz a code, N = 16), with the testbench copied to print the first tracking edge, the filter entered tracking 4500 ns after the divider release with the previous schedule and 2875 ns after it with this one, and `lock` rose at 1837.5 ns in both. In the loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`) the settling run's TIE fell from 99.4 ps with the previous schedule to 25.3 ps with this one.

## Co-simulation wrappers

tb/pll_logic_cosim.sv (ngspice d_cosim through ivlng) and tb/settling_cosim.sv (Icarus with a behavioural oscillator) keep their parameters and vectors and add `PRESET_TRIM`, the trim count of the stored state (`trim_count` in model/logic_mirror.py). On reference edges 3 and 4 after `rst_n` rises they write the control register (ratio `RATIO`, `calibrate_all` 0) and the stored state of `RATIO` through the restore path, so the logic locks `RATIO` without a search. With `STARTUP_CYCLES` = 4 at N = 16 the divider is released on edge 10, three edges later than with the presets on ports, and the acquisition runs with the slew, the gears and tracking. The first slew step is taken on the second edge after the release, one edge later than the first acquisition step of the previous logic, because the decision of the first edge after the release is ignored. tests/test_logic_cosim.py runs tb/settling_cosim.sv in Icarus inside tb/tb_settling_cosim.sv, with a linear period table of 0.23 % a code, `PRESET_TRIM` 38 and a detector on the wrapper's own `div`. The divider was released at 237.5 ns and `lock` and `out_en` rose at 1837.5 ns. The test also compiles tb/pll_logic_cosim.sv with `PRESET_TRIM` set.

```
iverilog -g2012 -s settling_cosim rtl/*.sv tb/settling_cosim.sv
iverilog -g2012 -s pll_logic_cosim rtl/*.sv tb/pll_logic_cosim.sv
```

## Python mirror

model/logic_mirror.py mirrors `loop_core` and `step_table` bit for bit. `LoopLogic(steps, word, ratio)` is loaded with a word, `.start(gentle=False)` makes the next `.step(up, efm_count)` the start edge, and each `.step` is one reference edge, with `efm_count` the `efm_clk` edges of the period ending at that edge (the mirror applies the synchroniser's two-edge delay). `.word`, `.lock` and `.tracking` follow the RTL on every edge. `trimmed_steps(trim_count, ratio)` returns the `Steps` that `step_table` gives, and `trim_count(hz_per_code, ratio)` is the count that the trim would read for a DCO of that fine gain. tests/test_logic_mirror.py runs six stimuli of 700 edges (decision runs and random stretches, efm counts on and 10 % off target, a normal start, a gentle start and a restart) through Icarus and the mirror and compares word, lock and tracking on every edge, and compares the step table for every ratio and trim counts 0 to 80.

## Testbenches

```
make logic-bench
```

runs tb/tb_pll_logic.sv twice and tb/tb_reset.sv once under `vvp -N`. The first run of `tb_pll_logic` takes every case with the bench's start-up wait of 80 cycles (`STARTUP_CYCLES`, a parameter of the testbench). The second is compiled with the product's wait of 800 cycles and, with `+range_end`, runs the tt cold start, the range end and the band end only, so the range step is also taken from another state of the loop. Each run prints `failures = N` and ends with `$stop` when it is not zero, and the make target prints their sum as the bench's `failures`, or fails when either line is missing. `tb_reset` prints `reset_unknowns = N`.

`tb_pll_logic` closes the loop around a behavioural DCO whose tuning comes from the DCO bench's figures (tests/cases/dco_tt.txt, dco_ss.txt, dco_ff.txt, typed from the DCO design note's table of bands 0 and 15 at fine 0 and 63 for each range, with the period linear in band and the frequency linear in fine). Only the edges that the logic sees are made: `efm_clk` from the DCO phase advanced one prescaler period at a time, and `div` interpolated within that period, N DCO cycles apart, from 1 ns after the release. The testbench runs at a time precision of 1 fs, because at 1 ps the rounded half periods held each fine code's frequency still during a ramp and then stepped it (design failures, Lock falls on the temperature ramps). The detector decides on the nearest `div` edge to each rising edge of `ref` and retimes on the falling edge.

Its cases run in order.

| Case | Checks |
|---|---|
| cold start with the ss, ff and tt tables, N = 16 programmed, every ratio calibrated | `bias_en` after reset, no search before the bench's start-up wait of 80 cycles ends, `out_en` low during every search, trim and pair measurement, `out_en` with `lock`, all nine ratios calibrated, no `cal_fail`, divider period within 0.1 % |
| all 72 ratio changes from the tt calibration, a write of N = 8 and then an Euler circuit over the nine ratios | lock within 4 us of every write, divider period within 0.1 % after it, `out_en` never falls |
| 30 K warming at N = 16 (0.13 %/K, 40 us/K) | one band step, no fall of `lock` beside the step's own, `lock` at the end, divider period within 0.1 %, drift register between −3500 and −6000 word units, `out_en` never falls |
| write N = 12 after that band step, then 30 K cooling back | relock within 4 us, so the drift excludes the band step; at most one move, no fall of `lock` beside a move's own, `lock` at the end |
| N = 15 restored at band 0 of range 1 with the tt table 3 % slow (word about 56.5) and the tt calibration's band pair and range steps, then 5 K of cooling at 100 us/K starting 100 cycles after `out_en`, in both runs | one move, to range 2 (band and range on the same edge), no fall of `lock` beside the move's own, the settled word at least 8 codes inside 6 to 57 after it, `lock` at the end, divider period within 0.1 %, `out_en` never falls |
| N = 8 restored at its stored band and range with the tt table scaled to put the word at 57, then 3 K of cooling at 100 us/K, in the second run | one move, to the next faster band, no fall of `lock` beside the move's own, the settled word at least 8 codes inside 6 to 57 after it, `lock` at the end, divider period within 0.1 %, `out_en` never falls |
| ratios 7, 17, 0 and 31 while locked | `ratio_error` set, the accepted ratio kept, `lock` and `out_en` kept, a valid write clears the error |
| write N = 12 with the DCO fixed 10 % fast | no `lock` for 8 us, then `out_en` low and a new search |
| restart from a restored calibration (tt, N = 16, `calibrate_all` 0) | no search, `lock` and `out_en`, divider period within 0.1 % |
| target beyond the DCO's reach (tt table at 0.45 times its frequency, `calibrate_all` 0) | `cal_fail` set, no `lock`, `out_en` low |
| every case | no `efm_clk` period below 1/280 MHz (3.571 ns) |

The ramp's 0.13 %/K is a stress figure, about four times the DCO's own drift, chosen so that 30 K of warming takes the word below 6 from the tt calibration at N = 16 (21 codes). 40 us/K keeps the drift at 33 ppm/us, half of what the tracking integral follows (one integral step a cycle, about 61 ppm/us at N = 12 and 67 ppm/us at N = 16). A first version at 0.2 %/K (50 ppm/us), run at the earlier 1 ps precision, lost and regained lock every 10 us on the cooling ramp at N = 12, with `out_en` high. The range step is reached by the N = 15 case, which starts near the top of band 0 through the restore path instead of ramping across a whole band, and the N = 8 case does the same for a band step in a band far slower than those of N = 16.

A ramp in lock may take at most one move, because 30 K at 0.13 %/K (3.9 %, about 20 codes) and 5 K (0.65 %) are less than the 6 to 57 window that a move lands in. Every move clears `lock` once, on the edge of the move, so the number of falls of `lock` may not exceed the number of moves.

The planted fault tests/faults/logic_drift_band_steps.patch leaves the band steps out of the drift register. Applied to a copy of the present tree, it gave `failures = 5` in the first run of the logic bench (the second run was not made), where the clean tree gives 0: a drift register of 3446 after the 30 K warming, no relock from N = 16 to 12 after the band step, `out_en` falling with it, 7 moves on the cooling ramp at N = 12 that followed, and no relock from N = 12 to 16.

`tb_reset` holds every input at a known value, asserts `rst_n`, and samples all fourteen outputs in reset, four reference edges after release and after the start-up wait, with `efm_clk` running.

Figures of the run behind this note (`make logic-bench`, the bench's own lines):

| Figure | Value |
|---|---|
| `failures` | 0 (0 in each run) |
| `reset_unknowns` | 0 |
| cold start to `out_en`, ss, ff and tt tables | about 435, 415 and 438 us after reset (nine ratios calibrated, pair and range steps at N = 16) |
| slowest of 73 relocks, from the write | 2537.5 ns |
| warming 30 K at N = 16 | one move (band 0 to 1), one fall of `lock`, the move's own |
| drift register after the 30 K warming at N = 16 | −4823 word units |
| cooling 30 K at N = 12 | no move, no fall of `lock` |
| range end at N = 15, 80-cycle wait | one move, to range 2 and band 1, landing at 9961 word units, settled at 9799 when lock returned, one fall of `lock` |
| range end at N = 15, 800-cycle wait | one move, to range 2 and band 1, landing at 9952 word units, settled at 9798 when lock returned, one fall of `lock` |
| band end at N = 8, 800-cycle wait | one move, to band 8, landing at 9360 word units, settled at 9443 when lock returned, one fall of `lock` |
| least `efm_clk` period | 3.788 ns in the first run, 3.807 ns in the second (limit 3.571 ns) |
| CPU time of the bench | 352 s for `make -s logic-bench` (both runs and `tb_reset`), with the loop bench at ff beside it on a loaded machine, of which the second run took about 89 s (302 s for the bench before these changes) |

The cold start's calibration, as read back from the stored registers:

| Corner | N = 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0, 9, 33.20, 18 | 0, 6, 23.89, 20 | 0, 4, 24.67, 21 | 0, 3, 43.78, 23 | 0, 1, 26.41, 26 | 0, 0, 32.59, 27 | 1, 1, 38.98, 28 | 1, 0, 40.86, 30 | 2, 0, 21.28, 33 |
| ss | 0, 9, 26.55, 18 | 0, 7, 37.93, 19 | 0, 5, 37.89, 19 | 0, 3, 26.62, 21 | 0, 2, 38.43, 23 | 0, 1, 44.33, 23 | 0, 0, 44.92, 26 | 1, 0, 23.70, 27 | 2, 0, 11.94, 28 |
| ff | 0, 12, 37.68, 17 | 0, 9, 39.81, 20 | 0, 6, 29.24, 22 | 0, 4, 29.21, 24 | 0, 2, 20.45, 27 | 0, 1, 31.16, 28 | 0, 0, 37.39, 29 | 1, 1, 33.19, 33 | 1, 0, 35.68, 34 |

Each entry gives range, band, the settled word in codes and the trim count.

## Synthesis

Yosys (`read_slang`, `synth -flatten`, `dfflibmap` and `abc` on the typical sky130_fd_sc_hd Liberty with the lpflow and probe cells excluded) gives the figures below.

| Netlist | Cells | Registers | Area (µm²) |
|---|---|---|---|
| `pll_logic` with `efm` | 9298 | 1090 | 77,996 |

These figures predate the range steps of every boundary and the scaled steps, and this synthesis was not rerun after them. The new registers (sixteen pair counts and eight range-end counts of 10 bits, six range steps, and the wider divider) add about 330 flip-flops, and the slow-Liberty mapping of `make efm-timing` on the present logic holds 1442 of them. Its worst `efm_clk` setup slack is unchanged at −0.943 ns. The area is well above the plan's budget of about 0.03 mm² for the logic. The per-ratio storage with its read multiplexers, the fifteen band pair steps and the two multipliers of `step_table` take most of it. It has not been reduced.

## Design failures

### Port named `ref`

Icarus, Verilator and slang reject a port named `ref`, because it is a SystemVerilog keyword. The port is an escaped identifier, which keeps the contract's name for ngspice and the flow. Wrappers must write `.\ref (net)`, and `.ref(net)` is a syntax error.

### Gears that wound the integral up

The first geared schedule (gears of 8 edges, first gear at half the slew step, Ki/Kp 1/16) left the table's worst entry at 7.2 us, and the ±512 word errors with ±3.8 ns of phase did not lock within 8 us. The cause and fix are in the acquisition table section.

### Loss of lock in tracking from DCO noise

With a DCO random walk of 2 ps rms a period, 22 of 4500 table runs lost lock after it was set. The traced loss came from a window with fewer than 4 up decisions in 32. The tracking step (about 1.4 ps) is below the noise's step of 2 to 3 ps a period, so the phase wanders for tens of edges, and the hold limit of 4 to 28 is crossed now and then. The flag then fell for about 2.4 us while the slew and the gears ran again, and the restart itself threw the phase by hundreds of picoseconds. The phase-domain model showed the same at tracking steps near 1 MHz of bandwidth, where the DCO's own white noise alone gave single windows of more than 28 equal decisions at most ratios (the model design note, section Tracking step for the lower-noise DCO).

`lock` is now cleared by the second of two consecutive bad windows, not by the first, which departs from the rule of "Tile clock generator architecture", section Sequences. A real loss of lock, with its cycle slips, gives bad windows one after another and is still caught, 0.8 us later. With the change the acquisition table has no run that loses lock again (0 of 4500) and its worst entry stays 3.20 us, and the logic bench gives `failures = 0` with the slowest relock at 2537.5 ns. tests/test_logic_mirror.py holds a case in which one bad window keeps the flag and the second clears it, in the RTL and in the mirror.

### Ratio write lost in the decision state

A write that landed on the edge where the sequencer chose what to lock was taken into the ratio register but not acted on, so the tile locked the old ratio and, after a failed search, waited for ever. The sequencer now compares the accepted ratio with the active one on every edge instead of reacting to the write.

### Codes skipped when the prescaler did not change

When the new ratio used the same `efm_sel`, the lock sequence skipped the second step, where the codes were loaded when the select went first, and relocked on the old codes. The codes now load first whenever the prescaler divides less or the same.

### Band step before the word

The word loads one edge after the sequencer decides, so a band changed on the decision edge would have reached the DCO one reference period before its word, a whole band step (3 to 7 %) for 25 ns. Band and range now change on the edge on which the filter loads the word.

### Relocks at the fifth window

With the 72 ratio changes in the order of an Euler circuit, two relocks (N = 11 to 9 and N = 15 to 13) set `lock` at the end of the fifth window, 4000 ns after the release and 4087.5 ns after the write, while every other change relocked within 2.54 us. A shortened run of the same bench (the tt cold start and the 72 changes only) missed on another change, N = 9 to 13 in 4937.5 ns, and was traced. Its decisions ran in stretches of 6 to 10 through the gears from Kp = 1292 to 161, the limit cycle that the loop delay sets, so sixteen edges held less than one whole swing of the integral. The gear at Kp = 161 ended on its sixteenth edge with the integral 66 word units below its settled value, close to the next gear's Kp of 80. That gear then needed a run of 20 equal decisions to pull the phase back, which spoiled the window it ended in and, because a run is counted from its first decision, the window before it as well. The start word was within 5 word units of the settled word, so the drift correction played no part.

Each gear now ends only after `up` has changed sign three times in it, so it spans at least one whole swing of its integral before the step halves. The attempts, with the table's loop (model/acquisition.py, 3 or 5 seeds unless stated) and the shortened bench, were as follows.

| Change | Acquisition table | Shortened bench |
|---|---|---|
| none | worst 3.20 us | 1 relock over 4 us (4937.5 ns) |
| Ki/Kp of 1/32 in the gears | 19 of 675 runs without lock in 8 us, all with word errors of ±512, which the slower integral removes too late | 1 relock over 4 us (4137.5 ns) |
| gear ends on a change of sign, integral set to the mean of its last two turns | 461 of 675 runs without lock | not run |
| gear ends as before, integral set to the mean of its last two turns | 266 of 675 runs without lock | not run |
| gear ends halfway through a run of decisions, by the length of the previous run | worst 4.00 us, 20 of 1125 runs | not run |
| changes of sign counted only in the last 8 of the 16 edges | worst 4.00 us, 6 of 1125 runs | not run |
| third change of sign (taken) | worst 4.00 us, 25 of 4500 runs (20 seeds) | every relock within 2537.5 ns |

With the third change of sign the whole logic bench relocks every change within 2537.5 ns of the write and reports `failures = 0`. The same 72 changes run backwards around the circuit in the shortened bench also relocked within 2537.5 ns, where the two changes of sign missed once at 4087.5 ns. Averaging the integral at the end of a gear failed because the integral is still moving towards the frequency error in the first gears, and the mean of two turns pulls it back.

### Gears too slow for the tracking row

In the loop bench's settling run at tt the filter was still in its gears 5 us after the release, so the word still moved by 40 to 160 units in the TIE window and the TIE was 99 ps against 40 ps. The gears that end on their third change of sign take 20 to 25 edges each, and eight of them lie between the slew step and the tracking step. Ending the gears earlier, on fewer changes of sign or on an edge count, left the integral off by more than the next gear's step and gave relocks over 4 us (4087.5 ns in the logic bench with two changes of sign) or acquisition runs that did not lock. Quartering the step per gear and starting the gears low failed in the same way. The attempts and their figures are in the acquisition table section. The best schedule that keeps every check reaches tracking within 3.5 to 4.75 us in the acquisition loop, against a target of about 2.5 us, and the schedule that ends each gear two edges after its second change of sign was taken. With it the settling run at tt gave 25.3 ps (`signoff sim signoff/pll.toml loop --corner tt`).

### Range step larger than the fine window

At tt the range step at band 0 is about 11 % (range 1 to 2 at fine 32, 589.5 to 653.7 MHz), about 54 fine codes, while the window that triggers a step spans 6 to 57. The logic also applies the range step measured from the range of N = 16 (range 2 to 3 at tt, about 47 codes) to every range. A range step taken at 58 therefore landed at about 4, and a band step to band 1 followed once the loop had settled. In the logic bench's N = 15 case the old move went to range 2, band 0 with the word at 10.5 codes, the settled word fell to 1535 word units, just below 6 codes, and 5.7 us after the first move a second one went to band 1. A range move now goes to band 1 (or 14) of the new range with the band pair step taken off the range step, and the same case makes one move, to range 2, band 1 at 43.5 codes, which settles at about 38. A move to the new range's band 0 only where the range step's landing falls outside 6 to 57 was tried first and did not help, because the measured step of the other range placed the landing at 11 codes, inside the window, while the true landing was 4.

Both runs showed the lock flag falling and rising every 10 to 30 us during the ramp. The cause lay in the testbench and is given under Lock falls on the temperature ramps.

### Range and band steps measured at another frequency

With the move to band 1 of the new range, the N = 15 case made one move with the bench's 80-cycle start-up wait, but the same case with a 640-cycle wait made 13 moves and lowered `out_en`. The trace showed one range move, to range 2 and band 1 with the word at 43.95 codes, where the loop settled at 38.2 codes. The move used the range step measured from range 2 to 3 (11791 word units, 46.1 codes), while the boundary crossed lies between ranges 1 and 2 (about 52 codes at that frequency), so the word landed 5.7 codes (about 1.1 %) off. The gentle start, whose gear 1 integral moves by 21 word units a cycle, needed a first run of 112 equal decisions to remove that error and reached tracking about 8 us after the move. Lock was therefore not set when the 8 us lock timeout ran out, `out_en` fell, and the search that followed made the other 12 moves. With the 80-cycle wait the loop happened to set lock 7.2 us after the move. In the acquisition loop of model/acquisition.py (N = 15, 0.20 % a code, seeds 1 to 3 and phases of −2, 0 and +2 ns) a gentle start locked within 5.6 us from word errors up to 512 units (2 codes), and 6 of the 9 runs did not lock within 12 us from 1024 units.

The band pair steps had the same kind of error. A step was a frequency difference at fine 32 in the range of N = 16, converted with the fine gain of N = 16, so in codes it was the true step times the frequency of the band measured over that of N = 16. From the tt tuning table the stored step was 31.9 codes against 33.1 at N = 16, 28.1 against 31.2 at N = 12 and 12.7 against 20.0 at N = 8. A band end case at N = 8 (the word restored at 56.5 in band 9 of range 0, 3 K of cooling at 100 us/K, not a case of the bench then) moved to band 8 with the word at 43.5 codes, found no lock within 8 us, lowered `out_en` and searched again, which made 8 moves. The loop settled at 37.1 codes after the search.

The N = 16 calibration now counts band 0 and band 15 at fine 32 in every other range up to one above that of N = 16 and stores a range step for every boundary whose two ranges were counted (registers 0x04 to 0x0A). A move takes the step of the boundary it crosses. Every pair and range step is divided by the mean count of its two bands over 1024 (Start-up and calibration), so it holds in codes at the band's own frequency. The count of a range above that of N = 16 is taken only at band 0 and band 15, and band 0 of that range was already counted for the old range step, so `efm_clk` at /4 runs no faster than before.

The first version counted the range steps per boundary without the scaling. With it the N = 15 case made one move with the 800-cycle wait and lock returned 2.4 us after the move, and the same with the ramp started 660 cycles after `out_en` instead of 100. With the scaling, the N = 15 move lands at 9961 word units (38.9 codes) with the 80-cycle wait, and at 9952 with the 800-cycle wait, where the loop had settled at 9798 when lock returned. The N = 8 case moves once, to band 8, and lands at 9360 word units, where the loop had settled at 9443. Each case makes one move and no other fall of `lock`. The extra counts and divisions lengthen the cold start by 27 to 43 us (438 us to `out_en` at tt against 395 before).

### Lock falls on the temperature ramps

The logic bench's DCO advanced its phase one prescaler period at a time, with each half period a delay rounded to the 1 ps time precision of the testbench. A half period of about 2.3 ns moves by 0.002 ps a reference cycle during the ramps, so every fine code kept its rounded period for about 10 us and then stepped by 1 ps, up to 430 ppm for that code and about 100 to 140 ppm for the mix of codes the modulator visits. The tracking integral moves by about 0.2 word units (1.7 ppm) a cycle, so each such step gave a run of 64 to 75 equal decisions, two windows with fewer than 4 `up` decisions, and a fall of `lock`. A trace of 10 K of warming at N = 16 gave 33 falls, every 8 to 12 us, each followed by 1.6 us without lock. Between the falls the decisions ran balanced and the integral stayed flat, because the codes' frequencies did not move. The loop itself follows the ramp. In a copy of the acquisition loop of model/acquisition.py with a continuous ramp of 32.5 ppm/us on the DCO (N = 16, 0.20 % a code, no noise, 400 us) the windows held 6 to 12 `up` decisions and lock never fell.

The testbench now runs at a time precision of 1 fs, which leaves a rounding of 0.5 fs a half period. The same 10 K of warming gave no fall of lock. The ramps are now checked: a ramp in lock with `out_en` high may make at most one move (3.9 % of drift is less than the 6 to 57 window), and `lock` may fall only once for each move, on the edge of the move itself.

### Relocks at the fifth window with exact periods

With the exact periods and the longer calibration, two of the 73 relocks (N = 11 to 9 and N = 12 to 9) set `lock` at the fifth window, 4087.5 ns after the write, against 4 us. Neither change alone did it: the old logic with the 1 fs testbench and the new logic with the 1 ps testbench both relocked every change within 2537.5 ns. The trace showed the failure mode of the section Relocks at the fifth window: the gear at Kp = 37 ended with the integral about 20 word units off, and the gear at Kp = 18 then needed a run of more than 16 equal decisions. A gear now ends three edges after its second change of sign instead of two, which is the loop delay, so the step halves when the integral is nearer its mean. The acquisition table is unchanged in every entry (worst 3.20 us at tt and ff, 2.40 us at ss, no run that lost lock again in 4500), the worst time from the release to the tracking gear in the acquisition loop rose from 4.78 to 4.85 us (N = 8 and 16, three gains each, word errors 0 and ±512, ±3.4 ns, seeds 1 to 5), and the logic bench relocks every change within 2537.5 ns. Gears of at least 12 edges with the old hold also relocked every change within 2537.5 ns and left the table unchanged, and were not taken because they lengthen every gear. In the loop bench at tt with the three-edge hold (`signoff sim signoff/pll.toml loop --corner tt`), the settling run set `lock` 2.638 us after the release and gave a TIE of 18.98 ps, with `model_agreement` at 9.454 %. At ff (`signoff sim signoff/pll.toml loop --corner ff`) lock set 2.638 us after the release, the TIE was 21.15 ps and `model_agreement` 10.50 %. At ss (`signoff sim signoff/pll.toml loop --corner ss`) the TIE was 18.53 ps and `model_agreement` 14.47 %, with `locked` = 1. The tt run used the logic before the step scaling, which the settling run does not reach, because it starts through the restore path.

### Unknown test of a concatenation in Icarus

In Icarus 13, `$isunknown({band, range, fine})` returned 1 with every bit known. Each bus is tested on its own.

### Exit status of the testbench

`$fatal` gives a non-zero exit status but prints its own message after the `failures` line. The testbenches end with `$stop(0)`, which prints nothing, and run under `vvp -N`.
