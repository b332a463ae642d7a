.subckt capbank out vg cc0 cc1 cc2 cc3 vss

* unit cells 15.5 um square, Cu = 0.363 pF so 31 Cu = 11.25 pF
* bottom plates (MINUS) face out, where their substrate load only costs the ota some output current
* fixed 24 Cu
Xc0_1 top0 out cap_cmim w=15.5u l=15.5u
Xc0_2 top0 out cap_cmim w=15.5u l=15.5u
Xc0_3 top0 out cap_cmim w=15.5u l=15.5u
Xc0_4 top0 out cap_cmim w=15.5u l=15.5u
Xc0_5 top0 out cap_cmim w=15.5u l=15.5u
Xc0_6 top0 out cap_cmim w=15.5u l=15.5u
Xc0_7 top0 out cap_cmim w=15.5u l=15.5u
Xc0_8 top0 out cap_cmim w=15.5u l=15.5u
Xc0_9 top0 out cap_cmim w=15.5u l=15.5u
Xc0_10 top0 out cap_cmim w=15.5u l=15.5u
Xc0_11 top0 out cap_cmim w=15.5u l=15.5u
Xc0_12 top0 out cap_cmim w=15.5u l=15.5u
Xc0_13 top0 out cap_cmim w=15.5u l=15.5u
Xc0_14 top0 out cap_cmim w=15.5u l=15.5u
Xc0_15 top0 out cap_cmim w=15.5u l=15.5u
Xc0_16 top0 out cap_cmim w=15.5u l=15.5u
Xc0_17 top0 out cap_cmim w=15.5u l=15.5u
Xc0_18 top0 out cap_cmim w=15.5u l=15.5u
Xc0_19 top0 out cap_cmim w=15.5u l=15.5u
Xc0_20 top0 out cap_cmim w=15.5u l=15.5u
Xc0_21 top0 out cap_cmim w=15.5u l=15.5u
Xc0_22 top0 out cap_cmim w=15.5u l=15.5u
Xc0_23 top0 out cap_cmim w=15.5u l=15.5u
Xc0_24 top0 out cap_cmim w=15.5u l=15.5u

* 1 Cu
Xc1_1 top1 out cap_cmim w=15.5u l=15.5u

* 2 Cu
Xc2_1 top2 out cap_cmim w=15.5u l=15.5u
Xc2_2 top2 out cap_cmim w=15.5u l=15.5u

* 4 Cu
Xc4_1 top4 out cap_cmim w=15.5u l=15.5u
Xc4_2 top4 out cap_cmim w=15.5u l=15.5u
Xc4_3 top4 out cap_cmim w=15.5u l=15.5u
Xc4_4 top4 out cap_cmim w=15.5u l=15.5u

* 8 Cu
Xc8_1 top8 out cap_cmim w=15.5u l=15.5u
Xc8_2 top8 out cap_cmim w=15.5u l=15.5u
Xc8_3 top8 out cap_cmim w=15.5u l=15.5u
Xc8_4 top8 out cap_cmim w=15.5u l=15.5u
Xc8_5 top8 out cap_cmim w=15.5u l=15.5u
Xc8_6 top8 out cap_cmim w=15.5u l=15.5u
Xc8_7 top8 out cap_cmim w=15.5u l=15.5u
Xc8_8 top8 out cap_cmim w=15.5u l=15.5u

* lead resistors
* Rz C = 5.74 ns in every section. Width is 0.5 um per Cu at near-equal length, so R tracks 1/C,
* and each length is trimmed for the weff offset and for the switch ron at tt.
Xr0 top0 vg vss rppd w=12u l=30.13u
Xr1 top1 mid1 vss rppd w=0.5u l=30.06u
Xr2 top2 mid2 vss rppd w=1u l=29.71u
Xr4 top4 mid4 vss rppd w=2u l=29.54u
Xr8 top8 mid8 vss rppd w=4u l=29.45u

* section switches, one 6 um finger per Cu
* ron is 1.8 % of the section's series resistance at tt and 4.5 % at ss -20 C, 1.08 V.
* Narrower fingers lose more to the narrow-width threshold shift at that corner.
Xm1 mid1 cc0 vg vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xm2 mid2 cc1 vg vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
Xm4 mid4 cc2 vg vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
Xm8 mid8 cc3 vg vss sg13_lv_nmos w=48u l=0.13u ng=8 ad=8.16p as=10.2p pd=50.72u ps=63.4u

* wire loads come from the extracted layout
.ends capbank
