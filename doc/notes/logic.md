# Loop logic

The loop logic (`pll_logic`) closes the bang-bang loop between the detector's `up` and the DCO codes, calibrates every ratio after power-up and holds the result in its register block, whose fields are listed in the register table of the project README. Everything runs on `ref` except the code bank, the modulator and the `efm_clk` counter, which run on `efm_clk`. The two domains meet in a toggle-synchronised code crossing and a Gray-coded count crossing, and each releases its reset through its own synchroniser.

| Module | Clock | Contents |
|---|---|---|
| `sequencer` | `ref` | start-up wait, filter bypass, search, trim, pair and range steps, lock sequence, ratio writes, band step in lock, registers |
| `loop_core` | `ref` | `pi_filter` and `lock_detect`, mirrored bit for bit by model/logic_mirror.py |
| `step_table` | `ref` | proportional and integral steps from the trim count |
| `code_crossing`, `count_crossing` | both | band, range and fine into `efm_clk`, the `efm_clk` count into `ref` |
| `efm` | `efm_clk` | second-order error-feedback modulator |

## Sequences

After reset `bias_en` rises and `filter_bypass` with it, and both wait 800 reference cycles (20 us). `filter_bypass` then falls, and rises again for 40 reference cycles from every change of the range register: in the search's range trials, the range-end counts of the step measurement, a ratio write that loads another range and a range step in lock. It rises on the edge that changes the register, about eight `efm_clk` periods before the range reaches the DCO through the crossing.

Each ratio is searched (range, then band by bisection, 64 cycles at /4 a count), its fine ends checked and its gain trimmed (fine 16 and 48, 128 cycles each). At N = 16 every band is counted at fine 32 over 256 cycles, and each band pair step is computed as soon as its second band is counted. Band 0 and band 15 of every range up to one above that of N = 16 are counted next, and the steps of each boundary follow as soon as both of its ranges are in. Counts are held modulo 1024 and unwrapped from an anchor, the sum of the trim's two 128-cycle counts of the band of N = 16, so only the previous count is kept. One lock per ratio stores range, band, trim count and the settled word.

Acquisition is a slew of 256 ps a cycle with the integral frozen, then gears that halve the proportional step down to the trimmed tracking step, then tracking. `lock` is set after two good 32-cycle windows (8 to 24 `up`, no run over 16, `efm_clk` count within one count of 32N/d).

| Event in lock | Detected by | Then |
|---|---|---|
| count of `up` outside 4 to 28 | two such windows in a row | gears from the gentle step (64 ps), integral kept |
| `efm_clk` count more than two counts from 32N/d | one window | the word sits on the integral for one window with the divider in reset, the integral moves by that window's error (8192/D word units a count), the divider is released and the slew runs |
| integer part of the word at 1 or 61 | one edge | slew |
| no lock for 8 us | | `out_en` falls and the ratio is searched again |

A frequency error above 1 % cannot be pulled in by the slew, whose proportional step is 1 % of frequency with the integral frozen, and a 2 % error gives balanced decisions through its cycle slips. The held window measures the whole error even when the step arrived in the middle of the window that cleared `lock`.

## Verification

| Check | Command | Result |
|---|---|---|
| logic bench, both runs | `make logic-bench` | `failures = 0` |
| reset test | `make logic-bench` | `reset_unknowns = 0` |
| mirror against the RTL | `python3 -m pytest tests/test_logic_mirror.py tests/test_logic_cosim.py tests/test_logic_acquisition.py` | 33 passed |
| acquisition table, 20 seeds | `python3 model/acquisition.py` | worst 3.20 us (tt and ff), 2.40 us at ss, 0 of 4500 runs lost lock again |
| flip-flops and area, typical Liberty, unplaced | `make logic-area` | FLOPS flip-flops, AREA um² |
| `efm_clk` setup slack, slow Liberty, 3.6 ns | `make efm-timing` | SLACK ns |

The logic bench's lock cases, at N = 16 from the tt calibration with `out_en` watched:

