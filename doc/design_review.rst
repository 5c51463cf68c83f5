Design review
=============

The plan was reviewed before any circuit existed, and a second read of the plan
and the specification added one more case. Each finding below names the case that
failed on the plan, its severity, the fix that the design or its benches carry,
and the test or run that covers it. A case whose part is not built yet says so and
stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A threshold outside its search window was reported as the window's edge,
       which equals the limit and passes. A ±20 mV ramp window could not see a
       threshold 30 mV off.
     - serious
     - Every window is wider than its limit (ramp ±30 mV coarse, ±4 mV fine
       around the coarse crossing, sigma and delay searches ±40 mV). A sweep that
       never crosses reports one step beyond the edge, which fails its row.
     - ``tests/test_threshold.py`` (sweeps that never cross, both ends, both
       directions); ramp bench, whose fine windows are narrower than the limit,
       so it also counts every sweep that never crosses and the project row
       ``ramp_crossed`` holds that count to 0. The model's ±15 mV window and the d2 reference
       fault are not built yet (pending keys ``model``, ``fault_d2_reference``).
   * - 2
     - A circuit fault planted in ``flash_comparator.spice`` stops being
       simulated once the comparator is drawn and extracted.
     - serious
     - Circuit faults sit in the channel wrappers, which stay schematic.
     - ``tests/faults/d4_inputs_crossed.patch`` with ``fails =
       "spec:function_typical"``. The second circuit fault (one d2 unit on the
       wrong reference) comes with the model.
   * - 3
     - The delay bench could time a glitch or no edge: the SR latch may already
       hold the answer, both latch outputs rise together at 1 mV overdrive, and a
       run from an operating point can leave a latch metastable.
     - serious
     - Every timed conversion follows one at the opposite full scale. The delay
       runs to the last half-supply crossing of d before clk rises, and d must
       then stay within 10 % of its rail, or 50 ns is reported. Every run starts
       from a supply ramp, so no latch starts from an operating point. The SR
       latch sets only on one latch output high with the other low, so the
       common-mode rise of both trips neither side.
     - delay bench at three corners; ``tests/test_delay.py`` (glitch, no edge,
       wrong final level, swapped clock edge, worst in both orders).
   * - 4
     - The idle average started at the last clock edge and took in its 1.5 to
       3 pC of charge against a 2 µA limit.
     - serious
     - Ten conversions, then clk held high for 2 µs. The current is averaged over
       the last 1 µs, and each half of it is printed.
     - idle bench at three corners (``first_half_ua``, ``second_half_ua``).
   * - 5
     - A 20 mV guard band equals the threshold limit, so sampling delay on the
       sine's slope could fail function on a legal part. 4.84 MHz was not
       exactly 31/64 of the clock.
     - minor
     - 30 mV guard band, exactly 4.84375 MHz at a stated phase, and the count of
       judged conversions printed and held by the project row ``sine_judged``
       (at least 48).
     - sine bench; ``tests/test_sine.py``.
   * - 6
     - The tracking budget left out the top-plate switch. A switch the size of a
       unit switch lags by about 2.7 ns at ss_cold.
     - minor
     - The top-plate switch is a 6/12 µm transmission gate whose bodies sit at
       vcm, and the input switches have their bodies at the input. At ss_cold
       and mid-rail ``benches/blocks/switches.sp`` gives a lag of 0.43 ns, over
       the 0.3 ns budget, where the top switch alone with its bodies at the
       rails gave 3.1 ns.
     - sine bench at every corner (row ``function``); the remaining 0.13 ns is
       an open design item in ``doc/design_notes.rst``.
   * - 7
     - The preamp has no DC operating point with strobe high, so a plain .noise
       gives nan or an arbitrary figure.
     - minor
     - The preamp is biased through its own devices at the strobe level that
       puts fp at mid-supply. Its input noise density is integrated over
       1/(2 T_int), with T_int from a transient at the same corner. The figure
       is labelled an estimate.
     - noise bench at 27 and 85 C.
   * - 8
     - Wiring top_p to the winning input inverts every code.
     - minor
     - top_n drives the preamp input whose win sets d.
     - ramp and sine at tt.
   * - 9
     - A downward fine pass centred on the ideal threshold cannot see a legal
       8 mV error.
     - minor
     - The upward fine pass is centred on the coarse crossing, and the downward
       pass on the upward crossing, over ±2 mV, so hysteresis above 2 mV shows
       as a miss.
     - ramp bench.
   * - 10
     - The sigma rows judge only the spread, so thirty identical thresholds pass.
       That happens when the search never brackets the threshold (each sample
       reports the same edge value) or when no mismatch is simulated.
     - serious
     - The sigma bench counts channels it never bracketed (``uncrossed``), and the
       project row ``sigma_crossed`` holds that count to 0 in every sample. The
       project rows ``sigma_floor_*`` require each channel's sigma to be at least
       1 mV, so a run without mismatch fails.
     - sigma bench, 30 samples at tt.
