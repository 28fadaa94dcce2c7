Itarix headroom: the largest collector-emitter voltage of any npn13G2
* ------------------------------------------------------------------------------------------------
* headroom.sp: 1 mApp records from the mean and from the dark, both ranges
* ------------------------------------------------------------------------------------------------
.include ../spice/core.sp
.include ../spice/dummy.sp
.include ../spice/itarix.sp
.param startup_ramp=0 dark_start=0
.include env.inc
.include prbs7_1m_30.inc
.include prbs7_1m_acq.inc
.control
* Every npn13G2 terminal, the supply, X, the loop's state and D2's current, saved again after each reset;
* post.py fails on a missing node. Core nets are listed under both names, the schematic's
* (xdut.xcore.xtia.x) and the extracted core's flat one (xdut.xcore.xtia_x). ngspice saves the one
* the netlist holds, because signoff renames no net below the top instance.
set nodes = ( v(rate_s) v(in) v(outn) v(outp) v(vdd) v(xdut.in_d) v(xdut.sn) v(xdut.sp) v(xdut.vcas) v(xdut.vcc_ef) v(xdut.xbias.ga) v(xdut.xbias.gr1) v(xdut.xbias.gr2) v(xdut.xbias.qc) v(xdut.xbias.qt) v(xdut.xcml.ea) v(xdut.xcml.eb) v(xdut.xcore.vs) v(xdut.xcore.xdum.od) v(xdut.xcore.xdum.xt.c1) v(xdut.xcore.xdum.xt.vb2) v(xdut.xcore.xdum.xt.x) v(xdut.xcore.xsym.eda) v(xdut.xcore.xsym.edb) v(xdut.xcore.xsym.esa) v(xdut.xcore.xsym.esb) v(xdut.xcore.xsym.ld) v(xdut.xcore.xsym.ls) v(xdut.xcore.xtia.c1) v(xdut.xcore.xtia.vb2) v(xdut.xcore.xtia.x) v(xdut.xloop.vint) v(xdut.xloop.dsk) v(xdut.xcore.xdum_od) v(xdut.xcore.xdum_xt_c1) v(xdut.xcore.xdum_xt_vb2) v(xdut.xcore.xdum_xt_x) v(xdut.xcore.xsym_eda) v(xdut.xcore.xsym_edb) v(xdut.xcore.xsym_esa) v(xdut.xcore.xsym_esb) v(xdut.xcore.xsym_ld) v(xdut.xcore.xsym_ls) v(xdut.xcore.xtia_c1) v(xdut.xcore.xtia_vb2) v(xdut.xcore.xtia_x) v(xdut.xcore.xsym.kms) v(xdut.xcore.xsym.kx) v(xdut.xcore.xsym.ex) v(xdut.xcore.xsym.ey) v(xdut.xcore.xsym.kc) v(xdut.xcore.xsym_kms) v(xdut.xcore.xsym_kx) v(xdut.xcore.xsym_ex) v(xdut.xcore.xsym_ey) v(xdut.xcore.xsym_kc) v(xdut.xcore.xtia.cb) v(xdut.xcore.xdum.xt.cb) v(xdut.xcore.xtia_cb) v(xdut.xcore.xdum_xt_cb) v(xdut.xcore.xtia.xd2.1) v(xdut.xcore.xtia_xd2.1) v(xdut.xcore.xtia.es) v(xdut.xcore.xdum.xt.es) v(xdut.xcore.xtia_es) v(xdut.xcore.xdum_xt_es) )
save $nodes
set filetype=binary
op
let vr = v(rate_s)
set vrs = "$&vr"

* from the mean's operating point: 30 bits, steps up to 10 ps (at ss_cold the room and VCE moved by
* under 1.5 mV against 2 ps)
tran 2p 11n 0 10p
write hr_mean_r35.raw
reset
save $nodes
alter vrate dc = 0
tran 2p 11n 0 10p
write hr_mean_r19.raw

* from the dark operating point: 30 bits, then the mean with bursts of bits until the loop has
* taken the mean (20 to 30 us after the light starts)
* Every record starts from a fresh operating point: from the state a record ends in, the 1.9 Gb/s
* operating point did not converge at ss_cold.
alterparam dark_start=1
reset
save $nodes
alter vrate dc = $vrs
tran 2p 40.02u 0 20n
write hr_dark_r35.raw
reset
save $nodes
alter vrate dc = 0
tran 2p 40.02u 0 20n
write hr_dark_r19.raw
.endc
.end
