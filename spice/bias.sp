.subckt bias ibias en inp inn vctl vcm vctlb iota1 iota2 ifb1 ifb2 ifb3 ifb4 ifb5 ifb6 ifb7 ifb8 vdd vss

* enable inverter
Xinv_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xinv_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* reference leg
* The switch sits ahead of the diode, so its drop only lifts the pin. It is wide at 0.5 um
* because its source rides near 0.56 V (minimum length has a higher threshold in this kit),
* and stacked because a single device leaks 0.13 uA from the pin at ff 85 C in sleep.
Xref_sw1 ibias en ref_mid vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
Xref_sw2 ref_mid en nb vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
Xref nb nb vss vss sg13_lv_nmos w=4u l=8u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
Xref_clamp nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* fbamp currents, 5 uA each
* Every nMOS mirror runs at W/L 0.25, because near threshold these devices gain 9 %
* between the diode and an output pin at vdd - 0.5 V.
Xfb1 ifb1 nb vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xfb2 ifb2 nb vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xfb3 ifb3 nb vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xfb4 ifb4 nb vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xfb5 ifb5 nb vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xfb6 ifb6 nb vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xfb7 ifb7 nb vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xfb8 ifb8 nb vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* constant-gm core, 5 uA a branch
* K = 4 and 14.5 kOhm of rppd give gm R = 0.97 for the 4u/0.5u pMOS
* The resistors are bent, with l and b chosen for model lengths of 56, 368, 77 and 38 um, because the
* model counts a bend as shorter than its centre line.
Xgm_p1 pg pg vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xgm_p2 ng pg gm_s vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
Xgm_r vdd gm_s vss rppd w=1u l=13.05u b=3
Xgm_n1 pg ng vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xgm_n2 ng ng vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xgm_clamp_p pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xgm_clamp_n ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* start-up
* The weak pull-up raises kick while the core is dead, and kick then joins the two diodes
* until ng rises and the detector pulls kick back down. It draws about 0.4 uA when awake.
Xsu_pull kick enb vdd vdd sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xsu_detect kick ng vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsu_kick pg kick ng vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsu_clamp kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ota currents, 20 uA each
Xota1 iota1 ng vss vss sg13_lv_nmos w=8u l=8u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
Xota2 iota2 ng vss vss sg13_lv_nmos w=8u l=8u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u

* input common-mode sense, 1 MOhm each
Xcm_rp inp cm vss rhigh w=0.5u l=14.685u b=23
Xcm_rn inn cm vss rhigh w=0.5u l=14.685u b=23

* vcm buffer
* 80 um^2 input pair, output stage at the mirror's current density
Xcb_tail cb_t pg vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xcb_in1 cb_d vcm cb_t vdd sg13_lv_pmos w=40u l=2u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u
Xcb_in2 cb_o cm cb_t vdd sg13_lv_pmos w=40u l=2u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u
Xcb_m1 cb_d cb_d vss vss sg13_lv_nmos w=20u l=2u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
Xcb_m2 cb_o cb_d vss vss sg13_lv_nmos w=20u l=2u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
Xcb_out vcm cb_o vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u
Xcb_load vcm pg vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 1 pF Miller, 20 kOhm null above 1/gm of the output stage
Xcb_rz cb_o cb_z vss rppd w=1u l=18.3u b=3
Xcb_cc cb_z vcm cap_cmim w=25.8u l=25.8u
Xcb_clamp_d cb_d enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xcb_clamp_o cb_o enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vctl buffer
* The pair's bulk stays on vdd. Body effect then lifts its source at 0.10 V in, keeping it
* saturated above the nMOS mirror, and is nearly gone at 0.50 V in where the tail is short of headroom.
* The output stage sinks up to 22 uA at 0.10 V and has 10 uA to source at 0.50 V.
Xvb_tail vb_t pg vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xvb_in1 vb_d vctlb vb_t vdd sg13_lv_pmos w=40u l=2u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u
Xvb_in2 vb_o vctl vb_t vdd sg13_lv_pmos w=40u l=2u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u
Xvb_m1 vb_d vb_d vss vss sg13_lv_nmos w=20u l=2u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
Xvb_m2 vb_o vb_d vss vss sg13_lv_nmos w=20u l=2u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u
Xvb_out vctlb vb_o vss vss sg13_lv_nmos w=80u l=2u ng=8 ad=13.6p as=17p pd=82.72u ps=103.4u
Xvb_load vctlb pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
* 1 pF Miller, 10 kOhm null
Xvb_rz vb_o vb_z vss rppd w=1u l=8.55u b=3
Xvb_cc vb_z vctlb cap_cmim w=25.8u l=25.8u
Xvb_clamp_d vb_d enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xvb_clamp_o vb_o enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends bias
