* core: the signal tia, the dummy tia with its low pass, and the symmetry stage: the block that is
* drawn as one common-centroid unit. Its wire loads are estimates until it is drawn.
.subckt core in in_d sp sn vcas vcc_ef ibn_tia ibn_dum ibn_sym rate rate_b vdd gnd
Xtia in vs vcas vcc_ef ibn_tia rate rate_b vdd gnd tia
Xdum in_d vd vcas vcc_ef ibn_dum rate rate_b vdd gnd dummy
Xsym vs vd sp sn ibn_sym rate rate_b vdd gnd sym
Cw_vs vs gnd 10f    ; wire estimate: tia output to the sym input, ~60 um of Metal2
Cw_vd vd gnd 10f    ; wire estimate: dummy low pass to the sym input, the same length
.ends core