| Case | Result |
|---|---|
| DCO 2 % fast, then back | `lock` cleared within two windows, regained PLUS and MINUS after the fall |
| reference phase step of +3 ns and −3 ns | `lock` cleared by the count of `up` and regained, word frequency within WANDER % |
| start-up | `filter_bypass` high from `bias_en` for the 80-cycle wait of the bench (800 in the second run) |
| every range change, including the in-lock range step | the change reaches the DCO inside a pulse that ends 40 cycles after it |

Figures are from commit COMMIT.

## Design failures

**Frequency step in lock.** The first version of the frequency rule cleared `lock` and restarted the slew. In the logic bench a 2 % step then never relocked, and `out_en` fell after 8 us, because the slew's 1 % step cannot hold the phase against 2 % with the integral frozen. Correcting the integral by the error of the window that cleared `lock` relocked the +2 % step in 2.4 us but not the −2 % step within 4 us, since that window had seen only part of the step. The integral is now corrected from a held window of its own, and the divider is realigned at its end. Both steps relock (table above).

**Area.** The logic mapped 1388 flip-flops (101,884 um²) with sixteen pair counts and eight range-end counts kept for the step computation, copies of the first and last pair count, two range-step registers that no move or address reads, and separate counters for the start-up wait, the counts, the divider and the lock timeout. The steps are now computed as their counts arrive, the counters are one, and the unread registers are gone, which gives the figures above. The plan's 900 flip-flops are not reached, because the per-ratio state (252 bits with the valid and failed flags), the fifteen band pair steps (210) and the six range steps (84) alone hold 546 flip-flops, and the modulator and crossings about 200 more.

**Unwrapping from the anchor.** The pair and range steps are the same as with the stored counts to within one count of the 256-cycle counts, which move by one count with the extra cycles that the divisions now take between counts (the second run of the logic bench at tt gave band steps within 288 word units of the earlier ones, and the range-end and band-end moves landed within 1.2 codes of the settled word).

**Earlier failures.** Each was found by the logic bench (`make logic-bench`) or the acquisition table (`python3 model/acquisition.py`), and each fix was kept only when both passed again.

| Failure | Cause | Fix |
|---|---|---|
| Icarus, Verilator and slang rejected the port `ref` | a SystemVerilog keyword | escaped identifier `\ref `, connected as `.\ref (net)` |
| table entries of 7.2 us, some runs never locked | gear 1 at half the slew step wound the integral up while removing the slew's overshoot | gear 1 keeps the slew step, gears end on changes of sign |
| 22 of 4500 table runs lost lock after setting it | the DCO's random walk gives single tracking windows with fewer than 4 `up` | `lock` is cleared by the second of two bad windows |
| a ratio write on the decision edge was lost | the sequencer reacted to the write strobe | the accepted ratio is compared with the active one on every edge |
| relock on the old codes when `efm_sel` did not change | the codes loaded only in the step skipped for an unchanged select | codes load first when the prescaler divides less or the same |
| a band changed one period before its word | the word loads one edge after the decision | band and range change on the word's edge |
| two of 73 relocks at the fifth window (4087.5 ns) | sixteen edges held less than one swing of the integral | a gear ends three edges after its second change of sign, and lasts at least 8 edges |
| TIE of 99 ps in the settling run at tt | still in the gears at 5 us | the schedule above, which gave 25.3 ps (`signoff sim signoff/pll.toml loop --corner tt`) |
| a range step at the top of the window landed near 4 codes | a range step (about 54 codes at tt) is as large as the 6 to 57 window | the move takes band 1 (or 14) of the new range, less that pair's step |
| 13 moves and `out_en` low with the 640-cycle wait at N = 15, a band step at N = 8 without relock | steps measured at N = 16 were applied at other frequencies and boundaries | a range step for every boundary, each step divided by the mean count of its bands |
| `lock` fell every 10 to 30 us on the temperature ramps | the testbench rounded DCO half periods to 1 ps | the testbench runs at 1 fs |
| `$isunknown` of a concatenation returned 1 in Icarus 13 | a simulator fault | each bus is tested alone |
| `$fatal` printed after the `failures` line | its own message | the testbenches end with `$stop(0)` under `vvp -N` |
