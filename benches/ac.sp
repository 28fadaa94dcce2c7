Itarix ac: transimpedance, bandwidth and the DC loop's low corner
* Prints zt_dbohm bw_ghz (3.5 Gb/s range, dark), zt19_dbohm bw19_ghz (1.9 Gb/s range, dark),
* f_low_khz (the highest low corner over dark, 10 uA and 500 uA mean, both ranges) and
* f_low_dark_khz (the lowest dark corner, R3), through benches/post.py ac.
.include ../spice/core.sp
.include ../spice/dummy.sp
.include ../spice/itarix.sp
.param startup_ramp=0
.include env.inc
Ipd 0 pd DC 0 AC 1
.control
* Each point starts from a fresh operating point (reset), not from the last one's.
set filetype=binary
reset
alter ipd dc = 0
ac dec 40 100 20e9
write ac_r35_0.raw v(outp) v(outn)
destroy all
reset
alter ipd dc = 10e-6
ac dec 40 100 20e9
write ac_r35_10e-6.raw v(outp) v(outn)
destroy all
reset
alter ipd dc = 500e-6
ac dec 40 100 20e9
write ac_r35_500e-6.raw v(outp) v(outn)
destroy all
reset
alter vrate dc = 0
alter ipd dc = 0
ac dec 40 100 20e9
write ac_r19_0.raw v(outp) v(outn)
destroy all
reset
alter vrate dc = 0
alter ipd dc = 10e-6
ac dec 40 100 20e9
write ac_r19_10e-6.raw v(outp) v(outn)
destroy all
reset
alter vrate dc = 0
alter ipd dc = 500e-6
ac dec 40 100 20e9
write ac_r19_500e-6.raw v(outp) v(outn)
destroy all
.endc
.end
