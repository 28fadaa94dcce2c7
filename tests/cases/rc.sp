Itarix test case: an RC step, written as binary and ascii raw files (generator of the raw cases here)
V1 a 0 PULSE(0 1 0 50p 50p 1n 2n) AC 1
R1 a b 1k
C1 b 0 100f
.control
tran 10p 4n
set filetype=binary
write rc_binary.raw v(a) v(b)
set filetype=ascii
write rc_ascii.raw v(a) v(b)
ac dec 5 1e6 1e10
set filetype=binary
write rc_ac.raw v(b)
.endc
.end
