Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix.
Figures name the run that gave them. The block benches in ``benches/blocks`` (clock
generator, comparator core, array and top-plate settling) are judged by
``signoff/blocks.toml`` at five corners that cross the specification's process,
supply and temperature ranges (``make blocks``, or ``signoff sim signoff/blocks.toml
BENCH --corner NAME`` while working). The sign-off benches are run with ``signoff
sim signoff/flash.toml BENCH --corner tt``.

The block corners are ss_hot (ss, 85 C, 1.71 V, resistors and capacitors high),
ff_hot_lowv (ff, 85 C, 1.71 V, low), ff_cold_slowrc (ff, -20 C, 1.89 V, high), and
sf_lowv and fs_lowv (1.71 V, typical resistors and capacitors), which are run at both
-20 C and 85 C.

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
   is not substituted, so an element is copied to a scalar first. A ``let`` whose
   right side fails leaves its vector as it was, and the deck runs on. The core
   bench therefore starts every cycle's glitch and decision counts at -1, which
   fails both rows, so a count that could not be computed never reads as 0.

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

Cells of the block benches
   A block deck instantiates its cells by name and includes none of them, and
   ``signoff/blocks.toml`` lists every cell that a deck uses. When the clock generator
   deck also included ``flash_clockgen.spice``, signoff dropped the deck's copy of
   ``flash_clockgen`` but kept its copies of the gates inside it (``flash_clockgen_inv``,
   ``_nand`` and ``_nor``), which ``cells.spice`` holds too, so they were defined twice.
   A subcircuit that a deck includes and the configuration does not list is run as the
   deck gives it, and would stay the schematic once a layout exists. A cell that is
   neither listed nor included stops ngspice with "unknown subckt", and the row fails.
   The strobe inverter is not a cell of its own, so the core bench repeats its two
   devices from ``flash_comparator``.

Rows at the skewed corners
   The sf and fs corners are judged at -20 C and 85 C through a row's ``at``, so every
   block budget has two rows: one restricted to ss_hot, ff_hot_lowv and ff_cold_slowrc,
   and one (``_skew``) restricted to sf_lowv and fs_lowv with ``at = {temp = [-20, 85]}``.
   ``signoff run`` keeps each row to its own corners. ``signoff sim --corner NAME``
   does not: it runs every row's ``at`` at the corner named, so while you work a fixed
   corner is also run at -20 C and 85 C, and those extra runs are not sign-off figures.

Coarse ramp without the guard
   To save time the coarse ramp first ran without the guard. In the second full CI
   run it placed the -375 mV crossing at ff_hot between -369 and -363 mV, where the
   first run had found -373.25 mV, so neither fine sweep crossed. Each reported its
   window's edge plus a step, and their mean was 3.4 mV from the ideal, which met
   the 20 mV row although nothing had been measured. The coarse pass now runs with
   the guard like the fine ones, and the ramp prints the number of sweeps that never
   crossed, which the project row ``ramp_crossed`` holds to 0.

Decisions before the guard
   With the switched-well array, the delay bench at ff_hot reported 50 ns for the
   -375 mV channel at +1 mV and the +375 mV channel at -1 mV. Run by hand, the same
   deck decided both correctly when the transient ran to 552 ns in place of 352 ns,
   so the decision followed the step sequence again. At ff_hot strobe rises 2.8 ns
   after clk, before the guard then began at 3 ns. The guard now covers 2 ns to 8 ns
   after every sampling edge, and the same bench gives 3.64 ns at ff_hot.

Cost of the guard
   Breakpoints every 100 ps from 2 ns to 8 ns cost 4.5 s of CPU a whole-circuit
   conversion (10.8 s against 6.3 s without a guard, eight conversions by hand at tt),
   because ngspice restarts after each breakpoint with a tenth of the gap and takes
   about four points to reach the next. The guard is now a 2.2 GHz sine gated to the
   same window, whose capacitor's truncation error holds the step under 90 ps there
   (8.6 s a conversion). Both guards gave the same thresholds at ff_hot to within the
   search's 0.31 mV step.

Solver and the extracted netlist
   The extracted comparator carries 687 coupling capacitors and draws its wide
   devices as several fingers, so one whole-circuit conversion of it cost 1.7 times a
   schematic one (eight conversions by hand at tt: 85 s against 49 s). With
   ``.option klu`` the same run takes 57 s, and with each device's fingers merged into
   one device of multiplier m (``make extraction``, ``meldflash/netlist.py``) and the
   dummies left out, 36 s. Merging keeps every capacitor and every finger's width and
   diffusion, and the kit's mismatch term takes mult, so the merged device draws the
   same statistics as its fingers (40 seeds of a 2 x 4/0.75 µm pair by hand: 0.77 %
   and 0.85 % current sigma). KLU breaks .noise, so the noise bench is the one deck
   without it.

KLU pivot threshold
   After the input and top-plate PMOS switches went to l = 0.15 µm, the searches on
   the six-channel fixture took about twice the CPU (a 30-sample sigma run at tt, by
   hand with a second run beside it: 5,979 s of CPU against 3,275 s for the previous
   layout). The time points barely changed, but the Newton iterations doubled: one
   search pass took 3,240 iterations over 475 time points, against 1,905 over 439 with
   the previous layout's coupling capacitors in the same netlist. The extra
   iterations came while the comparators hold their decisions, about ten a time
   point where two had done, and in the first 10 ns of the supply ramp, which took
   four times the time points. With a 1 ns
   step limit, so that the time points match, the same pass took 2,563 iterations
   with KLU, 2,144 with the default sparse solver and 2,161 with KLU at
   ``pivrel=0.1``, so the cause was KLU's round-off under its default pivot threshold
   (pivrel = 1e-3) on the new matrix, not the circuit. With ``.option klu pivrel=0.1``
   and no step limit three passes take 4,658 iterations and 22.6 s of analysis,
   against 9,787 and 40.3 s, and find the same brackets (one sample at tt, by hand).
   The whole-circuit sine took 380 s of CPU at tt with either threshold.

