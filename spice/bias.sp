* bias: Itarix bias block (first cut, schematic)
* Ports: ibias rate vcas vcc_ef rate_b ibn_tia ibn_dum ibn_sym ibn_cml ibn_loop vdd gnd
*  ibias : 100 uA pushed in by the bench (1 Mohm source)
*  ibn_* : 100 uA each, flowing INTO the blocks' ibn pins from hv pmos sources
*  vcas  : 2 Vbe + ~0.19 V (stacked npn diodes and 1.1 kohm at 170 uA): 1.65..1.94 V, ~1.4 kohm (estimate, not simulated), decoupled
*  vcc_ef: 1.75 V from an LDO (hv pmos pass, Miller compensated) on a ~1.04 V bandgap, decoupled;
*          sources 3..12 mA into the two tia emitter-follower collectors
*  rate_b: complement of the static `rate` pin (hv inverter)
.subckt bias ibias rate vcas vcc_ef rate_b ibn_tia ibn_dum ibn_sym ibn_cml ibn_loop vdd gnd

*** input mirror: hv nmos unit w4/l2 at 20 uA (Vgs ~1.0 V)
XNb0  ibias ibias gnd gnd sg13_hv_nmos w=4u l=2u m=5 as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 100 uA diode
XNb1  pb0   ibias gnd gnd sg13_hv_nmos w=4u l=2u m=5 as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 100 uA into the pmos diode
XNb2  ta    ibias gnd gnd sg13_hv_nmos w=4u l=2u m=5 as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 100 uA tail of the LDO amplifier
XNb3  gt    ibias gnd gnd sg13_hv_nmos w=4u l=2u m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 20 uA tail of the bandgap amplifier (nmos pair)
*** pmos mirror from vdd, unit w10/l2 at 20 uA (Vsg ~0.95 V, sat. down to vdd-0.6 V at the pins)
XPb0  pb0 pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u
XPo1  ibn_tia  pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u   ; 100 uA
XPo2  ibn_dum  pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u   ; 100 uA
XPo3  ibn_sym  pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u   ; 100 uA
XPo4  ibn_cml  pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u   ; 100 uA
XPo5  ibn_loop pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=5 as=3p ad=3p ps=20.6u pd=20.6u   ; 100 uA
XPo6  vcas     pb0 vdd vdd sg13_hv_pmos w=10u l=2u m=10 as=3p ad=3p ps=20.6u pd=20.6u  ; 200 uA into the 2 Vbe stack
XPo7  su       pb0 vdd vdd sg13_hv_pmos w=1u l=10u m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; ~0.4 uA: weak pull-up of the start-up inverter

*** vcas = 2 Vbe: two stacked npn diodes, 200 uA (minus ~30 uA of cascode base current)
XRcas vcas qt gnd rppd w=2u l=8u        ; ~1.1 kohm: lifts 2 Vbe into 1.65..1.95 V, source ~1.2 kohm
XQc1  qt   qt   qc  gnd npn13G2 Nx=1
XQc2  qc   qc   gnd gnd npn13G2 Nx=1
XCcas vcas gnd cap_cmim w=60u l=60u      ; 5.4 pF decoupling

*** bandgap: Q1 (Nx 1) and Q2 (Nx 8) at equal currents, dVbe across R1; Vbg = Vbe3 + I R2 ~ 1.2 V
XPg1  ga  gg vdd vdd sg13_hv_pmos w=10u l=4u m=2 as=3p ad=3p ps=20.6u pd=20.6u     ; I = Vt ln8 / R1 ~ 20 uA
XPg2  gb  gg vdd vdd sg13_hv_pmos w=10u l=4u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XPg3  vbg gg vdd vdd sg13_hv_pmos w=10u l=4u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XQg1  ga  ga  gnd gnd npn13G2 Nx=1
XR1   gb  gr1 gnd rppd w=2u l=20u        ; ~2.7 kohm: sets the PTAT current
XQg2  gr1 gr1 gnd gnd npn13G2 Nx=8
XR2   vbg gr2 gnd rppd w=2u l=109u       ; ~14 kohm: R2/R1 gives ~zero TC of Vbg (set at the corners)
XQg3  gr2 gr2 gnd gnd npn13G2 Nx=1
XCbg  vbg gnd cap_cmim w=30u l=30u       ; 1.35 pF
* bandgap amplifier: hv nmos pair (inputs ~0.8 V), pmos mirror load; output gg drives the pmos gates
*   gb above ga -> gg rises -> less current: negative feedback through the R1 branch
XMga  gd  gb  gt  gnd sg13_hv_nmos w=10u l=2u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XMgb  gg  ga  gt  gnd sg13_hv_nmos w=10u l=2u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XPga  gd  gd  vdd vdd sg13_hv_pmos w=10u l=2u m=1 as=3p ad=3p ps=20.6u pd=20.6u
XPgb  gg  gd  vdd vdd sg13_hv_pmos w=10u l=2u m=1 as=3p ad=3p ps=20.6u pd=20.6u
XCgg  gg  vdd cap_cmim w=20u l=20u       ; 0.6 pF: dominant pole of the bandgap loop
* start-up: while ga is low (no current), the inverter output su is high and Msu pulls gg down
XMsi  su  ga  gnd gnd sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMsu  gg  su  gnd gnd sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

*** LDO: vcc_ef = Vbg (Ra+Rb)/Rb = 1.75 V; hv pmos pass, Miller capacitor for pole splitting
XMfa  ld  fb  ta  gnd sg13_hv_nmos w=10u l=1u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XMfb  pg  vbg ta  gnd sg13_hv_nmos w=10u l=1u m=2 as=3p ad=3p ps=20.6u pd=20.6u
XPla  ld  ld  vdd vdd sg13_hv_pmos w=10u l=1u m=1 as=3p ad=3p ps=20.6u pd=20.6u
XPlb  pg  ld  vdd vdd sg13_hv_pmos w=10u l=1u m=1 as=3p ad=3p ps=20.6u pd=20.6u
XPps  vcc_ef pg vdd vdd sg13_hv_pmos w=10u l=0.4u m=80 as=3p ad=3p ps=20.6u pd=20.6u ; 12 mA at ~0.6 V dropout (ss)
XRa   vcc_ef fb gnd rppd w=1u l=63u      ; divider ~16.4k/24k: vcc_ef = 1.68 Vbg, 43 uA minimum load
XRb   fb   gnd  gnd rppd w=1u l=92u
XCc   pg   vcc_ef cap_cmim w=36u l=36u   ; ~2 pF Miller: loop crossing 10-18 MHz, below gm_pass/Cef (PM >= 60 deg)
XCef  vcc_ef gnd cap_cmim w=200u l=200u  ; 60 pF decoupling: carries the signal part of the EF current

*** rate_b: hv inverter, full swing
XPi   rate_b rate vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XNi   rate_b rate gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends bias
