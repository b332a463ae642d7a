.subckt rbank ap an bp bn gp gn sp sn rsel0 rsel1 rsel2 rsel3 vss

* branch switches, side p
* L 0.35u, not minimum, because the kit's reverse short-channel effect makes L 0.13u about 5x worse
* at 0.11 V of gate drive (ss, -20 C, 1.08 V, source at 0.55 V)
* W/L 457 on the 10k branch, Ron about 60 Ohm at that peak
xswp0 ap rsel0 xp0 vss sg13_lv_nmos w=40u l=0.35u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xswp1 ap rsel1 xp1 vss sg13_lv_nmos w=80u l=0.35u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
xswp2 ap rsel2 xp2 vss sg13_lv_nmos w=160u l=0.35u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u
xswp3 ap rsel3 xp3 vss sg13_lv_nmos w=320u l=0.35u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u

* tuning devices
* W/L 4.5 on the 10k branch, Ron = Rp at about 0.1 V of overdrive, out of weak inversion
xtp0 mp0 gp bp vss sg13_lv_nmos w=1.125u l=1u ad=0.3825p as=0.3825p pd=2.93u ps=2.93u
xtp1 mp1 gp bp vss sg13_lv_nmos w=2.25u l=1u ad=0.765p as=0.765p pd=5.18u ps=5.18u
xtp2 mp2 gp bp vss sg13_lv_nmos w=4.5u l=1u ad=1.53p as=1.53p pd=9.68u ps=9.68u
xtp3 mp3 gp bp vss sg13_lv_nmos w=9u l=1u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u

* series then parallel resistors, drawn as equal segments of one length a branch
* Rs about 0.75 R less the switch, Rp 0.5 R with the tap divider's shunt taken out
* against the former single bodies Rs and Rp move by -0.64 and +0.68% (40k), +0.93 and -0.94% (20k),
* +0.53 and -0.50% (10k) and +0.33 and -0.30% (5k), since both share the segment length
xrsp0_0 xp0 jsp0_1 vss rppd w=1u l=11.31u b=0
xrsp0_1 jsp0_1 jsp0_2 vss rppd w=1u l=11.31u b=0
xrsp0_2 jsp0_2 jsp0_3 vss rppd w=1u l=11.31u b=0
xrsp0_3 jsp0_3 jsp0_4 vss rppd w=1u l=11.31u b=0
xrsp0_4 jsp0_4 jsp0_5 vss rppd w=1u l=11.31u b=0
xrsp0_5 jsp0_5 jsp0_6 vss rppd w=1u l=11.31u b=0
xrsp0_6 jsp0_6 jsp0_7 vss rppd w=1u l=11.31u b=0
xrsp0_7 jsp0_7 jsp0_8 vss rppd w=1u l=11.31u b=0
xrsp0_8 jsp0_8 jsp0_9 vss rppd w=1u l=11.31u b=0
xrsp0_9 jsp0_9 mp0 vss rppd w=1u l=11.31u b=0
xrpp0_0 mp0 jpp0_1 vss rppd w=1u l=11.31u b=0
xrpp0_1 jpp0_1 jpp0_2 vss rppd w=1u l=11.31u b=0
xrpp0_2 jpp0_2 jpp0_3 vss rppd w=1u l=11.31u b=0
xrpp0_3 jpp0_3 jpp0_4 vss rppd w=1u l=11.31u b=0
xrpp0_4 jpp0_4 jpp0_5 vss rppd w=1u l=11.31u b=0
xrpp0_5 jpp0_5 jpp0_6 vss rppd w=1u l=11.31u b=0
xrpp0_6 jpp0_6 bp vss rppd w=1u l=11.31u b=0
xrsp1_0 xp1 jsp1_1 vss rppd w=1u l=9.53u b=0
xrsp1_1 jsp1_1 jsp1_2 vss rppd w=1u l=9.53u b=0
xrsp1_2 jsp1_2 jsp1_3 vss rppd w=1u l=9.53u b=0
xrsp1_3 jsp1_3 jsp1_4 vss rppd w=1u l=9.53u b=0
xrsp1_4 jsp1_4 jsp1_5 vss rppd w=1u l=9.53u b=0
xrsp1_5 jsp1_5 mp1 vss rppd w=1u l=9.53u b=0
xrpp1_0 mp1 jpp1_1 vss rppd w=1u l=9.53u b=0
xrpp1_1 jpp1_1 jpp1_2 vss rppd w=1u l=9.53u b=0
xrpp1_2 jpp1_2 jpp1_3 vss rppd w=1u l=9.53u b=0
xrpp1_3 jpp1_3 bp vss rppd w=1u l=9.53u b=0
xrsp2_0 xp2 jsp2_1 vss rppd w=1u l=9.49u b=0
xrsp2_1 jsp2_1 jsp2_2 vss rppd w=1u l=9.49u b=0
xrsp2_2 jsp2_2 mp2 vss rppd w=1u l=9.49u b=0
xrpp2_0 mp2 jpp2_1 vss rppd w=1u l=9.49u b=0
xrpp2_1 jpp2_1 bp vss rppd w=1u l=9.49u b=0
xrsp3_0 xp3 jsp3_1 vss rppd w=2u l=9.415u b=0
xrsp3_1 jsp3_1 jsp3_2 vss rppd w=2u l=9.415u b=0
xrsp3_2 jsp3_2 mp3 vss rppd w=2u l=9.415u b=0
xrpp3_0 mp3 jpp3_1 vss rppd w=2u l=9.415u b=0
xrpp3_1 jpp3_1 bp vss rppd w=2u l=9.415u b=0

