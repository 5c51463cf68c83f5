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
   (``benches/blocks/clockgen.sp``). clk to strobe is 3.59 ns at ss_cold.

SR latch against the common-mode rise
   A high-trip inverter cannot put its trip point above about 0.85 V at 1.71 V, and
   at 0.1 mV overdrive outp and outn rise together to 0.76 V. Each input stage of the
   SR latch now takes its pull-down source from the opposite latch output, so it
   switches only when its side leads by a threshold (``benches/blocks/core.sp``, no
   glitch at 0.1 mV at three corners).

SR latch operating point
   An ``.op`` with no nodeset can settle the SR latch at its metastable point, and
   showed a false 24.6 µA at tt in the core bench. Every whole-circuit bench starts
   from a supply ramp and converts once before any figure is read.

Preamp noise
   With no integration capacitance, fp and fn fell to mid-supply 0.24 ns after
   strobe, and the noise estimate was 1.72 mV at tt, over the 1.5 mV limit (noise
   bench by hand). A 20 fF MIM unit on each of fp and fn stretches the integration
   to 0.71 ns and gives 1.04 mV at 27 C and 1.07 mV at 85 C (``signoff sim ... noise``).
   The 0.8 mV stretch row needs about twice that capacitance.
