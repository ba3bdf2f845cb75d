# antler-tile datasheet

antler-tile is the clock generator of one tile of a many-tile accelerator in SKY130. It is an integer-N bang-bang digital PLL that multiplies a 40 MHz reference by N = 8 to 16 and drives the tile clock spine at 320 to 640 MHz. It calibrates itself after power-up and stores the codes of every ratio, so a DVFS step is one write of the ratio register, after which the loop relocks from the stored codes. The IP runs from the 1.8 V tile rail (±5 %) from -40 to 125 °C.

Features:

- integer-N bang-bang DPLL, 40 MHz reference, N = 8 to 16, output 320 to 640 MHz
- StrongARM bang-bang phase detector with a retiming flop
- three-stage current-starved ring DCO on a 1.4 V regulated supply, with a 4-bit MIM band bank, a 6-bit fine DAC and a 2-bit range trim
- fine DAC dithered by a second-order multibit error-feedback modulator with the maximum-sequence-length feedback path (M = 2^8, a = 5)
- self-calibration of every ratio: range and band search, gain trim and a loop-gain trim that holds the tracking bandwidth near 1 MHz
- DVFS by one ratio write, with relock from the stored codes and a drift register
- lock and loss-of-lock detection, glitch-free output gate (`out_en`)
- register block on the reference clock, with a restore path for a stored calibration

The IP is not signed off. The limitations are listed under Status, and every figure that misses its limit is marked in the characteristics table.

## Block diagram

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

The analog blocks are joined in the subcircuit `pll` (spice/pll.spice), and the loop logic is the SystemVerilog module `pll_logic` (rtl/pll_logic.sv). The tile connects to the ports below.

| Port | Block | Direction | Width | Description |
|---|---|---|---|---|
| `vdd`, `vss` | `pll` | supply | | tile rail, 1.8 V ±5 %, and ground |
| `ref` | both | input | 1 | 40 MHz reference, 1.8 V CMOS, sampled by the detector and clocking the logic (escaped `\ref ` in the RTL) |
| `clk_out` | `pll` | output | 1 | tile clock to the spine, 1.8 V CMOS into 250 fF, held low while `out_en` is low |
| `rst_n` | `pll_logic` | input | 1 | reset, active low, released through a synchroniser in each clock domain |
| `reg_write` | `pll_logic` | input | 1 | register write strobe |
| `reg_address` | `pll_logic` | input | 6 | register address |
| `reg_wdata` | `pll_logic` | input | 32 | write data |
| `reg_rdata` | `pll_logic` | output | 32 | read data of the register at `reg_address`, combinational |
| `lock` | `pll_logic` | output | 1 | lock flag |
| `cal_fail` | `pll_logic` | output | 1 | a search missed its target |
| `ratio_error` | `pll_logic` | output | 1 | the last ratio write was refused |
| `word` | `pll_logic` | output | 14 | present 14-bit DCO word (six integer and eight fraction bits) |

The two blocks are connected inside the IP by the nets below. `div`, `up` and `efm_clk` are also ports of `pll`, so they can be probed. In the loop bench each logic output reaches its analog pin through a kit inverter (sky130_fd_sc_hd__inv_1).

| Net | From | To | Description |
|---|---|---|---|
| `up` | `pll` (bbpd) | `pll_logic` | 1 when `div` lags `ref` and the DCO must speed up |
| `efm_clk` | `pll` (divider) | `pll_logic` | modulator clock, `clk` divided by 2, 3 or 4 |
| `div` | divider | bbpd | feedback clock, `clk` divided by N |
| `bias_en` | `pll_logic` | bias | enables the bias and the regulator |
| `filter_bypass` | `pll_logic` | dco | shorts the DCO's gate line filters |
| `out_en` | `pll_logic` | level_shifter | spine gate |
| `band0` to `band3`, `fine0` to `fine5`, `range0`, `range1` | `pll_logic` (`band`, `fine`, `range`) | dco | DCO codes on `efm_clk` |
| `p0` to `p3`, `ext`, `rstb`, `efm_sel0`, `efm_sel1` | `pll_logic` (`p`, `ext`, `div_rstb`, `efm_sel`) | divider | ratio, divider reset and prescaler select |

