* ------------------------------------------------------------------------------------------------
* dummy.sp: matched reference tia with its low pass
* ------------------------------------------------------------------------------------------------
.subckt dummy in_d out vcas vcc_ef ibn rate rate_b vdd gnd
Xt    in_d od od vcas vcc_ef ibn rate rate_b vdd gnd tia ; the signal tia's stage, for matched levels; D2 idle on od
XCpd  in_d gnd cap_cmim w=12.91u l=12.91u ; 250 fF: stands for the photodiode's capacitance, keeps the dummy loop like the signal one
XRlp  od out gnd rppd w=1u l=10u ; ~2.7 kohm: with Clp a ~20 MHz corner (10 to 50 MHz asked); low R keeps its own noise small
XClp  out gnd cap_cmim w=44.7u l=44.7u ; 3 pF: corner 1/(2 pi 2.7k 3p) ~ 20 MHz, >= 10 x the DC loop's highest corner
.ends dummy
