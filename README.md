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

RESULTS_TABLE

Figures come from `signoff run signoff/pll.toml` or `signoff sim` on the schematic netlists (no block is drawn yet). Rows that are not met or not built stand in signoff/pending with their reasons.

### The closed-loop runs

The whole transistor deck (about 400 kit devices and the logic in d_cosim) runs at about 27 ms of CPU a time step at tt, so the 5 us run of the plan at 50 steps a DCO cycle takes LOOP_CPU. That is more than 30 minutes a corner, so the `loop` bench uses the two runs that the specification allows in its place:

| Run | Contents | Figures |
|---|---|---|
| transistor run | the whole transistor deck (spice/pll.spice) from the stored state, divider released 1 ns late, ten reference cycles after the release | right count of clk edges in every div period, correction of the right sign and size in the first cycles, `power_mw` over the last four cycles, and the divider's timing for the settling run |
| settling run | the product logic with a behavioural oscillator and dividers (tb/settling_cosim.sv), fitted to the DCO's periods and the divider's timing measured on transistors at the same corner, and the transistor bbpd, for 5 us | lock time, `locked` (lock set before the 1.6 us TIE window and held, on frequency, and the transistor run's checks passed), `tie_pp_ps` over the window |

Both start from the state that calibration would have stored: range, band and the 14-bit word solved from the DCO's periods at the codes the modulator visits, measured on transistors at the corner. `make loop-transistor` runs the whole transistor deck for the full 5 us once (bench `loop_transistor`, no row reads it), and its result is recorded below.

LOOP_TRANSISTOR

## Commands

| Command | Does |
|---|---|
| `make loop` | the main job: the typical-corner loop bench and its figures (`CORNER=ss` or `ff` for another corner) |
| `make test` | the tests: pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make loop-transistor` | the whole transistor loop at one corner, for the record (hours of CPU) |
| `make logic-bench` | the logic's self-checking bench and reset test in Icarus |
| `make dsm` | the modulator reference bench |

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog's ivlng, Icarus Verilog 13, Yosys (with read_slang) and Verilator for the logic, Python 3 with numpy, scipy, matplotlib, pytest and numba, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of signoff/pll.toml at the tt, ss and ff corners and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. .ci/run installs the Python packages into build/venv and runs `make test`.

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
