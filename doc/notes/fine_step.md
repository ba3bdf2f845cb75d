# Fine step

The fine step bench (benches/fine_step.sp) runs bias, regulator, DCO and level shifter with the loads of the tuning deck at the N = 16 code of the `dac` bench's search, which at ff is not the code that the logic stores (antler-tile, section Results). Range and band are held, and every fine bit moves on one edge at 300 ns through the 1 kohm of its code pin. Its two runs hold 2.3 us of the chain each, about 25 CPU minutes at ff, so the bench is a make target outside CI, one corner a call (`make fine-step CORNER=ff`, bench `fine_step` of signoff/pll.toml, which no row reads). It takes range and band from the `dac` bench's search and solves the N = 16 code from that bench's DAC curve, then writes the codes and a time step of a twentieth of the period into the deck and runs it twice at once, each in an ngspice process of its own and from its own operating point: 8 codes up from the code, and back to it from the code 8 above. A code within 8 of the top steps from 8 below it.

model/fine_step.py reads the rising edges of `osc` at the middle of its swing. The settled change is the mean frequency from 1.7 to 2 us after the edge less the mean over the 100 ns before it. `fine_step_pct` is the largest gap between any mean over eight periods lying wholly from 25 ns to 2 us after the edge and the settled frequency, as a share of the change, the worse of the two steps, against the 10 % of the DCO's budget in "Tile clock generator architecture", section Block ports and budgets. A change against the sign of the code step, a record that does not span its windows, or a missing step fails the bench. The bench also fits a share at once and a lag to each step over whole eight-period means and prints the fit farther from a whole step (`step_share`, `step_tau_us`). The model no longer reads the fit and applies every code change at once, because the fit stops above a whole step.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| `fine_step_pct` (up, back) | at most 10 % | 21.21 (11.81, 21.21) | 40.23 (22.70, 40.23) | 11.05 (8.06, 11.05) |
| range, band, code | | 1, 3, 39 | 2, 1, 31 | 1, 11, 33 |
| `step_share` (lag) | | 1.254 (0) | 1.458 (0) | 1.143 (0) |
| CPU of the two runs | | 413 s | 369 s | 1189 s |

The figures are from `make fine-step` at each corner on commit 53027e8 (ff on commit 7f152d8, the same bench). At tt and ss they equal those of the model bench, which ran the step before it became a make target (clean-clone run on commit 13684aa, 21.2 and 40.2 %). At ff the DAC curve puts the code at 33 where the model's table and curve put it at 34, and the figure reads 11.05 % against the 10.5 % of the clean-clone run. At tt the up step changes the frequency by +12.03 MHz (+1.885 %) and the back step by -11.30 MHz (-1.739 %). Both run past their settled change right after the edge, by 11.8 % and 21.2 % of it at 32 ns, and their means return to within about 4 % of the change after about 100 ns up and 300 ns back. The overshoot is the regulator's. In scratch runs of both steps over 300 ns that also wrote the DCO's nodes, `vreg` rose by 2.1 mV at the up edge and fell by 2.2 mV at the back edge, then returned over about 300 ns with the same shape as the frequency, which follows it at about 0.17 % a mV. `dump` moved by about 20 mV at once, `pline` followed `vreg` and `nline` moved by less than 0.1 mV. With the regulator's output replaced by an ideal source at the same 1.404 V, the back step's means stayed within about 4 % of the change from 10 ns on, which is the run's own noise. Why `vreg` moves with the step rather than against the added load is not traced. The shunt on `vreg` of the plan's revision 4 (`vreg_shunt` in signoff/pending) is meant to hold `vreg` at code steps and is not built. An overshoot is not a lag, so the fit reads a share above 1 with no lag at every corner.

The two runs used 568 and 575 s of CPU at tt on commit f8cc01e, run at once beside other work (cpu_seconds.txt of the run folder), and 206 and 207 s on commit 53027e8 under a lighter load. The earlier pair's setting (a tenth of the period) took 308 s for 1 us of the still run beside the run at a twentieth, so its 1.8 us would have taken about 555 s under the same load, and the bench costs about twice that. At ff they took 625 and 563 s.

## Spread of the eight-period means

The spread was numerical. The earlier pair of step runs used a time step of a tenth of the period and read `clk`. A still run of 1 us at tt without a step (range 1, band 2, fine 20, scratch deck of the tuning chain) gave eight-period means of `clk` spread by 0.30 % rms and 1.34 % peak to peak. The spread fell as one over the averaging length (2.07 % for single periods, 0.55 % over 4, 0.089 % over 32), which is white error on the edge times rather than a wandering frequency. The level shifter's edge is far shorter than the time step, so its crossing falls between points a median 104 ps apart. Over the same run `vreg`, `nline` and `pline` moved by less than 0.5 mV and `dump` by 1 to 3.5 mV, and the frequency glided by 0.17 % over the first 0.6 us after the ring started. That glide is physical and slow, so it sets where the code edge may fall but not the spread.

| Still run, 1 us at tt | Eight-period spread, rms | Mean frequency | CPU | Kept |
|---|---|---|---|---|
| step of T/10, `clk` (the earlier runs) | 0.293 % | 637.50 MHz | 308 s | no |
| step of T/10, `osc` | 0.072 % | 637.50 MHz | same run | no |
| step of T/20, `clk` | 0.127 % | 638.27 MHz | 310 s | no |
| step of T/20, `osc` | 0.024 % | 638.27 MHz | same run | yes |
| step of T/40, `clk` (fine 20 of band 2) | 0.038 % | | 357 s, not beside the others | no |
| step of T/10, reltol 1e-4 (fine 20 of band 2) | | | stopped unfinished after 272 s | no |

The rows at fine 39 of band 3 (the bench's code at tt) ran side by side. At a tenth of the period the ring's own solution is not converged either, since its mean frequency reads 0.12 % below that at a twentieth and its `osc` means still spread by 0.07 %. Because ngspice's error control, not the step limit, sets most time points, the finer step costs about the same CPU. The bench therefore uses a twentieth of the period and reads `osc`, whose edge is slow enough for a linear crossing.

