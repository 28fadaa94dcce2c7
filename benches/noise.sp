Itarix noise: input-referred noise current, 3.5 Gb/s range
* .noise output noise of v(outp,outn), integrated from 100 Hz to 5 GHz, over the transimpedance at
* 100 MHz (midband), in the dark. The band starts a decade below the DC loop's lowest dark corner,
* because the loop passes everything above that corner to the output. ngspice ends a dec sweep at
* the last grid point below its stop frequency, so the grid is anchored at 5 GHz (154 steps of 20
* a decade start at 99.76 Hz).
* Prints in_rms_na; benches/post.py noise adds the shares of the signal tia, the dummy (with its
* trim) and the rest (R4), from each device's integrated noise.
.include ../spice/core.sp
.include ../spice/dummy.sp
.include ../spice/itarix.sp
.param startup_ramp=0
.include env.inc
Ipd 0 pd DC 0 AC 1
.control
ac lin 1 100e6 100e6
let zt_mid = mag(v(outp) - v(outn))
set zts = "$&zt_mid"
echo "zt_mid_ohm = $zts"
noise v(outp,outn) ipd dec 20 99.7631 5.0001e9 1
setplot noise2
set filetype=binary
write noise_tot.raw all
echo "onoise_total_v = $&onoise_total"
let in_rms_na = 1e9 * onoise_total / $zts
echo "in_rms_na = $&in_rms_na"
.endc
.end
