# Modulator

## Error-feedback modulator

The fine code is dithered by an error-feedback modulator of order L with a multilevel midtread quantizer of step M and the maximum-sequence-length output feedback path a/M z^-1 of Hosseini and Kennedy ("Architectures for Maximum-Sequence-Length Digital Delta-Sigma Modulators", Section III). With H(z) = 1 - (1 - z^-1)^L the quantizer input is

v[n] = x[n] + a k[n-1] - sum over i of h_i e[n-i],

the level is k[n] = floor((v[n] + M/2) / M), and the error is e[n] = k[n] M - v[n], which lies in (-M/2, M/2]. The output y = kM then has STF = 1/(1 - a/M z^-1) and NTF = (1 - z^-1)^L/(1 - a/M z^-1), so the DC gain is M/(M - a) and the mean level is x/(M - a). With a = 0 the path is absent and the modulator is the plain one.

The reference (model/efm.py) is bit-exact integer arithmetic. Its state is (e1, ..., eL, y1), the last L errors, newest first, and the last level. The zero state is all zeros.

| Function | Returns |
|---|---|
| `efm_run(x, order, modulus, a, steps, state=None)` | levels k[0..steps-1] and the final state, x an integer or `steps` integers |
| `cycle_length(x, order, modulus, a, state=None, limit=None)` | exact period of the cycle the trajectory falls into, 0 past `limit` steps |
| `return_time(x, order, modulus, a, state=None, limit=None)` | steps until the whole state first equals the start again, 0 past `limit` |
| `cycle_survey(x, states, order, modulus, a, limit)` | `cycle_length` for many start states at one input |
| `scaled_fraction(frac)` | the product modulator's input for an 8-bit word |
| `product_run(frac_sequence, state=None)` | the product modulator's dither after each `efm_clk` edge and its state |
| `product_dither(frac_sequence, state=None)` | the dither alone |

Every function raises ValueError for an order below 1, a modulus below 1, a outside 0..M-1, and a non-integer or garbled input or state. Runs of up to 64 steps are computed in Python and longer runs in a numba kernel (package `numba`).

## Product modulator

The product modulator has L = 2, M = 256 and a = 5, so the effective step is the prime 251. Its input is the fraction byte of the word scaled by 251/256 and rounded half up, x = (251 f + 128) >> 8, which maps 1..255 onto 1..250 and cancels the DC gain 256/251. The mean dither is then f/256 within 0.5/251 of a code. The word 0 is given the input of the word 1 (mean 1/251), because after any other word a zero input falls into a cycle of 251 steps (see the failures below).

The second-order recurrence v[n] = x[n] + a k[n-1] - 2e[n-1] + e[n-2] is rearranged for timing. Writing e[n-1] = k[n-1] M - v[n-1] gives

v[n] = 2 v[n-1] + (x[n] + e[n-2]) + (a - 2M) k[n-1],

in which the middle term is known a cycle early. The register `state` holds w = v + M/2 = 256 k + b, so the level is its top three bits and the error is M/2 - b. Then 2w[n-1] = 512 k[n-1] + 2 b[n-1], the term 512 k[n-1] cancels -2M k[n-1], and

w[n] = 2 b[n-1] + U_j, with U_j = x[n] - b[n-2] + a j,

where j = k[n-1] selects one of four sums precomputed a cycle earlier. The adder has two operands, 2b (9 bits) and U_j (10 bits, signed), and its result lies within -250..758, so no bit is lost. The scaling, the level offset a j and the subtraction of b each have a pipeline stage of their own, so the recurrence is the longest path.

| Register | Width | Reset | Content |
|---|---|---|---|
| `scaled_q` | 8 | 0 | scaled fraction |
| `input_down`, `input_hold`, `input_up`, `input_up2` | 10, signed | a j | scaled fraction + a j, for j = -1, 0, 1, 2 |
| `sum_down`, `sum_hold`, `sum_up`, `sum_up2` | 10, signed | a j - 128 | U_j |
| `state` | 11, signed | 128 | w = v + M/2, `dither` = bits 10..8 |

The reset values are the zero state with a zero input in the pipeline, which the zero state holds, so the reset adds a pure delay. The word on `frac` at edge n first shows in `dither` after edge n + 3. `product_run` includes this latency, with the three pipelined inputs as the last three entries of its state. The range of v (-378..630 for every word sequence from reset) and the dither range of -1..+2 were found by enumerating every state reachable from reset under every sequence of inputs 0..250 (128265 states, test `test_product_levels_within_three_bits`).

`tests/test_efm_rtl.py` runs rtl/efm.sv under Icarus with tb/tb_efm.sv for 13 constant words, words changing every cycle and every sixth cycle, and an alternating 0 and 255, 600 cycles each from reset, and requires every sample to equal `product_dither`.

## Bench `dsm`

`python3 model/dsm.py` prints the figures below.

| Figure | Content | Result |
|---|---|---|
| `cycle_cases` | cases measured for `cycle_misses` | 568050 |
| `cycle_misses` | cases whose cycle is not (M - a)^L | 0 |
| `plain_m9_cycle` | cycle at L = 3, M = 2^9, x = 256, a = 0, from the zero state | 4 |
| `hk_m9_cycle` | shortest cycle at L = 3, M = 2^9, x = 256, a = 3 | 131872229 |
| `price_floor_db` | raised floor for the published case | -64.192 |