## Electrical characteristics

The sign-off corners are these:

| Corner | Process | `vdd` | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | typical |
| ss | ss | 1.71 V | 125 °C | high |
| ff | ff | 1.89 V | -40 °C | low |

Each limit is the specification's or, for a row of the project's own, that of the sign-off configuration. Stretch rows are marked and gate nothing. The figures are copied from the results table of the project description (antler-tile, section Results). Unless a row names another run, each comes from the clean-clone run of .ci/run on commit 5379a0f. "Schematic" means the netlists of spice/ with junction areas and estimated wire loads. "Model" means the phase-domain model fed by block simulations of the schematic at the corner. Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. A row named in the last column stands in signoff/pending.

| Characteristic | Limit | tt | ss | ff | Source and run | Status |
|---|---|---|---|---|---|---|
| lowest DCO frequency (MHz) | at most 320 | 202.0 | 148.9 | 287.3 | schematic, `dco` bench | met on the schematic only (`dco_extracted_loop`) |
| highest DCO frequency (MHz) | at least 640 | 866.7 | 705.4 | 1130.7 | schematic, `dco` bench | met on the schematic only (`dco_extracted_loop`) |
| DCO frequency at its fastest codes, drawn and extracted (MHz) | at least 640 | 597.3 | 496.0 | 760.0 | extracted layout, `dco_fastest` bench, clean-clone run on commit cb2749e | not met at tt and ss (`dco:spec:drawn_range_high`) |
| adjacent band overlap (% of a band step) | at least 25 | 106.5 | 83.3 | 129.0 | schematic, `dco` bench | met on the schematic only (`dco_extracted_loop`) |
| drift from -40 to 125 °C of the stored codes, ratio farthest from zero (%) | ±3 | -2.92 (N = 16) | +3.08 (N = 14) | -6.86 (N = 14) | schematic, `dco` bench | not met at ss and ff (`pll:spec:dco_drift`) |
| worst relock over 72 ratio changes and 20 seeds (us) | at most 4 | 2.50 | 2.48 | 2.48 | model | not met, fails for some write timings (`relock`) |
| worst relock after a 20 K change since calibration (us) | at most 4 | 2.50 | 2.50 | 3.27 | model | met |
| ratio changes without relock in 10 us after the die moves to -40 or 125 °C since calibration, 5 seeds | none over 4 us | 3 of 720 | 10 of 360 | 156 of 360 | model | not met (`pll:spec:relock_temperature`) |
| largest frequency excursion of the spine from the divider's release after a ratio write to the relock, reference-cycle means (%) | reported | -1.62 (N = 10 to 8) | -1.64 (13 to 8) | -1.69 (15 to 9) | model, clean-clone run on commit cb2749e | reported |
| worst lock time of the acquisition table (us) | at most 4 | 3.20 | 2.40 | 3.20 | logic mirror, `python3 model/acquisition.py` on commit 7982ebf | met |
| tracking bandwidth, ratio farthest from 1 MHz (MHz) | 0.65 to 1.35 | 0.769 | 0.828 | 0.842 | model, tones on the reference phase (0.77 to 1.10 over every ratio), and 1.20 to 1.26 at ff, N = 8 in a scratch Icarus run of the logic near a whole fine code (note on the code crossing) | met (`trim_tracking_windows`) |
| lock drops in the model's noisy runs | 0 | 7 | 7 | 5 | model | not met (`pll:spec:lock_drops`) |
| random jitter, 10 kHz to 20 MHz at 640 MHz (ps rms) | at most 15, stretch 11 | 8.1 | 11.0 | 8.2 | model, estimate from simulated sensitivities and device noise | met, stretch not met at ss (11.03 in the note on the loop model, section Results) |
| DCO phase noise at 1 MHz from 640 MHz, total (dBc/Hz) | at most -103 at tt, -100 at every corner | -100.4 | -98.6 | -102.1 | `dco_noise` bench, estimate from simulated sensitivities and device noise | not met at tt and ss (`pll:spec:dco_noise_total_typical`, `pll:spec:dco_noise_total`, `dco_flicker`) |
| the same by path: shared bias lines, each stage's own devices, `vreg` (dBc/Hz) | shared lines at most -109 | -117.5, -103.2, -103.9 | -114.0, -102.2, -101.3 | -120.0, -103.9, -107.1 | `dco_noise` bench, estimate | met (`noise_check_line`) |
| DCO phase noise of the shared bias lines at 100 kHz (dBc/Hz) | at most -79 | -89.3 | -89.2 | -88.6 | `dco_noise` bench, estimate | met |
| deterministic TIE at 640 MHz, locked (ps peak-to-peak) | at most 40 | 19.5 | 23.2 | 32.2 | `loop` bench, settling run (product logic, behavioural oscillator and dividers fitted to the schematic blocks, transistor detector, no device noise) | met (`loop_trimmed_step`, `settling_time_reversals`, `bank_plate_drift`) |
| noiseless TIE, worst ratio and constant fraction (ps) | at most 40 | 42.4 | 46.3 | 39.2 | model | not met at tt and ss (`pll:spec:tie_every_ratio`) |
| TIE of a long noiseless run at N = 16, worst constant fraction (ps, stretch) | at most 40 | 28.2 | 28.9 | 29.3 | model | met |
| largest dither tone within 1 MHz (dBc, stretch) | at most -60 | -52.6 | -53.0 | -51.4 | model | not met |
| lock reached and held on transistors | 1 | 1 | 1 | 1 | `loop` bench, settling and transistor runs | met (`loop_transistor_record`) |
| model against the transistor run (% of the start error) | at most 20 | 1.9 | 0.5 | 3.2 | `loop` bench, model from the transistor run's state | met |
| period shift from 20 mV at 10 MHz on the rail, worse of 640 and 320 MHz (%) | at most 0.4 | 0.212 | 0.298 | 0.160 | schematic, `supply` bench | met on the schematic only (`dco_extracted_loop`, `rail_rejection`) |
| tile-rail power at 640 MHz (mW) | at most 14 at tt | 5.68 | | | `loop` bench, transistor run (analog blocks and kit drivers, logic not included, spine not driven) | met without the logic and the spine |
| `clk_out` duty cycle at 640 MHz into 250 fF (%) | 45 to 55 | 49.9 | 49.1 | 50.6 | schematic, `level_shifter` bench | met |
| runt pulses on `clk_out` when gated | 0 | 0 | 0 | 0 | schematic, `level_shifter` bench | met |
| runt pulses on `clk_out` and `clk` at a band step, eight ring phases each way | 0 | 0 | 0 | 0 | schematic, `band_change` bench | met (`band_latches`) |
| divider and prescaler count errors, prescaler glitches | 0 | 0 | 0 | 0 | schematic, `divider` bench | met |
| `vreg` at -40 and 125 °C (V) | 1.35 to 1.45 | 1.389 to 1.419 | 1.377 to 1.406 | 1.398 to 1.431 | schematic, `regulator` bench | met |
| noise at `vreg` at 1 MHz, ring's 1 mA as load (nV/√Hz) | at most 8 at tt | 7.61 | 10.77 | 5.90 | schematic, `regulator_noise` bench (ss and ff from `signoff sim signoff/pll.toml regulator_noise` on commit 5d9c676) | met at tt, where the limit applies |
| bias start-up from 0 V at -40 and 125 °C (us) | at most 1.5 | 1.11 to 1.38 | 1.42 to 1.46 | 0.95 to 1.18 | schematic, `regulator` bench | met |
| reference filter bypass opened after `bias_en`, -40 and 125 °C (us) | at most 20 | 9.20 to 12.10 | 10.93 to 16.61 | 7.69 to 9.00 | schematic, `reference_filter` bench | met |
| phase detector offset, untrimmed, 20 mismatch samples (ps) | ±10 | -0.75 to 6.56 | | | schematic, `bbpd` bench | met (`bbpd_crossing_hang`) |
| fine step of 8 codes, largest gap of an eight-period mean from the settled change (%) | at most 10 | 14.9 | 21.8 | 9.4 | schematic, `make fine-step` on commit 5d9c676, outside CI | not met at tt and ss (`fine_step`) |

