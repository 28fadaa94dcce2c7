* sym: symmetry stage of Itarix. A level lift of both inputs, a degenerated npn pair, a common-mode
* load that carries the tail, a range-switched differential shunt between the collectors, and a
* series RC across the collectors that cancels the self-heating gain step of the HBTs here and in cml.
* v(sp) - v(sn) = +A x (v(vd) - v(vs)); the collector on the vs side is sp.
* A (schematic, tt, loaded by cml, 1 GHz): 2.57 with rate = vdd (3.5 Gb/s), 3.31 with rate = 0.
* Supply 5.15 mA at tt, including the 100 uA into ibn. Port rate is not used here: the switch needs rate_b only.
.subckt sym vs vd sp sn ibn rate rate_b vdd gnd
* --- bias: ibn sinks in a diode-connected hv nmos unit; the tail is m copies of the same unit, so the
*     ratio holds over corners (no npn beta, 312 at ss_hot against 780 at tt, and no delta-Vbe)
XMr  ibn ibn gnd gnd sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; reference unit at 100 uA; ibn sits at 1.14 to 1.32 V
XMt  t ibn gnd gnd sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u m=44 ; pair tail 4.4 mA; saturated above ~0.5 V, t sits at 0.8 to 1.1 V
XMb  pd ibn gnd gnd sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; one unit, 100 uA into the pmos diode of the lift sources
XMpd pd pd vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=12p ad=12p ps=80.6u pd=80.6u ; pmos diode at W/I = 0.4 um/uA: ~0.3 V Vdsat for the lift sources
XCpd pd vdd cap_cmim w=26u l=26u                  ; 1 pF: holds the lift-source gates to vdd, keeps the bias noise off the lift
* --- level lift: pmos source followers, no gate current from vs or vd (vd has ~10 kohm behind it)
XMis ls pd vdd vdd sg13_hv_pmos w=120u l=0.5u ng=8 as=36p ad=36p ps=240.6u pd=240.6u ; 3 x XMpd: 300 uA lift current, vs side; 8 fingers for low gate-resistance noise
XMid ld pd vdd vdd sg13_hv_pmos w=120u l=0.5u ng=8 as=36p ad=36p ps=240.6u pd=240.6u ; same 300 uA on the vd side, so both lifts match
XMfs gnd vs ls ls sg13_hv_pmos w=96u l=0.45u ng=8 as=28.8p ad=28.8p ps=192.6u pd=192.6u ; follower, Vgs ~0.89 V lifts 0.87 V to 1.76 V; gm 1.8 mS >> the pair's ~0.1 mS base load
XMfd gnd vd ld ld sg13_hv_pmos w=96u l=0.45u ng=8 as=28.8p ad=28.8p ps=192.6u pd=192.6u ; same follower on vd, same Vgs
XCbs ls vs cap_cmim w=73u l=73u                   ; 8 pF bypass: carries the signal above ~35 MHz; lift noise ~kT/C (3 pF gave 142 uV, 8 pF 90 uV)
XCbd ld gnd cap_cmim w=73u l=73u                  ; 8 pF: the vd side is a DC reference; filters its lift noise alike
* --- degenerated pair
XQs  sp ls es gnd npn13G2 Nx=10                   ; 2.2 mA a side in Nx 10: ohmic re 2.9 ohm, rth 1.4 K/mW (Nx 2 had 14 ohm and 4x the self-heating)
XQd  sn ld ed gnd npn13G2 Nx=10                   ; the vd-side twin, same size for symmetry
XRes es t gnd rsil w=8u l=0.5u                    ; 1.6 ohm rsil: all the degeneration a 0.16 V load drop leaves room for at a gain of 3.3
XRed ed t gnd rsil w=8u l=0.5u                    ; the vd-side twin
* --- loads: the common-mode resistor carries the whole tail, each differential load only its side
XRcm vdd m gnd rppd w=10u l=3.82u                 ; 106 ohm x 4.4 mA = 0.47 V: collectors at vdd - 0.62 V; 0.44 V left 35 mV of VCE margin at ff_hot
XRlp m sp gnd rppd w=10u l=2.56u                  ; 74 ohm x 2.2 mA = 0.16 V: a fully switched side rises only 0.16 V (R7)
XRln m sn gnd rppd w=10u l=2.56u                  ; the vd-side twin
* --- range shunt for 3.5 Gb/s: conducts when rate_b = 0; carries no DC (both collectors at one level)
XRsa sp sa gnd rppd w=4u l=1.85u                  ; 137 ohm: with the switch ~410 ohm across the collectors, gain 3.3 -> 2.6
XMsh sa rate_b sb vdd sg13_hv_pmos w=80u l=0.45u ng=8 as=24p ad=24p ps=160.6u pd=160.6u ; switch, Ron 134 ohm at Vgs -1.9 V: a third of the shunt, the rest rppd
XRsb sb sn gnd rppd w=4u l=1.85u                  ; the other half, so the switch sits at the shunt's midpoint
* --- thermal-tail compensation: self-heating (kit rth x cth ~5.5 ns, ~30 MHz) costs the HBTs here and in
*     cml ~15 % of their gain below that corner; a series RC across the collectors lowers the load above it alike
XRca sp ca gnd rppd w=2u l=2.54u                  ; 363 ohm a side: the load above ~30 MHz 15 % lower in the 3.5 Gb/s range
XCc  ca cb cap_cmim w=68.3u l=68.3u               ; 7 pF: (51 + 363 ohm) x 2 x 7 pF = 5.8 ns, near the thermal time constant
XRcb cb sn gnd rppd w=2u l=2.54u                  ; the other half
* --- estimated wire loads
Cw_sp sp gnd 10f ; wire estimate, 60 um to cml
Cw_sn sn gnd 10f ; wire estimate, 60 um to cml
Cw_ls ls gnd 5f  ; wire estimate, 30 um follower to base
Cw_ld ld gnd 5f  ; wire estimate, 30 um follower to base
.ends sym