Relative includes while working by hand
   ngspice looks for a relative ``.include`` in the working folder before the folder
   of the file that names it. A copy of ``flash_array.spice`` with narrower reference
   switches, left in a scratch folder, replaced the project's array inside every deck
   run there, because ``flash_comparator.spice`` includes its parts by relative name.
   Scratch copies now go in folders of their own, and decks name them by full path.

The line name gt
   The control language reads ``gt`` as the operator "greater than", so ``v(gt)`` in
   a ``.control`` block is a syntax error and every measure built on it failed. The
   block benches name the top-plate line ``gtop``; the whole circuit keeps ``gt``,
   which the benches reach as ``xflash.gt``.

Boost capacitors after the supply ramp
   The searches of the six-channel fixture read the first conversion after the supply
   ramp. With clk high from power-up, the boost capacitors had never been charged, so
   the lines stayed near 0.4 V through the first sampling phase, the top plates never
   reached vcm, and every search ran to its window's edge (delay bench at tt: 50 ns in
   six channels). The six-channel fixture and the comparator bench now run the clock
   through the supply ramp, low until 150 ns, so the capacitors charge before the first
   sampling phase. The whole-circuit fixture keeps clk high from power-up and shows the
   start-up: its benches discard their first conversion.

Post scripts and the package
   The first sine post failed with ``ModuleNotFoundError`` because signoff starts
   posts from the project root with the script's own folder on the path. The
   measurement package is installed (``pip install -e .``, done by ``.ci/run`` in its
   own environment).

Mean currents under the trapezoidal rule
   The array bench first read 0.46 µA from vrefp over the settled conversion phase at
   ss_hot, where only leakage flows. Once the step grew to 7 ns, the trapezoidal rule
   made the reference and input nodes ring by 0.4 mV and their currents by 3 µA from
   one step to the next, and the mean kept what the last half-period left. With Gear
   integration (``.options method=gear`` in ``benches/blocks/array.sp``) the same
   conversion reads 0.004 µA. A 1 ns step limit or a relative tolerance of 1e-4 still
   left 0.04 to 0.05 µA.

Top-plate settling and the time step
   Left to itself, ngspice took 0.5 ns steps while the top plates settled, and the
   strobe slack of the settling bench read 0.74 ns at ss_hot with the trapezoidal rule
   and 0.81 ns with Gear. With the step held under 20 ps, or a relative tolerance of
   1e-4 (376 s of CPU), it read 0.61 ns. The bench now has a pulse source whose corners
   fall every 100 ps from 0.2 ns to 6.2 ns after the judged sampling edge, which gives
   0.604 ns in 29 s. Note that a pulse of zero width sets no breakpoints, so the guard's
   pulses are 1 ps wide.

Wells after power-up
   The supply ramp leaves each switched well where the ramp put it. In the first array
   run at ss_cold the vinp n-well sat 0.23 V below a 0.6 V input through the first
   sampling phase, because its connect PMOS is off with 0.6 V on its source and nothing
   else pulls the well up from 0 V. That forward bias was then read as the first
   conversion's. The array bench now converts once before its two judged conversions.
   In steady state the same n-well comes down from vdd and stops 0.22 V above the input,
   in reverse bias.

Names built in control loops
   Inside a ``foreach`` loop, ``$channel.xcomparator`` and ``$label_ua`` are read as the
   variables ``channel.xcomparator`` and ``label_ua``. Braces end the name
   (``x{$channel}.xcomparator.top_p``, ``{$pin}_{$label}_ua``).

Start of the core bench
   Once the preamp schematic lost its fp and fn wire loads, so that the core bench
   carries them once and not twice, the core bench at ff_cold_slowrc started with q at
   58 mV, not at 0, and the SR latch fell high within 5 ns, before the first strobe. The
   first decision, at full scale below, pulled q back down, and the bench counted three
   glitches. The nodeset on the SR latch state does not hold it at that corner. The
   first cycle now only sets the latch, as every whole-circuit bench does with its
   dummy conversion, and glitches and decisions are judged from the second cycle on.

Circuits
--------

Forward-biased switch junctions
   The first array had the input switches' bodies at the input and the top switches'
   at vcm. In the sine at ff_hot, vrefn sank 6 to 11.5 µA and vrefp sourced 3 to 6 µA
   through the conversion at full scale, because p2 put bottom plates 0.6 V from the
   wells around them. Each well that follows a signal is now switched: an isolated
   p-well in deep n-well or an n-well connects to the input, or to vcm, through a
   small switch of its own on p1 or p1e, and to its rail through another on p1b or
   p1eb. The same sine at ff_hot then drew 0.035 µA from vrefp and 0.13 µA into vrefn
   over the conversion, and every fixture ramps its inputs with the supply, because a
   p-well at the input above a deep n-well still at 0 V would conduct at power-up.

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
   6/12 µm top-plate switch measured 17.2 kΩ, a lag of 3.1 ns on the eight units (an
   operating point of single switches). The top-plate switch has its bodies at vcm and
   the input switches theirs at the input, each in its own well, which gives
   1.43 kΩ and 8.7 kΩ and a lag of 0.43 ns, over the 0.3 ns target. Those bodies
   then forward-biased their junctions while converting, and the switched wells and
   wider switches that replaced them are described below.

Clock phase order
   With each complement one inverter after its true phase, p1eb rose 0.37 ns after
   p1e fell at ss_cold, so the top plate's PMOS opened last. Driving p1eb from the
   NAND directly made it slow under its 350 fF load and pushed p1e out to 0.82 ns.
   The kept generator has p1e two stages after clk (0.31 ns at ss_cold) and p1eb
   three, and the bottom-plate switches follow 0.36 ns after the later of the two
   (``benches/blocks/clockgen.sp``). clk to strobe was then 3.59 ns at ss_cold.

