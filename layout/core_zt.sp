Itarix core: differential transimpedance of the drawn core
* ==========================================================================
* core_zt.sp  core alone: midband transimpedance, dark, 3.5 Gb/s range
* ==========================================================================
* --- supplies and bias
Vdd   vdd 0 DC {vdd}
Vcas  vcas 0 DC 1.8
Vef   vcc_ef 0 DC 1.5                ; the chip's regulated follower rail
Itia  vdd ibn_tia 100u
Idum  vdd ibn_dum 100u
Isym  vdd ibn_sym 100u
Vrate rate 0 DC {vdd}
Vrtb  rate_b 0 DC 0

* --- photodiode, and the load of the next stage
Ipd   0 in DC 0 AC 1
Cpd   in 0 250f
Cp    sp 0 100f
Cn    sn 0 100f

Xdut in in_d sp sn vcas vcc_ef ibn_tia ibn_dum ibn_sym rate rate_b vdd 0 core

* Start the operating point near the inputs' dark level: without it the op did not converge at
* ff_cold, and from 0.75 V it did not converge at ss_hot.
.nodeset v(in)=0.78 v(in_d)=0.78

.control
op
let vin_v = v(in)
let vout_cm_v = (v(sp) + v(sn)) / 2
print vin_v vout_cm_v
ac lin 1 100e6 100e6
let zt = abs(v(sp) - v(sn))
let zt_dbohm = db(zt)
print zt_dbohm
.endc
.end
