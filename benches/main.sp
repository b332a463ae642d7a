* kurbiq main function: wake up, then a 100 kHz and a 5 MHz tone at the nominal setting
.include spice/biquad.sp
.include spice/kurbiq.sp
.include benches/tones.sp

* klu solves this transient a quarter faster than Sparse, and every printed figure at tt agrees within 0.04%
* (klu is unfit only for .noise, which these decks do not run)
.options klu

.control
save outp outn inp inn ready
tran 5n 13.5u 0 5n
wrdata main.txt v(outp,outn) v(inp,inn) v(ready)
.endc
.end
