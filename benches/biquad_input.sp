* differential input through 100 Ohm a side, ac and a tone; biquad with its enables tied high
vinp inp_t 0 dc {vicm} ac {vin_ac/2} 0 sin({vicm} {vin_tone/2} {f_tone})
* small step on the p side alone, so it excites both the differential and the common-mode loops
vstep inp_s inp_t pwl(0 0 {t_step} 0 {t_step+1n} {vin_step})
vinn inn_s 0 dc {vicm} ac {vin_ac/2} 180 sin({vicm} {-vin_tone/2} {f_tone})
rinp inp_s inp 100
rinn inn_s inn 100
xdut inp inn outp outn vctl cc0 cc1 cc2 cc3 rc0 rc1 ibias vdd vdd vdd 0 biquad
