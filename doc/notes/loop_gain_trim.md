# Bandwidth of the crossover rule and the loop-gain trim

**Failure.** With the range capacitors the DCO's σ at N = 16 fell to 6.7 to 6.9 ps at tt and ff, and the gain trim's steps by the crossover rule gave a tracking bandwidth from σ of 1.14 to 2.15 MHz at tt, 0.61 to 1.55 MHz at ss and 1.54 to 2.56 MHz at ff over the ratios, against 0.65 to 1.35 MHz (`signoff sim signoff/pll.toml model` on commits 40737be and 5d9c676).

**Cause.** The rule holds β/σ at a fixed σ, and the gain trim measures only the DCO's gain, so a σ that changes with the corner, the ratio or the step is not seen. Lower steps let more of the DCO's flicker through, so σ grows and the bandwidth falls faster than the step. At ff, constants of 6.3, 7.3, 8.9 and 10.2 MHz per unit of β/σ in place of 5.1 gave 1.01 to 2.09, 0.62 to 1.45, 0.43 to 0.96 and 0.38 to 0.71 MHz, with 3, 8, 18 and 19 lock drops against 1 (the same run with the constant changed in the mirror).

**Fix.** The loop-gain trim (loop logic note, section Loop-gain trim) reads the loop gain from the loop itself and holds it at 88/1024 a cycle, and the model reads the bandwidth from tones on the reference phase (model note, section Model). The clean-clone run on commit 43bbe70 gave 0.77 to 1.06, 0.83 to 1.10 and 0.84 to 1.02 MHz at tt, ss and ff, where σ gives 0.66 to 1.31, 0.81 to 1.44 and 0.77 to 1.23 MHz, and 7, 7 and 5 lock drops against 2, 6 and 1.

**Target.** It was set on the bandwidth from σ, before the tones were built, by model reruns from the block data of `signoff sim signoff/pll.toml model` at each corner on commit 7982ebf: 97/1024 gave 1.00 to 1.41 MHz at ff and 0.77 to 1.41 MHz at tt.

**Last step stored.** Storing the step after the last of 16 calibration windows left it wandering with each window's estimate, and at ff the bandwidth from σ spread from 0.57 to 1.26 MHz at a target of 91/1024. Steps of 1/8 in the first 8 of 24 windows and the mean of the last 16 gave 0.66 to 1.00 MHz at the same target (model reruns from the ff block data).

**Noiseless logic bench.** With a noiseless detector the limit cycle set the detector's gain in proportion to the step, and the trim ran to its lower bound of half the rule at most ratios. With Ki/Kp = 1/32 the integral could then no longer follow the bench's 30 K ramps, which dropped lock 198 and 240 times beside the moves, and one relock took 4137.5 ns (`make logic-bench`). The bench's detector now sees 8 ps rms of white time error, tracking runs at Ki/Kp = 1/16, and the bench passes with trimmed steps of 4.06 to 9.06 word units at tt (commit 7982ebf).

**Tracking windows.** The model runs none. Run once outside the bench at N = 16 from the calibration's step for eight windows of 2^18 cycles, on the block data above, the step moved from 5.69 to between 5.81 and 6.25 at tt and from 4.94 to between 4.69 and 4.94 at ff. Those runs dropped lock about once every 43 us.