Clock drivers for the switched-well array
   The switched-well array loads each clock line with more gate. Across six channels p1
   carries 204 µm of NMOS and 24 µm of PMOS gate, p1b 396 µm and 24 µm, p1e 150 µm and
   12 µm, and p1eb 294 µm and 12 µm. With the drivers sized for the first array, clk to
   strobe was 4.75 ns at ss_hot against the 4.5 ns budget, and p1eb rose 0.06 ns after
   p1 fell at sf_lowv and -20 C (``benches/blocks/clockgen.sp``). The p1e and p1eb
   drivers and their NAND are now twice as wide, and the p1 and p1b drivers and their
   NAND 1.5 times. The two p2 inverters are twice as wide as well, which takes 0.1 ns
   out of the p1 to p2 gap (1.1 ns at ss_hot, where 0.2 ns is needed) and so out of clk
   to strobe. clk to strobe is 4.34 ns at ss_hot and 4.22 ns at ss_cold, and p1eb leads
   p1 by at least 0.23 ns at every block corner. The strobe delay chain is unchanged.
   Strobe now follows p2 at half supply 0.17 ns sooner at ss_cold, but the sharper p2
   edge reaches 90 % of the supply earlier, and the time from there to strobe grew at
   every locked corner (1.78 to 1.80 ns at ss_cold, 1.40 to 1.45 ns at tt, 1.21 to
   1.26 ns at ff_hot).

Tracking lag of the switched-well array
   With the switched wells and 2/4 µm input switches the sampled charge lagged the input
   pin by 0.318 ns at ss_cold and mid-rail (``signoff sim signoff/flash.toml array
   --corner ss_cold``), against the 0.3 ns design target. With the top plates tied
   straight to vcm the lag was 0.188 ns, so the input switches, whose devices have about
   0.2 V of overdrive at 0.9 V, took some 0.19 ns and the 12/24 µm top switch the rest.
   The input NMOS is now 3 µm wide, which costs less clock drive than a wider PMOS at
   l = 0.2 µm, and the same run gives 0.256 ns (0.17 ns at 0.75 V, 0.44 ns at 1.05 V).
   With the input PMOS at 3/0.15 µm and the top-plate PMOS at 18/0.15 µm (Supply power
   with the drawn comparator) the same run gives 0.275 ns (0.17 ns at 0.75 V, 0.40 ns
   at 1.05 V), held under 0.3 ns by the row tracking_lag_cold.

Reference PMOS against strobe
   The settling bench holds the comparators' strobe inputs low, so that no preamp kicks
   the top plates, and times the last exit of each top-plate difference from 0.5 mV of
   its final value against strobe. The bottom plates on vrefp settle through the
   reference PMOS alone, because the NMOS beside it has no drive at 1.2 V, and the PMOS
   body sits at vdd, 0.5 V to 0.7 V above its source. With 3 µm reference PMOS these
   plates settled with a time constant of about 0.45 ns at sf_lowv and -20 C, where the
   kit's continuous models make the PMOS slowest, and strobe rose 0.63 ns before the
   ±225 mV channels had settled. The reference PMOS is now 5 µm wide, which gives
   +0.07 ns there. At ff_cold_slowrc, fast transistors at 1.89 V against high
   capacitors, the wider PMOS moved the slack only from -0.094 ns to -0.082 ns, because
   the top plates there follow vrefp and vrefn recovering through their 50 Ω sources
   with a time constant of about 0.19 ns, while the inverter delay to strobe shrinks
   with the transistors. The strobe delay chain then got l = 0.8 µm in place of
   0.7 µm (+0.15 ns at ff_cold_slowrc). Once the settling bench carried the drawn
   bottom plates' wiring, 11 fF each where the schematic had estimated 1.5 fF, strobe
   came 0.14 ns early at ff_cold_slowrc and 0.16 ns early at sf_lowv and -20 C again.
   The chain now has l = 0.9 µm, which gives at least +0.12 ns at every block corner
   and puts clk to strobe at 5.31 ns at ss_hot. The decision budget is therefore split
   as 5.5 ns from clk to strobe and 2.5 ns from strobe to q, within the 8 ns of the
   specification. With the lighter p1b and p1eb of the final switches, clk to strobe
   is 5.08 ns at ss_hot, the core with its 6 µm latch PMOS takes 1.80 ns there, and
   strobe follows the settled top plates by at least 0.11 ns at every block corner
   (``signoff run -j 4 signoff/blocks.toml``).

Bootstrapped switches in place of the switched wells
   The entries above describe the first release's array. The revision samples through
   single NMOS switches with their bodies at vss, whose gates are three shared lines
   (gp, gn and gt) that bootstraps hold at their sources plus about 0.85 vdd, and the
   switched wells and the input and top-plate PMOS are gone. The input switches went
   from 1 µm to 0.6 µm to lighten gp and gn, which took the lines' share of the supply
   power from 15.0 µW to 13.4 µW (sine at tt, schematic, with a meter on each part's
   supply) and moved the lag of the sampled charge from 0.09 ns to 0.14 ns at ss_cold
   and 0.18 ns at ss_hot (array bench by hand).

Bootstrap turn-on and turn-off
   The first bootstrap released its bottom plate (base) as the line started to charge
   from the boost capacitor. The line drew its charge through the capacitor faster than
   the source switch could follow, base swung 0.6 V below vss, and the top switch's gate,
   tied to base, took the pull-up PMOS to 2.48 V from drain to source at ff_cold_slowrc.
   At turn-off the line pull-down drained the capacitor through the 4 µm top switch,
   and its cascode saw 1.97 V. Base is now held at vss by a NAND of on and mid, the
   line as the cascode passes it, so base lets go only once the line is up. The top
   switch is 1 µm wide, so the line rises over about 1 ns and lets go of the capacitor
   at turn-off, and the cascode is 8 µm against the 4 µm device below it, so its source
   stays up while the line falls from 2.8 V. The largest device voltage is then 1.97 V
   at ff_cold_slowrc and at most 1.95 V at the other block corners
   (``benches/blocks/bootstrap.sp``). Forty variants of the first cell, and a delayed
   release from an inverter chain, had missed it: small inverters overshoot their rails
   by 0.1 to 0.17 V at ff, 1.89 V, which leaves 90 mV for any other swing.

