# Code crossing

`code_crossing` carries band, range and the integer part of the word into `efm_clk`. The fraction enters the modulator on the take, and its dither first reaches `fine` five `efm_clk` edges later, so the integer part must take the same five edges. Each take now enters a line of five stages that shifts on every edge: the take's own registers, which alone sample the `ref` sources, three stages of band, range and integer part, and the four fine candidates formed from the last stage.

## Overwritten takes

The first crossing loaded every take into one set of pending registers and applied them five edges later. Reference edges come fewer than five `efm_clk` edges apart at N = 8, 9, 13 and 14 (4, 4.5, 4.33 and 4.67 a cycle), in the search at /4 and while `efm_sel` switches, so the next take overwrote the pending codes and a new integer part reached `fine` about four edges before its fraction's dither. Each crossing of a whole fine code added a transient of one whole code, and near a whole code the loop's own steps turned these into a limit cycle that cut the detector's gain. The model's code path applies the integer part with its dither, so the model bench never saw it.

The code crossing test (tests/test_code_crossing.py) drives `code_crossing` and `efm` at each ratio's `efm_clk` rate and compares band, range and fine on every edge with the model's path. It also steps the word every three reference cycles across fine 28 (7163 and 7198) and inside fine 27 (7063 and 7098) and reads the span of the running sum of fine less the word. The spans below were read with the test's functions from the crossing of commit 31b58fd and from that of commit a0ba982.

| N | 8 | 9 | 10 | 13 | 14 | 16 |
|---|---|---|---|---|---|---|
| span across against inside a whole code, first crossing | 2.16 | 81.3 | 1.10 | 2.18 | 2.16 | 1.09 |
| the same, with the line | 1.10 | 1.09 | 1.10 | 1.12 | 1.12 | 1.09 |

At N = 9 the first crossing also left the mean fine code below the mean word, so its running sum drifts.

A scratch Icarus testbench ran `pll_logic` (the line of commit a0ba982 with the sequencer of commit 31b58fd, whose release timing does not act in tracking, against the first crossing) at N = 8 around the ff DCO table of the logic bench, scaled to place the stored word near a whole fine code, with 7 ps rms of white time error at the detector and 1.5 ps tones on the reference phase, through the whole calibration and 262144 reference cycles of tracking. The bandwidth was read from the tones as the model bench reads it.

| Crossing | Stored word | Trimmed step (units) | `div` error, rms | −3 dB |
|---|---|---|---|---|
| first | 9737, 7170 | 7.88, then its bound of 14.0 | 26.7, 24.9 ps | 0.07 to 0.20 MHz |
| line | 9717, 9737, 7175 | 4.56 to 5.12 | 5.9 to 7.0 ps | 1.20 to 1.26 MHz |

With the first crossing the word swung about 32 units every three reference cycles. One run with the line cleared `lock` once for 64 cycles, and its rerun with another noise seed did not, so those cycles were left out of its tone fit. The cause of that fall was not traced.

## Divider release

With the line alone the logic bench failed one of its 73 relocks (N = 8 to 16 at tt, 4137.5 ns against 4 us). A scratch copy of the logic bench that printed the codes at the divider's release found 34 releases in that run before the new codes had reached the DCO. The release followed a code load by two reference cycles, while the crossing takes up to eight `efm_clk` periods from the load (75 ns at /3 of 320 MHz). The first crossing had hidden this, because an overwritten take applied the newest codes one to three edges after their own take. The sequencer now holds the divider in reset for four reference cycles after a code load, and the logic bench fails a release before the codes arrive. On commit a0ba982 the logic bench passes, with the slowest relock at 2587.5 ns (2537.5 ns with the first crossing).
