Design review
=============

The plan was reviewed before any circuit existed, and a second read of the plan
and the specification added one more case. Each finding below names the case that
failed on the plan, its severity, the fix that the design or its benches carry,
and the test or run that covers it. A case whose part is not built yet says so and
stands on the pending list (``signoff/pending``). The first transistor-level cut was
then reviewed in turn, and its findings are in the second table. The first release and
the plan of its bootstrapped revision were reviewed last, in the third.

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
     - Every window is wider than its limit (the ramp's coarse search ±40 mV,
       then ±4 mV fine around the coarse threshold, sigma and delay searches
       ±40 mV). A search or sweep that never crosses reports one step beyond the
       edge, which fails its row.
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
     - The top-plate switch is a 12/24 µm transmission gate and the input
       switches 3/4 µm, each in a well that follows its signal while sampling
       (row 11 below). At ss_cold and mid-rail the sampled charge lags the pin
       by 0.256 ns, under the 0.3 ns target, where the top switch alone with its
       bodies at the rails gave 3.1 ns.
     - ``benches/blocks/array.sp``: project row ``tracking_lag_cold`` at
       ss_cold and ``tracking_lag`` at the block corners; sine bench at every
       corner (row ``function``).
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
     - The upward fine pass is centred on the coarse threshold, and the
       downward pass on the upward crossing, over ±2 mV, so hysteresis above
       2 mV shows as a miss.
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

Review of the first transistor-level cut
----------------------------------------

