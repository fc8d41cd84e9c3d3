RC step response for the raw file reader
* 1 ns time constant driven by a 1 ps step at t = 0
V1 in 0 PWL(0 0 1p 1)
R1 in out 1k
C1 out 0 1p
.tran 10p 5n
.end
