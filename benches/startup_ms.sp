* ==========================================================================
* startup_ms.sp  start-up from a 1 ms supply ramp, dark
* ==========================================================================
.include ../spice/core.sp
.include ../spice/dummy.sp
.include ../spice/itarix.sp
.param startup_ramp=1
.include env.inc
Ipd 0 pd DC 0
.csparam vdd_final = {vdd}

* The environment ramps the supply in 1 us; the ramp is stretched to 1 ms after each reset, since
* reset restores the source. settle_us is counted from the end of the ramp (benches/post.py).
* The step is held to 50 ns. The record ends 200 us after the ramp, so the bench passes no
* settling beyond 200 us, stricter than the row's 500 us.
.control
set filetype=binary

* ---------------- 3.5 Gb/s range ----------------
op
write startup_op_r35.raw v(outp) v(outn)
alter @vsup[pwl] = [ 0 0 1e-3 $&vdd_final ]
save v(outp) v(outn) v(vsup)
tran 20n 1.2m 0 50n
write startup_r35.raw v(outp) v(outn) v(vsup)

* ---------------- 1.9 Gb/s range ----------------
reset
alter vrate dc = 0
op
write startup_op_r19.raw v(outp) v(outn)
alter @vsup[pwl] = [ 0 0 1e-3 $&vdd_final ]
tran 20n 1.2m 0 50n
write startup_r19.raw v(outp) v(outn) v(vsup)
.endc
.end
