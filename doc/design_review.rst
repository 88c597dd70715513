Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each
finding below was accepted, and the plan carries its fix. A second set of cases, found later by reading the
plan, and a third round on the training and the corner closure follow. This page says for each one which test
or run covers it, with the figure that run gave, or plainly that nothing covers it yet and which row of
``signoff/pending`` holds it.

Figures are from schematic runs (``build/*.spice`` with wire loads) at the corner named, unless they are
marked as model figures. A run named ``make review-NAME`` is ``benches/review/NAME.sp`` at the corner given by
``CORNER`` (default tt). The logic bench is ``python3 benches/logic/run.py`` (cocotb on Icarus, around the
plant's nominal equations). The model, lane and eye benches are ``python3 -m ourea.bench model|lane|eye``, run
by ``signoff sim signoff/rx.toml BENCH --corner CORNER`` or ``signoff run``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The T/H reconnects onto the live node at the other phase's sampling instant, so the other phase's
       region slicers see part of the old held value
     - serious
     - Hold until after ck fall (ckbuf's trk clocks), about 30 ps at tt and later at ss, where the hold end
       slows with ckd
     - ``make review-hold_window``: the T/H reconnects 30.2 ps after ck_b at tt, 41.5 ps at ss and 23.6 ps at
       ff, and the live node at the ck_b instant moves by at most 0.0003 mV.
   * - 2
     - Candidates decide on a different sample from the one the error slicer, LMS and CDR see
     - serious
     - Error slicer on the held node at ckd; VGA output at mid-supply; T/H time constant at most 8 ps at ss
     - ``make review-held_skew``: -1.86 ps (-0.030 UI) at tt, -1.38 ps at ss and -2.37 ps at ff, against
       0.05 UI (3.1 ps). T/H time constant 3.06 ps at tt, 5.18 ps at ss and 1.92 ps at ff
       (``benches/slicer_th.sp``). Trained code against the centre of the transistor eye at ss: 0.21 codes
       (eye bench, CI run of 1547b6a), against one code; it was 2.51 codes late before the block runs' cursor
       correction.
   * - 3
     - The hold window is fixed while ckd and the candidates slow down at ss
     - serious
     - Hold about 82 ps at tt; candidates integrate inside the hold. The hold ends on an rvt tap of the clock
       path after the one that starts it, so the reconnect slows with ckd at ss, and the candidates regenerate
       with slvt latch devices, a sign and magnitude trim and the reference pairs on their own tail
     - ``make review-hold_window``: a candidate with 20 mV of overdrive decides 69.0 ps after ck at tt, 23.7 ps
       before the T/H reconnects at 92.7 ps. At ss ckd comes 70.3 ps after ck and the candidates decide at 92.8
       and 98.6 ps, 5.4 ps before the reconnect at 104.0 ps; the T/H still tracks 34 ps there, more than six
       of its 5.18 ps time constants. At ff one candidate with 20 mV of overdrive decides wrongly while the held
       node falls 14.7 mV between ckd and the decision; this stays open (``review-corners``). The lane bench
       decides all 127 symbols at tt, ss and ff with the trained codes.
   * - 4
     - The pair sign taken from the other phase's raw level fails whenever 3h1 > d
     - serious
     - Each candidate carries its own pair, signed by its own hypothesis
     - Model bench at tt: pair failures from 9.6e-79 (h1 = 0.2d) to 5.9e-127 (0.45d) against ordinary errors of
       3.4e-20 to 1.6e-19 at the same phase, so a pair failure is always the rarer (model). The lane decodes
       with the per-candidate pairs at every corner (lane bench).
   * - 5
     - Mueller-Muller on pattern-level references loses h1, and the lock walks once the LMS runs
     - serious
     - Fifth error level R0 = 3d, and the detector uses R0 windows only
     - Logic bench, case ``lock_holds``: with h-1 = 4.3 mV and the LMS running for 1e5 cycles, the
       interpolator code stays within 23 to 25 around the h1 = h-1 code 24.
   * - 6
     - CTLE and VGA offsets are never calibrated
     - serious
     - LMS on +3 and -3 pattern levels, whose mean drives the VGA offset trim
     - Logic bench, cases ``offset_positive`` and ``offset_negative``: a +20 and -20 mV front-end offset is
       trimmed to 0.48 and 1.96 mV (VGA offset codes -8 and +9). The fixed-seed mismatch lane at ss
       (``make lane-mismatch``, seed 3): the front end's +33.0 mV offset at VGA code 8 is trimmed by VGA offset
       code -13 (-30.9 mV on the plant). The region and error slicers are left within 13 mV on transistors. The
       candidates, which take their middle pair's trim, are left up to 40 mV off, 20 mV more than the plant
       predicts, because the slicer trim is not linear (``rx:spec:slicer_offset``). The held-node inner eye at
       the candidates' instant is 54.4 mV, and 29 of 127 symbols are decided wrong, against 12 on the nominal
       lane at ss.
   * - 7
     - A candidate reference switched through a transmission-gate tree cannot settle in 13 ps at ss
     - serious
     - Three reference pairs per candidate, the boundary picked by a tail enable; only the early c(i) choice
       switches levels
     - ``make review-reference_enable``: boundary stepping by 4d every symbol, threshold error at ckd 0.86 mV
       at tt and 1.13 mV at ss (limit 3 mV), no wrong enable in 100 ckd edges.
   * - 8
     - With 15 ps clock edges the interpolator's mid-quadrant step reaches about 8 ps
     - serious
     - ckin slows the edges to near-sine (10-90 percent at least 35 ps at ff)
     - ``benches/pi.sp`` (the pi_step row), with the clock path biased from the bias cell and ckbuf loading
       the interpolator: 2.29 ps at tt, 2.19 ps at ss, 3.14 ps at ff (``signoff sim`` on 90f8b02).
       ``make review-pi_edges`` with 10 ps bench edges: 2.53 ps at tt, 2.88 ps at ss, 3.51 ps at ff.
       ckin rise 42.7 ps at tt and 40.7 ps at ff.
   * - 9
     - The eye width cannot come from one run on a held node, and 127 symbols plus 3 ns end before the last
       symbols reach the 2 GHz bus
     - serious
     - Eye bench as an interpolator-code scan; lane run with a tail
     - The lane runs 1.6 ns past the last compared symbol and prints symbols_compared (127 at every corner).
       Eye bench at ss with the trained codes, five codes from the trained one -12 to +8, the candidates'
       thresholds with the trained h1: 69.9 mV high at the trained code and 0.506 UI wide (open from -16.2 to
       +15.4 ps, CI run of 1547b6a). The measurement has known-eye tests (``tests/test_eye.py``).
   * - 10
     - a(k) captured on a ck edge misses its valid window at ss or ff
     - moderate
     - Capture on the ckd fall
     - ``make review-capture_timing``: setup and hold margins 45.4 and 44.3 ps at tt, 51.0 and 36.1 ps at ss,
       44.4 and 49.8 ps at ff with ideal clocks at ck + 30 ps. Copies with every ckd-timed source at the
       present delay (+40.7 ps at ss, +8.7 ps at ff): 51.1 and 33.4 ps at ss, 44.4 and 49.8 ps at ff, 9 of 9
       words right. The lane captures all 127 symbols at every corner.
   * - 11
     - A 0.25 UI noiseless eye leaves nothing for 0.15 UI of SER margin plus interpolator dither
     - moderate
     - Budget at least 0.4 UI of noiseless width
     - Model bench (model.ser, worst SER within 0.15 UI of the trained phase): 2.4e-9 at tt, 3.7e-5 at ss and
       5.3e-11 at ff (CI run of 1547b6a), so the row is missed at ss (``doc/attempts/model_ser.md``). Bathtub at ss in
       ``doc/model_bathtub_ss.png`` (``make model-plots``, from the recorded model bench at ss), with the noise
       and jitter it assumes in its title.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One trim code cannot correct a candidate slicer with three reference pairs, whose offsets differ by
       about 20 mV sigma
     - serious
     - One trim code per boundary pair, switched with the pair's enable; calibration forces each pair in
       turn; the trim row reports the worst pair
     - The logic calibrates each pair (ten trims a phase) and the plant carries the route; the logic bench
       case ``pair_offsets`` plants +14, -6 and +21 mV on one candidate's pairs and -17, +9 and -2 mV on the
       other's, and each pair's trim cancels its own within 2.0 mV. A candidate cell with one trim code a pair,
       each on its pair's enabled tail and returned through a switch on that enable, was built and measured
       (``doc/attempts/trim_per_pair.patch``, slicer trim bench over 20 seeds at tt, ss and ff, schematic): the
       worst candidate pair is 17.0, 25.0 and 12.6 mV, set by the candidate's memory of its last decisions, and
       with it the ss plant's training times out in stage 5. It is not installed: the candidate slicer cell
       still has one trim code, and the lane gives it the middle pair's code. The calibration route in
       transistors (cal_sel onto the error bit, a forced pair enable) is not built. Held in ``signoff/pending``
       as ``case-trim-per-pair``.
   * - 2
     - The two phases' decision muxes select each other with no latch, so a(k) can be re-selected by a wrong
       previous symbol before capture
     - serious
     - Latch a(k) and P(k) at each mux output, transparent while that phase's ckd is high
     - Built in the decode cell. ``make review-capture_timing`` runs both decodes cross-coupled with s changing
       at its real time: 9 of 9 words right at tt, ss and ff.
   * - 3
     - A PI code change can invert the 8 GHz clock briefly and slip the dividers
     - serious
     - Retime the interpolator's code inside the PI and limit the CDR to +-1 code an update; a transient bench
       that steps through every code and counts edges. The cell holds its six code bits on pass gates outside
       a window that opens just after its output rises, so every unit and sign control moves in the high half of
       the period, away from both crossings. Its five units (80 uA, then binary weights 1, 2, 4 and 8) stay on
       and are steered between the I and Q buses, so several units can move in one step, not one as the review
       proposed.
     - The CDR moves the code by at most one step a cycle (``rx_cdr``). ``make pi-code-step CORNER=CORNER``
       (``benches/pi_code_step.sp`` on ckin, pi and ckbuf) launches the code from clk2g_a 70 ps after its rising
       edge, with 20 ps edges and pi5 20 ps ahead of pi0 to pi3, steps it through all 64 codes and from 63 to 0,
       and sorts every gap between rising edges of ck_a, ck_b, clk2g_a, clk2g_b and clk1g into missing, extra
       and slipped. With the retimed cell it counts none at tt, ss and ff, with largest steps of 2.47, 2.20 and
       3.73 ps. The code settles 44.0, 5.3 and 63.3 ps before the window opens, and starts to change 23.9, 50.1
       and 6.6 ps after the previous window has closed. ``benches/pi.sp`` gives largest steps of 2.481, 2.21
       and 3.75 ps with no reversal, and the lane at ss decides all 127 symbols at interpolator code 5 (lane
       bench by ``signoff sim``). All are schematic runs of the installing change on revision 97b8da0. The
       combinational cell it replaced counted 15 missing ck edges and 21 slipped cycles at tt and 16 and 21 at
       ff, and at ss the bench's own launch failed because clk2g_a slipped (revision 77f6012).
   * - 4
     - Freezing an undecided region slicer does not give a consistent decision
     - serious
     - Set the ck-to-ckd delay from the region slicer's regeneration time at each corner; count unresolved
       region latches as symbol errors in the model
     - Block runs: regeneration time constant 1.89 ps at tt and 4.65 ps at ss, ckd 50.0 and 69.8 ps after ck,
       so an enable is still unsettled at ckd only below 0.0029 mV (tt) and 0.026 mV (ss) of overdrive. The
       model counts those as coin tosses: 6.3e-39 at tt and 3.3e-10 at ss at the trained phase (model).
   * - 5
     - The 2 GHz bus has no defined timing against the 1 GHz logic clock
     - moderate
     - Launch the bus half a 2 GHz period away from the logic's capture edges; measure its earliest and latest
       change against the 1 GHz clock at ss and ff and use them as the flow's input delays
     - Lane bench, bus changes after the last edge of clk1g (rx_deser captures on both edges): 384.9 to
       446.6 ps at tt, 389.0 to 449.1 ps at ss and 383.0 to 445.0 ps at ff (``make lane`` at each corner on
       d1a1be8), so the bus is steady from 51 ps before each capture edge to 383 ps after it. The flow's
       SDC takes 449.1 and 383.0 ps as input delays against both clk edges (``flow/rx_logic.sdc``).
       Before d1a1be8 phase b's divider ran free, its start-up state differed by corner, and the bus
       changed 18.7 to 457.7 ps after an edge at ss, which left 53.1 ps of steady bus at the clk pin and
       missed hold by 174.0 ps in the flow (signoff sim of 0e9309e, doc/failures.md). With the new window
       ``make flow`` on 7072607 gives 45.7 ps of hold slack at the slow corner and 22.4 ps at the fast one.

Third round: training and corner closure
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The plant has no offsets, so a lane run with mismatch says nothing about the offset loops
     - serious
     - A mismatch lane first measures the slicer and front-end offsets at its seed on transistors and loads
       them into the plant
     - ``make lane-mismatch`` (ss, seed 3): the front end's +33.0 mV offset at VGA code 8 is trimmed by VGA
       offset code -13 (-30.9 mV on the plant). The region and error slicers are left within 13 mV on
       transistors. The candidates, which take their middle pair's trim, are left up to 40 mV off, 20 mV more
       than the plant predicts, because the slicer trim is not linear (``rx:spec:slicer_offset``). The held-node
       inner eye at the candidates' instant is 54.4 mV, and 29 of 127 symbols are decided wrong, against 12 on
       the nominal lane at ss.
   * - 13
     - CDR acquisition never ends under a frequency offset
     - serious
     - End on balanced early and late counts over 256 updates; 2,000 cycles stays the time-out
     - Logic bench, cases ``ppm_positive`` and ``ppm_negative`` over seeds 1 to 8 each: 15 of 16 reach DONE
       (finding 24). Model bench: model.cdr_tracked_ppm 800 at tt and ss and 400 at ff (CI run of 1547b6a).
   * - 14
     - A channel beyond reach finishes with an error count, not a flagged time-out
     - serious
     - Only a zero-error PRBS window ends in DONE; otherwise stage 5 runs to its time-out
     - Logic bench, case ``channel_beyond_reach`` (20 dB plant channel): TIMEOUT with stage 5 in status.
   * - 15
     - An overridden code makes its stage's end test unreachable
     - moderate
     - A stage with every code pinned is skipped; one with some pinned ends on the others
     - Logic bench, cases ``pinned_interpolator`` (code 21), ``pinned_gain`` (VGA 10) and ``pinned_tap``
       (h1 4): DONE in each.
   * - 16
     - The corner runs cost about twice the CPU budget, and adjacent codes span too little to show a 0.25 UI
       width
     - moderate
     - Eye bench at ss with at most five runs at codes that bracket both edges; the full scan as a make
       target; block runs and training kept to a few CPU minutes
     - The eye bench runs five codes (trained -12, -6, 0, +4, +8) at once and interpolates each edge from the
       measured phase of each code; ``make eye-scan`` runs all 64. Block runs take about 8 to 10 CPU minutes a
       corner and a training about half a minute. CI's wall time is in the README.

Change after the third round: the CTLE code in training
-------------------------------------------------------

The training now raises the CTLE code after adaptation, which changes the plan's Training section, so the change
was worked through the same way: each failing case it could bring, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - At ff the CTLE's degeneration zero moves up with the smaller passives, so at the reset code the front end
       is short of both boost and gain. The VGA sits at code 15 and model.ser is 0.034.
     - serious
     - When adaptation ends with the VGA at code 15 and d below its target, the CTLE rises one code above its
       register's base code and adaptation runs again. At most CTLE[6:4] codes are added (one out of reset), so
       tt and ss, whose VGA stays below code 15, keep code 2.
     - Logic bench, case ``gain_short``: a plant short of gain at VGA code 15 ends DONE at the raised code. Model
       bench at ff: trained CTLE code 3, model.ser 2.6e-10 (model), against 0.034 at code 2; 3.5e-7 after the
       candidate slicer's change (whole sign-off run of 2026-12-21).
   * - 18
     - A raised code that the block runs did not measure would let the plant answer with another code's pulse
     - serious
     - The block runs measure the pulse at every code the training can reach from reset (the register block's
       reset code and raise limit), and the plant stops with an error at any other code
     - ``tests/test_plant.py``: the plant follows the code among its pulses and fails at a code without one.
   * - 19
     - A frequency offset drifts the phase across the eye during coarse gain, before the clock recovery runs, so
       a lane at tt looks short of gain there. A raise made in coarse gain put tt at CTLE code 3 (model.ser
       2.9e-3) and the training failed at +-200 ppm.
     - serious
     - The raise is judged at the end of adaptation, with the clock recovery locked, and not in coarse gain
     - Logic bench, cases ``ppm_positive`` and ``ppm_negative`` (DONE, CTLE code unchanged). RTL training on the
       tt block runs' plant at +200 and -200 ppm: DONE at CTLE code 2 with the VGA at 13 (``python3 -m
       ourea.train --ppm``; the model bench tried the raise in coarse gain first and gave cdr_tracked_ppm 0
       at tt, against 800).

Fourth round: the trained lane
------------------------------

Reviewers of the model and of the logic worked on the trained lane of the sign-off run of 2026-12-21 and showed
each finding by a run of the RTL in Icarus or of the model. Findings 28 and 29 come from a clean clone on a
second host and from reading the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The model and the plant set the candidates' ±2d boundaries with the region slicer's reference gain,
       while the candidate's threshold per reference volt was 0.934 at ss
     - serious
     - Every threshold is taken with its own slicer's gain (``candidate_d_step_mv`` in the plant parameters).
       In the circuit the candidate's signal tail switch is 9 fins, not 16, so its threshold per reference
       volt matches its signal gain
     - ``tests/test_model.py::test_candidate_boundaries_take_the_candidate_d_step`` and
       ``tests/test_plant.py::test_candidate_boundary_takes_the_candidate_d_step`` (candidate steps of 1.8 and
       2.2 mV against a region step of 2.0 mV). Block runs' reference_gain note: candidate 1.0109, 1.0016 and
       0.9922 against region 1.0048, 1.0038 and 1.0054 at tt, ss and ff (``make model-record``); each of the
       three pairs measures 1.009, 1.004 and 0.992 (schematic). ``make review-reference_enable``: 1.28 mV at
       tt and 1.32 mV at ss (1.27 and 1.31 mV before). ``make review-hold_window`` at ss: the candidates
       decide 7.9 ps before the reconnect (5.4 ps before).
   * - 21
     - The two candidates' offsets were averaged, though the mux takes candidate 0 after a -3 and candidate
       1 after a +3
     - serious
     - Each slot's error probability with its own offset, weighted by the previous symbols that select it
     - ``tests/test_model.py::test_each_slot_takes_its_own_offset``: slot offsets of +10 and -10 mV with 12 mV
       of noise give 2.76e-4, and -10 and +10 mV give 1.69e-4, each equal to the closed form (averaged offsets
       gave 2.3e-5). ``test_plant_takes_each_slot_after_its_own_previous_symbols`` checks the weights against
       a seeded plant run.
   * - 22
     - A region slicer inside its metastable window counted as a symbol error, though the pair decode
       resolves either outcome
     - moderate
     - Inside its window a region slicer's decision is a coin toss that feeds the raw level, and the decode
       judges the symbol
     - ``tests/test_model.py::test_region_slicer_in_its_window_is_resolved_by_the_pair``: samples on the region
       thresholds with the candidates clear give a model.ser at the 1e-30 floor and 0 errors in 63,935 plant
       decisions; ``test_window_coin_toss_sets_the_raw_level`` checks the coin toss where the pair does not
       resolve it.
   * - 23
     - Pinned d, h1, error, zero or cal_sel codes reach the slicers during offset calibration
     - serious
     - Calibration forces its own values after the override mux and returns the pinned ones when it ends
     - Logic bench, case ``calibration_pinned_d``: with d pinned at 25 the trims equal the unpinned run's and
       training ends in DONE (before the fix TIMEOUT in stage 1 with cal_fail after 354 cycles). Case
       ``calibration_pinned_tap``: with h1 pinned at 16 the trims equal the unpinned run's (up to 7 codes off
       before), but the PRBS check still times out in stage 5. At h1 code 16 the nominal plant's noiseless inner
       eye is -3.2 mV (model, at the codes that ``nominal_training`` ends with, against 52.1 mV at its own h1
       code 4), so no zero-error window can end that run. The case stays in the bench as a listed miss, and
       ``signoff/pending`` holds it as ``review-calibration-pins``.
   * - 24
     - Balanced early and late counts also pass a slipping loop
     - serious
     - Lock on the phase as well, tracking gains kept after the first balanced block, a tracking integral that
       can pull 0.1 code a cycle, and a time-out with room for a retry
     - The stage ends only when the interpolator stays within two codes of the integral's prediction at every
       cycle of a block; the tracking gains are kept once a block has balanced, the tracking integral can pull
       0.25 code a cycle, and the time-out is 4,000 cycles. Logic bench, cases ``ppm_positive`` and
       ``ppm_negative`` over seeds 1 to 8 each on the nominal plant: 15 of 16 reach DONE (before the fix 5 of 8
       at -200 ppm). Seed 4 at +200 ppm times out in stage 5 after 14,456 cycles and is a listed miss. At 0 ppm
       seeds 1 to 12 reach DONE with 2 to 8 blocks in stage 3. The model bench prints model_cdr_ppm at tt, ss
       and ff.
   * - 25
     - Block and window end tests compare counters with live registers by equality
     - moderate
     - Compare with at least, or latch the register at the stage's start
     - Every such end test compares with at least (rx_prbs, rx_lms, rx_train, rx_ofscal). Logic bench, case
       ``window_shrunk``: PRBS_WINDOW written to 64 at word 100 of a 512-word window ends DONE 2 cycles after the
       write (TIMEOUT in stage 5 after 1,898 cycles before the fix).
   * - 26
     - Register fields outside their range wrap at the DACs
     - moderate
     - Fields clamped or sized to their range, stated in the register guide
     - ERROR_TARGET clamps to 63, PRBS_WINDOW and the LMS window to at least 1, and the d window is compared
       in 7 bits; the register guide gives each range. Logic bench, case ``register_ranges``: 0x0340 reads back
       0x033F, the lowest reference in coarse gain and acquisition is 48, the VGA ends at 15 and training in
       DONE (before the fix the reference reached -64, the VGA went to 0 and stage 4 timed out).
   * - 27
     - A stage-5 time-out leaves PRBS_ERRORS at 0
     - moderate
     - A stage-5 time-out leaves a non-zero error count
     - The error count is loaded with all ones on the edge that enters TIMEOUT in stage 5. Logic bench, case
       ``channel_beyond_reach``: PRBS_ERRORS reads 0xFFFF (0 before the fix).
   * - 28
     - ``make test`` failed on a clean clone on a second host with "time does not increase", because wrdata
       at 7 digits printed two time points 1 fs apart alike
     - serious
     - Every wrdata writer prints 12 digits, and the reader keeps the last row of each run of equal times;
       only a time that falls is a fault
     - ``tests/test_waveform.py::test_repeated_time_keeps_its_last_row`` reads a file with a repeated time,
       once with equal rows and once with differing rows, and keeps the later row.
   * - 29
     - Block runs were kept under build/blocks by a hash and handed between benches behind a file lock
     - moderate
     - Removed: each of the model, lane and eye benches makes its own block runs in its own folder
     - ``tests/test_bench.py::test_every_bench_makes_its_own_block_runs``. The whole sign-off run's CPU and wall
       time are printed by ``.ci/run`` and given in the README.
   * - 30
     - model.ser at ss is out of reach for this front end at every CTLE code and phase
     - serious
     - A front-end pulse budget at ss (10-90 percent rise at most 38 ps, width at half height at most 61 ps)
     - Not met. The block runs print the held pulse's rise and width at their corner: 39.0 and 64.4 ps at tt,
       41.6 and 67.1 ps at ss and 36.5 and 63.5 ps at ff (CTLE code 3), block runs with the recorded codes of
       ``tests/cases`` on 43edd3d. A faster front end (``doc/attempts/front_end_ss.patch``) reached 38.1 and
       63.7 ps at ss and met model_ser at tt, but not at ss or ff, and is not merged
       (``doc/attempts/model_ser.md``, ``rx:spec:model_ser``).
   * - 31
     - With doubled wire loads the region slicer remembers its last decisions at ss
     - serious
     - Equalise the outputs during precharge and precharge the summing nodes harder, with the q stage loading
       both outputs alike
     - Installed in the region and error slicer cell (2-fin PMOS equaliser between the outputs on ck, 4-fin
       summing-node precharge, 1-fin PMOS gate capacitors that give each output the load of the other q driver).
       ``benches/slicer_memory.sp`` (three lows, then three highs, then the threshold bisected;
       ``python3 scripts/run_deck.py benches/slicer_memory.sp --corner ss``, and a copy on
       ``build/wires2/slicer.spice`` for 2x) gives -0.15 mV at ss at 1x and at 2x and +0.16 mV at tt, against
       -0.73, +1.71 and -0.59 mV before. The block runs' regeneration run takes its threshold after its own three
       lows, since a cell whose memory has the other sign never resolves 0.03 mV above the DC threshold. Lane
       bench in the CI run of 37846dc (schematic): every symbol decided at tt, ss and ff, cursor_error_mv 0.80,
       0.58 and 0.34 mV, and the slicer trim bench's worst seed at tt falls from 20.9 to 7.5 mV. The 2x sign-off
       run is in ``doc/wire_loads.md``. Its block runs at ss pass the slicer runs, and with the hold run's fit of
       the T/H's gain and memory they pass the hold run too. The 2x lane at ss then decides 55 of 127 symbols
       wrong, because the decode's candidate-bit latch closes before the slower candidates and mux reach it
       (``make review-decode_window`` on 2x copies, ``report-wire-loads``).
   * - 32
     - The model's cursors are not the lane's: at ss the lane's h1 is about -1 mV and its h2 a third of the
       model's
     - serious
     - The block runs correct the pulse's cursors by a short PRBS7 through the front end with both phases on
       their real clocks and every slicer firing, at the VGA and interpolator codes the training is expected to
       reach, fitted on a(k+1) to a(k-3) less the pulse's samples. The plant and the model carry the
       correction. The T/H's memory itself is not mended (``review-th-memory``)
     - Cause: front-end runs at ss at the trained codes, each with one effect removed (``doc/failures.md``, Block
       runs and model). Each T/H's own reconnect gives h(2) +2.9 mV, the switched load on the VGA output h(1)
       -2.4 mV, the candidate and error slicers h(0) +1.9 to +2.3 mV; with both T/Hs in track and the slicers
       idle the front end reads within 0.52 mV of the model. After the correction the lane bench's
       ``cursor_error_mv`` (largest cursor of the lane's held samples less the model's, fitted on a(k+1) to
       a(k-3)) is 0.66 mV at tt, 0.99 mV at ss and 0.35 mV at ff, against 3.02, 2.80 and 0.83 mV before, with
       every symbol decided and model_error_pct 0.005, 0.50 and 1.16 % (``python3 -m ourea.bench lane`` at each
       corner on revision 4184771). Since the corrections follow the sampling phase, the clocked run (now 36
       symbols) runs a second time at the lock of the corrected cursors when that lies more than one code from
       the first; at ss it moves from code 6 to 4. With that and the region slicer of finding 31 the lane bench
       in the CI run of 37846dc gives cursor_error_mv 0.80, 0.58 and 0.34 mV at tt, ss and ff, every symbol
       decided, model_error_pct 1.80, 0.28 and 0.72 %, and the trained h1 at ss is code 1 (0.9 mV), where the
       lane's own h1 is 0.07 mV and the model's 0.68 mV. ``tests/test_measure.py`` checks the fit on samples made from known
       cursors, and a garbled or short record fails.

After findings 20 to 22 and the candidate's change, the model bench gave model.ser 3.1e-6 at tt, 4.5e-3 at ss
and 5.0e-9 at ff (``make model-record CORNER=tt|ss|ff`` on revision 2e550b9, model), against 1.5e-7, 4.8e-4 and
3.5e-7 in the sign-off run of 2026-12-21, whose figures carried all three faults. With the cursor correction of
finding 32 and the logic of findings 23 to 27 it gives 2.4e-9, 3.7e-5 and 5.3e-11 (revision 4184771).
``doc/attempts/model_ser.md`` gives the breakdown.

Fifth round: the lane before its last parts
-------------------------------------------

Reviewers worked on the landed project at revision 64b9eb6 with a clean clone's sign-off run, the model run
again on that run's parameters with phase, d and h1 scans, four held-out trained lanes and the netlists of the
T/H, VGA and slicers. Findings 40 to 44 come from working the planned changes through on the plant and the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - model_ser at ss is met one step away from the trained codes (code 5 with d 29 and h1 1 gives 1e-7), so it
       is not out of reach; the Mueller-Muller zero sits 1 to 2 codes early of the eye's centre
     - serious
     - An eye-centring stage after adaptation, with the front-end pulse budget of finding 30
     - Not built. ``rx:spec:model_ser`` in ``signoff/pending`` no longer calls the row out of reach, and
       ``review-lock-dither`` holds the stage.
   * - 34
     - A held-out pattern at ss gives a held inner eye 21 percent away from the model's
     - serious
     - Fit the clocked run's corrections on a pattern with long runs and every transition
     - Not built (``review-second-pattern``).
   * - 35
     - The two's complement trim jumps at code -1, so slicer_offset is 21.8 mV at ss on seed 10
     - serious
     - A trim whose offset is monotonic through zero with even steps, with the cause of the third attempt's lane
       errors found
     - Not built (``rx:spec:slicer_offset``).
   * - 36
     - With doubled wire loads the decode's candidate-bit latch closes before the mux output arrives
     - serious
     - A latch clock that tracks the candidates, the demux capture moved with it, the enables settled before CKD
     - Not built (``report-wire-loads``).
   * - 37
     - Each T/H keeps 5.5 percent of its previous sample at ss with 34.2 ps of tracking
     - moderate
     - A T/H that tracks at least 40 ps at every corner, or a switch and hold capacitor that settle within it
     - Not built (``review-th-memory``). The block runs now print the tracking time and the hold fit's memory
       of the previous sample: 42.6 ps and -0.06 % at tt, 34.0 ps and +0.60 % at ss, 47.5 ps and +0.01 % at ff
       (the same block runs on 43edd3d). Tracking misses 40 ps at ss.
   * - 38
     - CI took 205.6 CPU minutes on a clean clone, over its 200-minute cap
     - moderate
     - The lane, the eye bench's front-end runs and the block runs' clocked run take a channel with 1 ns less
       flight time, one period of the 1 GHz logic clock, and settle as long after the first symbol as before.
       The block runs' interpolator run takes a 1 ps largest step. No figure is dropped
     - ``doc/lane_run_time.md`` (Flight time): at ss the clocked run's fitted cursors move by at most 0.04 mV
       and its CPU time falls from 152 to 114 s, the interpolator run's crossings move by at most 0.01 ps in half
       the time, and the lane decides every symbol with the same energy, eye and bus timing.
       ``tests/test_channel.py`` compares the pulse through both channels. ``bash .ci/run`` on a
       clean clone of f0ff2d4 took 10,739 CPU s (179.0 CPU minutes) and 1,997 s of wall time, against 205.6
       CPU minutes at 64b9eb6. Not held: the CI runs of dab8819, 52f11f0 and 74bff78 took 229.3, 208.7 and
       232.4 CPU minutes and 2,514, 2,443 and 2,512 s of wall time (``ci-budget`` in ``signoff/pending``).
   * - 39
     - cal_sel reaches no slicer, and the candidate's three pairs share one trim code
     - serious
     - cal_sel onto the phase's error bit in transistors, and a trim code per candidate pair
     - Not built (``case-trim-per-pair``).
   * - 40
     - A phase offset added to the interpolator code is pulled back by the Mueller-Muller loop
     - serious
     - The offset goes into the detector as an early/late target, with the proportional path held at each scan
       point
     - Not built (``review-lock-dither``).
   * - 41
     - The stage's d trim and the LMS both write d, so adaptation in DONE undoes the centring
     - serious
     - A boundary correction in its own register, added after the LMS's d
     - Not built (``review-lock-dither``).
   * - 42
     - At ss single cells of phase and d meet the row while the loop dithers over two codes
     - serious
     - A proportional dead band of one code after the stage, and model_ser judged at every code the loop visits
     - Not built (``review-lock-dither``).
   * - 43
     - A boundary converted through LEVEL_SCALE's tt reset value rounds to the wrong d at ss
     - serious
     - Find each boundary by stepping d itself
     - Not built (``review-lock-dither``).
   * - 44
     - A second pattern judged on its inner eye cannot catch a wrong cursor correction
     - moderate
     - Judge the second pattern on its fitted cursors, each within 1 mV of the model's
     - Not built (``review-second-pattern``).
