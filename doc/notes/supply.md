# Supply ripple

The `supply` bench (model/supply_bench.py with benches/supply.sp) runs bias, regulator, DCO and level shifter with a 20 mV, 10 MHz sine on the tile rail, loaded as in the loop by 250 fF on `clk_out` and the divider's input inverter on `clk`. It reads the rising edges of `clk` at the 640 and 320 MHz codes of its own search, and its figure is the period's periodic response to the ripple.

## Codes

The codes are found by a search like the calibration's, each point run from its own operating point without ripple and read over four periods after the second rise of `clk`:

| Step | Points |
|---|---|
| range | band 0 at fine 63 and band 15 at fine 0 of ranges 1, 2, 0 and 3 in turn, until each target lies inside with 3 % to spare |
| band | a bisection at fine 32 for the slowest band still at or above the target, then the nearer of it and the next band, the lower on a tie |
| fine | fine 16 and 48 of that band, the code interpolated between them |

The two targets share each run of points, so the search took seven or eight short ngspice runs at each corner. Its codes are written to supply_codes.txt. The logic's search tries range 0 first, so at ff the bench's 640 MHz code is not the one that the logic stores (antler-tile, section Results). Whether the logic takes range 0 for N = 8 at ss, where the bench's 320 MHz code lies in range 1, has not been compared.

## Figure

Each target has one rippled run, with the sine from the operating point on and a time step of at most 20 ps. There is no clean run. From 150 ns on, the periods of consecutive groups of four cycles (40 groups at 640 MHz, 32 at 320 MHz) are fitted by least squares with a quadratic drift in time and the first three harmonics of 10 MHz. Each harmonic is divided by the four-cycle mean's own gain at its frequency (0.994 at 640 MHz and 0.975 at 320 MHz for the fundamental). The shift at a target is the peak of the fitted response over one ripple cycle, as a share of the mean period, plus two standard errors of that peak, taken at the peak's phase from the fit's covariance. `period_shift_pct` is the worse target. A standard error of 0.04 % or more, a tenth of the row's limit, fails the bench.

The edge of `clk` is shorter than a time step, so its crossings carry the interpolation error of the step. At about 40 ps the residue was near 0.1 % rms of a four-cycle period at 640 MHz at tt (CI time note, attempt 6) and at 320 MHz at ff, where this bench with a step of 1/80 of the period (39 ps, commit 24b7694) read a standard error of 0.050 % and failed. At 20 ps the residue is 0.009 % or less at every corner.

A scratch run of this bench at tt with long rippled runs (1.25 us at 640 MHz and 1.5 us at 320 MHz, the sine from the operating point) was fitted from 50 to 800 ns after the start and over 81 to 401 edges. The peak read 0.166 to 0.172 % at 640 MHz and 0.179 to 0.197 % at 320 MHz with every window, so the drift term takes up the regulator's settling after the operating point, and the fit's start at 150 ns is not critical.

## Results

`signoff sim signoff/pll.toml supply --corner X` on commit 2012510:

| Corner | Codes, 640 MHz | Codes, 320 MHz | Peak, 640 MHz (%) | Standard error | Peak, 320 MHz (%) | Standard error | `period_shift_pct` | Before |
|---|---|---|---|---|---|---|---|---|
| tt | range 1, band 3, fine 40 | range 0, band 8, fine 33 | 0.1669 | 0.0002 | 0.1861 | 0.0039 | 0.194 | 0.224 |
| ss | range 2, band 1, fine 31 | range 1, band 10, fine 23 | 0.2807 | 0.0014 | 0.2170 | 0.0044 | 0.284 | 0.310 |
| ff | range 1, band 11, fine 34 | range 0, band 15, fine 25 | 0.1150 | 0.0005 | 0.1167 | 0.0041 | 0.125 | 0.392 |

The figures before are those of the bench's earlier form, the largest change of a four-cycle period between a rippled and a clean run (clean-clone run on commit 13684aa at tt and ss, and on commit b3b5ca2 at ff). That reading carried the run's numerical noise, about 0.1 % rms at 640 MHz, in its largest single value.

| Corner | Search (CPU s) | 640 MHz run | 320 MHz run | Total |
|---|---|---|---|---|
| tt | 60 | 85 | 97 | 242 |
| ss | 59 | 79 | 100 | 238 |
| ff | 121 | 86 | 94 | 301 |

The two targets' runs are processes of their own and run at once. The bench took 111 CPU minutes over the three corners in its earlier form, with 533 s in the search and 1558 s in the 640 MHz process at ff.
