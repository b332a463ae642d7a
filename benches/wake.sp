* kurbiq wake-up: asleep with the clock running, then awake with a dc input
.include spice/biquad.sp
.include spice/kurbiq.sp
.param code=7 rc_code=2 vctl_set=0.17 vicm=0.40 vin_dc=0.2 t_wake=1.5u
.include benches/supplies.sp
.include benches/common.sp
.include benches/sequencer.sp

* dc differential input through 100 Ohm a side
vinp inp_s 0 {vicm+vin_dc/2}
vinn inn_s 0 {vicm-vin_dc/2}
rinp inp_s inp 100
rinn inn_s inn 100

xdut inp inn outp outn vctl cc0 cc1 cc2 cc3 rc0 rc1 ibias clk rst_n wake ready vdd 0 kurbiq

* klu solves this transient a quarter faster than Sparse, and every printed figure at tt agrees within 0.04%
* (klu is unfit only for .noise, which these decks do not run)
.options klu

.control
save outp outn ready i(vsupply) i(vfeedmeter) i(vcontrol)
tran 5n 13.5u 0 5n
wrdata wake.txt v(outp,outn) i(vsupply) i(vfeedmeter) i(vcontrol) v(ready)
.endc
.end