The first cut was read as at a design review, with the waveforms of a clean-clone
CI run, and a second read followed once the fixes were planned. A new user then
tried the README's commands on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The input switches' bodies sat at the input and the top switches' at vcm.
       When p2 put a bottom plate on a reference 0.6 V from the input, their
       junctions conducted: vrefn sank 6 to 11.5 µA and vrefp sourced 3 to 6 µA
       through the conversion at full scale and ff_hot.
     - serious
     - Switched wells: each well that follows a signal while its switches
       conduct goes to its rail while they are off (connect switches on p1 and
       p1e, rail switches on p1b and p1eb).
     - project row ``junction`` (delay bench: mean current of vrefp, vrefn and
       every input pin over the settled conversion phase at ±600 mV, under
       0.5 µA at every corner); ``junction_array`` in ``signoff/blocks.toml``.
   * - 12
     - Bodies at the rails are no option: the switches lag by 4.5 ns at
       ss_cold, or load the clock lines with some 19 pF for 0.3 ns.
     - serious
     - Switched wells as in row 11, with the input NMOS widened to 3 µm.
     - ``tracking_lag_cold`` and ``tracking_lag``; rows ``power`` and
       ``function``.
   * - 13
     - The slowest decision lay outside the locked corners: ss at 85 C took
       longer than ss at -20 C.
     - minor
     - The delay bench also runs at ss, 1.71 V and 85 C.
     - project row ``delay_slow_hot`` (ss_cold at -20 C and 85 C).
   * - 14
     - The block benches named the kit's path and asked for hand edits, so
       non-overlap, the core's glitch-free decision and the switch lag were
       shown only at tt.
     - minor
     - ``signoff/blocks.toml`` judges them at five crossed corners.
     - ``signoff run signoff/blocks.toml`` in ``make test``.
   * - 15
     - The README's main command took twenty minutes.
     - minor
     - ``make`` runs the idle and sine benches at tt, and ``make ramp`` the
       ramp.
     - ``make`` on a clean clone.
   * - 16
     - The noise estimate left out the latch and the reference switches at
       strobe without saying so.
     - minor
     - The bench and the README name both as left out of the estimate.
     - ``benches/noise.sp``.
   * - 17
     - The input kickback was not reported.
     - minor
     - The sine bench prints the charge that each input pin gives per
       conversion, its mean and its peak, beside the reference charge.
     - sine bench (``vinp_charge_pc``, ``vinn_charge_pc``).
   * - 18
     - Project documents compared figures with an outside plan.
     - minor
     - The README states the design targets, and the documents compare with
       them.
     - README.
   * - 19
     - CI could not hold 30 minutes once the comparator was extracted: the
       ramp's three serial passes took about 18 CPU minutes a corner on the
       schematic, and one extracted conversion costs 1.7 times a schematic one.
     - serious
     - The ramp's coarse pass is a six-channel search. Its fine passes run as
       three whole-circuit runs side by side. Every transient uses KLU. The
       whole-circuit benches simulate the extraction with drawn fingers merged
       into multiplied devices. The time-step guard is a gated sine, not
       breakpoints. KLU runs at ``pivrel=0.1``, which halves the Newton
       iterations of the searches on the extracted comparator.
     - CPU time of the whole CI in ``doc/design_notes.rst``: the clean-clone
       runs of 744f9e1 and 0554abb took 29.0 and 31.0 minutes, so the
       30-minute aim is not held with margin.
   * - 20
     - At power-up the fixtures held an input pin up to 1.2 V above a p-well's
       deep n-well still at 0 V, and Magic extracts that junction as a linear
       capacitor about three times lighter than the kit's.
     - minor
     - Every input source ramps with the supply. The array's own benches carry
       the wells at the kit's junction figures.
     - fixtures; ``benches/blocks/array.sp`` (well forward bias printed).
   * - 21
     - The sine's guard band left out the sampling delay: p1e falls up to
       0.5 ns after clk, 14 mV on the sine's slope.
     - minor
     - Each conversion is judged against the pin voltage when p1e falls, which
       the bench measures.
     - sine bench; ``tests/test_edges.py``.
   * - 22
     - The centroid rule cannot hold for odd unit counts in a 4 × 4 block.
     - minor
     - The first k units of each side are centred exactly for every even k and
       within half a pitch for odd k.
     - unit order in ``layout/flash_comparator.tcl``; ramp on the extracted
       comparator.
   * - 23
     - Sub-block schematics lose their wire loads once the comparator is drawn,
       but the block benches and the noise bench's stand-alone preamp still
       simulate them.
     - minor
     - Those benches carry the loads themselves.
     - ``benches/blocks/comparator_loads.spice``, ``benches/blocks/core.sp``,
       ``benches/noise.sp``.
   * - 24
     - ``make`` on a fresh clone simulated for minutes and then stopped with
       ``ModuleNotFoundError``, because only the CI script installed the
       package.
     - serious
     - ``make`` and ``make test`` build their own environment under ``build/``
       and check the tools before anything simulates.
     - ``make`` on a clean clone with an empty HOME.
   * - 25
     - A planted circuit fault would have been simulated nowhere by the command
       benches: signoff plants it in a copy of the project, and the decks took
       their circuits from the folder of the installed measurement package. The
       d2 fault planted in a clone left the model's d2 threshold at -75.47 mV.
     - serious
     - Command benches take the circuits from the folder that signoff starts
       them in (``meldflash.spice.root()``).
     - ``tests/test_spice.py``; the d2 fault of ``signoff/flash.toml``.
   * - 26
     - With the d2 fault planted, the model bench stopped with an error (no
       decision of d2 at 1 mV beyond a threshold that its search never
       bracketed), and signoff counts a crash as no catch.
     - serious
     - A channel whose block search never brackets its threshold is reported
       one step beyond the window's edge, takes the mean decision-time fit of
       the other channels, and counts in ``uncrossed``; the bench prints every
       figure.
     - the d2 fault (``histogram_error``); project row ``model_crossed``.
   * - 27
     - The model's first file reader used ``continue`` and ``$fgets`` into a
       string, which Debian's Icarus 12 rejects, and ``.ci/run`` installs
       Icarus from Debian when a machine has none.
     - minor
     - The reader takes each line into a packed vector and skips lines that
       start with no number.
     - the model and encoder benches, compiled under Icarus 12 and 13 by hand.
   * - 28
     - Each planted fault reruns its bench after every other bench has run, so
       the model bench's length at tt adds to the CI time once more.
     - minor
     - The model bench runs its noise deck beside the block run and its three
       whole-circuit searches side by side, with the model's record beside
       them. signoff starts benches in the order of the rows that they serve,
       so the model bench, whose row stands late in the specification's list,
       still starts after the sigma samples.
     - CI time, recorded in ``doc/design_notes.rst`` (CPU time).

Review of the first release and of the bootstrapped revision
------------------------------------------------------------

