* meldflash time-step guard for decisions near threshold

* Near threshold the latch waits at its balance point, where nothing moves, and ngspice
* lets the step grow to hundreds of picoseconds. Such a step damps the latch's growing
* mode and turns the decision into a property of the step sequence. This source is a
* 2.2 GHz sine gated to the window from 2 ns to 8 ns after every 100 ns mark, which
* covers the earliest strobe at ff and the latest SR latch output at ss and 85 C. The
* truncation error of its capacitor holds the step under 90 ps inside the window and
* leaves it free outside. Breakpoints every 100 ps did the same at two and a half
* times the time points, because ngspice restarts each step after a breakpoint at a
* tenth of the gap.
Bguard guard 0 V = 'exp(-pow((time - 100n*floor(time/100n) - 5n)/3n, 8)) * sin(6.2831853*2.2g*time)'
Cguard guard 0 1p
