Itarix headroom: the largest collector-emitter voltage of any npn13G2
* Four records of 30 bits of 1 mApp PRBS7 at 3.5 Gb/s: from the mean's operating point and from the
* dark operating point (the loop not yet acquired), in both ranges. The first point of each
* dark-start record is the dark operating point. benches/post.py headroom reads every node voltage,
* lists every npn13G2 of the netlist and prints vce_max_v.
.include ../spice/core.sp
.include ../spice/dummy.sp
.include ../spice/itarix.sp
.param startup_ramp=0 dark_start=0
.include env.inc
.include prbs7_1m_30.inc
.control
* Each record starts from a fresh operating point (reset): started from the state a record ends in,
* the 1.9 Gb/s operating point did not converge at ss_cold.
set filetype=binary
op
let vr = v(rate_s)
set vrs = "$&vr"
tran 2p 11n
write hr_mean_r35.raw all
reset
alter vrate dc = 0
tran 2p 11n
write hr_mean_r19.raw all
alterparam dark_start=1
reset
alter vrate dc = $vrs
tran 2p 11n
write hr_dark_r35.raw all
reset
alter vrate dc = 0
tran 2p 11n
write hr_dark_r19.raw all
.endc
.end
