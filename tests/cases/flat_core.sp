* Itarix test case: a flat core as the extraction writes it, cut down to the nets stab.py breaks
* (the input transistors of both tias, the sym common-mode load and its neighbours on xsym_cmg),
* with a bias block holding the regulator and bandgap break points. Written by hand.
.subckt core in in_d sp sn vcas vcc_ef ibn_tia ibn_dum ibn_sym rate rate_b vdd gnd
Xtia_xq1a xtia_c1 in gnd gnd npn13G2 Nx=5
Xtia_xq2 xtia_x xtia_vb2 xtia_c1 gnd npn13G2 Nx=4
Xtia_xrf1 in xtia_rf1_1 gnd rsil w=0.5u l=49.75u
Xtia_xd1 in vs gnd schottky_nbl1 m=8
Xtia_xq1b xtia_c1 in gnd gnd npn13G2 Nx=5
Xdum_xt_xq1a xdum_xt_c1 in_d gnd gnd npn13G2 Nx=5
Xdum_xt_xq1b xdum_xt_c1 in_d gnd gnd npn13G2 Nx=5
Xdum_xt_xrf1 in_d xdum_xt_rf1_1 gnd rsil w=0.5u l=49.75u
Xq127 gnd gnd gnd gnd npn13G2 Nx=5
Xsym_xmcm vdd xsym_cmg xsym_m vdd sg13_hv_pmos w=25u l=0.45u
Xsym_xmcm_1 xsym_m xsym_cmg vdd vdd sg13_hv_pmos w=25u l=0.45u
Xsym_xmcm_2 vdd xsym_cmg xsym_m vdd sg13_hv_pmos w=25u l=0.45u
Xsym_xpcs vdd xsym_mb xsym_cmg vdd sg13_hv_pmos w=4u l=1u
Xsym_xccm xsym_cz xsym_cmg cap_cmim w=51.6u l=51.6u
Xsym_xmcl gnd ibn_sym xsym_cmg gnd sg13_hv_nmos w=2.5u l=1u
Cw3 gnd in 14.61f
Cw4 gnd in_d 21.24f
Cw124 in xtia_c1 2.986f
Cw39 gnd xsym_cmg 36.37f
.ends core
.subckt bias ibias vcc_ef vdd gnd
XMfa ma fb t gnd sg13_hv_nmos w=10u l=1u
XRfa vcc_ef fb gnd rppd w=1u l=63u
XRfb fb gnd gnd rppd w=1u l=92u
XPg1 ibias gg vdd vdd sg13_hv_pmos w=4u l=2u
XPg2 ma gg vdd vdd sg13_hv_pmos w=4u l=2u
XPg3 t gg vdd vdd sg13_hv_pmos w=4u l=2u
XMg gg ibias gnd gnd sg13_hv_nmos w=2u l=2u
.ends bias
