* rc_step: a small transient whose raw file the reader tests use
V1 a 0 PULSE(0 1 1n 0.5n 0.5n 20n 40n)
R1 a b 10k
C1 b 0 100f
.control
set num_threads=1
tran 0.05n 40n
rusage traniter tranpoints
write rc_step.raw v(a) v(b) i(v1)
.endc
.end