The first release was read as at a design review, with a clean-clone CI run and a
copy of the sine bench with a meter on each clock driver. The plan of the revision,
bootstrapped NMOS sampling switches, then went to one more reader with the
specification, the plan and the first release's netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The power row held by 0.8 %: 148.8 µW against 150 µW at tt, of which the six
       switch gate lines took 69.2 µW, with the clock generator and the buses
       still to be drawn.
     - serious
     - Bootstrapped NMOS sampling switches on three shared lines, an l = 0.15 µm
       reference PMOS, and a later latch enable in the comparator core.
     - sine at three corners (``power``, ``power_stretch``); the split by part,
       measured on a metered copy, in the README.
   * - 30
     - The decision time held by 0.48 ns: 7.52 ns against 8 ns, with 5.08 ns of
       it from clk to strobe at ss_hot.
     - serious
     - Lighter gate lines and the l = 0.15 µm reference PMOS, so p2 rises about
       1 ns sooner; the strobe chain is set by the top plates' settling at
       ff_cold_slowrc, and clk to strobe is held to 4.5 ns.
     - ``delay`` and ``delay_slow_hot``; block rows ``clk_to_strobe`` and
       ``strobe_settled`` at the five block corners.
   * - 31
     - signoff reports the whole circuit as schematic, because the clock
       generator has no layout.
     - minor
     - The clock generator and the bootstraps are to be drawn next, each with its
       own configuration. They stay schematics with estimated wire loads in this
       revision.
     - not built yet: pending key ``layout_clockgen_bootstrap``; the
       whole-circuit rows still read "schematic" in signoff's report.
   * - 32
     - Each input pin gave 0.51 pC per conversion on the sine, as much as the next
       stage's 1 pF.
     - minor
     - The input charge is reported against a design target of 0.3 pC. The input
       PMOS and the wells are gone from the pins.
     - sine bench (``vinp_charge_pc``, ``vinn_charge_pc``); datasheet.
   * - 33
     - CI missed its 30-minute aim at 32.9 minutes and 203 CPU minutes.
     - minor
     - Fewer devices in every comparator; the CPU time of an extracted
       conversion measured before and after.
     - CPU time in ``doc/design_notes.rst`` and in the closing record of each
       clean-clone run.
   * - 34
     - ``benches/delay.sp`` set the same four sources for each of six channels in
       six copies of the same lines.
     - minor
     - A loop over the channels, in the delay deck and in the search it includes.
     - ``benches/delay.sp``, ``benches/search.spice``.
   * - 35
     - A 72 µW budget could not be met: p2 and p2b alone keep about 23 µW and the
       unchanged core about 62 µW extracted.
     - serious
     - Budget of 87 µW at tt, a 2.5/0.15 µm reference PMOS and the latch's crowbar
       current cut; the 75 µW stretch row pursued with three recorded attempts.
     - sine at three corners; the split in the README.
   * - 36
     - A rule on every terminal pair fails any bootstrapped switch: its gate sits
       up to 2.7 V above its body at vss while it conducts.
     - serious
     - |Vgs|, |Vgd| and |Vds| held to 1.98 V at every instant, |Vgb| only while the
       device has no channel, a channel counted from 0.3 V under the model's
       threshold.
     - bootstrap bench rows ``bootstrap_stress`` and ``bootstrap_stress_gb`` at
       the five block corners.
   * - 37
     - More integration capacitance for the noise stretch row lengthens strobe to
       d, and with the first release's clk to strobe the decision would pass
       7.5 ns.
     - serious
     - clk to strobe shown at or under 4.5 ns at ss_hot first, then the
       integration capacitance chosen, the trade recorded.
     - block rows ``clk_to_strobe`` and ``core_decision``; ``delay`` and
       ``delay_slow_hot``; the trade in ``doc/design_notes.rst``.
   * - 38
     - A boost capacitor of five times its line cannot reach 0.8 vdd, because the
       part of the line that starts each phase at 0 V must also reach the source.
     - minor
     - The capacitor is sized from Vgs = (Cb·vdd − Cpar·vin)/(Cb + Cline), nine
       times the gp line.
     - bootstrap bench row ``bootstrap_lead`` at the five block corners.
   * - 39
     - The datasheet accepted any reference driver that supplied the charge, but
       a weaker one settles late between p2 and strobe.
     - serious
     - 50 Ω stated as a limit in Operating conditions.
     - every whole-circuit bench, at 50 Ω; none drives weaker.
