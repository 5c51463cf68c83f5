Design notes
============

Each entry is a failure met while the first transistor-level cut was built, with its
cause and the fix. Figures name the run that gave them. Block benches in
``benches/blocks`` are run by hand with ngspice (``make blocks``), and the sign-off
benches with ``signoff sim signoff/flash.toml BENCH --corner tt``.

Simulation set-up
-----------------

Transient step
   The first clock generator bench took 3.5 minutes for 2.8 µs, with 280,089 time
   points. ngspice takes TSTEP as the largest step unless TMAX is given, and the
   bench asked for 10 ps. Every bench now gives ``.tran 10n``, so the step is set
   by truncation error and the source breakpoints, and the same bench runs in
   about 12 s.

Subcircuit parameter names
   A parameter named ``ln`` broke every expression that used it, because ngspice
   reads ``ln`` as the natural logarithm. The clock generator's gates take
   ``lengthn`` and ``lengthp``.

Control-language traps
   In a ``.control`` block, ``>`` redirects output to a file, so the first threshold
   search wrote its decisions to a file named ``half`` and compared nothing. The
   searches use ``gt`` and ``eq``. ``compose`` reads ``-0.375 -0.225`` as one
   difference, so negative values are put in parentheses, and ``$&vector[index]``
   is not substituted, so an element is copied to a scalar first.

Measures evaluated twice
   In the first sine bench, ``.meas`` cards with a ``param`` expression printed their
   value after ``run`` and then ``failed`` on a second evaluation, which would have
   dropped the power figure. The sine bench now measures inside its ``.control``
   block and prints with ``echo``.

Decisions at the latch's balance point
   At 1 mV overdrive outp and outn rise together to the latch's balance point, where
   nothing moves, and ngspice lets the step grow to 0.6 ns. An implicit step that long
   damps the latch's growing mode: with the default trapezoidal rule outp and outn
   rang from step to step for tens of nanoseconds, and with Gear they settled at
   0.835 V and never decided (one +75 mV channel by hand at tt). Which way such a
   decision falls then depends on the step sequence. A search of the six channels
   with no mismatch gave offsets of -5.5 to +5.5 mV that changed sign from channel to
   channel at the default tolerances, against a smooth 0.5 to 2.6 mV with the step
   held under 100 ps and 0.9 to 3.4 mV at a relative tolerance of 1e-4 (by-hand
   sigma deck at tt). The benches that decide near a threshold (ramp, sigma, delay)
   include ``benches/guard.spice``, whose breakpoints hold the step under 100 ps from
   3 ns to 7.5 ns after every sampling edge. That costs less than the tighter
   tolerance.

Coarse ramp without the guard
   To save time the coarse ramp first ran without the guard. In the second full CI
   run it placed the -375 mV crossing at ff_hot between -369 and -363 mV, where the
   first run had found -373.25 mV, so neither fine sweep crossed. Each reported its
   window's edge plus a step, and their mean was 3.4 mV from the ideal, which met
   the 20 mV row although nothing had been measured. The coarse pass now runs with
   the guard like the fine ones, and the ramp prints the number of sweeps that never
   crossed, which the project row ``ramp_crossed`` holds to 0.

Post scripts and the package
   The first sine post failed with ``ModuleNotFoundError`` because signoff starts
   posts from the project root with the script's own folder on the path. The
   measurement package is installed (``pip install -e .``, done by ``.ci/run`` in its
   own environment).

Circuits
--------

PMOS leakage at ff_hot
   A pfet_01v8 at l = 0.15 µm leaks 44 nA/µm at ff_hot with full drain bias, against
   2.2 nA/µm at 0.18 µm and 0.12 nA/µm at 0.2 µm (an operating point of single
   devices at ff, 1.89 V, 85 C). With some 40 µm of PMOS off in the idle state, the
   clock generator alone drew 0.93 µA at ff_hot. The PMOS devices that stand off
   across the supply in idle have l of 0.18 µm or more, and the clock generator
   bench now reads 2.5 nA at ff_hot.

Mid-rail switches at ss_cold
   At ss_cold (1.71 V, -20 C) a transmission gate at 0.9 V with its bodies at the
   rails is nearly off, because both devices carry about 0.8 V of body effect. The
   6/12 µm top-plate switch measured 17.2 kΩ, a lag of 3.1 ns on the eight units
   (``benches/blocks/switches.sp``). The top-plate switch has its bodies at vcm and
   the input switches theirs at the input, each in its own well, which gives
   1.43 kΩ and 8.7 kΩ and a lag of 0.43 ns. That is still over the 0.3 ns tracking
   budget, and stays open for the polished cut.

Clock phase order
   With each complement one inverter after its true phase, p1eb rose 0.37 ns after
   p1e fell at ss_cold, so the top plate's PMOS opened last. Driving p1eb from the
   NAND directly made it slow under its 350 fF load and pushed p1e out to 0.82 ns.
   The kept generator has p1e two stages after clk (0.31 ns at ss_cold) and p1eb
   three, and the bottom-plate switches follow 0.36 ns after the later of the two
   (``benches/blocks/clockgen.sp``). clk to strobe was then 3.59 ns at ss_cold.

