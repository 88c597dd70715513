Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each
finding below was accepted, and the plan carries its fix. A second set of cases, found later by reading the
plan, follows in the second table. This page says for each one which test or run covers it, with the figure
that run gave, or plainly that nothing covers it yet and which row of ``signoff/pending`` holds it.

Figures are from schematic runs (``build/*.spice`` with wire loads) at the corner named. A run named
``make review-NAME`` is ``benches/review/NAME.sp`` at the corner given by ``CORNER`` (default tt).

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
     - Hold until about 20 ps after ck fall (ckbuf's trk clocks)
     - ``make review-hold_window`` at tt: the T/H reconnects 18.6 ps after ck_b, and the live node at the
       ck_b instant moves by 0.0001 mV. The ss and ff runs with the present ckd delay are not made yet
       (``review-corners``).
   * - 2
     - Candidates decide on a different sample from the one the error slicer, LMS and CDR see
     - serious
     - Error slicer on the held node at ckd; VGA output at mid-supply; T/H time constant at most 8 ps at ss
     - ``make review-held_skew``, against the region slicers' own sampling instant: -0.82 ps (-0.013 UI) at tt,
       +0.10 ps at ss and -1.52 ps at ff, against 0.05 UI (3.1 ps), after the hold start was moved to about
       ck + 10.5 ps. T/H time constant 6.5 ps at ss (``benches/slicer_th.sp``). The CDR lock against the held
       eye centre is not covered yet (``cell-rx_cdr``).
   * - 3
     - The hold window is fixed while ckd and the candidates slow down at ss
     - serious
     - Hold about 82 ps, tracking at least 40 ps; candidates integrate inside the hold
     - ``make review-hold_window`` at tt, with ckd 50.6 ps after ck: a candidate with 20 mV of overdrive decides
       75.3 ps after ck, 5.9 ps before the T/H reconnects, with no wrong decision. The lane at tt decides 127
       symbols with no error (``make lane``). The ss and ff runs with the present ckd delay are not made yet
       (``review-corners``).
   * - 4
     - The pair sign taken from the other phase's raw level fails whenever 3h1 > d
     - serious
     - Each candidate carries its own pair, signed by its own hypothesis
     - The lane at tt decodes with the per-candidate pairs (``make lane``). The model's pair-failure rate is
       not covered yet (``cell-model``).
   * - 5
     - Mueller-Muller on pattern-level references loses h1, and the lock walks once the LMS runs
     - serious
     - Fifth error level R0 = 3d, and the detector uses R0 windows only
     - Not covered yet: the logic bench is not built (``cell-rx_cdr``).
   * - 6
     - CTLE and VGA offsets are never calibrated
     - serious
     - LMS on +3 and -3 pattern levels, whose mean drives the VGA offset trim
     - The VGA offset trim is built (2.44 mV a step, -77.7 to +75.3 mV at tt, ``benches/frontend_sweep.sp``).
       The logic that drives it is not (``cell-rx_lms``).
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
     - ``benches/pi.sp`` (the pi_step row): 2.54 ps at tt, 2.84 ps at ss, 3.58 ps at ff.
       ``make review-pi_edges`` with 10 ps bench edges: 2.53 ps at tt, 2.88 ps at ss, 3.51 ps at ff.
       ckin rise 42.7 ps at tt and 40.7 ps at ff.
   * - 9
     - The eye width cannot come from one run on a held node, and 127 symbols plus 3 ns end before the last
       symbols reach the 2 GHz bus
     - serious
     - Eye bench as an interpolator-code scan; lane run with a tail
     - The lane runs 1.6 ns past the last compared symbol and prints symbols_compared (127 at tt). The width
       measurement has known-eye tests (``tests/test_measure.py``). The eye bench is not built
       (``bench-eye``).
   * - 10
     - a(k) captured on a ck edge misses its valid window at ss or ff
     - moderate
     - Capture on the ckd fall
     - ``make review-capture_timing``: setup margin 45.4 ps and hold margin 44.3 ps at tt (51.0 and 36.1 ps at
       ss, 44.4 and 49.8 ps at ff), with ideal clocks at the plan's times (ckd at ck + 30 ps). The lane at tt,
       with ckd from ckbuf at ck + 47 ps, captures all 127 symbols right; the bench is not rerun with the
       present ckd delay (``review-corners``).
   * - 11
     - A 0.25 UI noiseless eye leaves nothing for 0.15 UI of SER margin plus interpolator dither
     - moderate
     - Budget at least 0.4 UI of noiseless width
     - Not covered yet: the model's bathtub is not built (``cell-model``).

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
     - Not built yet: the candidate slicer has one trim code, and the trim bench is not written. Held in
       ``signoff/pending`` as ``case-trim-per-pair``.
   * - 2
     - The two phases' decision muxes select each other with no latch, so a(k) can be re-selected by a wrong
       previous symbol before capture
     - serious
     - Latch a(k) and P(k) at each mux output, transparent while that phase's ckd is high
     - Built in the decode cell. ``make review-capture_timing`` runs both decodes cross-coupled with s changing
       at its real time: 9 of 9 words right at tt, ss and ff. The lane at tt uses the latched hand-over.
   * - 3
     - A PI code change can invert the 8 GHz clock briefly and slip the dividers
     - serious
     - Retime the decoded interpolator controls inside the PI, one unit changing a step, and limit the CDR to
       +-1 code an update; a transient bench that steps through every code and counts edges
     - Not built yet: the PI decodes its code combinationally, and no code-stepping bench exists. Held in
       ``signoff/pending`` as ``case-pi-code-glitch``.
   * - 4
     - Freezing an undecided region slicer does not give a consistent decision
     - serious
     - Set the ck-to-ckd delay from the region slicer's regeneration time at each corner; count unresolved
       region latches as symbol errors in the model
     - Not built yet: needs the model and the corner runs. Held in ``signoff/pending`` as
       ``case-region-metastability``.
   * - 5
     - The 2 GHz bus has no defined timing against the 1 GHz logic clock
     - moderate
     - Launch the bus half a 2 GHz period away from the logic's capture edges; measure its earliest and latest
       change against the 1 GHz clock at ss and ff and use them as the flow's input delays
     - Not built yet: the logic and its flow are not written. Held in ``signoff/pending`` as
       ``case-bus-timing``.
