* rc_step.sp - RC step response for the raw reader tests
* ----------------------------------------------------------------------------
* tests/test_raw.py runs this deck in a temporary folder, once binary and
* once with SPICE_ASCIIRAWFILE=1, and reads the raw files it writes.

vsupply in 0 pwl(0 0 1u 0 1.01u 1)
r1      in out 1k
c1      out 0  1n

.tran 0.5u 5u
.end