SR latch against the common-mode rise
   A high-trip inverter cannot put its trip point above about 0.85 V at 1.71 V, and
   at 0.1 mV overdrive outp and outn rise together to 0.76 V. The first SR latch took
   each input stage's pull-down source from the opposite latch output. In the whole
   channel that stage pushed current into the losing output while the winner rose,
   and at 1 mV the latch stalled at 0.84 V on both outputs for the rest of the
   conversion, so two of six channels in the delay bench never decided. The SR latch
   now sees each output through a plain inverter and sets only on one output high
   with the other low, a NOR of the inverted winner and the loser. While both rise
   together both are seen alike and the latch holds (``benches/blocks/core.sp``: no
   glitch at 0.1 mV at three corners).

SR latch memory
   With the NOR stacks' input order as first written, the PMOS driven by a latch
   output sat at the output end of its stack, and its source node floated at whatever
   the last decision left. The load on outp and outn then depended on the previous
   code, and after a conversion at the opposite full scale a channel missed its
   threshold by more than 1 mV. The PMOS driven by the latch output now sits at the
   vdd end, so its drain returns to vdd in every reset. By hand, one +75 mV channel
   decided alike at +76 mV after -600 mV and after +600 mV.

Latch loop gain
   The first latch (cross-coupled 1/0.15 PMOS and 0.5/0.15 NMOS, 1/0.18 tail) had too
   little gain at its balance point to pull away from it quickly, and its devices
   were the larger part of the offset: eight mismatch samples gave 3.4 to 6.0 mV of
   threshold sigma against the 6 mV limit. The latch now has 4/0.15 PMOS, 2/0.15 NMOS,
   a 4/0.18 tail and 3/0.15 reset devices, and the preamp pair is 8/0.75.

Reference and top-plate settling
   With strobe 0.9 ns after p2, vrefn was still 50 mV above 0.6 V and the top plates
   had 4 mV of a 0.4 mV final difference left when strobe rose (six channels, one
   search pass at tt). The thresholds then depended on the other channels' inputs,
   and a search and a timed conversion disagreed by more than 1 mV. The strobe delay
   now uses 0.7 µm gates and gives 1.75 ns at tt, 2.2 ns at ss_cold and 1.5 ns at
   ff_hot (``benches/blocks/clockgen.sp``), so clk to strobe is 3.55 ns at tt and
   4.47 ns at ss_cold.

SR latch operating point
   An ``.op`` with no nodeset can settle the SR latch at its metastable point, and
   showed a false 24.6 µA at tt in the core bench. Every whole-circuit bench starts
   from a supply ramp and converts once before any figure is read.

Preamp noise
   With no integration capacitance, fp and fn fell to mid-supply 0.24 ns after
   strobe, and the noise estimate was 1.72 mV at tt, over the 1.5 mV limit (noise
   bench by hand). A 20 fF MIM unit on each of fp and fn stretches the integration
   to 0.71 ns and gave 1.04 mV at 27 C and 1.07 mV at 85 C with the first 4/0.75 pair
   (``signoff sim ... noise``). With the 8/0.75 pair the clean-clone CI run gives
   0.98 mV and 1.02 mV. The 0.8 mV stretch row needs about twice the capacitance.

CPU time
--------

One whole-circuit conversion (six comparators and the clock generator, about 660
transistors) takes about 115 time points and 3.4 s of CPU when the machine is
otherwise idle (seven conversions with a DC input by hand at tt, 23.8 s). Under the
load of a whole sign-off run on 8 cores the same conversion took 5.6 s in the coarse
ramp, and 8.2 s in the fine ramp, where the time-step guard adds about 140 time
points (ramp bench at ff_hot in the first full CI run). That is two to four times
the 2 s a conversion that the plan's CPU budget assumed.

The first full CI run on a clean clone took 44.6 minutes and 11,801 s of CPU
(197 CPU minutes, against the plan's budget of 180), with the three ramps as the
longest runs. The ramp then lost 59 of its 284 conversions a corner: the coarse
pass spans ±30 mV instead of ±36 mV, and the downward fine pass spans ±2 mV around
the upward crossing instead of ±4 mV around the coarse one. The second full run
took 27.9 minutes and 8,017 s of CPU (134 CPU minutes), with 4.2 to 4.8 s a
conversion in the unguarded coarse ramp and 6.4 to 6.7 s in the guarded fine
ramp. The third run, with the guard in the coarse pass too, took 31.5 minutes and
8,966 s of CPU (149 CPU minutes), and a guarded conversion took 6.2 to 7.8 s under
that load. The last run, on the release, took 30.1 minutes and 8,618 s of
CPU (144 CPU minutes) and gave the same figures.
