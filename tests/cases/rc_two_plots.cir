RC with an operating point and a transient for the raw file reader
V1 in 0 PWL(0 0 1p 1)
R1 in out 1k
C1 out 0 1p
.op
.tran 100p 2n
.end
