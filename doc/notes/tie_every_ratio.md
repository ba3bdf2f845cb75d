# Noiseless TIE at every ratio

The row `tie_every_ratio` holds the model's noiseless TIE of the DCO's edges, worst over N = 8 to 16 and all 256 constant fractions, to at most 40 ps. The `model` bench at tt on commit 2882f06 (`signoff sim signoff/pll.toml model --corner tt --out build/model-tt`) gave 49.5 ps at N = 8. The ratios below were replayed from that run's block data with `tones.tie_over_fractions`, every fraction, the search's range, band and trimmed steps at each ratio.

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| worst TIE, tt (ps) | 49.5 | 41.0 | 40.7 | 31.9 | 32.1 | 37.6 | 36.4 | 37.8 | 30.8 |
| median over fractions (ps) | 36.4 | 33.3 | 30.6 | 26.7 | 25.0 | 31.3 | 30.2 | 28.7 | 25.7 |

The TIE has three parts. The modulator's own phase is LSB × T_efm × (e[n] - e[n-1]), and over 8 us it spans 1.95 to 1.98 LSB × T_efm at every fraction, 29 ps at N = 8 (fine LSB 0.236 %, T_efm = 6.25 ns). The bang-bang limit cycle adds about 10 ps at the trimmed step of 7 units (9.7 ps with an ideal fractional code in place of the modulator). The third part is the loop's own tracking of the modulator's phase at the detector. With a whole number of modulator steps in a reference period (4 at N = 8, 5 at N = 10 and 15), the detector samples that phase at the same point of the modulator's pattern, and for fractions near k/4 at N = 8 the samples drift slowly across the whole span, so the loop follows them and the excursions add. That part is 9 to 13 ps at the worst fractions, whatever the tracking step.

The TIE at N = 8 therefore cannot fall much below 29 ps plus the limit cycle while each dither level lasts one `efm_clk` period, and the prescaler cannot go faster than /2 there. The figures below are from the same replay at N = 8 with every fourth fraction, on the plan's linear tuning table (`loop_model.default_table`), whose baseline is 48.5 ps worst and 39.8 ps median.

| Change at N = 8 | Worst (ps) | Median (ps) | Kept |
|---|---|---|---|
| tracking step 5 units instead of 7 | 46.3 | 36.0 | no |
| tracking step 3 units | 46.3 | 33.3 | no, and 1 unit loses lock (528 ps) |
| word taken by the modulator every 5th, 3rd or 7th `efm_clk` edge, not once a reference period | 51.6, 55.1, 73.2 | 42.6, 40.5, 48.7 | no |
| latency from the word to the code 3 or 1 `efm_clk` edges instead of 5 | 45.6, 44.4 | 39.2, 37.9 | no, the synchronizer and the modulator's pipeline set it |
| `div` edge in the middle of an `efm_clk` period | 44.9 | 39.3 | no, the divider's release sets this phase |
| middle of the period, tracking step 5, latency 3 | 40.8 | 34.0 | no |
| each period's four dither levels reordered within the reference period | 130.4 | 70.8 | no |
| one dithered and one undithered DCO cycle a period (below) | 34.6 | 28.0 | model yes, RTL not yet |

A smaller tracking step also narrows the tracking bandwidth at N = 8 in proportion, and the bandwidth row leaves only about 25 % of room for it.

**Split period.** At /2 the period's two DCO cycles can carry different codes: the dithered code while `efm_clk` is high and an undithered code while it is low, the pair summing to twice the word. The modulator then takes the doubled word's fraction, its dither lasts one DCO cycle instead of two, and its share of the TIE halves. The modulator and its input scaling are unchanged. The undithered code must be the word rounded with hysteresis (32 units past the half code), because a code that changes at a fixed fraction toggles with the loop's steps around it and moves the phase at the detector by a whole LSB × T_dco each time. Without the hysteresis the `div` edge in the middle of the period gave 44.7 ps at fractions near 128. With it, the worst over every fraction at tt was as below (detector at the period's edge and in its middle; /3 with one dithered and two undithered cycles, as `efm_clk` is high for one period of three).

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|
| worst TIE at tt, split, edge / middle (ps) | 31.6 / 32.1 | 30.9 / 29.0 | 28.6 / 26.6 | 24.5 / 24.0 | 22.8 / 22.1 | 26.3 / 25.0 | 23.1 / 23.2 |

The RTL version (the code crossing forming the pair and the static code from `efm_sel`, with the logic bench's oscillator timing each `efm_clk` phase at its own code) failed the logic bench with 30 failures: relocks of 4.1 to 5.7 us after ratio changes, lock falls on the temperature ramps and no relock after the 2 % frequency steps. The oscillator change alone, on the present crossing, gave 2 failures (a relock from N = 9 to 14 in 4137.5 ns, the fifth window, and the -3 ns phase wander not clearing lock), so most of the failures come from the split codes in the loop. The cause was not found, so the change is not in the design and the row stays pending at 49.5 ps. When it is taken up again, the tracking step of every split ratio must be trimmed again, because the modulator's share of the detector's error falls and the bandwidth would rise by up to about 30 % at N = 8. The transistor loop at N = 16 and the DAC's response to a code held for one DCO cycle were not run.
