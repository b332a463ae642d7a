* kurbiq ac response and output offset at the nominal setting
.include spice/biquad.sp
.param code=7 rc_code=2 vctl_set=0.17 vicm=0.40 vin_ac=1 vin_tone=0 f_tone=200k vin_step=0 t_step=0.2u
.include benches/supplies.sp
.include benches/common.sp
.include benches/biquad_input.sp

* the offsets are read from the ac analysis's own operating point, which keepopinfo keeps as the plot
* before it, because a separate op would solve the same point again from zero
.options keepopinfo

* klu solves this deck's operating point a fifth faster than Sparse
.options klu

.control
ac dec 40 10k 20meg
wrdata ac.txt v(outp,outn)
setplot previous
let offset_mv = 1000*(v(outp)-v(outn))
let vg_cm_diff_mv = 500*(v(xdut.vg1p)+v(xdut.vg1m)-v(xdut.vg2p)-v(xdut.vg2m))
print offset_mv vg_cm_diff_mv
.endc
.end