Boost capacitor's well at turn-on
   While base is held, the capacitor shares its charge with the line and boost dips
   about 0.25 V under vdd, so the charging PMOS, whose well is boost, has its vdd-side
   junction 0.25 V forward biased for a few hundred picoseconds (``forward_v`` of the
   bootstrap bench, 0.24 to 0.28 V at the block corners). At 0.25 V such a junction
   passes picoamperes. Every other junction in the cell and on the lines stays under
   0.1 V of forward bias.

Gate-to-body voltage on the way to threshold
   A switch with its body at vss and 1.2 V on its source has its gate at about 2 V when
   its channel forms. Counting a channel only past the model's threshold, the first
   bootstrap bench read 2.03 to 2.18 V of |Vgb| without a channel at most block corners
   for any bootstrap, and with the channel counted from 0.2 V under threshold still
   2.00 V at fs_lowv and -20 C. In weak inversion the surface already sits near the
   source's potential and the oxide carries under 1 V, so the bench counts a channel
   from 0.3 V under the model's threshold, where the same switch reads 1.90 V.

Strobe delay for the bootstrapped array
   With the lighter lines p2 rises about 1 ns after clk at ss_hot, where the first
   release needed 2 ns, so clk to strobe fell from 5.08 ns to 2.93 ns with the first
   release's strobe chain shortened to three stages. The top plates then settled
   0.20 ns after strobe at ff_cold_slowrc (``benches/blocks/settling.sp``). Three
   stages at l = 1.1 µm gave 0.10 ns of slack there and 3.72 ns from clk to strobe at
   ss_hot, l = 1.15 µm gave 0.18 ns and 3.74 ns, and l = 1.2 µm gave 0.27 ns but
   4.21 ns, a jump whose cause was not found. The chain has l = 1.15 µm.