The clean-clone run on commit 5379a0f ended SIGNOFF OPEN with 37 of 46 specification items passed and every miss on the pending list. The deterministic TIE comes from a run without device noise and is not random jitter.

These pending rows bear on the figures above without a row of their own in the table:

| Pending row | What is open |
|---|---|
| `dco_extracted_loop` | the extracted DCO does not return to the loop, so every figure except the fastest-code row is read on the schematic DCO with its estimated wire loads |
| `loop_transistor_record` | the whole 5 us transistor loop has not been run, so lock and TIE come from the settling run and the eight-cycle transistor run |
| `loop_trimmed_step` | the settling and transistor runs restore no trimmed step and track at the crossover rule's step, not at the step that calibration stores |
| `settling_time_reversals` | the settling run logs 28 to 41 time reversals of up to 82.2 ps, within its 200 ps step limit |
| `bank_plate_drift` | the plates of switched-off capacitors float, and a shorter settle moved the TIE at tt from 24.8 to 29.9 ps |
| `trim_tracking_windows` | the model runs none of the trim's 2^18-cycle tracking windows, so the bandwidth is read at the step that calibration stores |
| `model_start_noise` | a rounding change moved the model's tuning points by up to 1.5 % at ff on an earlier DCO, and this has not been rerun on the present one |
| `model_step_overshoot` | the model applies a fine-code change at once, because the fine step overshoots rather than lags |
| `noise_check_line` | the injection check at tt read the NMOS gate line 6.0 dB above the model's estimate (with the earlier 200 kohm line resistors), so the shared-line phase noise may be understated |
| `dco_flicker` | the DCO's total phase noise at 100 kHz is -72.2, -70.1 and -73.8 dBc/Hz at tt, ss and ff, mostly flicker of the starvers, the inverters' NMOS devices and the regulator's amplifier |
| `rail_rejection` | the regulator attenuates a 10 MHz rail ripple by 18.4 to 25.6 dB against 26 dB in the plan, although the rail row above is met |
| `band_latches` | the bank is unlatched, and its shortest pulse at a band step is 42.5 % of a period at ss, against 40 % for a runt |
| `band_step_refinement` | band and range steps are measured once at N = 16 and not refined, so in a lower range they can be up to three times too large for a band step in lock or a ratio write's band walk |
| `corner_crossings` | the stored-code drift at ff, 1.71 V and 125 °C is -6.25 %, the level shifter, divider and detector crossings are from earlier rounds, the band change bench has not been run at the passive corners, and no loop or model bench has been run at a crossing |
| `bbpd_crossing_hang` | at ss, 1.71 V, -40 °C and at ff, 1.71 V, 125 °C the detector stalls when `div` lands within a few ps of the sampling edge, and its offset reads -11.4 ps at ss and -40 °C |
| `code_step_memory` | a memory of code steps in the filtered reference and gate lines was seen on an earlier DCO and has not been checked on the present one |