* linearising tap, k = 1/6 with the three idle branches' RLA at bp
* RLA 500k, RLB 1M in every branch: k = 1 / (4 (1 + RLA/RLB)), the same on every code
* drawn as 500k units of eight stripes, RLA one unit and RLB two in series
xrlap0 mp0 sp vss rhigh w=0.5u l=18.695u b=7
xrlap1 mp1 sp vss rhigh w=0.5u l=18.695u b=7
xrlap2 mp2 sp vss rhigh w=0.5u l=18.695u b=7
xrlap3 mp3 sp vss rhigh w=0.5u l=18.695u b=7
xrlbp0a sp lbp0 vss rhigh w=0.5u l=18.695u b=7
xrlbp0b lbp0 bp vss rhigh w=0.5u l=18.695u b=7
xrlbp1a sp lbp1 vss rhigh w=0.5u l=18.695u b=7
xrlbp1b lbp1 bp vss rhigh w=0.5u l=18.695u b=7
xrlbp2a sp lbp2 vss rhigh w=0.5u l=18.695u b=7
xrlbp2b lbp2 bp vss rhigh w=0.5u l=18.695u b=7
xrlbp3a sp lbp3 vss rhigh w=0.5u l=18.695u b=7
xrlbp3b lbp3 bp vss rhigh w=0.5u l=18.695u b=7

* branch switches, side n
xswn0 an rsel0 xn0 vss sg13_lv_nmos w=40u l=0.35u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xswn1 an rsel1 xn1 vss sg13_lv_nmos w=80u l=0.35u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
xswn2 an rsel2 xn2 vss sg13_lv_nmos w=160u l=0.35u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u
xswn3 an rsel3 xn3 vss sg13_lv_nmos w=320u l=0.35u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u

* tuning devices, side n
xtn0 mn0 gn bn vss sg13_lv_nmos w=1.125u l=1u ad=0.3825p as=0.3825p pd=2.93u ps=2.93u
xtn1 mn1 gn bn vss sg13_lv_nmos w=2.25u l=1u ad=0.765p as=0.765p pd=5.18u ps=5.18u
xtn2 mn2 gn bn vss sg13_lv_nmos w=4.5u l=1u ad=1.53p as=1.53p pd=9.68u ps=9.68u
xtn3 mn3 gn bn vss sg13_lv_nmos w=9u l=1u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u