Latch enable from the strobe inverter
   In the first release the latch's tail turned on one fast inverter after strobe,
   while fp and fn were still high, so current ran from the tail through the
   cross-coupled PMOS into the reset NMOS until fp and fn fell: 2.73 µW of the latch's
   3.89 µW in each comparator (sine at tt, schematic, a meter on each part's supply and
   on the reset devices' sources). The strobe inverter's NMOS is now 0.42/1.2 µm, so
   strobe_b falls over about 0.5 ns and the tail turns on as fp and fn near the reset
   devices' threshold. The crowbar fell to 0.81 µW and the six comparators from
   47.6 µW to 36.1 µW, and strobe to q at ss_hot grew from 1.80 ns to 1.84 ns
   (``benches/blocks/core.sp``). The length has a ceiling: the later the latch wakes,
   the less the preamp's gain divides the latch's own offset. For 10 mV in series with
   one latch PMOS the core's threshold moved by 1.9 mV at sf_lowv and 85 C with l = 1.2
   µm, 2.6 mV with 1.5 µm and 11.9 mV with 2 µm, and from 2.25 µm the core decided
   wrongly there; at l = 3 µm it never decided at tt.

Dynamic-bias preamp tail
   A 400 fF MIM unit in series with the preamp's tail, reset on strobe_b, ends the
   integration by itself and took 41 % off the preamp's supply current. But fp and fn
   then stopped at 0.8 to 0.9 V, above the reset NMOS's threshold, so the latch's
   reset devices stayed on and drew 5.4 µW a comparator, and strobe to q took 3.73 ns at
   ss_hot against its 2.5 ns budget (4.71 ns at tt). With 100 fF or 200 fF nothing
   decided. Such a tail does not suit a latch whose reset devices follow fp and fn.

Reference switches against the settled top plates
   The reference switches were trimmed for supply power. At 0.42 µm the reference NMOS
   let the top plates settle 0.81 ns after strobe at fs_lowv and -20 C, so it stays at
   0.6 µm. The reference PMOS went from 2.5 µm to 1.5 µm, which took strobe's lead over
   the settled top plates at ff_cold_slowrc from 0.33 ns to 0.11 ns
   (``benches/blocks/settling.sp`` by hand, with the wire loads of the redrawn
   comparator: 7 fF on each bottom plate and 25 fF on each top plate, where the first
   release had 11 fF and 36 fF).

Supply power of the revision
   The budget of the revision was 87 µW at tt: 12 µW for the boosted lines, 15 µW for
   p2 and p2b, 10 µW for strobe and the clock logic, and 50 µW for the six comparators.
   The first whole circuit with bootstraps read 83.6 µW on the schematic, and 91.4 µW
   with the first redrawn comparator, whose p2 and p2b carry 19 fF of wire each in
   every channel, and its strobe inverter at l = 1.5 µm (sine at tt by hand on the
   extracted comparator, with a meter on each part's supply). The bootstrap that keeps
   every device under 1.98 V took it to 94.5 µW, with the strobe inverter at
   l = 1.2 µm, the reference switches at 0.6/2.0 µm to 92.4 µW, and a 1.5 µm reference
   PMOS, 3 µm top-plate switches and a 2 µm bootstrap source switch to 89.6 µW, which the
   clean-clone CI run of 0be6277 gives too. The budget is missed by 2.6 µW, because
   each boosted line is refilled from vdd with its charge at its source plus its
   lead, 2.1 V to 2.8 V, where the budget took vdd: the three lines and their
   bootstraps take 16.1 µW. p2 and p2b take 16.9 µW, the strobe drivers and the clock
   logic 12.7 µW, and the six comparators 43.9 µW (README, Supply power by part).

   Three cuts of the comparator core were tried for the 75 µW stretch row, each on the
   schematic at tt with the first drawn comparator's sizes elsewhere: a strobe
   inverter NMOS of l = 1.5 µm (70.3 µW on the schematic against 71.4 µW with the kept
   l = 1.2 µm), l = 2 µm (68.9 µW, every row met, but the latch's own offset then
   reaches the input almost undivided at sf_lowv and 85 C and l = 2.25 µm already
   decides wrongly there), and a dynamic-bias preamp tail (86.0 µW, and strobe to q of
   3.73 ns at ss_hot; Dynamic-bias preamp tail). The best of them would save about
   3.7 µW extracted, which leaves the stretch row some 11 µW away. What limits it is
   the 45.7 µW outside the comparators: the lines' charge at their sources plus the
   lead, the reference switches' gates with the drawn p2 and p2b wire, and the clock
   logic, whose estimated wire loads (25 fF a logic line, 30 fF a boosted line) stand
   for the clock generator and buses that are not drawn yet.

Noise against decision time
   clk to strobe came to 3.90 ns at ss_hot first (``signoff/blocks.toml``), under the
   4.5 ns that the row now holds. The preamp's integration capacitance was then tried
   at one, 1.42 and two times its 19.8 fF (MIM units of 3, 3.6 and 4.3 µm, on the
   schematic channel at tt, with the noise bench at 27 C and 85 C, the core bench at
   ss_hot and the delay bench at ss_cold):

   ============  ===============  ================  ==============  ==================  ===========
   Capacitance   Noise (mV)       kT/C (mV)         Strobe to q,    Decision, ss_cold,  Six
                 27 C / 85 C      27 C / 85 C       ss_hot (ns)     -20 C / 85 C (ns)   comparators
   ============  ===============  ================  ==============  ==================  ===========
   19.8 fF       0.871 / 0.931    0.484 / 0.537     1.84            5.80 / 5.92         35.7 µW
   28.1 fF       0.815 / 0.877    0.482 / 0.536     1.95            6.01 / 6.11         40.8 µW
   39.6 fF       0.764 / 0.821    0.483 / 0.535     2.10            6.31 / 6.37         48.3 µW
   ============  ===============  ================  ==============  ==================  ===========

   The noise falls more slowly than the capacitance rises, because fp and fn carry
   about 21 fF of wire and gates besides it. Every size keeps the decision time under
   7.5 ns, but none reaches 0.8 mV at 85 C on the schematic channel, and twice the
   capacitance costs 12.6 µW, which would put the whole circuit near 102 µW. The
   capacitance stays at 19.8 fF. On the extracted comparator the noise bench gives
   0.867 mV at 27 C and 0.923 mV at 85 C, of which 0.387 mV is sampled kT/C, and the
   decision takes 6.86 ns at ss_cold and 6.93 ns at 85 C (clean-clone CI run of
   0be6277), against the 6.5 ns design target.

Input charge
   Each input pin gives 0.428 pC per conversion on the sine at tt (0.805 pC at the
   peak; clean-clone CI run of 0be6277), against 0.514 pC in the first release and the
   0.3 pC design target. Each bootstrap charges its line from its own source at the
   start of sampling, about 100 fF through a swing of 2.1 V to 2.8 V, so roughly half
   of that charge is the line's (an estimate from the line's capacitance, not a
   separate run).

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

Threshold sigma on the extracted comparator
   On the schematic of the switched-well array the sigma bench gave 2.2 to 3.9 mV
   over 30 samples at tt (``signoff sim -j 3 signoff/flash.toml sigma --corner tt``).
   With the extracted comparator in every channel it gave 4.6 to 6.7 mV in the first
   full run, over the 6 mV limit for the +225 mV channel, and 4.7 to 5.8 mV once the
   layout was balanced. Two things moved it. The drawn top plates carry about 54 fF
   more than the schematic's, which takes the array's attenuation from 0.77 to 0.61
   (noise bench, tt), so every offset behind the top plates counts 1.26 times more at
   the pins. And the latch's offset, referred through the preamp, proved as large as
   the input pair's. A 10 mV step in series with one gate moved the +375 mV channel's
   threshold by 14.7 mV for the input pair, 2.2 mV for the latch's PMOS and 2.2 mV for
   its reset NMOS, and by under 0.3 mV for the latch's NMOS and the top switch
   (comparator bench on the extracted netlist, tt). With the kit's mismatch that makes
   about 3.2 mV from the pair, 2.4 mV from the latch PMOS and 3.1 mV from the reset
   pair, which was drawn as 1.5 µm fingers, where the kit's NMOS mismatch grows
   steeply. With the latch PMOS 8 µm wide and the reset NMOS 6 µm, drawn as one
   finger, the first clean-clone CI run gave 3.6 to 5.4 mV, but the supply power
   grew past its limit (next entry), and the latch PMOS is now 6 µm, about 2 mV of
   offset at the pins.

Supply power with the drawn comparator
   The first clean-clone CI run with the extracted comparator read 156.3 µW at tt,
   over the 150 µW limit, where the first cut had read 87.6 µW. With the clock
   generator on a supply of its own (sine by hand at tt, the extracted comparator),
   the clock generator took 86 µW and the six comparators 68 µW. The clock lines
   carry the switches' gates and about 120 fF of drawn wire in each comparator, and
   the comparators lose charge through the latch while its reset NMOS still hold the
   outputs: on the schematic the comparators took 37 µW with a 4 µm latch PMOS, 44 µW
   with 6 µm reset NMOS, and 51 µW with 8 µm latch PMOS as well. A narrower latch
   tail cut that current but slowed the decision at ss_hot from 1.55 ns to 1.98 ns,
   too close to the 8 ns limit. The input PMOS switches are now 3/0.15 µm in place of
   4/0.2 µm and the top-plate PMOS 18/0.15 µm in place of 24/0.2 µm, the same
   resistance for 45 % less gate on p1b and p1eb. Their wells sit at vdd while the
   switches are off, so the shorter PMOS leak little: the delay bench read 0.136 µA
   at ff_hot, all of it on vrefn. With the latch PMOS at 6 µm the schematic's supply
   power fell from 113 µW to 103 µW (sine by hand at tt, separate supplies).

Preamp noise
   With no integration capacitance, fp and fn fell to mid-supply 0.24 ns after
   strobe, and the noise estimate was 1.72 mV at tt, over the 1.5 mV limit (noise
   bench by hand). A 20 fF MIM unit on each of fp and fn stretches the integration
   to 0.71 ns and gave 1.04 mV at 27 C and 1.07 mV at 85 C with the first 4/0.75 pair
   (``signoff sim ... noise``). With the 8/0.75 pair the clean-clone CI run gave
   0.98 mV and 1.02 mV on the schematic channel, and with the extracted comparator,
   whose top plates attenuate more, the clean-clone CI run of 744f9e1 gives 1.01 mV
   and 1.07 mV. The 0.8 mV stretch row needs about twice the capacitance.

Model and logic
---------------

The model bench (``benches/model.py``) takes each channel's threshold from a search on
the six-channel fixture, its decision time at 1 mV and 10 mV beyond that threshold (each
after a conversion at the opposite full scale), the array's attenuation and the preamp's
integration time from the same run, and each channel's input-referred noise from .noise
of the six channels in track and of the preamp, as the noise bench does. It writes the
model's parameters, runs a 2^20-sample sine record through ``model/flash_model.sv`` in
Icarus, and searches the whole circuit's own thresholds through the shared input.

Level sources after a search
   The first single-run block deck converted every channel near twice its threshold,
   so the timed conversions of the three negative channels all read 0 and those of the
   positive ones all read 1. The search leaves each channel's level sources at its last
   input, and the timed conversions added their steps to it. The deck now sets the level
   sources back to 0.9 V before it sets the steps.

Vectors set through their plot
   In the model's noise deck, ``let const.ktc0 = onoise_total`` made no vector, because
   ``ktc0`` did not exist yet, and the deck stopped at the first ``echo`` of it. Every
   vector that a control block sets as ``const.NAME`` is now made before the first
   analysis.

Circuits of a planted fault
   signoff plants a fault in a copy of the project, but the measurement package stays
   installed from the original. The model bench first took its decks' circuits from the
   package's own folder, so with the d2 fault planted in a clone, its block search still
   found d2 at -75.47 mV (``signoff sim signoff/flash.toml model --corner tt`` in the
   patched clone). ``meldflash.spice.root()`` now takes the folder that signoff starts the
   bench in, and refuses a folder without ``circuits/flash.spice``.

Parameter file under Icarus 12
   Debian's Icarus 12 rejects ``continue`` and ``$fgets`` into a string, which the
   model's first file reader used. It now reads each line into a packed vector and skips
   any line that starts with no number, so it compiles under Icarus 12 and 13.

Building the circuit by hand
   ngspice builds a circuit of extracted comparators in a time that grows with the
   square of their count (``Subckt and Param expansion``: 1.1, 2.9, 6.9 and 15.8 s for
   1, 2, 4 and 6 comparators), unless ``ngbehavior`` is ``hsa``, which signoff sets.
   A six-channel deck run by hand without it spends about 22 s before the first time
   point and about 3 s with it. Set ``set ngbehavior=hsa`` in ``.spiceinit`` when you run
   a deck by hand.

Integration time in the model
   The model's noise sigma (0.86 mV at tt) is lower than the noise bench's estimate
   (1.01 mV at 27 C), because its preamp integration time comes from the six-channel
   fixture, where the clock generator drives six comparators as in the whole circuit
   and the strobe rises more slowly: 0.915 ns against 0.686 ns with the noise bench's
   single channel. The noise bench's figure is the one that the noise row judges.

Layout
------

The comparator is drawn by ``layout/flash_comparator.tcl`` (``make layout``), and
``signoff run signoff/comparator.toml`` judges it. Each entry below is a failure met
while it was drawn.

Stale cells in the working folder
   Magic's load reads NAME.mag from the working folder when it exists, so a script
   that had saved its cell once drew over the old drawing on its next run, and LVS
   found ports shorted. The script never saves .mag files and stops when the top
   cell's .mag exists in the working folder.

Gate contacts off the device origin
   The kit's MOSFET generator centres the whole drawing on the cell origin. With one
   gate contact, at the top or the bottom, the gate centre sits 0.155 µm (nfet_01v8)
   or 0.1775 µm (pfet_01v8) off the origin, and wires drawn to the origin broke
   met1.2. The script computes each device's offset and places it by its gate centre.

Tap strips
   The first tap strips had licon and mcon over the whole diffusion (li.5, met1.5,
   licon.7). Contacts now stop 0.12 µm short of the diffusion ends, li 0.04 µm and
   metal1 0.06 µm.

Generated n-wells
   The generator draws its own n-well 0.18 µm beyond the poly of each PMOS. Those
   wells reached within 0.29 µm of the next row's NMOS diffusion (diff/tap.9) and left
   notches narrower than 1.27 µm between neighbours (nwell.2a, hvi.5). The painted row
   wells now cover the generated ones, and the PMOS rows moved 0.25 µm.

Metal1 at straps, buses and rails
   Rails that started at a strap's centre left 0.12 µm gaps to the strap's via pads,
   and a via pad on a 0.23 µm gate bus came 0.13 µm from the vdd rail (met1.2). Rails
   start at the strap's outer edge, and the row D rail sits 0.04 µm higher.

Short metal pieces
   After the switch columns moved, some bottom-plate jogs shrank to two via2 pads,
   0.16 µm² against the 0.24 µm² minimum (met3.6). A jog is now at least 0.7 µm long.

Dummies of the latch's reset pair
   These dummies have their gate contact at the bottom, and the substrate tap under
   the vss rail ran through it (licon, li.3, poly.5, diff/tap.1). The rail and its
   tap moved 0.35 µm down.

Rounding of half grid steps
   A device origin ending in half a grid step (2.5 nm) was rounded away from zero, so
   a shift into negative y rounded it the other way and moved a PMOS gate contact
   5 nm against its wire (met1.2). Coordinates now round halves upward, and the input
   buses of row B sit 0.03 µm further from their diffusion.

Multi-finger devices at short lengths
   At l = 0.15 and 0.2 µm the generator alternates a multi-finger device's gate
   contacts between top and bottom, whatever topc and botc say. The 3 µm input NMOS
   and 5 µm reference PMOS are therefore each drawn as two single-finger devices under
   their row's one gate bus, and LVS merges them into the schematic's device.

Threshold offset from unlike wiring
   The first extraction put the threshold of the +375 mV comparator 3.4 mV above
   the schematic's at tt (3.7 mV at ss_cold, 4.4 mV at ff_hot). fp carried 0.77 fF
   more than fn, and top_p 4.2 fF more than top_n. Each difference added alone to
   the schematic, with a twelve-step search at tt, moved the threshold as below. The
   entries that follow describe how each pair is now drawn alike, after which the
   extracted threshold came within 0.1 mV of the schematic's at tt.

   =====================================  ===========  ==========
   Capacitance added                      Value (fF)   Shift (mV)
   =====================================  ===========  ==========
   fp to vss                              0.77         +3.3
   fp to vdd                              0.42         +1.9
   fp to strobe                           0.13         +1.7
   fp to top_p                            0.22         +0.4
   fn to outp                             0.27         -1.2
   top_p to vss                           4.2          +1.5
   top_n to its own bottom plates         0.95         -0.1
   =====================================  ===========  ==========

   At ss_cold the extracted threshold then lay 1.3 mV above the schematic's.
   0.8 mV of that remains with every wiring capacitance removed from the extracted
   netlist, so it comes from the drawn devices and not from the wiring.

Top plates
   top_p ran on metal5 over its units and over the top row of dummies, and top_n on
   metal4 lines in two row gaps, so top_p had 5.8 fF more to vss. Both plates now run
   on metal4 lines in the row gaps, drawn as each other's mirror image about the
   middle of the array, to metal3 risers with vss lines on either side. Two lines in
   one gap need 1.5 µm between the rows' metal4, and the generated unit's metal4
   strip on the bottom plate leaves 1.42 µm, so the array's units are painted by the
   script without that strip. Only the middle gap holds lines of both plates, which
   keeps their coupling at 8.4 fF.

Drains next to the tail
   In the input pair every device had its source on the left, so one fp drain faced
   the dummy and both fn drains faced a source on the tail. fp had 0.4 fF more to
   vss, and fn 0.4 fF more to the tail. The second device of each pair now has its
   drain on the left. Every drain then faces the other side's drain, and the two
   devices of each pair carry their current in opposite directions. The latch PMOS
   row, whose sources are on the latch tail, is drawn the same way.

Neighbours of fp and fn
   The fp bar to the gates of XMrsp ran 0.06 µm below the latch PMOS row's n-well,
   and the fn bar above the outp bar. Each bar of the input pair and of XMrsp and
   XMrsn now has a vss line at the same distance on its outer side, the verticals of
   fp and fn are the same length, and both capacitor leads cross the other net's
   vertical. Magic couples an edge to the nearest facing conductor even 2 µm away.
   fp owns the outer devices of XMrsp and XMrsn, so the strobe inverter 1.6 µm
   beyond them took 0.1 fF from fp and almost none from fn. The inverter and the
   strobe line now sit 3 µm further right.

SR latch tracks
   outp ran on the channel track next to set_b, its own inverted copy, and outn next
   to the NMOS pads, which gave outp 0.55 fF more to set_b than outn had to reset_b.
   outp and outn now take the two middle tracks, with reset_b below outp and set_b
   above outn. The column order still leaves outp 0.3 fF more to set_b.

Metal3 beside the dummy column
   The dummy units' bottom plates are 4.86 µm wide, and metal3 wider than 3 µm needs
   0.4 µm to other metal3 (met3.3d, m3.3cd). The first vss line beside the top-plate
   risers sat 0.32 µm from the dummy column, and the risers moved 0.1 µm right.

Via pads on narrow lines
   A via2 pad on the vss line beside a riser widened it to 0.38 µm and left 0.26 µm
   to the riser (met3.2), so the vss lines beside the input pair's bars are tied to
   the left dummy through metal1 instead. A metal1 riser 15 nm narrower than its via
   pad left notches, and a via pad on the upper vss line of XMrsp and XMrsn came
   0.1 µm from the PMOS row's vdd rail (met1.2). The riser is now as wide as the
   pad, and that pad lies along its line. The lower vss line first sat 0.13 µm from
   the via pads on the outp bar (met2.2) and moved up 10 nm.

Long gate bars of the latch
   XMpup and XMpun were first drawn as two 4 µm fingers each, level with the latch
   tail's PMOS, and XMrsp and XMrsn are one 6 µm finger each, which made the latch
   NMOS row 4.5 µm taller. The rows below it moved down by as much, and the
   integration capacitors moved 1.5 µm down to the cell's bottom edge, so the cell
   kept its size. In the first extraction of this drawing outn carried 0.94 fF more
   than outp, 1.47 fF of it to vss. The outer fingers of both latch rows had their
   gates on outn, so outn had both long gate bars, and the NMOS row's bar now faced
   open substrate. XMndn now takes the outer fingers of the NMOS row, so the long
   gate bar of that row is on outp. outn drains to the upper bar of the row and outp
   to the lower one, and both bars run the same length. The latch PMOS fingers are
   now 3 µm wide. They sit 0.5 µm higher than the 4 µm fingers did, so their top
   ends, gate contacts and bars stay where they were and only the bottom ends move.
   The input PMOS of the array's row B are placed the same way under their p1b bus,
   while the top-plate PMOS, whose gate contacts alternate, have both p1eb buses
   0.5 µm closer to the row centre.

Gate stub over the latch tail
   With 4 µm fingers, the stub that joins the gates of XMpun to the outp drain bar
   grew to 1.7 µm. It runs between the two tail sources, and gave outp 0.16 fF more
   to the latch tail than outn. The drain and tail bars of the PMOS row moved up
   0.6 µm, which shortens the stub to 1.1 µm.

fp and fn through the latch rows
   The verticals of fp and fn now climb 4.5 µm further, through the latch NMOS row,
   to the gate bars of XMrsp and XMrsn. Magic coupled the outer edge of fp to the
   outp vertical 3.3 µm away and that of fn to the substrate, so fp had 0.14 fF more
   to outp than fn had to outn, and fn 0.2 fF more to vss. A vss line on metal3 now
   runs 0.7 µm outside each vertical through the row. These lines first sat 0.63 µm
   out, and their via2 pads came 0.29 µm from the via pads of fp and fn (met3.2).

With the input PMOS at 3/0.15 µm, the top-plate PMOS at 18/0.15 µm and the latch
PMOS at 6 µm, ``signoff extract signoff/comparator.toml flash_comparator`` gives
the totals below. outp still has 0.40 fF less to vss and 0.11 fF less to vdd
than outn, which offsets the 0.47 fF that outp has in excess to the nodes of the SR
latch, 0.31 fF of it to set_b. Every other coupling of fp and fn, and of outp and
outn, agrees within 0.07 fF with its counterpart. The comparator bench's extracted
threshold (``signoff sim signoff/comparator.toml comparator``, with and without
``--schematic``) lies two 0.31 mV steps below the schematic's at tt (375.47 mV
against 376.09 mV), one step below it at ff_hot (375.78 mV against 376.09 mV), and
0.94 mV above it at ss_cold (374.22 mV against 373.28 mV).

