Itarix power: supply power in the dark, both ranges, the larger printed as p_mw
.include ../spice/core.sp
.include ../spice/dummy.sp
.include ../spice/itarix.sp
.param startup_ramp=0
.include env.inc
Ipd 0 pd DC 0
.control
save i(vsup) v(vsup)
tran 10p 4n
let p = -i(vsup) * v(vsup) * 1000
meas tran p35 avg p from=1n to=4n
set p35s = "$&p35"
reset
alter vrate dc = 0
tran 10p 4n
let p = -i(vsup) * v(vsup) * 1000
meas tran p19 avg p from=1n to=4n
set p19s = "$&p19"
echo "p35_mw = $p35s"
echo "p19_mw = $p19s"
let p_mw = p19
if $p35s > $p19s
  let p_mw = $p35s
end
echo "p_mw = $&p_mw"
.endc
.end
