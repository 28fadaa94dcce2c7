* ------------------------------------------------------------------------------------------------
* bias.sp: mirrors, vcas, vcc_ef regulator, rate_b
* ------------------------------------------------------------------------------------------------
.subckt bias ibias rate vcas vcc_ef rate_b ibn_tia ibn_dum ibn_sym ibn_cml ibn_loop vdd gnd

* input mirror, hv nmos unit w4/l2 at 20 uA
XNb0  ibias ibias gnd gnd sg13_hv_nmos w=4u l=2u m=5 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 100 uA diode
XNb1  pb0   ibias gnd gnd sg13_hv_nmos w=4u l=2u m=5 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XNb2  ta    ibias gnd gnd sg13_hv_nmos w=4u l=2u m=5 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; regulator amplifier tail
XNb3  gt    ibias gnd gnd sg13_hv_nmos w=4u l=2u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; bandgap amplifier tail

* pmos mirror from vdd
XPb0  pb0 pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u
XPo1  ibn_tia  pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u
XPo2  ibn_dum  pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u
XPo3  ibn_sym  pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u
XPo4  ibn_cml  pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u
XPo5  ibn_loop pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u
XPo6  vcas     pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=10 as=3p ad=3p ps=20.6u pd=20.6u ; 200 uA into the stack
XPo7  su       pb0 vdd vdd sg13_hv_pmos w=1u l=10u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; weak pull-up of the start-up inverter

* vcas: two stacked Vbe plus 0.19 V
XRcas vcas qt gnd rppd w=2u l=8u ; 1.1 kohm
XQc1  qt   qt   qc  gnd npn13G2 Nx=1
XQc2  qc   qc   gnd gnd npn13G2 Nx=1
XCcas vcas gnd cap_cmim w=60u l=60u ; 5.4 pF

* bandgap
XPg1  ga  gg vdd vdd sg13_hv_pmos w=10u l=4u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XPg2  gb  gg vdd vdd sg13_hv_pmos w=10u l=4u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XPg3  vbg gg vdd vdd sg13_hv_pmos w=10u l=4u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XQg1  ga  ga  gnd gnd npn13G2 Nx=1
XR1   gb  gr1 gnd rppd w=2u l=20u ; PTAT current
XQg2a gr1 gr1 gnd gnd npn13G2 Nx=1 ; eight Nx 1 units round XQg1 in a 3 x 3 cluster (layout/bias.py), for the common centroid
XQg2b gr1 gr1 gnd gnd npn13G2 Nx=1
XQg2c gr1 gr1 gnd gnd npn13G2 Nx=1
XQg2d gr1 gr1 gnd gnd npn13G2 Nx=1
XQg2e gr1 gr1 gnd gnd npn13G2 Nx=1
XQg2f gr1 gr1 gnd gnd npn13G2 Nx=1
XQg2g gr1 gr1 gnd gnd npn13G2 Nx=1
XQg2h gr1 gr1 gnd gnd npn13G2 Nx=1
XR2   vbg gr2 gnd rppd w=2u l=109u ; set for a flat Vbg over the corners
XQg3  gr2 gr2 gnd gnd npn13G2 Nx=1
XCbg  vbg gnd cap_cmim w=30u l=30u

* bandgap amplifier
XMga  gd  gb  gt  gnd sg13_hv_nmos w=10u l=2u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XMgb  gg  ga  gt  gnd sg13_hv_nmos w=10u l=2u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XPga  gd  gd  vdd vdd sg13_hv_pmos w=10u l=2u m=1 as=3p ad=3p ps=20.6u pd=20.6u
XPgb  gg  gd  vdd vdd sg13_hv_pmos w=10u l=2u m=1 as=3p ad=3p ps=20.6u pd=20.6u
XCgg  gg  vdd cap_cmim w=20u l=20u ; dominant pole

* start-up: pulls gg down, and holds the pass device on, while ga carries no current
* XPo7 alone lifts su only once the mirror runs, near 1.3 V at ss_cold. During a fast supply
* ramp XCsu lifts it with the supply, so the bandgap starts near 1.2 V and vcc_ef follows the
* supply up instead of lagging it past 1.5 V.
XMsi  su  ga  gnd gnd sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMsu  gg  su  gnd gnd sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMpu  pg  su  gnd gnd sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XCsu  su  vdd cap_cmim w=11.5u l=11.5u ; 200 fF

* vcc_ef regulator, 1.5 V: 1.44 x Vbg
XMfa  ld  fb  ta  gnd sg13_hv_nmos w=10u l=1u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XMfb  pg  vbg ta  gnd sg13_hv_nmos w=10u l=1u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XPla  ld  ld  vdd vdd sg13_hv_pmos w=10u l=1u m=1 as=3p ad=3p ps=20.6u pd=20.6u
XPlb  pg  ld  vdd vdd sg13_hv_pmos w=10u l=1u m=1 as=3p ad=3p ps=20.6u pd=20.6u
XPps  vcc_ef pg vdd vdd sg13_hv_pmos w=10u l=0.4u m=80 as=3p ad=3p ps=20.6u pd=20.6u ; pass device, 12 mA
XRa   vcc_ef fb gnd rppd w=1u l=40.7u
XRb   fb   gnd  gnd rppd w=1u l=92u
XCc   pg   vcc_ef cap_cmim w=36u l=36u ; Miller
XCef  vcc_ef gnd cap_cmim w=66.7u l=66.7u m=9 ; 60 pF in nine MIMs: the kit allows 5625 um2 a MIM (MIM.g)
XRbl  vcc_ef gnd gnd rppd w=2u l=7.7u ; 1.5 mA floor load: keeps the pass device's gm, and the loop's margin, up with the followers off

* rate_b inverter
XPi   rate_b rate vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XNi   rate_b rate gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends bias
