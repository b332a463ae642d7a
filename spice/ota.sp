.subckt ota inp inn outp outn vcm ib en vdd vss

* enable and wake pulse
Xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rc of about 0.5 us sets the wake pulse that presets the output pmos gates
* drawn in 12 stripes, the same 170u of model length
Xrd enb dly vss rhigh w=0.5u l=13.545u b=11
Xcd dly vss cap_cmim w=26u l=26u
* long channels keep the crowbar current small on the slow edge
Xdinv_p end dly vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdinv_n end dly vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias input
* 20 ua reference diode at the pin, l shared by every pmos mirror
Xmb0 ib ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* holds the mirrors off even if the bias sink is still on
Xpupb ib en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* tail 10x the reference: 200 ua
Xmt tail ib vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20 as=68p ad=68p ps=413.6u pd=413.6u
* weak inversion for gm 2.8 ms; the area is set by flicker noise
Xm1 x1 inp tail tail sg13_lv_pmos w=1600u l=0.45u ng=160 as=544p ad=544p ps=3308.8u pd=3308.8u
Xm2 x2 inn tail tail sg13_lv_pmos w=1600u l=0.45u ng=160 as=544p ad=544p ps=3308.8u pd=3308.8u

* first-stage loads
* 60 ua fixed plus 40 ua from cmfb; long fixed loads keep their noise below the pair
Xm3a1 x1 na vss vss sg13_lv_nmos w=48u l=6u ng=12 as=16.32p ad=16.32p ps=104.16u pd=104.16u
Xm3a2 x2 na vss vss sg13_lv_nmos w=48u l=6u ng=12 as=16.32p ad=16.32p ps=104.16u pd=104.16u
Xm3b1 x1 nc vss vss sg13_lv_nmos w=8u l=1.5u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
Xm3b2 x2 nc vss vss sg13_lv_nmos w=8u l=1.5u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
* 10 ua reference for the fixed loads
Xmnr na ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmnd na na vss vss sg13_lv_nmos w=8u l=6u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* output stage
* nmos sets gm2 with the pmos; 70 ua a side
Xm6p outp x1 vss vss sg13_lv_nmos w=20u l=0.2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xm6n outn x2 vss vss sg13_lv_nmos w=20u l=0.2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xm7p outp g1 vdd vdd sg13_lv_pmos w=70u l=0.5u ng=7 as=23.8p ad=23.8p ps=144.76u pd=144.76u
Xm7n outn g2 vdd vdd sg13_lv_pmos w=70u l=0.5u ng=7 as=23.8p ad=23.8p ps=144.76u pd=144.76u
* the pmos is driven through cb and biased from ib through rb, corner near 130 khz
Xcb1 g1 x1 cap_cmim w=26u l=26u
Xcb2 g2 x2 cap_cmim w=26u l=26u
* drawn in 22 stripes, the same 338u of model length
Xrb1 ib g1 vss rhigh w=0.5u l=14.715u b=21
Xrb2 ib g2 vss rhigh w=0.5u l=14.715u b=21

* miller compensation
* cc 5.8 pf for wt = gm1/cc near 77 mhz; rz of 1.35 kohm puts the zero near 30 mhz, left half plane
Xrz1 x1 z1 vss rppd w=2u l=10u
Xrz2 x2 z2 vss rppd w=2u l=10u
Xcc1 z1 outp cap_cmim w=62u l=62u
Xcc2 z2 outn cap_cmim w=62u l=62u

* common-mode sense
* 200 kohm a side loads the output little; cs keeps the sense wideband
* drawn in 6 stripes, the same 68u of model length
Xrs1 outp cms vss rhigh w=0.5u l=10.77u b=5
Xrs2 outn cms vss rhigh w=0.5u l=10.77u b=5
Xcs1 outp cms cap_cmim w=8u l=8u
Xcs2 outn cms cap_cmim w=8u l=8u

* common-mode error amplifier, 10 ua; a wide pair for loop gain
Xmct ctail ib vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmc1 nc cms ctail ctail sg13_lv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
Xmc2 nd vcm ctail ctail sg13_lv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
Xmcd1 nc nc vss vss sg13_lv_nmos w=1u l=1.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmcd2 nd nd vss vss sg13_lv_nmos w=1u l=1.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down clamps
Xclx1 x1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xclx2 x2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xclna na enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xclnc nc enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xclnd nd enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xclg1 g1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xclg2 g2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wake preset: ib reaches g1 and g2 until the delayed enable rises
Xpre1a pr1 end ib vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpre1b g1 enb pr1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpre2a pr2 end ib vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpre2b g2 enb pr2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads come from the extracted layout

.ends ota