## Operation

### Power-up and calibration

`rst_n` must be released only after the tile rail has settled. A reset of a running tile must hold `rst_n` low long enough for the regulator's reference filter to discharge, and 5 us is not enough. Otherwise `vreg` is still low at the end of the start-up wait and recovers over about a millisecond, so calibration is taken on a low `vreg`.

`bias_en` rises on the first `ref` edge after the release, with `filter_bypass`, and the logic waits 800 reference cycles (20 us) for the bias and the reference filter. `out_en` stays low. The logic then calibrates every ratio (`calibrate_all` = 1, the reset value) or only the programmed one, and `searching` is set while it does:

1. For each ratio the range and then the band are searched by counting `efm_clk` at /4 over 64 reference cycles with `fine` at 32.
2. At N = 16 every band is counted over 256 cycles, and the steps between neighbouring bands and ranges are computed from the counts.
3. The gain trim counts fine codes 16 and 48 over 128 cycles each.
4. Each ratio locks once and runs 24 windows of the loop-gain trim, after which its range, band, trim count, trimmed tracking step and 14-bit word are stored.

A search whose best band misses its target by more than one step sets `cal_fail`, and that ratio does not assert `lock`. The programmed ratio then locks, and `out_en` rises with `lock`.

A stored calibration can be written back instead (restore path). A write of 0x10 + N − 8 sets the word, band, range and trim count of ratio N and marks it calibrated, and 0x30 + N − 8 restores its trimmed step. Band steps in lock need the step registers (0x04 to 0x0A and 0x20 to 0x2E) as well.