The cases are L = 1 to 3 at n0 = 3 and 4 (a = 1 and 3) with every start state, L = 1 to 3 at n0 = 5 (a = 1) with ten seeded start states per input, and the product modulator for every word from reset and ten seeded states. Every start state means every error register in (-M/2, M/2] with the level register at every value from 1 - 2^(L-1) to 2^(L-1) + 1. The inputs are 0..M-1 less the multiples of M - a, which hold the output at a whole level (input M - a behaves as input 0 with every level raised by one).

Cycles are measured exactly by comparing whole states. Most start states are transient, because the map is many-to-one outside its cycle, so a cycle is the period of the cycle that the trajectory falls into, found by Brent's method. For each input the cycle is measured once and tabulated, and every start state is followed until it meets a state of that cycle. A start that does not meet it within 4(M - a)^L + 4096 steps is measured on its own. For `hk_m9_cycle`, each of four starts (the zero state and three seeded states) is run 65536 steps and the exact return time of the settled state is measured, with a limit of 509^3 + 1 steps. A start not yet on its cycle gives 0, which fails the figure.

The bench uses about 14 s of CPU in one thread, of which about 6 s is numba compilation.

## Price's-theorem floor

model/price.py predicts the floor raised by a cubic g(x) = a0 + a1 x + a2 x^2 + a3 x^3 after the modulator, following Hosseini, Kennedy, Lewis and Levy ("Prediction of the Spectrum of a Digital Delta-Sigma Modulator Followed by a Polynomial Nonlinearity", Sections III and IV). The quantization error is white and uniform over a step of 2/2^QNOB and is shaped by (1 - z^-1)^L, and the output is the constant U plus this shaped error, taken as Gaussian. Price's theorem makes the output autocorrelation a cubic in the input autocorrelation, and the floor near DC is the sum over every lag of that cubic less its value at R_x = U^2. The value is the density a periodogram normalised by its window energy shows.

| Case | Floor |
|---|---|
| a0 = 0.005, a1 = 1.01, a2 = 0.011, a3 = 0.0011, U = 1/128, QNOB = 4, L = 3 | -64.19 dB (published -64 dB) |
| the same with a2 doubled | -58.18 dB |
| the same with L = 2 | -75.40 dB |

Note that a0 and a1 do not move the floor, because the shaped error sums to zero over its lags. The floor is set by a2, and a3 adds little at this level.

## Design failures

**Zero state off the cycle.** The cycle was first taken as the return time of the start state. At M = 2^9, x = 256, a = 3 the zero state did not return within 509^3 + 1 steps, and at n0 = 3 and 4 most start states never returned. The map is many-to-one outside its cycle, so these states are transient. Cycles are now the period of the cycle reached (Brent's method), and the 509^3 figure is the return time of a state settled for 65536 steps.

**Inputs that are multiples of M - a.** Input 0 and input M - a never reach (M - a)^L: from the zero state the output is constant, and from other states they fall into cycles of (M - a)^j with j < L. They are left out of the count, because their mean output is a whole level, and the product modulator never receives them (next failure).

**Zero fraction after a non-zero word.** With the floor or rounded scaling alone, the word 0 gives input 0, and after any other word the product modulator then runs a cycle of 251 steps with dither of -1, 0 and +1 (a tone at f_efm/251, 850 kHz at N = 16). The floor scaling also mapped the word 1 to 0. The scaling now rounds, and the word 0 takes input 1, so every word has the 251^2 cycle from every state.

**Survey time.** Measuring every start state by Brent's method took 105 s for n0 = 4, L = 3 (573440 states). Tabulating the cycle once per input and following each state to it takes 0.4 s.

**Kernel speed.** The numba kernels first ran at 50 to 90 ns a step because the step and compare helpers were not inlined and slices were taken inside the loop. Inlining them (`inline="always"`) and indexing in place gives about 11 ns a step, 1.5 s for 509^3 steps.

**Recurrence timing.** The recurrence does not yet time at 3.6 ns. It was taken through the stock flow alone (sky130hd, ss_100C_1v60 Liberty, 3.6 ns clock with 5 % late derate, up to the clock tree). The adders are mapped as ripple chains of full adders or majority cells at about 0.75 ns a bit, so the path from `state` through the select and the add back to `state` needs 5 to 7.5 ns, and the slack after repair was -1.8 to -4.3 ns. The spread comes from the adder mapping and the arrangement (select before or after four parallel adds, an explicit prefix adder in the source), and none of them came close. Mapped with a plain delay-driven ABC script and timed without wires, the path is 0.9 ns clock to output, 1.3 ns select, 2.1 ns add and 0.3 ns setup (slack -1.3 ns), and a 10-bit state selected by its bits 9..8 did no better. The first arrangement also added the level offset in the scaling stage, which made the `frac` path the longest, so the scaling, the offset and the subtraction of b now have a stage each (latency 3). A bare 10-bit register-to-register add takes 3.26 ns in the same setting (slack +0.03 ns), so any select in the loop breaks 3.6 ns at this corner, and the recurrence needs about 4.1 ns. At N = 12 the locked `efm_clk` period is 4.17 ns, and 3.6 ns is reached only when the DCO runs about 17 % above the N = 12 target.

Note also that OpenSTA does not read the `output signed` port of a netlist written by Yosys, so `efm` cannot be the top of a netlist that the flow reads. Inside `pll_logic`, flattened, it is not affected.

**Cancellation in the floor.** The linear case gave -2e-18 instead of 0, because the a1 term cancels across lags only in exact arithmetic. The lag sums of the powers of the shaped autocorrelation are now formed in integers, so the first power is exactly zero.
