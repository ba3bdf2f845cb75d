Design review
=============

The plan of the tile clock generator was reviewed twice before design work, then after the first loop, the self-calibrating loop and the quiet DCO, each time by readers who had no part in it and were given only the requirements and the plan. Every finding is listed below with its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. A finding whose test or run is not built yet is marked pending and stands in signoff/pending.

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
     - Divider bench (``count_errors``, ``efm_glitches``), logic bench cold starts that search every ratio at the tt, ss and ff tables, and the ``model`` bench's noiseless TIE at every ratio (in its report).
   * - 2
     - At N = 16 with /4 the dither alone gives 5.9 ps rms at the detector, and fractions near 1/4, 1/2 and 3/4 fold to DC, so TIE reaches 42 to 52 ps.
     - breaks TIE or bandwidth
     - /3 for N = 13 to 16 (T_efm = 4.69 ns at N = 16), tracking step set from the rms error the model produces, latency budgeted at two cycles.
     - ``tie`` row on transistors (``loop`` bench) and the stretch row ``tie_long_run`` over every constant fraction in the ``model`` bench.
   * - 3
     - A three- or four-operand modulator recurrence needs 3.9 to 4.7 ns at the slow corner with 5 % derate.
     - breaks ``flow_setup``
     - Two-operand recurrence (2v[n-1] plus one of four sums chosen by the last output), /2 only up to N = 12, ``efm_clk`` below 280 MHz.
     - Pending: ``flow_setup`` row (the logic's flow is not built).
   * - 4
     - On a ratio change the band switched on the write edge while the word arrived 19 ns later, and one 16-cycle gear could not remove the divider's restart error in 4 us.
     - breaks relock
     - Band, range and word cross together by a toggle synchroniser and load on one ``efm_clk`` edge. The divider is realigned one cycle later. Gear shift from 256 ps, halving every 4 cycles.
     - Logic bench (one-edge update, all 72 ratio changes). The ``relock`` row over all 72 changes in the ``model`` bench is pending (finding 25).
   * - 5
     - Only the integer part of the settled word was stored, leaving up to 0.23 % frequency error after a ratio change.
     - breaks relock
     - The whole 14-bit word is stored for each ratio (``preset_word``).
     - Logic bench (restore path and stored words of every ratio). The ``relock`` row is pending (finding 25).
   * - 6
     - One fixed proportional step holds the DCO gain, but the bandwidth goes as the step over the rms detector error, which spans about 3 to 1 over ratios and corners.
     - breaks bandwidth
     - The gain trim sets the step for each ratio from the measured DCO gain and the modulator's known error at that ratio.
     - Gain trim built (fine 16 and 48 over 128 cycles), held bit-exact by the logic mirror, and the loop-gain trim after it (finding 59). ``bandwidth`` row (``model`` bench).
   * - 7
     - A word left 2 codes from the fine edge by the search error is driven to the clamp by a 1 % warm-up, and lock is never regained.
     - breaks lock
     - Search over 64 cycles keeping the band whose code is nearer 32, and a new search when lock is not regained within 8 us.
     - Logic bench cases: cold start with the search at every ratio, a 30 K ramp each way, a calibration that cannot succeed (``cal_fail``, no ``lock``, ``out_en`` low), and a false lock refused at 10 % with a new search.
   * - 8
     - A search during operation tries the faster neighbour band, so the running spine sees 733 MHz.
     - breaks the output range in use
     - Glitch-free ``out_en`` on the driver, low from the start of any search or trim until lock.
     - Level shifter bench (``runt_pulses`` with ``out_en`` toggled at several phases), logic bench (``out_en`` low during every search and trim, rising with the lock of the programmed ratio).
   * - 9
     - The fine range is 63 LSBs and the MIM density rises 11.6 % at the high-capacitance corner, so the band overlap fell to 10 % at ss and one range setting covered only ±14 % of spread.
     - breaks ``band_overlap``
     - Bank sized at the high-capacitance corner (Cu/C_min at most 0.104) and a 2-bit range trim.
     - ``band_overlap``, ``range_low`` and ``range_high`` rows at every corner (``dco`` bench), met at tt, ss and ff on the schematic.
   * - 10
     - A 3.5 us transistor run could not hold lock, a representative TIE window and the step response, and a longer one would take 28 to 70 minutes a corner.
     - rows measure less than they claim
     - The run starts from the stored state with the divider released 1 ns late, settles, locks and holds a 1.6 us TIE window, about 5 us in all.
     - ``lock_typical``, ``lock_every_corner`` and ``tie`` rows (``loop`` bench). The whole run takes over an hour a corner, so the bench runs the settling run on a behavioural oscillator and dividers and ten reference cycles on transistors, as the specification allows. With the gain trim and the settled start the loop locks at tt, ss and ff, and ``tie`` is met at every corner (25.3, 21.9 and 37.4 ps). ``model_agreement`` is met at tt and ss (18.5 and 13.3 %) and missed at ff (23.3 %, pending).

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
     - Band step in lock built. Logic bench 30 K ramps each way (band steps taken, ``out_en`` never falls).
   * - 12
     - Stored words go stale with temperature. After 3 K of warming a word written back at N = 16 is about 1 % off, the integral is frozen in the gears and tracks only 0.25 unit a cycle, so relock misses 4 us. The loop model confirms the weakness (``python3 model/acquisition.py``): from a word 5 units off lock takes 3.17 us, from 20 units 7.17 us, and from 64 units (a quarter code) the loop does not lock within 10 us.
     - breaks relock
     - On each write the stored band and word must be corrected by the active ratio's drift since calibration, and the acquisition needs a geared integral path whose damping holds over the gears. A plain geared integral, stepping by KP_now/16 or KP_now/64 in the gears, was tried in the same run and locked erratically (not even from the exact word), so it is not taken.
     - Drift register and slew with geared PI built (findings 16 to 18). The ``model`` bench's relock after a 20 K change (``relock_warm_us``) is pending with the ``relock`` row.
   * - 13
     - A reference made of a PTAT current through a poly resistor rises to 1.86 V at 125 °C and falls to 1.09 V at -40 °C, so ``vreg`` leaves 1.35 to 1.45 V.
     - breaks the regulator budget and the rail rejection
     - A diode-connected kit PNP in series with the poly resistor cancels the slope.
     - ``vreg_over_temperature`` row of the project's configuration (``regulator`` bench at -40 and 125 °C at every corner), met: 1.373 to 1.430 V.
   * - 14
     - A ratio write from 8 to 16 loads the DCO codes before ``efm_sel`` changes, so ``efm_clk`` briefly runs at 320 MHz against the logic's 3.6 ns timing. The reverse order breaks the change from 16 to 8.
     - wrong fine code while the tile is clocked
     - Going up, /3 must be selected and confirmed before the codes load. Going down, the codes load and are confirmed before /2 is selected. The logic bench must assert the minimum ``efm_clk`` period.
     - Ordered ratio write built. The logic bench asserts the least ``efm_clk`` period over every ratio change (3.788 ns against 3.571 ns).
   * - 15
     - Switching in 13 band units while ``osc`` is high shares charge down to 0.6 V and can put a runt pulse on the spine.
     - runt pulse on the tile clock
     - The output gate must close for a few cycles around a band change, holding the divider and ``efm_clk`` safe too.
     - ``band_change_runts`` row (``band_change`` bench: band 7 to 8 and back with the 24-code pair step, eight ring phases each way, tt, ss and ff): no runt pulse on the unlatched bank, shortest pulse 44.7, 43.5 and 43.4 % of a period with the DAC dump path of finding 30 (40.4, 40.7 and 40.5 % before it). The bank switch latches were run and not kept (``band_latches``, pending).

Third review
------------

The third review read the first loop's results against the plan. Findings 16 to 23 are its own. Items 24 to 37 are failures found while the calibration, the model, the settled start, the noise work and the faster benches were built, kept here because they change the plan's budgets or its rules.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - With the integral frozen in the gears, the loop locks only from a stored word within a few units (64 units not within 10 us).
     - breaks relock
     - A slew of 256 ps a cycle with the integral frozen until ``up`` first changes sign, then geared PI steps (Ki/Kp of 1/16 in the gears, 1/32 in tracking), each gear at least 16 edges and two sign changes of ``up``.
     - Acquisition table (``python3 model/acquisition.py``, 20 seeds, word errors up to 512 units, phase errors up to 3.8 ns, gains of tt, ss and ff), worst entry 4.00 us at tt, 2.40 us at ss and 3.20 us at ff. ``relock`` row in the ``model`` bench, pending (see 25).
   * - 17
     - The gears wind the integral up during the phase slew, and tracking then needs about 115 us.
     - breaks relock
     - As 16, the integral holds until the slew ends.
     - Acquisition table and the logic mirror's bit-exact test against the RTL (tests/test_logic_mirror.py).
   * - 18
     - The drift register books a band step as drift, so a later ratio write loads a word 32 codes fast.
     - breaks relock
     - Drift is the settled word minus the stored word minus the band steps taken since the load, and the band step is applied at load when the sum leaves 6 to 57.
     - Logic bench case (warm 30 K, step a band, write another ratio). Fault ``logic_drift_band_steps`` leaves the band steps out and is caught by ``logic_bench``.
   * - 19
     - Forming the candidate sums first does not shorten the modulator's loop, which missed 3.6 ns by 1.8 to 4.3 ns.
     - breaks ``flow_setup``
     - Kogge-Stone adders written in the RTL, four in parallel ahead of the level select, and the 251/256 scaling by a threshold count instead of a multiplier.
     - ``make efm-timing`` (Yosys and OpenSTA at the slow Liberty, 5 % derate, unplaced): -0.94 ns. Two carry-save forms were tried and were slower (-2.52 and -3.60 ns), because the level that picks the next input needs the low byte's carry. Pending with ``efm_timing`` and the flow rows.
   * - 20
     - One range setting for all ratios leaves no margin at the end ratios, and 2 % of warming clamps the word at N = 16 with no faster band.
     - breaks the output range in use
     - The range is chosen and stored per ratio with 3 % margin, and the step in lock changes range at band 0 or 15.
     - Logic bench cold starts at the tt, ss and ff tables (range per ratio), and the range end case at N = 15 with the 80- and 800-cycle start-up waits (finding 40).
   * - 21
     - The band step in lock is larger than the gears absorb, and a gate that stops the divider leaves 6.25 ns at N = 8.
     - loses ``lock`` and ``out_en`` at N = 8 to 11
     - Band pair steps measured at N = 16 over 256 cycles, acquisition after an in-lock step from 64 ps a cycle. The bank switches are not latched (finding 15).
     - Logic bench 30 K ramps each way (one move, no other fall of ``lock``, ``out_en`` held) and the band end case at N = 8 (finding 40), ``band_change_runts`` row. Pending: refinement of the pair steps (``band_step_refinement``) and the bank latches (``band_latches``).
   * - 22
     - The DCO frequency rises about 0.33 %/K at fixed codes, so stored words go stale by 1 % in 3 K.
     - breaks lock in use and relock
     - The DCO current is a falling V_BE/R share from kit PNPs plus a small share of the beta multiplier's rising current, and the range trim is widened to 80 % of the reference a step.
     - ``dco_drift`` row (``dco`` bench, stored 640 MHz codes at -40 and 125 °C): -3.43 % at tt, +6.91 % at ss and -3.23 % at ff, pending with three attempts in the DCO design note.
   * - 23
     - ``vreg`` droops 68 mV for about 400 ns after a band and range step, and the DCO runs 5 % fast meanwhile.
     - breaks relock
     - None yet. Halving the compensation capacitor brought the recovery at tt from 1589 to 742 ns, which is still far from 50 ns. Meeting 50 ns needs a loop crossover above 100 MHz or about 11 nF on ``vreg``.
     - ``regulator_load_step`` row (``load_step`` bench, band, range and fine stepped together at every corner): 1589 ns at tt, 1442 ns at ff and not settled by 4.8 us at ss, pending with three attempts in the bias and regulator note.
   * - 24
     - The bias took 2.15 us to start at ss and -40 °C against the sequencer's 2 us wait.
     - ``out_en`` could rise on an unsettled DCO
     - Wider core mirrors (L = 2 um) and a larger amplifier tail.
     - ``bias_startup`` row (``regulator`` bench at -40 and 125 °C at every corner), met with a worst of 1.38 us at ss. Fault ``circuit_startup_kick`` (a start-up device too weak) misses it.
   * - 25
     - The DCO's flicker noise comes mostly from the bias block's beta multiplier and the regulator's amplifier and is common to all three stages (about -87 dBc/Hz at 1 MHz at tt). With the trimmed tracking step of about 1.4 ps the loop cannot follow the frequency wander, so the detector error grows to about 190 ps rms in the model.
     - breaks ``random_jitter``, ``bandwidth`` and ``relock``
     - A 7 Mohm, 40 pF filter on the regulator reference with its own start-up sequence, and an error amplifier of 128 um2 devices, took h from 9.0e-9 to 4.9e-10 at tt. The DCO's own mirrors and the amplifier's channel noise still set the shared noise at 100 kHz to 1 MHz (finding 31).
     - ``model`` bench (``rj_ps``, ``bandwidth_mhz``, ``relock_us``), ``reference_filter`` rows, pending.
   * - 26
     - The loop bench read the DCO's periods within 100 ns of the operating point, where the regulator overshoots by 2 %, so the stored word at tt was 4.7 codes low and the ten-cycle transistor run started 1.5 % fast.
     - the transistor run does not start in lock, and a search that does not wait for ``vreg`` stores words 2 % off
     - The analog blocks are first run to their settled state at the stored codes, the codes' periods are measured from it, and the whole deck starts from its node voltages.
     - ``loop`` bench: ``locked`` requires the first 20 cycles of the whole deck within 0.1 % of the settled frequency.
   * - 27
     - With each gear ending on the second change of sign of ``up`` and lasting 16 edges, two of the logic bench's 72 ratio changes (N = 11 to 9 and 15 to 13) set ``lock`` at the fifth window, 4087.5 ns after the write, because a gear ended halfway through a swing of its integral.
     - breaks relock
     - Each gear ends three edges after its second change of sign (two until finding 41), when the phase is back near zero and the integral near its mean, and lasts at least 8 edges.
     - Logic bench (all 72 ratio changes, slowest 2537.5 ns), acquisition table (worst 3.20 us).
   * - 28
     - Gears that end only on their third change of sign took about 5 us at tt in the loop bench's settling run, so the word still stepped by 40 to 160 units after the lock flag and TIE over the window was 99 ps.
     - breaks ``tie``
     - The gear end of finding 27, which reaches tracking about 1.6 us sooner.
     - ``tie`` row (``loop`` bench): 25.3 ps at tt with the fix.
   * - 29
     - The search keeps the band whose fine code is nearer 32, which places the stored word at the binary fine DAC's midscale carry. At ff that step is about 0.4 LSB larger than its neighbours (1.83 against 1.3 to 1.4 MHz), and the dither across it wanders the phase by about 74 ps.
     - takes most of the ``tie`` margin at ff
     - Mostly the dynamic error of finding 30. With the dump path the carry step at ff falls from 1.83 to 1.23 MHz (loop bench on a scratch netlist). A segmented DAC for the upper bits is the remaining candidate.
     - ``tie`` row at ff (``loop`` bench).
   * - 30
     - A fine DAC cell that is off has no current path, so its drain rises to ``vreg``, and a cell that turns on pushes that charge into ``nbias`` and ``iref_pa``. One dither visit to fine 31 at ff, where the stored word sits at the major carry, advanced the DCO's edges by up to 775 ps.
     - breaks ``model_agreement`` at ff (23.3 %) and takes ``tie`` margin
     - Every cell has a complementary switch into ``ndump``, a diode copy of ``xnbias``, driven by a minimum inverter on ``vreg``.
     - ``model_agreement`` and ``tie`` rows (``loop`` bench at tt, ss and ff).
   * - 31
     - The model took the DCO's shared noise as h/f through its 10 kHz point. Measured up to 10 MHz it is 4 to 6 dB higher at 100 kHz to 1 MHz, where the loop has to follow it, and at 1 MHz it comes mostly from the DCO's own current mirror (``xref``, ``xpmirror``, ``xnbias``, ``xrange``).
     - understates ``random_jitter`` and the wander behind ``relock`` and ``bandwidth``
     - The ``model`` bench reads the node noise at five frequencies from 10 kHz to 100 MHz and uses the measured density, interpolated in log-log, in the synthesis and the jitter estimate.
     - tests/test_model_noise.py (h/f known answer, a density rolled off above 100 kHz), ``model`` bench at tt, ss and ff.
   * - 32
     - With a tracking step near 0.8 ps the DCO's own white noise gives single windows of more than 28 equal decisions, and one such window cleared ``lock`` and restarted the slew.
     - breaks ``bandwidth`` and ``relock`` at the 1 MHz target
     - ``lock`` is cleared by the second of two consecutive bad windows, one window later than the plan's rule.
     - tests/test_logic_mirror.py (RTL and mirror), acquisition table (0 of 4500 runs lose lock again), logic bench.
   * - 33
     - A range step in lock is about as large as the 6 to 57 window and is measured only from the range of N = 16, so a move to band 0 of the next range landed near or below 6 and a band step followed.
     - ``lock`` falls twice for one drift
     - The move goes to band 1 (or 14) of the new range with the pair step taken off the range step, in one move.
     - Logic bench range end case at N = 15 with the 80- and 800-cycle start-up waits, one move each (finding 40).
   * - 34
     - The regulator's reference filter releases its bypass up to 16.6 us after ``bias_en`` (ss, -40 °C), while calibration started after a 2 us wait and would see ``vref`` step by a few mV.
     - calibration on an unsettled DCO
     - The bias wait is 800 reference cycles (20 us).
     - ``reference_filter_release`` and ``reference_filter_error`` rows (``reference_filter`` bench).
   * - 35
     - The ``bbpd`` bench decided after a 1.9 ns ``ref`` low phase instead of the loop's 12.5 ns, and the tail node creeps during that phase, so the offset read about 1 ps low.
     - understated offset, row still met
     - Every decision starts from the state at the end of a full low phase.
     - ``bbpd_offset`` row, 20 samples.
   * - 36
     - The ``supply`` figure depends on when the ripple starts, because ``vreg`` is still settling at 1 us (0.299, 0.268 and 0.214 % with the sine from 0.5, 0.7 and 1 us at tt, numerical noise about 0.02 %).
     - margin of ``supply_ripple`` uncertain
     - None yet.
     - ``supply`` bench, pending (``supply_settle``).
   * - 37
     - No tracking step gives 0.65 to 1.35 MHz at every ratio and corner and holds lock against the DCO's present shared noise. The 1 MHz target needs 0.6 to 0.9 ps, which slips unless the shared noise falls about 30 dB.
     - breaks ``bandwidth``
     - None. The plan's step is kept because it holds lock at the highest noise.
     - ``model`` bench, ``model/tracking_study.py``, pending.
   * - 38
     - The model bench's tuning, impulse-sensitivity and temperature points start the ring from its operating point. An operating point that moved by 0.3 uV moved the tuning points by up to 0.9 % and the 20 K shift from 0.042 to 0.079 %, and the sparse solver alone moved points by up to 1.5 % at ff.
     - model figures carry numerical noise, and faster operating points are blocked
     - None. The operating points stay as they were, so runs repeat exactly.
     - CI time note, pending (``model_start_noise``).
   * - 39
     - The logic bench's DCO rounded each half period to the testbench's 1 ps precision, so on a ramp every fine code held its frequency for about 10 us and then stepped by about 430 ppm, and ``lock`` fell 33 times in 10 K at N = 16 with ``out_en`` high.
     - the bench reported falls that the loop does not make, and no check counted them
     - The testbench runs at 1 fs precision, and every ramp in lock is checked for at most one move and no fall of ``lock`` beside a move's own.
     - ``logic_bench`` (30 K ramps, range end and band end cases).
   * - 40
     - Range moves used the step of the boundary above the range of N = 16, and every step was in codes at the frequency of N = 16. A move landed 5.7 codes off at N = 15 (range 1 to 2) and about 7 off at N = 8, the gentle start missed the 8 us time-out, ``out_en`` fell and a search followed.
     - loses ``lock`` and ``out_en`` at the range ends and at low ratios
     - Bands 0 and 15 are counted in every range up to one above that of N = 16, a step is stored for every boundary, and every step is scaled by the mean count of its two bands.
     - ``logic_bench`` range end case at N = 15 with the 80- and 800-cycle waits, band end case at N = 8.
   * - 41
     - With exact periods in the logic bench, the relocks from N = 11 and 12 to 9 set ``lock`` at the fifth window (4087.5 ns), because the gear at Kp = 37 ended with its integral about 20 units off.
     - breaks relock
     - Each gear ends three edges after its second change of sign.
     - ``logic_bench`` (slowest relock 2537.5 ns), acquisition table (3.20 us), ``tie``.
   * - 42
     - The divider's reset flops released the chain in the high phase of the clock, so at ss, 1.71 V and -40 °C the flops loaded their state too late and the divider miscounted 6 times at 1000 MHz.
     - breaks ``divider_counts`` at the slow crossing
     - The second release flop is clocked on the falling edge.
     - ``divider_counts_cold`` row (``divider`` bench at ss and -40 °C) and ``divider_counts`` at tt, ss and ff.
   * - 43
     - At both process crossings the StrongARM stalls part way when ``div`` turns one input device off during evaluation, so a ``div`` edge 1 ps after balance resolves late or reversed, and the offset reads -11.4 ps at ss, 1.71 V and -40 °C.
     - wrong or late decisions near balance, offset at the 10 ps budget at the crossing
     - None yet. A regeneration pair switched from ``ck`` removed the stall but moved the balance by up to 19 ps.
     - ``bbpd`` bench at the crossings (crossings note), pending (``bbpd_crossing_hang``).

Fourth review
-------------

The fourth review read the self-calibrating loop, whose DCO was about 20 dB too noisy for the jitter, bandwidth and relock rows. Two readings of the landed design and one fresh reading of the revised plan found the faults below, listed here as 44 to 56 in the order the review gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - The fine DAC summed its current at ``nbias``, the node that also carries the noise of the reference, range and diode mirrors, so the shared noise could not be filtered without filtering the code. The model gave -82 dBc/Hz at 1 MHz from 640 MHz at tt against -103 in the budget, and a gate filter in that path made the transistor loop follow a code change at a quarter of the DCO's gain and lose lock.
     - breaks random jitter, bandwidth and relock at every corner
     - Both gate lines pass 1 Mohm into about 100 pF (a pole near 1.6 kHz) from unit diodes, the range trim scales the reference upstream with ``filter_bypass`` across the resistors, and the fine legs sit on the filtered lines in every stage, always conducting and steered at the drain, with a dummy that holds the starver node's capacitance (note on the DCO's shared noise, attempt 8). The range trim and the dummies were later replaced by range capacitors (finding 71).
     - ``random_jitter``, ``relock`` and ``relock_warm`` rows (``model`` bench): met at tt and ss (10.5 and 11.8 ps, 2.53 and 2.50 us) in the clean-clone run on commit b3b5ca2, where the bench ran past its time-out at ff, so they stay pending; ``bandwidth`` (0.61 to 1.47 MHz) and ``lock_drops`` pending.
   * - 45
     - The model's noise deck held ``ring3`` at eight DC levels, where the starvers sit in deep triode, so it saw mostly ``vreg``, missed the bias path and counted each stage's own devices as common to all three.
     - jitter and bandwidth figures wrong in both directions
     - .noise at 20 phases of the oscillating ring, each ring node held at its voltage from the ring's own transient, split into each stage's own devices, the shared lines and ``vreg``, and weighted by the impulse sensitivity.
     - ``make noise-check`` (on the filtered DCO a seeded injection into ``vreg`` agrees within 0.9 dB, and into the gate line ``nline`` it reads 6.0 dB above the estimate, pending as ``noise_check_line``), model tests, and the phase noise by path in the ``model`` bench.
   * - 46
     - The trim's constant 5.1 MHz times β/σ is the crossover. With the integral path the -3 dB bandwidth is 1.6 to 1.65 times it, 2.1 to 2.4 MHz at β = 1.4 ps and σ = 7 ps.
     - breaks ``bandwidth`` high even with a quiet DCO
     - The crossover rule sets only the start and the bounds of the loop-gain trim (finding 59), which holds the loop gain itself.
     - ``bandwidth`` row at the worst ratio of every corner (``model`` bench).
   * - 47
     - σ for the detector's gain was pooled over stretches that include a loss of lock and a 256 ps reacquisition. One seed with one lock drop gave σ = 115 ps and 0.31 MHz where the others gave 9 to 21 ps.
     - ``bandwidth`` and ``random_jitter`` misread, the spine jumps in lock
     - σ is taken from locked cycles only, and lock drops in the model's runs are counted and printed. A run that never locks gives no bandwidth.
     - ``lock_drops`` row (``model`` bench, 0 at every corner): 32, 31 and 28 on the present DCO, pending.
   * - 48
     - ``rj_ps`` had no known-answer test of its terms, so the bang-bang and modulator densities multiplied by 4 left every model test passing.
     - a wrong jitter figure would pass CI
     - A known answer for every term.
     - Known-answer tests of every term through a first-order loop, at 2 % (tests/test_jitter_terms.py).
   * - 49
     - The regulator's feedback divider, about 24.5 kohm at ``fb``, gives about 22 nV/√Hz at ``vreg``, -100 dBc/Hz from 640 MHz alone.
     - breaks ``random_jitter`` and ``bandwidth``
     - A 34 pF MOS capacitor across the divider's upper resistor and an undegenerated amplifier with input devices of 640 um² each.
     - ``regulator_noise`` row (``regulator_noise`` bench, 8 nV/√Hz at 1 MHz at tt) and the ``vreg`` path of the model's phase noise by path.
   * - 50
     - The ring draws about 2.3 uA more a fine code, so with the regulator's 250 ohm and 1.5 us recovery ``vreg`` sags a quarter of a fine step for about 400 ns, and an in-lock band step dips 1.7 % against the promised 0.5 %.
     - breaks relock and the bandwidth's trim
     - The regulator's output impedance is at most 100 ohm from 50 kHz to 10 MHz, and the model takes the DCO's measured response to a fine-code step (a share at once and the rest with a time constant). A shunt on ``vreg`` switched with the codes was drawn on the filtered DCO and held ``vreg`` within 5 mV of the largest code step at ss, but it raised the supply shift at ss to 0.392 % against 0.4, so that form is not in the design. The DCO with range capacitors carries a shunt switched with the fine bits (note on the shunt on ``vreg``).
     - ``regulator_impedance`` and ``regulator_load_step`` rows, step-response tests of the model, and the ``fine_step`` make target (8 codes up and back from the N = 16 codes through bias and regulator), whose figure the model's step response reads; 14.9 % at tt against 10 %, pending.
   * - 51
     - A leg switched at its source moves its channel charge onto the filtered gate line, so the fine step is 27 % short for far longer than 2 us. A range trim upstream of the filters settles with their time constant, and the filters need a start-up bypass.
     - breaks the fine step, relock and start-up
     - The legs are steered at their drains and the range trim sits upstream of the filters, whose resistors ``filter_bypass`` shorts. The range is now set by capacitors (finding 71), and the bypass is kept. The logic drives ``filter_bypass`` from ``bias_en`` to the end of the 20 us wait and for 40 reference cycles from every change of the range register.
     - ``logic_bench`` cases of the bypass at start-up and at every range change. The fine step row is pending.
   * - 52
     - A 2 % frequency error slips a cycle about every 50 reference cycles, so each 32-cycle window counts 7 to 25 ``up`` and ``lock`` and ``out_en`` stay high with the spine 13 MHz off.
     - false lock in use
     - ``lock`` is also cleared when a window's ``efm_clk`` count is more than two counts from its target. The slew alone moves the frequency by only 1 % with the integral frozen, so the word then holds the integral for one window with the divider in reset, the integral moves by that window's measured frequency error, and the divider is released with the slew. A miss of the count of ``up`` alone restarts the gears from the 64 ps step.
     - ``logic_bench`` cases: a 2 % step in lock clears ``lock`` within two windows and relocks in 2.4 and 3.2 us without ``out_en`` falling, and a 3 ns phase step relocks with the spine within 0.45 %.
   * - 53
     - The logic mapped 1442 flip-flops, including 112 range-step bits that no register reads, 160 pair counters and 80 search end registers.
     - area
     - Registers that nothing reads are removed, and one counter serves the start-up wait, the counts, the divider and the lock time-out. The per-ratio state and the stored steps still hold 786 flip-flops.
     - ``make logic-area``: 1364 flip-flops and 106,276 um² at the typical Liberty, unplaced, pending as ``area_report``.
   * - 54
     - The ``efm_clk`` loop needs 4.54 ns with setup at the slow Liberty, and the loop starts at a flip-flop with 17 loads.
     - breaks ``flow_setup``
     - None yet.
     - ``make efm-timing``, and the ``flow_setup`` row once the flow is built (pending).
   * - 55
     - The clean-clone run of CI on an idle 8-core machine took 31.1 minutes and 166 CPU minutes, with the ff ``loop`` bench at 18.2 CPU minutes in one process, and the new benches add to both.
     - CI over its aim, may not land on a small machine
     - The loop bench runs its search, its transistor run and its settling run as separate processes, and the load step bench holds each load for 1 us.
     - CI wall time and CPU in the README and the CI time note.
   * - 56
     - At N = 8 the modulator runs at exactly four times the reference, so its fs/4 and fs/2 patterns fold to DC at the detector and the noiseless TIE reaches 46.9 ps at tt and 49.9 ps at ff.
     - deterministic TIE over 40 ps at 320 MHz
     - None. /2 is kept, because /3 and /4 gave 79.0 and 259.9 ps at tt over every fraction, the modulator's own error growing with its period.
     - ``tie_every_ratio`` row (``model`` bench, every ratio and constant fraction, every corner): 49.5, 48.3 and 49.5 ps at N = 8 at tt, ss and ff in the clean-clone run, pending.

