Itarix startup: the supply ramps from 0 to vdd in 1 us, dark; settling of the DC loop and biases
* In each range the dark operating point at full supply is found first (.op takes the supply's DC
* value); the record then runs to 300 us. benches/post.py startup prints settle_us: the last time v(outp,outn)
* lies more than 1 mV from that operating point's value. A record that does not end within 1 mV
* of it fails (no figure), so the bench passes no settling beyond 300 us, stricter than the row's
* 500 us, at half the CPU time of a 600 us record. settle_us is the larger of the two ranges.
* The step is held to 50 ns. The 3.5 Gb/s record keeps the rails and the loop's state (vint) for
* the datasheet's plot.
.include ../spice/core.sp
.include ../spice/dummy.sp
.include ../spice/itarix.sp
.param startup_ramp=1
.include env.inc
Ipd 0 pd DC 0
.control
set filetype=binary
op
write startup_op_r35.raw v(outp) v(outn)
save v(outp) v(outn) v(vdd) v(xdut.vcas) v(xdut.vcc_ef) v(xdut.xloop.vint)
tran 20n 300u 0 50n
write startup_r35.raw v(outp) v(outn) v(vdd) v(xdut.vcas) v(xdut.vcc_ef) v(xdut.xloop.vint)
reset
alter vrate dc = 0
op
write startup_op_r19.raw v(outp) v(outn)
tran 20n 300u 0 50n
write startup_r19.raw v(outp) v(outn)
.endc
.end
