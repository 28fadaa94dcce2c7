* ------------------------------------------------------------------------------------------------
* tia.sp: shunt-feedback transimpedance stage
* ------------------------------------------------------------------------------------------------
.subckt tia in out clamp vcas vcc_ef ibn rate rate_b vdd gnd

* input pair halves and cascode
XQ1a c1 in gnd gnd npn13G2 Nx=5 ; two halves of one Nx 10 device, for the common centroid
XQ1b c1 in gnd gnd npn13G2 Nx=5
XQ2  x vb2 c1 gnd npn13G2 Nx=4

* load at X
XRL  vdd x gnd rppd w=1u l=4.64u ; 1.26 kohm
XMp1 x pg vdd vdd sg13_hv_pmos w=24u l=0.4u as=7.2p ad=7.2p ps=48.6u pd=48.6u ; 0.85 mA
XMp0 pg pg vdd vdd sg13_hv_pmos w=2.5u l=0.4u as=0.75p ad=0.75p ps=5.6u pd=5.6u
XCpg pg vdd cap_cmim w=25.8u l=25.8u ; keeps the mirror's noise off X

* bias
XMn0 ibn ibn gnd gnd sg13_hv_nmos w=5u l=0.45u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMn1 pg ibn gnd gnd sg13_hv_nmos w=5u l=0.45u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* damping of X against bond-wire peaking
XRda x xa gnd rsil w=1u l=330u ; 2.3 kohm
XCda xa gnd cap_cmim w=25.8u l=25.8u
XRdb x xb gnd rsil w=1u l=114.4u ; 3.5 Gb/s range only
XCdb xb xs cap_cmim w=25.8u l=25.8u
XMd  xs rate gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=6p ad=6p ps=40.6u pd=40.6u

* cascode base: vcas less 0.07 V, buffered by a matched pmos follower pair
XRs  vcas r2 gnd rppd w=1u l=14.9u ; 4.5 kohm at 15 uA
XMr2 g2 g2 r2 r2 sg13_hv_pmos w=10u l=0.45u as=3p ad=3p ps=20.6u pd=20.6u
XMs  g2 ibn gnd gnd sg13_hv_nmos w=0.75u l=0.45u as=0.225p ad=0.225p ps=2.1u pd=2.1u ; 15 uA
XMf2 gnd g2 vb2 vb2 sg13_hv_pmos w=10u l=0.45u m=16 as=3p ad=3p ps=20.6u pd=20.6u ; 16 x XMr2
XMb2 vb2 pg vdd vdd sg13_hv_pmos w=6u l=0.4u as=1.8p ad=1.8p ps=12.6u pd=12.6u ; 240 uA
XCb2 vb2 gnd cap_cmim w=25.8u l=25.8u

* X floor at vcas - Vbe: limits the fall of X on light-on edges
XQfl vcc_ef vcas x gnd npn13G2 Nx=2 selft=0 ; off but in overload, so no self-heating: the kit's model stalls ngspice near zero current

* dark-side catcher: a follower from X less about 0.3 V into `in`. On '0' bits at a large mean it,
* not D2, carries the sink's current, so Q1 stays on; in the dark it sits 0.3 V short of conducting.
XQc  vcc_ef cb in gnd npn13G2 Nx=1
XRc  x cb gnd rppd w=1.2u l=14.4u ; 3.2 kohm; length fixed by layout/core.py
XQs  cb vcc_ef es gnd npn13G2 Nx=1 ; sink of (vcc_ef - Vbe) / Re: the offset grows with temperature, as Qc's leakage would
XRe  es gnd gnd rppd w=0.5u l=14.78u ; 7.7 kohm, 90 uA; length fixed by layout/core.py

* emitter follower
XQ3  vcc_ef x out gnd npn13G2 Nx=6
XMpd out ibn gnd gnd sg13_hv_nmos w=225u l=0.45u ng=45 as=67.5p ad=67.5p ps=450.6u pd=450.6u ; 4.5 mA

* feedback and clamps
XRf1 in out gnd rsil w=0.5u l=199u ; 2.7 kohm
XRf2 in sw gnd rsil w=0.5u l=177u
XMsw sw rate out gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=6p ad=6p ps=40.6u pd=40.6u ; 1.35 kohm with Rf1 at rate = vdd
XD1  in out gnd schottky_nbl1 Nx=1 m=8 ; unit devices with m, as the LVS deck extracts them
* The kit's schottky_nbl1 carries a substrate pnp whose base is the cathode. Its leakage base
* current, with flicker noise, flows into the cathode's node, so D2 is one unit, and the dummy
* ties its D2's cathode to its own output (the port clamp) rather than to in_d.
XD2  out clamp gnd schottky_nbl1 Nx=1 m=1
Cm_sw in sw 15f ; metal fingers beside the switch (layout/core.py): damps the loop's peak in the 3.5 Gb/s range
Cm_cc x cb 142f ; metal fingers above the catcher (layout/core.py): the base follows X within an edge
.ends tia
