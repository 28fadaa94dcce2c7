* ------------------------------------------------------------------------------------------------
* sym.sp: symmetry stage, lifted npn pair with common-mode loop
* ------------------------------------------------------------------------------------------------
.subckt sym vs vd sp sn vcc_ef ibn rate rate_b vdd gnd

* bias
XMr  ibn ibn gnd gnd sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u ; 100 uA unit
XMt  t ibn gnd gnd sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u m=44 ; 4.4 mA tail
XMb  pd ibn gnd gnd sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMpd pd pd vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=12p ad=12p ps=80.6u pd=80.6u
XCpd pd vdd cap_cmim w=26u l=26u

* level lift: 175 uA a side, so ld + 0.48 V stays below vdd - 0.1 V at ss_cold
XMis ls pd vdd vdd sg13_hv_pmos w=70u l=0.5u ng=8 as=21p ad=21p ps=140.6u pd=140.6u
XMid ld pd vdd vdd sg13_hv_pmos w=70u l=0.5u ng=8 as=21p ad=21p ps=140.6u pd=140.6u
XMfs gnd vs ls ls sg13_hv_pmos w=96u l=0.45u ng=8 as=28.8p ad=28.8p ps=192.6u pd=192.6u
XMfd gnd vd ld ld sg13_hv_pmos w=96u l=0.45u ng=8 as=28.8p ad=28.8p ps=192.6u pd=192.6u
XCbs ls vs cap_cmim w=73u l=73u ; 8 pF
XCbd ld gnd cap_cmim w=73u l=73u

* pair, each side in two halves for the cross-quad
XQsa sp ls esa gnd npn13G2 Nx=5
XQsb sp ls esb gnd npn13G2 Nx=5
XQda sn ld eda gnd npn13G2 Nx=5
XQdb sn ld edb gnd npn13G2 Nx=5
XResa esa t gnd rsil w=4u l=0.5u ; 3.2 ohm a half
XResb esb t gnd rsil w=4u l=0.5u
XReda eda t gnd rsil w=4u l=0.5u
XRedb edb t gnd rsil w=4u l=0.5u

* loads
XRcm vdd m gnd rppd w=10u l=6.8u ; 190 ohm
XMcm m cmg vdd vdd sg13_hv_pmos w=600u l=0.45u ng=24 as=180p ad=180p ps=1200u pd=1200u
XRlp m sp gnd rppd w=10u l=2.56u ; 74 ohm
XRln m sn gnd rppd w=10u l=2.56u

* common-mode loop
* The loop holds the off collector's node m at ld + 1.14 x (1.22 V - Vbe(Qkx)), so the off transistor's
* VCE, m - ld + Vbe, stays near 1.4 V at every corner. The shift is a ratio of rppd times a level
* taken from vcc_ef (bandgap), so rppd's spread cancels.
XRks m kms gnd rppd w=1u l=140u ; 36.5 kohm
XRkt vcc_ef kx gnd rppd w=1u l=25u ; with Rkg: 1.22 V behind 5.3 kohm
XRkg kx gnd gnd rppd w=1u l=110u
XQkx kx kx ex gnd npn13G2 Nx=2 ; 15 uA at tt
XRex ex gnd gnd rppd w=1u l=103u ; 26.7 kohm
XRkc kms kc gnd rppd w=1u l=77u ; 20 kohm: takes 0.3 V of Qky's VCE, which peaks 0.08 V above its DC level
XQky kc kx ey gnd npn13G2 Nx=2
XRey ey gnd gnd rppd w=1u l=103u
XMct ct ibn gnd gnd sg13_hv_nmos w=1u l=1u m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 160 uA tail: slews the 4 pF Miller at 40 V/us, so m follows a 1 us supply ramp
XMca ma ld ct gnd sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; narrow, so the tail's slew comes without its gm
XMcb mb kms ct gnd sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPca ma ma vdd vdd sg13_hv_pmos w=4u l=1u m=8 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 10 uA a unit, as XPcs
XPcb mb ma vdd vdd sg13_hv_pmos w=4u l=1u m=8 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XPcs cmg mb vdd vdd sg13_hv_pmos w=4u l=1u m=10 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 100 uA second stage
XMcl cmg ibn gnd gnd sg13_hv_nmos w=2.5u l=1u m=2 as=0.75p ad=0.75p ps=6.1u pd=6.1u

* target limit: XPlim lifts kms as m nears vdd, so while ld + shift lies above the supply (a
* supply ramp) the loop holds m below the rail instead of winding its Miller capacitor up there.
* Its knee is soft: at the ss corners, where the target sits 0.08 to 0.12 V below vdd, it carries
* about 3 uA and holds m 0.18 to 0.23 V below vdd; at tt 0.3 uA, at the ff corners none. XRs
* softens it further: without it the operating point at a 500 uA mean did not converge.
XPld gl gl rd vdd sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; replica of one XPlim unit at 2 uA
XRd  vdd rd gnd rppd w=0.5u l=77u ; 40 kohm: 80 mV, less XRs's 40 mV at 16 uA
XNld gl ibn gnd gnd sg13_hv_nmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 2 uA
XPlim kms gl ms vdd sg13_hv_pmos w=1u l=1u m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 16 uA into Rks at the limit
XRs  m ms gnd rppd w=0.5u l=4.8u ; 2.5 kohm
XRz  mb cz gnd rppd w=1u l=19.2u ; 5 kohm: Miller zero near the output pole that the drawn cmg wiring lowers
XCcm cz cmg cap_cmim w=51.6u l=51.6u ; 4 pF Miller

* range shunt for 3.5 Gb/s, on when rate_b = 0
XRsa sp sa gnd rppd w=4u l=1.85u
XMsh sa rate_b sb vdd sg13_hv_pmos w=80u l=0.45u ng=8 as=24p ad=24p ps=160.6u pd=160.6u
XRsb sb sn gnd rppd w=4u l=1.85u

* series RC across the collectors against the HBTs' self-heating gain step
XRca sp ca gnd rppd w=2u l=2.54u
XCc  ca cb cap_cmim w=68.3u l=68.3u ; 7 pF
XRcb cb sn gnd rppd w=2u l=2.54u
.ends sym
