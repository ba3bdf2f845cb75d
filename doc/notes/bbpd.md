# Bang-bang phase detector

The phase detector (`bbpd`) samples `div` with a StrongARM sense amplifier on the rising edge of `ref`. Its output `up` is 1 when `div` had not yet risen at that edge, so the DCO must speed up.

The sense amplifier compares the true and complement of `div` (`sense`, `senseb`) instead of `div` against a fixed level, so both input devices switch with full overdrive and the aperture stays short. The complement is taken through a pass gate and one inverter, and the true signal through two inverters, so the two edges cross near the same time. To cancel the delay of the clock buffer, `div` first passes through a copy of that buffer, loaded by dummy gates equal to the tail and precharge devices, and `ck` carries a copy of the split stage's input load. The two paths then track over process, supply and temperature. The offset that remains is the split delay less the aperture of the sense amplifier, and it is centred by the width of the last split inverters (2.28 um and 4.56 um).

Each sense amplifier output drives two inverters into a NAND SR latch, which holds the decision while the sense amplifier precharges with `ref` low. A transmission-gate master-slave flop, transparent while `ref` is high, retimes the latch on the falling edge of `ref`. `up` is then stable from one falling edge to the next, across the rising edge on which the logic samples it. The block draws no static current.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | tile rail, 1.71 to 1.89 V |
| vss | supply | ground |
| ref | input | 40 MHz reference, its rising edge samples `div` |
| div | input | divider output |
| up | output | 1 when `div` lagged `ref` at the last rising edge, updated on the falling edge of `ref` |

## Testbench

The `bbpd` testbench drives `ref` and `div` from PWL sources through a sky130_fd_sc_hd__inv_1 and a sky130_fd_sc_hd__inv_4. Each pin and `up` is loaded by an inv_1 input and a 10 fF wire estimate. The `ref` edge under test comes after a 12.5 ns low phase and is followed by a 12.5 ns high phase, as at 40 MHz.

A settle run presets `up` with a short `ref` pulse, `div` low or high at its edge, and then runs the whole 12.5 ns low phase with a 10 ps step. The voltages it ends with on the SR latch, the flop, the StrongARM outputs and the slow nodes (`tail`, `x1`, `x2`, `sq`, `sqb`) are forced by `.ic` in the operating point of every later run, which starts 0.2 ns before the edge. This matters because `tail` creeps up through the input pair for the whole low phase. The offset moves by about 0.5 ps for each nanosecond of low phase near 2 ns.

The testbench bisects the delay of `div` between -50 ps and +50 ps in 11 steps (0.05 ps). Each step runs 1.7 ns with a 1 ps time step and reads the SR latch 1.5 ns after the edge. `offset_ps` is the time of the 50 % crossing of `div` less that of `ref`, both at the pins, at the balance point. It is positive when `div` must arrive later than `ref` to flip the decision.

`resolve_ok` is 1 when two full-cycle runs, with `div` 1 ps ahead of and 1 ps behind the balance point and `up` preset to the opposite answer, both hold the latch within 10 % of the correct rail 12 ns after the `ref` edge and give the correct `up` after retiming. Each of these runs is a 1.7 ns decision run with a 1 ps step, followed by a hold run with a 10 ps step that starts from the decision run's last voltages. `power_uw` is the block's average supply power over one 40 MHz cycle in which `up` rises.

## Results

All figures come from the schematic netlist with the sign-off models. The first row is from `signoff sim signoff/pll.toml bbpd --corner tt` (20 fixed-seed mismatch samples). The others are from the decks that this command writes for sample 1 at each corner, run by ngspice with mismatch switched off (`MC_MM_SWITCH` = 0).

| Corner | offset_ps | resolve_ok | power_uw | `ref` and `div` edges (10 to 90 %) |
|---|---|---|---|---|
| tt, 20 samples | -0.75 to 6.56 (mean 1.72, sigma 2.1) | 1 in every sample | 35.2 to 35.3 | 85 to 88 ps, 79 to 82 ps |
| tt, no mismatch | 1.44 | 1 | 35.3 | 86 ps, 80 ps |
| ss, 1.71 V, 125 °C, no mismatch | 0.03 | 1 | 33.5 | 106 ps, 99 ps |
| ff, 1.89 V, -40 °C, no mismatch | 1.16 | 1 | 37.7 | 78 ps, 72 ps |

The offset limit of ±10 ps is the specification's. The block budget also asks for a 1 ps difference resolved within 12 ns and at most 0.1 mW at 40 MHz. The testbench edges at ss are slower than the 50 to 80 ps aimed for, because the inv_4 driver sees the wide input stages. At both process crossings the StrongARM stalls near balance (crossings note), which stands open as `bbpd_crossing_hang`.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Offset of about +135 ps at tt with `div` compared against a mid-rail level from a poly divider | The reference side had only half the overdrive and integrated slowly, so a full-swing `div` could still win the decision about 100 ps after the clock edge. That delay depends on the threshold voltage and would drift over corners. | Compare `div` with its own complement. The divider and its 9 uW static current were removed. |
| Offset of about +90 ps after that change | The clock buffer (about 104 ps) delays the sampling instant, while `div` reached the sense amplifier through two small inverters. | Pass `div` through a copy of the clock buffer with the same load, and load `ck` with a copy of the split stage's input. |
| Offset of 4 ps that depended on the previous decision, found when a 1 ps lag after a lead gave the wrong answer | The NAND latch loaded the two sense amplifier outputs with a gate capacitance that depended on the stored state. | Two inverters between each sense amplifier output and the latch. |
| Mismatch sigma of about 5 ps (6 samples at tt) with the front end at 0.42 um and 0.84 um | Delay mismatch of the small inverters in the clock and `div` paths. | Front end, dummy loads and sense amplifier widened three times. |
| `ref` and `div` edges of 117 to 130 ps in the testbench | An inv_2 driver for the pin, the logic input and the wire. | inv_4 driver. |
| Flip point moved by about 3 ps between a 5 ps and a 1 ps maximum time step | Numerical error of the decision at the coarser step. | 1 ps maximum step in the search and resolve runs. |
| Search state lost after the first step | A vector made with `let` before a transient stays in the previous plot and cannot be found afterwards. | The search keeps its state in control variables (`set`). |
| Offset about 1 ps low in every sample | The testbench decided after a 1.9 ns `ref` low phase, and `tail` was still about 66 mV below its value after the 12.5 ns phase at 40 MHz. | Every decision run starts from the voltages at the end of a full low phase. |