* series then parallel resistors, side n
xrsn0_0 xn0 jsn0_1 vss rppd w=1u l=11.31u b=0
xrsn0_1 jsn0_1 jsn0_2 vss rppd w=1u l=11.31u b=0
xrsn0_2 jsn0_2 jsn0_3 vss rppd w=1u l=11.31u b=0
xrsn0_3 jsn0_3 jsn0_4 vss rppd w=1u l=11.31u b=0
xrsn0_4 jsn0_4 jsn0_5 vss rppd w=1u l=11.31u b=0
xrsn0_5 jsn0_5 jsn0_6 vss rppd w=1u l=11.31u b=0
xrsn0_6 jsn0_6 jsn0_7 vss rppd w=1u l=11.31u b=0
xrsn0_7 jsn0_7 jsn0_8 vss rppd w=1u l=11.31u b=0
xrsn0_8 jsn0_8 jsn0_9 vss rppd w=1u l=11.31u b=0
xrsn0_9 jsn0_9 mn0 vss rppd w=1u l=11.31u b=0
xrpn0_0 mn0 jpn0_1 vss rppd w=1u l=11.31u b=0
xrpn0_1 jpn0_1 jpn0_2 vss rppd w=1u l=11.31u b=0
xrpn0_2 jpn0_2 jpn0_3 vss rppd w=1u l=11.31u b=0
xrpn0_3 jpn0_3 jpn0_4 vss rppd w=1u l=11.31u b=0
xrpn0_4 jpn0_4 jpn0_5 vss rppd w=1u l=11.31u b=0
xrpn0_5 jpn0_5 jpn0_6 vss rppd w=1u l=11.31u b=0
xrpn0_6 jpn0_6 bn vss rppd w=1u l=11.31u b=0
xrsn1_0 xn1 jsn1_1 vss rppd w=1u l=9.53u b=0
xrsn1_1 jsn1_1 jsn1_2 vss rppd w=1u l=9.53u b=0
xrsn1_2 jsn1_2 jsn1_3 vss rppd w=1u l=9.53u b=0
xrsn1_3 jsn1_3 jsn1_4 vss rppd w=1u l=9.53u b=0
xrsn1_4 jsn1_4 jsn1_5 vss rppd w=1u l=9.53u b=0
xrsn1_5 jsn1_5 mn1 vss rppd w=1u l=9.53u b=0
xrpn1_0 mn1 jpn1_1 vss rppd w=1u l=9.53u b=0
xrpn1_1 jpn1_1 jpn1_2 vss rppd w=1u l=9.53u b=0
xrpn1_2 jpn1_2 jpn1_3 vss rppd w=1u l=9.53u b=0
xrpn1_3 jpn1_3 bn vss rppd w=1u l=9.53u b=0
xrsn2_0 xn2 jsn2_1 vss rppd w=1u l=9.49u b=0
xrsn2_1 jsn2_1 jsn2_2 vss rppd w=1u l=9.49u b=0
xrsn2_2 jsn2_2 mn2 vss rppd w=1u l=9.49u b=0
xrpn2_0 mn2 jpn2_1 vss rppd w=1u l=9.49u b=0
xrpn2_1 jpn2_1 bn vss rppd w=1u l=9.49u b=0
xrsn3_0 xn3 jsn3_1 vss rppd w=2u l=9.415u b=0
xrsn3_1 jsn3_1 jsn3_2 vss rppd w=2u l=9.415u b=0
xrsn3_2 jsn3_2 mn3 vss rppd w=2u l=9.415u b=0
xrpn3_0 mn3 jpn3_1 vss rppd w=2u l=9.415u b=0
xrpn3_1 jpn3_1 bn vss rppd w=2u l=9.415u b=0

* linearising tap, side n
xrlan0 mn0 sn vss rhigh w=0.5u l=18.695u b=7
xrlan1 mn1 sn vss rhigh w=0.5u l=18.695u b=7
xrlan2 mn2 sn vss rhigh w=0.5u l=18.695u b=7
xrlan3 mn3 sn vss rhigh w=0.5u l=18.695u b=7
xrlbn0a sn lbn0 vss rhigh w=0.5u l=18.695u b=7
xrlbn0b lbn0 bn vss rhigh w=0.5u l=18.695u b=7
xrlbn1a sn lbn1 vss rhigh w=0.5u l=18.695u b=7
xrlbn1b lbn1 bn vss rhigh w=0.5u l=18.695u b=7
xrlbn2a sn lbn2 vss rhigh w=0.5u l=18.695u b=7
xrlbn2b lbn2 bn vss rhigh w=0.5u l=18.695u b=7
xrlbn3a sn lbn3 vss rhigh w=0.5u l=18.695u b=7
xrlbn3b lbn3 bn vss rhigh w=0.5u l=18.695u b=7

* wire loads come from the extracted layout
.ends rbank