Fifth review
------------

The fifth review read the quiet DCO's sign-off, its clean-clone CI run of 91.4 minutes and 554 CPU minutes on 8 cores, the DCO, regulator and supply netlists and benches, the pending list and the notes, and one reading of the model and the logic. A fresh reading of revision 5 of the plan then found 65 to 69. They are listed here as 57 to 69 in the order the review gave them, and 70 to 73 were found later in the project's own runs. Findings 59 to 61 and 67 belong to the loop-gain trim, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - The sign-off took 91.4 minutes and 554 CPU minutes on 8 cores (model 123, supply 111, loop 98, dco 75, divider 47, load step 46 over three corners), with bench time-outs raised to 90 minutes instead of cut benches. A 2-core machine would need about four and a half hours against CI's 120 minutes.
     - nothing lands on a small machine
     - Every time-out of a CI bench is 30 minutes or less, and the benches were cut by the simulated time their rows read: the fine step is a make target, the supply figure needs one rippled run a target, the ``dco`` bench steps the band in eight running rings, the load step and the divider run shorter, and the level shifter's ``clk`` drives the divider's input buffer alone. The DCO with fewer devices was drawn and run, but it is not in the design (finding 64).
     - The clean-clone CI time and CPU by bench, corner and process in the CI time note and the README.
   * - 58
     - The supply figure was the largest four-cycle period change between a rippled and a clean run, so it carried about 0.1 % rms of numerical noise, and a few microvolts at the start moved it from 0.18 to 0.37 %.
     - the supply row judges noise, and a needed fix was refused on it
     - The figure is the peak of the fitted periodic response (10 MHz and two harmonics with a quadratic drift, the four-cycle mean's attenuation divided out) plus two standard errors, from one rippled run a target. A standard error of 0.04 % or more fails the bench.
     - Supply bench tests (a sine of known amplitude in noise within 5 %, a doubled amplitude read double, a missing or garbled table fails) and ``supply_ripple`` at tt, ss and ff.
   * - 59
     - The detector's σ runs from 10 to 26 ps by ratio and corner, so the trim's fixed β/σ spreads the bandwidth from 0.50 to 1.47 MHz and the noisy runs drop lock.
     - breaks ``bandwidth``, lock drops
     - A loop-gain trim that correlates ``up`` with a small LFSR sequence added to the word, in calibration and in tracking.
     - ``bandwidth`` (``model`` bench, 0.77 to 1.10 MHz over the ratios and corners) and the trim's bit-exact tests; ``lock_drops`` pending.
   * - 60
     - The bandwidth is inferred from σ, which reads the gain low near the slew limit, where the detector's error is heavy-tailed.
     - ``bandwidth`` misread
     - The bandwidth is read from six tones of 2 ps on the reference phase in tracking, and the figure from σ is printed beside it.
     - ``bandwidth`` (``model`` bench) and known-answer tests of the tone transfer and the -3 dB point.
   * - 61
     - The tracking step rounds to 5 to 8 word units, and the integral ratio is 1/32 in the logic while the notes and the plan give other values.
     - the trim cannot hold ±35 % at the low ratios
     - Four fraction bits on the trimmed step, dithered by an accumulator, and Ki/Kp = 1/16 in tracking.
     - ``logic_bench``, the trim's bit-exact tests and the README against the RTL.
   * - 62
     - Every tuning point of the ``dco`` and ``model`` benches was read 2 to 5 cycles after its operating point while ``vreg`` still moved about 18 mV, so a sparse solver or a skipped gmin step moved points by up to 0.9 %.
     - figures that hang on solver noise
     - The ``dco`` and ``load_step`` benches start the ring with its running current drawn at the operating point, step the codes in one running ring and read settled cycles, and the ``dco`` bench fails a point whose periods spread by more than 0.1 %. The model bench's tuning table is still read from operating points.
     - ``dco`` bench tests and its spread check; KLU and skipped gmin steps moved its points by at most 0.03 % at ff (CI time note). ``model_start_noise`` stays pending.
   * - 63
     - The circuit fault that must move a row of the model (the NMOS line's filter capacitor on the diode side) had no [[fault]] entry, because the model bench was too long to rerun at three corners.
     - a required fault was not run
     - The model's DCO noise estimate is a bench of its own (``dco_noise``, a narrow search, the impulse sensitivity and .noise at 20 bias points, two to four CPU minutes a corner), and the fault fails its row of the shared lines' noise at 100 kHz.
     - ``circuit_line_cap_side`` on ``dco_shared_noise_100k``: -64.4, -66.1 and -63.7 dBc/Hz at tt, ss and ff against -79, and -84.7, -85.7 and -83.8 without it.
   * - 64
     - Every fine leg switched in brings its drain node's charge from the dump into its stage, about 4.5 ps of delay a unit at tt, so the dithered DAC falls below the carry into ``fine5``.
     - a dithered DAC that is not monotonic
     - ``dac_monotonic`` is now read on the dithered curve, from the static curve and the delay of a unit switched in, measured with the code alternating. A DCO with its fine legs on the NMOS side only and the dump held near the starver nodes by a follower on ``nline`` was drawn (124 instances against 218), but its fine step falls across the band and the model lost relock and random jitter at ss with it, so it is not in the design (DCO note).
     - ``dac_monotonic`` on the dithered curve (pending): the present DCO falls at 2555, 6240 and 1779 of 15615 steps at tt, ss and ff.
   * - 65
     - The dithered DAC's falls recur every 8 codes, and a 30 K ramp in lock can walk into one, where the feedback is positive and ``lock`` falls.
     - lock lost in use
     - The dithered DAC held monotonic (finding 64), and a model case that ramps 30 K in lock at every ratio. The case is not built yet.
     - ``dac_monotonic`` and ``lock_drops`` with the ramp (pending).
   * - 66
     - A trim that holds the gain cannot hold the margin against slewing while the DCO wanders about as far as one proportional step between 50 kHz and 1 MHz.
     - ``bandwidth`` and ``lock_drops`` cannot both hold
     - The DCO's phase noise budget (-103 dBc/Hz at 1 MHz at tt and -100 at every corner) is a row of its own. The present DCO misses it by about 3 to 6 dB.
     - ``dco_noise_total`` and ``dco_noise_total_typical`` (``dco_noise`` bench, pending).
   * - 67
     - Calibration sets only the first step, so a ratio written later tracks at its untrimmed bandwidth for at least one window.
     - ``bandwidth`` missed in use
     - The loop-gain trim runs 24 windows at every ratio during calibration and stores the mean step.
     - ``bandwidth`` (``model`` bench, from the calibration's steps) and the logic bench's cold starts.
   * - 68
     - The first draft of the CPU budget could not be met with the savings then measured (5 to 17 % each where about 70 % was needed), and the fine step alone needs two 2.3 us runs a corner.
     - a budget that cannot be met is ignored
     - The budget is priced from simulated time, and a project row whose bench cannot fit is a make target whose result is recorded (``make fine-step``).
     - The CI time note's table by bench, corner and process; the ``fine_step`` pending row.
   * - 69
     - A supply residue bound stated as a share of the fitted peak would fail a better circuit, and the fitted amplitude's standard error on 37 four-cycle periods is about 0.022 points.
     - a sound circuit fails, small margins read as real
     - The figure is the fitted peak plus two standard errors, and the standard error is bounded at a tenth of the limit.
     - Supply bench tests and ``supply_ripple``.
   * - 70
     - Documents hid the DCO's range at ff and 125 °C, the start-up wait's conditions, relock's write timing, bench codes called stored and the power's undriven spine.
     - failures read as met
     - Stated, with codes and runs.
     - ``corner_crossings``, ``relock`` (pending).
   * - 71
     - Stored codes drift apart with temperature (range 0 up to +44 %, range 1 +9.5 % at tt), leaving ratio writes unrelocked.
     - relock fails after warming or cooling
     - Ranges set by switched MIM at one current density.
     - ``dco_drift``, ``relock_temperature`` (pending).
   * - 72
     - On the quieter DCO the crossover rule's steps gave 1.14 to 2.56 MHz, because the rule assumed σ near 7 ps and no trim constant held every ratio.
     - ``bandwidth`` missed at ff
     - Loop-gain trim by correlation (finding 59).
     - ``bandwidth`` (``model`` bench).
   * - 73
     - At N = 8, 9, 13 and 14 a take overwrote pending codes, so whole codes led their dither (ff, N = 8: under 0.35 MHz).
     - ``bandwidth`` missed at ff
     - Five-stage code line, later divider release.
     - Code crossing test, logic bench.
