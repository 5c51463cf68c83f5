* meldflash time-step guard for decisions near threshold

* Near threshold the latch waits at its balance point, where nothing moves, and ngspice
* lets the step grow to hundreds of picoseconds. Such a step damps the latch's growing
* mode and turns the decision into a property of the step sequence. The corners of this
* source, every 100 ps from 3 ns to 6.2 ns after each sampling edge, are breakpoints
* that hold the step under 100 ps from strobe at ff_hot to the decisions at ss_cold.
Vguard guard 0 pwl(0 0 200n 0 203n 0 203.1n 1 203.2n 0 203.3n 1 203.4n 0 203.5n 1 203.6n 0 203.7n 1
+ 203.8n 0 203.9n 1 204.0n 0 204.1n 1 204.2n 0 204.3n 1 204.4n 0 204.5n 1 204.6n 0 204.7n 1
+ 204.8n 0 204.9n 1 205.0n 0 205.1n 1 205.2n 0 205.3n 1 205.4n 0 205.5n 1 205.6n 0 205.7n 1
+ 205.8n 0 205.9n 1 206.0n 0 206.1n 1 206.2n 0 300n 0 r=200n)
Rguard guard 0 1k