### Ratio change

A write of `ratio` outside 8 to 16 is refused, the old ratio is kept and `ratio_error` is set. A write of a calibrated ratio loads its stored range, band and word plus the drift register. Where the integer part of that word lies outside 6 to 57, the band walks one step a reference cycle, each by that pair's stored step, until the word lies inside or the walk reaches band 0 or 15. `efm_sel` and the codes are ordered so that `efm_clk` never exceeds 280 MHz. The divider is then held in reset and released on a reference edge, and the acquisition runs:

| Phase | Proportional step | Integral |
|---|---|---|
| slew | 256 ps a reference cycle | frozen until `up` first changes sign |
| gears | halving down to the trimmed tracking step, each gear at least 8 edges and ending three edges after its second change of sign of `up` | geared with the proportional step |
| tracking | trimmed step of the ratio | Ki/Kp = 1/16 |

`out_en` stays high through the relock of a calibrated ratio, so the spine runs through the frequency change. A write of a ratio that is not calibrated lowers `out_en` and searches that ratio first. The relock time is in the characteristics table. Because `lock` is set only at the end of a 32-cycle window, the relock depends on where the write falls against the windows. In the logic bench a shift of the calibration's timing alone moved the relock from N = 10 to 13 to 4137.5 ns, and a run of the present logic at ff took about 4.2 us for the same change.

The spine's largest frequency excursion during a relock, averaged over each reference cycle from the divider's release after the write until the relock, is -1.62, -1.64 and -1.69 % at tt, ss and ff, over every ratio change and seed of the relock table (model, clean-clone run on commit cb2749e). The DCO runs below the new ratio's frequency at its worst, and the cycles of the write's band walk before the release are not included.

### Lock detection

`lock` is set after two consecutive 32-cycle windows in which the count of `up` lies between 8 and 24, no run of equal decisions exceeds 16, and the `efm_clk` count is within one count of its target. In lock the logic reacts as follows:

| Event | Detected by | Then |
|---|---|---|
| integer part of the word leaves 6 to 57 | one edge | step to the neighbouring band (or range at band 0 or 15) with the stored step, `out_en` stays high |
| count of `up` outside 4 to 28 | two such windows in a row | `lock` clears, gears restart from a 64 ps step with the integral kept |
| `efm_clk` count more than two counts from its target | one window | `lock` clears, the integral is corrected by that window's error with the divider in reset, then the slew runs |
| integer part of the word at 1 or 61 | one edge | `lock` clears and the slew runs |
| no lock for 8 us | | `out_en` falls and the programmed ratio is searched again |

In tracking with `lock` set, the loop-gain trim adds ±1 word unit from a 23-bit LFSR to the word and moves the tracking step toward a 1 MHz bandwidth every 2^18 locked cycles.

### Output gate

