* tia: shunt-feedback transimpedance stage of Itarix (first cut, schematic).
* npn common-emitter input Q1, cascode Q2 (base from vcas, shifted), load rppd RL + hv pmos source Mp1 at X,
* cascode base taken ~0.3 V below vcas inside the stage (Rs, Ms, Cb2) for overload headroom at X,
* X damped at high frequency by rsil + cap_cmim branches, emitter follower Q3 (collector on vcc_ef)
* with an hv nmos pull-down, rsil feedback Rf1 || (Rf2 + range switch Msw), antiparallel
* schottky_nbl1 clamp across Rf. Tails mirrored from the 100 uA that enters ibn.
* rate = vdd: 3.5 Gb/s range, Rf about 1.35 kohm; rate = 0: 1.9 Gb/s range, Rf 2.7 kohm.
* rate_b is not used in this cut (port kept for the common interface).
* Levels in the dark (tt / ss_cold / ff_hot, sim): in, out 0.80 / 0.87 / 0.75 V; X 1.64 / 1.77 / 1.53 V.
.subckt tia in out vcas vcc_ef ibn rate rate_b vdd gnd
* --- input and cascode
XQ1  c1 in gnd gnd npn13G2 Nx=10 ; Nx for least en x Cin (rb, re fall as 1/Nx; Nx 10 is the kit's top); 1.5 mA, low density for headroom (R8)
XQ2  x vb2 c1 gnd npn13G2 Nx=4  ; cascode: keeps Q1 VCE ~Vbe and X free to reach 2 Vbe; Nx 4 keeps its Ccb+Ccs on X ~8 fF
* --- collector load at X: RL carries ~0.65 mA, Mp1 ~0.85 mA, so Q1 keeps most of its current when X rises at the clamp (R8)
XRL  vdd x gnd rppd w=1u l=4.64u ; 1.26 kohm: sets the dark split with Mp1; rppd for low tc
XMp1 x pg vdd vdd sg13_hv_pmos w=24u l=0.4u as=7.2p ad=7.2p ps=48.6u pd=48.6u ; 9.6 x Mp0: ~0.85 mA at tt; high Vov keeps W and its cap on X small
XMp0 pg pg vdd vdd sg13_hv_pmos w=2.5u l=0.4u as=0.75p ad=0.75p ps=5.6u pd=5.6u ; pmos reference, 100 uA from Mn1
XCpg pg vdd cap_cmim w=25.8u l=25.8u ; 1 pF: filters Mn1/Mp0 noise above ~50 MHz before the x9.6 mirror puts it on X
* --- bias from ibn (100 uA into the pin)
XMn0 ibn ibn gnd gnd sg13_hv_nmos w=5u l=0.45u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; diode reference, sinks the 100 uA from bias; Vgs ~1 V inside the 0.6 V..vdd-0.6 V window
XMn1 pg ibn gnd gnd sg13_hv_nmos w=5u l=0.45u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; 1:1, feeds the pmos reference
* --- high-frequency damping of X (lowers the loop gain above ~150 MHz so the bond wire and PD do not peak);
*     rsil so that the damping tracks Rf over process and temperature
XRda x xa gnd rsil w=1u l=171.8u ; 1.19 kohm: always on (both ranges)
XCda xa gnd cap_cmim w=25.8u l=25.8u ; 1 pF: corner ~130 MHz, below the band
XRdb x xb gnd rsil w=1u l=143u ; 0.99 kohm: added in the 3.5 Gb/s range, where Rf is half and the loop peaks more
XCdb xb xs cap_cmim w=25.8u l=25.8u ; 1 pF
XMd  xs rate gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=6p ad=6p ps=40.6u pd=40.6u ; switch on the grounded plate: Vgs = vdd, ~60 ohm << Rdb; no DC through it
* --- cascode base shifted down inside the stage (overload headroom at X)
XRs  vcas vb2 gnd rppd w=1u l=53u ; ~16 kohm x (15 uA + Q2 base current): Q2 base ~0.3 V below vcas, so X falls to the clamped light level (~1.1 V) with Q2 out of saturation; Q1 VCE ~0.7 V (tt)
XMs  vb2 ibn gnd gnd sg13_hv_nmos w=0.75u l=0.45u as=0.225p ad=0.225p ps=2.1u pd=2.1u ; 0.15 x Mn0 = 15 uA sink for the shift
XCb2 vb2 gnd cap_cmim w=25.8u l=25.8u ; 1 pF: holds the cascode base at AC (16 MHz with Rs) and through overload base-current steps
* --- emitter follower
XQ3  vcc_ef x out gnd npn13G2 Nx=6 ; 4.5 mA at low density (Vbe low for X headroom, R8); Nx 6 keeps Ccb on X ~6 fF
XMpd out ibn gnd gnd sg13_hv_nmos w=225u l=0.45u ng=45 as=67.5p ad=67.5p ps=450.6u pd=450.6u ; 45 x Mn0 = 4.5 mA pull-down: on light edges the EF cuts off and out (with the sym lift behind it, ~0.35 pF) falls at this current; 3 mA left the light-on edge ~15 ps late (duty 47 % tt); hv: out reaches 1.4 V
* --- feedback
XRf1 in out gnd rsil w=0.5u l=199u ; 2.70 kohm, fixed; narrowest rsil for least body capacitance
XRf2 in sw gnd rsil w=0.5u l=177u ; 2.40 kohm + Msw ~0.3 kohm = 2.7 kohm; Rf1 || that = 1.35 kohm at rate = vdd
XMsw sw rate out gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=6p ad=6p ps=40.6u pd=40.6u ; range switch on the out side, so its gate capacitance loads the low-impedance output, not in
XD1  in out gnd schottky_nbl1 Nx=4 ; clamp: holds |out - in| near 0.45 V at 1 mApp; Nx 4 keeps the pair at ~9 fF across Rf (R5)
XD2  out in gnd schottky_nbl1 Nx=8 ; dark-side clamp, twice D1: lowers the '0' level at 1 mApp (loop sinking the mean) so X stays further from vdd (R8) and the light-on edge starts nearer the threshold
* --- estimated wire loads
Cw_in  in  gnd 3f ; wire estimate: Q1 base, Rf and clamp ends, ~20 um
Cw_x   x   gnd 3f ; wire estimate: X between Q2, RL, Mp1, Q3, ~20 um
Cw_out out gnd 5f ; wire estimate: EF emitter to Rf, clamp, pull-down, ~30 um
.ends tia
