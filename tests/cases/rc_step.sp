* rc_step.sp - RC step response for the raw reader tests
* ----------------------------------------------------------------------------
* rc_step.raw and rc_step_ascii.raw were written from this deck with
*   ngspice -b -r rc_step.raw rc_step.sp
*   SPICE_ASCIIRAWFILE=1 ngspice -b -r rc_step_ascii.raw rc_step.sp
* with num_threads=1 in .spiceinit (ngspice 45).

vsupply in 0 pwl(0 0 1u 0 1.01u 1)
r1      in out 1k
c1      out 0  1n

.tran 0.5u 5u
.end