`out_en` is driven by the logic and read at 0x01. The level shifter samples it on the rising clock edge and passes it on at the falling edge, so `clk_out` starts or stops one to two clock periods after `out_en` changes, with no pulse cut short. `clk_out` is held low while `out_en` is low. The gate puts no runt pulse on `clk_out` (characteristics table).

### Registers

Registers are written on the rising edge of `ref` while `reg_write` is high. The bit fields, reset values and access of every register are in the register table of the project description (antler-tile, section Loop logic).

| Address | Access | Contents |
|---|---|---|
| 0x00 | rw | `ratio` (reset 16) and `calibrate_all` |
| 0x01 | r | status: `lock`, `cal_fail`, `searching`, `ratio_error`, `out_en`, `tracking`, `calibrated` |
| 0x02 | r | present word, band and range |
| 0x03 | r | drift register |
| 0x04 | rw | valid bits of the band pair and range steps |
| 0x05 to 0x0A | rw | range steps up and down |
| 0x10 to 0x18 | rw | stored calibration of ratio N at 0x10 + N − 8, a write restores it |
| 0x20 to 0x2E | rw | band pair steps |
| 0x30 to 0x38 | rw | trimmed tracking step of ratio N at 0x30 + N − 8 |

## Area

The drawn DCO takes 145,071 um² (clean-clone run on commit cb2749e), of which the gate line filter capacitors take the lower half. The logic maps 1649 flip-flops and 127,505 um² of cells at the typical Liberty, unplaced (`make logic-area` on commit a0ba982), and its cells take 167,743 um² at 40 % of the core once routed (`make flow` on commit 90782df). The regulator's decoupling is 400 pF (48,000 um²). No area of the other blocks and no total is reported yet (`area_report`).

## Plots

The three model plots are drawn by doc/plots.py from the `model` bench's block data of the clean-clone run on commit cb2749e, replayed through the model (`model/model_bench.py --replay`) on the commit that redrew them, because that run's data file held the injected tone frequencies in place of the noise frequency grid.

![DCO tuning](model_tuning.png)

DCO tuning at tt, ss and ff, every band of the ranges that calibration takes (schematic, model bench).

![Lock at N = 16](model_lock.png)

Lock at N = 16 from the stored word with `div` 1 ns late, model alone, at tt.

![Phase noise](model_phase_noise.png)

L(f) at 640 MHz by source at tt, an estimate from simulated sensitivities and device noise.

![DCO layout](dco_layout.png)

The drawn DCO, written by layout/plot.py with KLayout's Python from the layout that `make layout` draws.

## Status

The sign-off is open, and no release can be cut while a binding row stands in signoff/pending. The main limitations are these:

- The drawn DCO misses its output range on the extracted layout at tt and ss (`dco:spec:drawn_range_high`), because each ring node carries 109 to 118 fF of wiring and the plates of switched-off capacitors add more, against 10 fF estimated on the schematic. DRC and LVS pass. The loop's benches keep the schematic DCO until a compact ring with a higher current holds the range (`dco_extracted_loop`).
- The logic flow does not close. On the routed database the worst setup slack at the slow Liberty is -10.54 ns on the path from `up` through the loop-gain trim, -3.75 ns in the `efm_clk` domain and -3.47 ns on the code bank's crossing bound, while hold is +0.356 and +0.158 ns at the slow and fast Liberty and the route has no violation (`make flow` on commit 90782df). The run takes 75.9 CPU minutes, over the 15 of a bench, so CI runs no flow bench and the three flow rows stay open (`pll:spec:flow_setup`, `pll:spec:flow_hold`, `pll:spec:flow_route`). Unplaced, the `efm_clk` setup slack is -0.94 ns at 3.6 ns (`make efm-timing` on commit 5d5ea4e).
- The relock fails for some write timings, and the relock after a temperature change, the lock drops, the noiseless TIE at every ratio, the DCO's total phase noise, the stored-code drift at ss and ff and the fine step miss their limits, as marked in the characteristics table.
