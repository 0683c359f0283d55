RC step and low-pass for the raw file reader tests
* ==============================================================================
* rc_step.cir : RC step and low-pass, tau = 1 us
* ==============================================================================

* Source, 1 ns edge
V1       in   0    PWL(0 0 1n 1) AC 1

* Low-pass, R1*C1 = 1 us and a corner of 159.155 kHz
R1       in   out  1k
C1       out  0    1n

.control
set num_threads=1

tran 5n 8u
write rc_tran.raw v(in) v(out)

* Two plots in one file, the AC sweep last
set appendwrite
write rc_both.raw v(in) v(out)
ac lin 3 159.15494k 477.46483k
write rc_both.raw v(out)
.endc

.end