==============  ============  =============  ==========
Nets            First (fF)    Second (fF)    Difference
==============  ============  =============  ==========
fp, fn          10.87         10.82          +0.05 fF
outp, outn      14.88         14.80          +0.08 fF
set_b, reset_b  2.98          3.04           -0.06 fF
top_p, top_n    44.11         43.94          +0.4 %
==============  ============  =============  ==========

Checked in a test cell before the comparator was drawn: a p-well painted inside deep
n-well and ringed by n-well extracts as its own node, the body of the NMOS in it;
every finger of a generated device extracts as its own device; and dummy MOSFETs
with every terminal on one supply, and dummy MIM units with both plates on vss, are
dropped by LVS.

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

With the extracted comparator in every channel a guarded whole-circuit conversion
takes 9.0 to 9.7 s of CPU under the load of a whole run (the ramp's fine passes in
the clean-clone CI run of 744f9e1), against 6.2 to 7.8 s on the schematic. The first
clean-clone run with the drawn comparator took 24.1 minutes and 145 CPU minutes.
After the switches went to l = 0.15 µm it took 35.1 minutes and 220 CPU minutes,
because the searches on the six-channel fixture needed twice the Newton iterations
under KLU's default pivot threshold (KLU pivot threshold, above). With
``pivrel=0.1`` the run of 744f9e1 took 29.0 minutes and 173 CPU minutes, for the
three configurations side by side, and the run of 0554abb, which only moved the
solver option into ``benches/solver.spice`` and gave the same figures, took
31.0 minutes and 187 CPU minutes. In that run the flash configuration's spec check
took 1,448 s and its fault check, which reruns the sine at tt with the planted
fault, 383 s after it.

