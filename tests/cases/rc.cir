rc low-pass, 1 kohm and 1 nF, time constant 1 us
V1 in 0 PULSE(0 1 1u 1n 1n 1 2) AC 1
R1 in out 1k
C1 out 0 1n
.ac dec 10 1k 10meg
.tran 1n 5u 0 2n
.end
