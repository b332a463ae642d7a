* kurbiq main function: wake up, then a 100 kHz and a 5 MHz tone at the nominal setting
.include spice/biquad.sp
.include spice/kurbiq.sp
.param code=7 rc_code=2 vctl_set=0.17 vicm=0.40 tone_peak=0.2 t_wake=0.5u
.include benches/supplies.sp
.include benches/common.sp
.include benches/sequencer.sp

* two tones, differential, through 100 Ohm a side
vinp1 inp_m 0 dc {vicm} sin({vicm} {tone_peak/2} 100k)
vinp2 inp_s inp_m dc 0 sin(0 {tone_peak/2} 5meg)
vinn1 inn_m 0 dc {vicm} sin({vicm} {-tone_peak/2} 100k)
vinn2 inn_s inn_m dc 0 sin(0 {-tone_peak/2} 5meg)
rinp inp_s inp 100
rinn inn_s inn 100

xdut inp inn outp outn vctl cc0 cc1 cc2 cc3 rc0 rc1 ibias clk rst_n wake ready vdd 0 kurbiq

* klu solves this transient a quarter faster than Sparse, and every printed figure at tt agrees within 0.04%
* (klu is unfit only for .noise, which these decks do not run)
.options klu

.control
save outp outn inp inn ready
tran 5n 13.5u 0 5n
wrdata main.txt v(outp,outn) v(inp,inn) v(ready)
.endc
.end
