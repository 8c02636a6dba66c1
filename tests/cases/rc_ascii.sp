rc_ascii: PWL source into a divider and an RC, written as an ascii raw file
V1 in 0 PWL(0 0.5 1m 2.5 2m 2.5)
R1 in mid 1k
R2 mid 0 1k
R3 in out 1k
C1 out 0 100n

.control
set num_threads=1
set filetype=ascii
.endc

.tran 10u 2m
.end
