* ------------------------------------------------------------------------------------------------
* core.sp: signal tia, dummy tia and symmetry stage, drawn as one
* ------------------------------------------------------------------------------------------------
.subckt core in in_d sp sn vcas vcc_ef ibn_tia ibn_dum ibn_sym rate rate_b vdd gnd
Xtia in vs in vcas vcc_ef ibn_tia rate rate_b vdd gnd tia
Xdum in_d vd vcas vcc_ef ibn_dum rate rate_b vdd gnd dummy
Xsym vs vd sp sn vcc_ef ibn_sym rate rate_b vdd gnd sym
.ends core
