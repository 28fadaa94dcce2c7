Itarix supply ramp: the largest collector-emitter voltage of any npn13G2 while vdd comes up
* ------------------------------------------------------------------------------------------------
* ramp.sp: 0 to vdd in ramp_s and 1 us more, dark, bias present or ramping, both ranges
* ------------------------------------------------------------------------------------------------
.include ../spice/core.sp
.include ../spice/dummy.sp
.include ../spice/itarix.sp
.param startup_ramp=1 ramp_s=1u
.include env.inc
Ipd 0 pd DC 0
.csparam vdd_final = {vdd}
.csparam ramp = {ramp_s}

* A bias generator on the same supply: Ibr takes the bench's 100 uA back at the ramp's start and
* hands it over as the supply rises. It carries nothing in the records with the bias present.
Ibr ibias 0 PWL(0 0 1u 0)

* No initial condition: each record starts from the operating point at a supply of 0 V. The step
* is held to 1 ns, because the sym loop and the rails move within tens of ns as they come up.
.control
set filetype=binary
let tstop = ramp + 1e-6
* Every npn13G2 terminal under both names, the schematic's (xdut.xcore.xtia.x) and the extracted
* core's flat one (xdut.xcore.xtia_x), with the supply and the rails; saved again after each reset.
set nodes = ( v(vsup) v(in) v(outn) v(outp) v(vdd) v(xdut.in_d) v(xdut.sn) v(xdut.sp) v(xdut.vcas) v(xdut.vcc_ef) v(xdut.xbias.ga) v(xdut.xbias.gr1) v(xdut.xbias.gr2) v(xdut.xbias.qc) v(xdut.xbias.qt) v(xdut.xcml.ea) v(xdut.xcml.eb) v(xdut.xcore.vs) v(xdut.xcore.xdum.od) v(xdut.xcore.xdum.xt.c1) v(xdut.xcore.xdum.xt.vb2) v(xdut.xcore.xdum.xt.x) v(xdut.xcore.xsym.eda) v(xdut.xcore.xsym.edb) v(xdut.xcore.xsym.esa) v(xdut.xcore.xsym.esb) v(xdut.xcore.xsym.ld) v(xdut.xcore.xsym.ls) v(xdut.xcore.xtia.c1) v(xdut.xcore.xtia.vb2) v(xdut.xcore.xtia.x) v(xdut.xloop.vint) v(xdut.xloop.dsk) v(xdut.xcore.xdum_od) v(xdut.xcore.xdum_xt_c1) v(xdut.xcore.xdum_xt_vb2) v(xdut.xcore.xdum_xt_x) v(xdut.xcore.xsym_eda) v(xdut.xcore.xsym_edb) v(xdut.xcore.xsym_esa) v(xdut.xcore.xsym_esb) v(xdut.xcore.xsym_ld) v(xdut.xcore.xsym_ls) v(xdut.xcore.xtia_c1) v(xdut.xcore.xtia_vb2) v(xdut.xcore.xtia_x) v(xdut.xcore.xsym.kms) v(xdut.xcore.xsym.kx) v(xdut.xcore.xsym.ex) v(xdut.xcore.xsym.ey) v(xdut.xcore.xsym.kc) v(xdut.xcore.xsym_kms) v(xdut.xcore.xsym_kx) v(xdut.xcore.xsym_ex) v(xdut.xcore.xsym_ey) v(xdut.xcore.xsym_kc) v(xdut.xcore.xtia.cb) v(xdut.xcore.xdum.xt.cb) v(xdut.xcore.xtia_cb) v(xdut.xcore.xdum_xt_cb) v(xdut.xcore.xtia.xd2.1) v(xdut.xcore.xtia_xd2.1) v(xdut.xcore.xtia.es) v(xdut.xcore.xdum.xt.es) v(xdut.xcore.xtia_es) v(xdut.xcore.xdum_xt_es) )

* ---------------- bias present from the start ----------------
save $nodes
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 $&ramp $&vdd_final ]
tran 1n $&tstop 0 1n
write ramp_bias_r35.raw
reset
save $nodes
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 $&ramp $&vdd_final ]
alter vrate dc = 0
tran 1n $&tstop 0 1n
write ramp_bias_r19.raw

* ---------------- bias ramping with the supply ----------------
reset
save $nodes
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 $&ramp $&vdd_final ]
alter @ibr[pwl] = [ 0 100e-6 $&ramp 0 ]
alter vrate dc = $&vdd_final
tran 1n $&tstop 0 1n
write ramp_gen_r35.raw
reset
save $nodes
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 $&ramp $&vdd_final ]
alter @ibr[pwl] = [ 0 100e-6 $&ramp 0 ]
alter vrate dc = 0
tran 1n $&tstop 0 1n
write ramp_gen_r19.raw
.endc
.end
