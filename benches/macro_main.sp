* kurbiq main function on the flat extracted macro: power on asleep, wake up, then a 100 kHz and a 5 MHz tone
* at the nominal setting; the stimulus and record are the main deck's
.include spice/biquad.sp
.include spice/kurbiq.sp
.include benches/tones.sp

* klu, as in the main deck
.options klu

.control
save outp outn inp inn ready
* uic: the flat extracted macro's operating point does not converge at ss_cold under any stepping, so the
* record starts from zero with the supplies on, rst_n low and wake low, and the sequencer wakes the macro as in main
tran 5n 13.5u 0 5n uic
wrdata main.txt v(outp,outn) v(inp,inn) v(ready)
.endc
.end