The model bench, the encoder in d_cosim, the encoder's bench and its flow came next.
The model bench takes 11 to 13 CPU minutes a corner under the load of a whole run:
about 250 s for the block run and the noise deck side by side, about 440 s for the
three whole-circuit searches side by side, and about 90 s for the model's record in
Icarus beside them. Against one search run it spends about 120 s more a corner. Run by
hand beside other runs, the bench took 9.1 and 9.6 minutes at ff_hot and ss_cold with
one search run, and 7.9 minutes at tt with three. The flow takes about 2.5 minutes on
two threads, the encoder's bench seconds. To pay for them the ramp's upward fine pass
went from ±3 mV to ±2 mV around the six-channel search's threshold, which saves 24
conversions a corner. The whole circuit's crossings had lain within 1.25 mV of the
coarse thresholds at every corner, and the ramp's thresholds stayed the same to the
last digit. The clean-clone run of 0a70d5a then took 35.0 minutes and 224 CPU
minutes. signoff starts the benches in the order of the rows that they serve, not in
the order of ``[[bench]]`` in the configuration, so the model bench started after the
sigma samples, 19.4 minutes in, and the spec check ended at 28.6 minutes with the
model's three corners. The fault check then took 6.3 minutes, with the d2 fault's
model run at tt (379 s) the longest of its three. At 224 CPU minutes the eight cores
cannot finish the spec check in under 28 minutes, so the aim of 30 minutes is missed
with this set of benches. The run of 987d6d6, which added the datasheet and changed no
bench, took 34.0 minutes and 216 CPU minutes, with a spec check of 27.1 minutes and a
fault check of 6.5 minutes, and gave the same figures. The run of ad20b80, which moved
the sine's reading into the package, took 30.3 minutes and 191 CPU minutes (spec check
24.3 minutes, fault check 5.6 minutes), again with the same figures. Why its CPU time
was 25 minutes below the run before was not found.

