* dummy: matched reference stage of Itarix (first cut, schematic).
* One tia (subckt tia from the tia block file; benches include both files) whose input carries
* a 250 fF cap_cmim in place of the photodiode, and an RC low pass on its output, so its noise
* and that of the trim sink on in_d stay below the band (R4). out is the low-passed node and
* drives only a high-impedance input of sym.
.subckt dummy in_d out vcas vcc_ef ibn rate rate_b vdd gnd
Xt    in_d od vcas vcc_ef ibn rate rate_b vdd gnd tia ; the same stage as the signal tia, for matched levels
XCpd  in_d gnd cap_cmim w=12.91u l=12.91u ; 250 fF: stands for the photodiode's capacitance, keeps the dummy loop like the signal one
XRlp  od out gnd rppd w=1u l=10u ; ~2.7 kohm: with Clp a ~20 MHz corner (10 to 50 MHz asked); low R keeps its own noise small
XClp  out gnd cap_cmim w=44.7u l=44.7u ; 3 pF: corner 1/(2 pi 2.7k 3p) ~ 20 MHz, >= 10 x the DC loop's highest corner
Cw_od od gnd 5f ; wire estimate: tia output to the low pass, ~30 um
Cw_o  out gnd 5f ; wire estimate: low pass to the sym input, ~30 um
.ends dummy
