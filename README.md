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

## Results

Every figure below comes from one run of `make test` (`signoff run signoff/pll.toml`) on a clean clone, on the schematic netlists of spice/ with junction areas and estimated wire loads. No block is drawn yet, so no figure is from an extracted layout.

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| lowest DCO frequency | at most 320 MHz | 236.4 | 237.4 | 265.3 | `dco`, schematic |
| highest DCO frequency | at least 640 MHz | 755.6 | 745.4 | 833.8 | `dco`, schematic |
| band overlap | at least 25 % | 96.2 | 55.0 | 120.4 | `dco`, schematic |
| deterministic TIE at 640 MHz | at most 40 ps | 21.2 | 367.8 (no lock) | 23.7 | `loop`, settling run |
| lock reached and held | 1 | 1 | 0 | 1 | `loop`, settling and transistor runs |
| tile-rail power at 640 MHz | at most 14 mW | 2.42 | | | `loop`, transistor run (analog blocks and kit drivers, logic not included) |
| period shift from 20 mV at 10 MHz on the rail | at most 0.4 % | 0.235 | 0.114 | 0.270 | `supply`, schematic |
| phase detector offset, 20 mismatch samples | ±10 ps | -1.73 to 5.59 | | | `bbpd`, schematic |
| `vreg` at -40 and 125 °C | 1.35 to 1.45 V | 1.388 to 1.413 | 1.373 to 1.395 | 1.400 to 1.430 | `regulator`, schematic |
| clk_out duty cycle at 640 MHz | 45 to 55 % | 49.9 | 49.1 | 50.6 | `level_shifter`, schematic |
| runt pulses when gated | 0 | 0 | 0 | 0 | `level_shifter`, schematic |
| divider and prescaler count errors, prescaler glitches | 0 | 0 | 0 | 0 | `divider`, schematic |
| modulator cycle misses, plain and HK cycles at M = 2^9 | 0, 4, 131872229 | 0, 4, 131872229 | | | `dsm`, reference |
| Price's-theorem floor, published case | -64 ± 0.5 dB | -64.19 | | | `dsm`, closed form |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic`, Icarus |

Relock, bandwidth, random jitter, the model's agreement with the transistors, the logic's flow and the stretch rows wait for the model bench and the flow, and stand in signoff/pending with the ss rows. At ss the gear shift leaves about 0.9 ns of the 3.9 ns start error, because the DCO gain there is 16 % below typical and the gain trim is not built yet, so the loop is still slewing at the end of the run.

### The closed-loop runs

The whole transistor deck (about 400 kit devices and the logic in d_cosim) runs at about 27 ms of CPU a time step at tt (a 150 ns run of it took 135 s), so the 5 us run of "Tile clock generator architecture", section Verification, at 50 steps a DCO cycle takes over an hour of CPU a corner, and more than two with 200 steps a cycle in the TIE window. That is more than 30 minutes a corner, so the `loop` bench uses the two runs that the specification allows in its place:

| Run | Contents | Figures |
|---|---|---|
| transistor run | the whole transistor deck (spice/pll.spice) from the stored state, divider released 1 ns late, ten reference cycles after the release | 16 clk edges in every div period, a late `div` pulled in on every cycle after the loop's latency, by at least two proportional steps in all, `power_mw` over the last four cycles, and the divider's timing for the settling run |
| settling run | the product logic with a behavioural oscillator and dividers (tb/settling_cosim.sv), fitted to the DCO's periods and the divider's timing measured on transistors at the same corner, and the transistor bbpd, for 5 us | lock time, `locked` (lock set before the 1.6 us TIE window and held, on frequency, and the transistor run's checks passed), `tie_pp_ps` over the window |

Both start from the state that calibration would have stored: range, band and the 14-bit word solved from the DCO's periods at the codes the modulator visits, measured on transistors at the corner. `make loop-transistor` runs the whole transistor deck for the full 5 us (bench `loop_transistor`, which no row reads).

The `loop` bench used 24.1 minutes of CPU for its simulations at tt in the run above (19.3 at ss, 30.0 at ff), as its report in the run folder records. The whole 5 us transistor run has not been run yet and is listed in signoff/pending.

## Commands

| Command | Does |
|---|---|
| `make loop` | the main job: the typical-corner loop bench and its figures (`CORNER=ss` or `ff` for another corner) |
| `make test` | the tests: pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make loop-transistor` | the whole transistor loop at one corner, for the record (hours of CPU) |
| `make logic-bench` | the logic's self-checking bench and reset test in Icarus |
| `make dsm` | the modulator reference bench |

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog's ivlng, Icarus Verilog 13, Yosys (with read_slang) and Verilator for the logic, Python 3 with numpy, numba and pytest (the phase-noise model and the plots will add scipy and matplotlib when they land), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of signoff/pll.toml at the tt, ss and ff corners and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. .ci/run installs the Python packages into build/venv and runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and pll.spice, the top level |
| benches/ | ngspice decks of the block benches |
| rtl/ | the loop logic and the modulator |
| tb/ | logic testbenches and the co-simulation wrappers |
| model/ | the modulator reference, the loop model, the measurements and the command benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests |
| doc/ | design review, design notes of each block |
