Design review
=============

The plan of the tile clock generator was reviewed twice before design work, each time by readers who had no part in it and were given only the requirements and the plan. Every finding is listed below with its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. A finding whose test or run is not built yet is marked pending and stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``efm_clk`` taken from the 2/3 cells is not uniform at odd N, so the unshaped dither adds a random walk (TIE of 55 to 137 ps at N = 9 to 15) and the band search counts the wrong number of edges.
     - breaks TIE, bandwidth and lock at six ratios
     - A separate prescaler on ``clk`` divides by 2, 3 or 4 through a glitch-free select and clocks the modulator and the counters.
     - Divider bench (``count_errors``, ``efm_glitches``). Pending: model TIE at every ratio, logic bench band search at every ratio.
   * - 2
     - At N = 16 with /4 the dither alone gives 5.9 ps rms at the detector, and fractions near 1/4, 1/2 and 3/4 fold to DC, so TIE reaches 42 to 52 ps.
     - breaks TIE or bandwidth
     - /3 for N = 13 to 16 (T_efm = 4.69 ns at N = 16), tracking step set from the rms error the model produces, latency budgeted at two cycles.
     - ``tie`` row on transistors (``loop`` bench). Pending: ``tie_long_run`` over every constant fraction in the model.
   * - 3
     - A three- or four-operand modulator recurrence needs 3.9 to 4.7 ns at the slow corner with 5 % derate.
     - breaks ``flow_setup``
     - Two-operand recurrence (2v[n-1] plus one of four sums chosen by the last output), /2 only up to N = 12, ``efm_clk`` below 280 MHz.
     - Pending: ``flow_setup`` row (the logic's flow is not built).
   * - 4
     - On a ratio change the band switched on the write edge while the word arrived 19 ns later, and one 16-cycle gear could not remove the divider's restart error in 4 us.
     - breaks relock
     - Band, range and word cross together by a toggle synchroniser and load on one ``efm_clk`` edge. The divider is realigned one cycle later. Gear shift from 256 ps, halving every 4 cycles.
     - Logic bench (one-edge update, ratio write from 16 to 12). Pending: ``relock`` row over all 72 changes.
   * - 5
     - Only the integer part of the settled word was stored, leaving up to 0.23 % frequency error after a ratio change.
     - breaks relock
     - The whole 14-bit word is stored for each ratio (``preset_word``).
     - Pending: ``relock`` row.
   * - 6
     - One fixed proportional step holds the DCO gain, but the bandwidth goes as the step over the rms detector error, which spans about 3 to 1 over ratios and corners.
     - breaks bandwidth
     - The gain trim sets the step for each ratio from the measured DCO gain and the modulator's known error at that ratio.
     - Pending: gain trim and the ``bandwidth`` row.
   * - 7
     - A word left 2 codes from the fine edge by the search error is driven to the clamp by a 1 % warm-up, and lock is never regained.
     - breaks lock
     - Search over 64 cycles keeping the band whose code is nearer 32, and a new search when lock is not regained within 8 us.
     - Pending: band search, logic bench drift and calibration-failure cases.
   * - 8
     - A search during operation tries the faster neighbour band, so the running spine sees 733 MHz.
     - breaks the output range in use
     - Glitch-free ``out_en`` on the driver, low from the start of any search or trim until lock.
     - Level shifter bench (``runt_pulses`` with ``out_en`` toggled at several phases), logic bench (``out_en`` rises with the first lock). Pending: ``out_en`` during every search.
   * - 9
     - The fine range is 63 LSBs and the MIM density rises 11.6 % at the high-capacitance corner, so the band overlap fell to 10 % at ss and one range setting covered only ±14 % of spread.
     - breaks ``band_overlap``
     - Bank sized at the high-capacitance corner (Cu/C_min at most 0.104) and a 2-bit range trim.
     - ``band_overlap``, ``range_low`` and ``range_high`` rows at every corner (``dco`` bench), met at tt, ss and ff on the schematic.
   * - 10
     - A 3.5 us transistor run could not hold lock, a representative TIE window and the step response, and a longer one would take 28 to 70 minutes a corner.
     - rows measure less than they claim
     - The run starts from the stored state with the divider released 1 ns late, settles, locks and holds a 1.6 us TIE window, about 5 us in all.
     - ``lock_typical``, ``lock_every_corner`` and ``tie`` rows (``loop`` bench). The whole run takes over an hour a corner, so the bench runs the settling run on a behavioural oscillator and dividers and ten reference cycles on transistors, as the specification allows. Met at tt and ff. Pending: ss (gain trim), ``model_agreement``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A warm-up of about 20 K in lock walks the fine code from 32 to its limit, because band and range are fixed at calibration and the bias current rises with absolute temperature. Lock clears and ``out_en`` falls for a new search inside the specified temperature range.
     - stops the tile clock
     - Before the fine code reaches its limit, the logic must move to the overlapping neighbour band with a word computed from the measured band step and gain, keeping ``out_en`` high.
     - Pending: band step in lock and a temperature-ramp case in the logic bench.
   * - 12
     - Stored words go stale with temperature. After 3 K of warming a word written back at N = 16 is about 1 % off, the integral is frozen in the gears and tracks only 0.25 unit a cycle, so relock misses 4 us. The loop model confirms the weakness (``python3 model/acquisition.py``): from a word 5 units off lock takes 3.17 us, from 20 units 7.17 us, and from 64 units (a quarter code) the loop does not lock within 10 us.
     - breaks relock
     - On each write the stored band and word must be corrected by the active ratio's drift since calibration, and the acquisition needs a geared integral path whose damping holds over the gears. A plain geared integral, stepping by KP_now/16 or KP_now/64 in the gears, was tried in the same run and locked erratically (not even from the exact word), so it is not taken.
     - Pending: ``relock`` row after a temperature change.
   * - 13
     - A reference made of a PTAT current through a poly resistor rises to 1.86 V at 125 °C and falls to 1.09 V at -40 °C, so ``vreg`` leaves 1.35 to 1.45 V.
     - breaks the regulator budget and the rail rejection
     - A diode-connected kit PNP in series with the poly resistor cancels the slope.
     - ``vreg_over_temperature`` row of the project's configuration (``regulator`` bench at -40 and 125 °C at every corner), met: 1.373 to 1.430 V.
   * - 14
     - A ratio write from 8 to 16 loads the DCO codes before ``efm_sel`` changes, so ``efm_clk`` briefly runs at 320 MHz against the logic's 3.6 ns timing. The reverse order breaks the change from 16 to 8.
     - wrong fine code while the tile is clocked
     - Going up, /3 must be selected and confirmed before the codes load. Going down, the codes load and are confirmed before /2 is selected. The logic bench must assert the minimum ``efm_clk`` period.
     - Pending: the ratio-write sequence and its logic bench case.
   * - 15
     - Switching in 13 band units while ``osc`` is high shares charge down to 0.6 V and can put a runt pulse on the spine.
     - runt pulse on the tile clock
     - The output gate must close for a few cycles around a band change, holding the divider and ``efm_clk`` safe too.
     - Pending: a transistor bench that changes bands at several oscillator phases.
