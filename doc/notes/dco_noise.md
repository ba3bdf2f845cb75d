# DCO noise bench

The `dco_noise` bench (model/dco_noise.py) gives the model's estimate of the DCO's phase noise at the N = 16 code of its own search, without the rest of the `model` bench, so that its rows and the planted fault of the DCO's current path can run at every corner within a few CPU minutes. It holds every block in `cell`, as the `model` bench does, and runs the tuning chain of that bench (bias, regulator, DCO, level shifter, spine capacitor and the divider's input inverter).

## Code

The code is found with as few points as the calibration's search reads, each run from its own operating point and read over three periods after the second rise of `clk`:

| Step | Points |
|---|---|
| range | band 0 at fine 63 and band 15 at fine 0 of ranges 1, 2, 0 and 3 in turn, until 640 MHz lies inside with 3 % to spare |
| band | fine 32 of the bands that a bisection on the search's count (64 reference cycles of `efm_clk` at /4) and its neighbours need, the band whose count lies nearest 256 |
| fine | fine 0 and 63 of that band, a quadratic through fine 0, 32 and 63, and the word solved with the modulator's dither shares |

The logic's search tries range 0 first, so at ff the bench's code is not the one that the logic stores (antler-tile, section Results). The `model` bench takes its code from the DAC's operating-point curve, so the two benches can differ by a code or two (fine 41 here against 39 in the model bench at tt). A first run at fine 43 (a linear fit) read every path within 0.22 dB of the run at fine 41.

## Estimate

The bench then runs the impulse sensitivity (20 charge kicks on each ring node) and .noise at 20 bias points of the oscillating ring with the functions of the `model` bench, and splits the noise into each stage's own devices, the shared bias lines and `vreg` (loop model note). It prints the phase noise at 640 MHz at 1 MHz from the carrier by path (`pn_own_dbc`, `pn_shared_dbc`, `pn_vreg_dbc`) and in total (`pn_1mhz_dbc`), and the shared lines and the total at 100 kHz (`pn_shared_100k_dbc`, `pn_100k_dbc`). The report in dco_noise_report.txt also gives every path at 10 kHz and 10 MHz.

The rows are the DCO's budget of "Tile clock generator architecture", section Timing jitter and bandwidth:

| Row | Figure | Limit |
|---|---|---|
| `dco_shared_noise` | `pn_shared_dbc` | at most -109 dBc/Hz |
| `dco_shared_noise_100k` | `pn_shared_100k_dbc` | at most -79 dBc/Hz, the shared lines' -109 at 1 MHz carried down a 1/f³ slope |
| `dco_noise_total` | `pn_1mhz_dbc` | at most -100 dBc/Hz |
| `dco_noise_total_typical` | `pn_1mhz_dbc`, tt only | at most -103 dBc/Hz |

The shared lines' filters do their work below the loop bandwidth, so a slip in them shows at 100 kHz and hardly at 1 MHz. The planted fault `circuit_line_cap_side` ties the NMOS line's capacitor to the diode side of its resistor, and `dco_shared_noise_100k` must fail with it at every corner.

## Results

`signoff sim signoff/pll.toml dco_noise --corner X` on commit 24b7694, and the same on a copy of it with tests/faults/circuit_line_cap_side.patch applied. The estimate is from simulated sensitivities and device noise.

| Corner | Code | Own | Shared | `vreg` | Total | Shared at 100 kHz | Total at 100 kHz | With the fault: shared at 1 MHz and 100 kHz, total |
|---|---|---|---|---|---|---|---|---|
| tt | range 1, band 3, fine 41 | -98.5 | -120.1 | -103.7 | -97.3 | -84.7 | -69.7 | -109.8, -64.4, -97.8 |
| ss | range 2, band 1, fine 32 | -99.0 | -116.0 | -101.2 | -96.9 | -85.7 | -69.1 | -109.5, -66.1, -97.2 |
| ff | range 1, band 11, fine 32 | -99.3 | -121.0 | -105.3 | -98.3 | -83.8 | -70.3 | -109.3, -63.7, -98.9 |

Every figure is in dBc/Hz at 640 MHz. The paths agree within 0.5 dB with those of the `model` bench in the clean-clone run on commit 13684aa. The fault leaves the shared lines within -109 dBc/Hz at 1 MHz and raises them by 20 dB or more at 100 kHz, where `dco_shared_noise_100k` fails at every corner. The totals miss both budget rows at every corner and stand in signoff/pending until the quieter DCO lands. With the fault the bench took 107, 110 and 212 CPU seconds at tt, ss and ff, against 33 to 88 CPU minutes for a rerun of the `model` bench.

| Corner | Search (CPU s) | Impulse sensitivity | .noise | Total |
|---|---|---|---|---|
| tt | 18 | 87 | 10 | 115 |
| ss | 29 | 79 | 6 | 115 |
| ff | 51 | 88 | 49 | 188 |