The block benches are short. At ss_hot one run takes about 2.5 s of ngspice CPU for
the clock generator, 4.1 s for the array and 29 s for the settling bench. A comparator
core run takes about 24 s, because the core holds the step under 20 ps through its
0.1 mV decisions. ``signoff sim`` adds about 2 s of its own start-up to each. The whole
``signoff run signoff/blocks.toml`` makes seven runs of each bench and took 453 s of
CPU, 243 s on two cores.

The bootstrapped revision has 88 transistors in each comparator where the first
release had 118, and no well nodes. Its whole-circuit conversion on the extracted
comparator costs about 30 % less CPU: the ramp at tt, run by hand for both designs side
by side on the same machine (three ngspice runs each), took 2.79 s and 3.37 s a guarded
conversion in its downward and upward fine passes against 4.24 s and 4.77 s for the
first release (41431b8), and 427 s against 573 s of CPU in all. Under the load of the
clean-clone CI run of 0be6277 the same passes took 5.0 to 5.5 s a conversion. That run
took 19.9 minutes and 126 CPU minutes, against 32.9 minutes and 203 CPU minutes for the
first release. The resume bench costs about 11 s of CPU a corner, because its step grows
to 1 µs through the 100 µs hold, and the bootstrap block bench about 25 s a run, because
it holds the step under 20 ps to catch the edges' peak voltages (a 50 ps limit read the
gate-to-body peak 70 mV low).
