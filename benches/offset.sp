Itarix offset: differential output offset in the dark with the DC loop closed, untrimmed
* Mean of v(outp,outn) over the last 1 us of a 2 us dark transient from the operating point,
* by benches/post.py offset (itarix/offset.py).
* One sample a run; the configuration runs it over the fixed mismatch seeds.
.include ../spice/core.sp
.include ../spice/dummy.sp
.include ../spice/itarix.sp
.param startup_ramp=0
.include env.inc
Ipd 0 pd DC 0
.control
set filetype=binary
save v(outp) v(outn)
tran 2n 2u
write offset.raw v(outp) v(outn)
* R1: the share of the trim's range in use at the end of the record, |Ia - Ib| / (Ia + Ib) of its pair
let ia = @n.xdut.xloop.xpta.nsg13_hv_pmos[ids]
let ib = @n.xdut.xloop.xptb.nsg13_hv_pmos[ids]
let trim_used = abs(ia - ib) / abs(ia + ib)
echo "trim_used = $&trim_used"
.endc
.end
