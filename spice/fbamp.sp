.subckt fbamp sense vctl gate ib en vdd vss

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias mirror, 1 uA a finger of 3u
xbias ib ib vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=3.3p as=3.3p pd=20.2u ps=20.2u
xtail tail ib vdd vdd sg13_lv_pmos w=24u l=1u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
xsrcbn biasn ib vdd vdd sg13_lv_pmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xsrccn cascn ib vdd vdd sg13_lv_pmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xsrcabn abn ib vdd vdd sg13_lv_pmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* nmos bias, sink replica at a sixth of the width
xdiobn biasn biasn vss vss sg13_lv_nmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsnkcp cascp biasn vss vss sg13_lv_nmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsnkabp abp biasn vss vss sg13_lv_nmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cascode bias diodes
xdiocn cascn cascn vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdiocp cascp cascp vdd vdd sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input pair, bulk on the tail so the common mode does not load sense
* 24 um2 a side gives 0.64 mV sigma of the pair, a larger pair loads the 83k sense tap and costs phase margin
xin1 fold1 sense tail tail sg13_lv_pmos w=16u l=1.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xin2 fold2 ingate tail tail sg13_lv_pmos w=16u l=1.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* gate stopper on the inverting input, also where the block testbench breaks the loop
xrbreak minus ingate vss rppd w=0.5u l=3.9u

* folding sinks, about 7 uA, long and low gm to keep their offset share small
xsink1 fold1 biasn vss vss sg13_lv_nmos w=12u l=10u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xsink2 fold2 biasn vss vss sg13_lv_nmos w=12u l=10u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xcas1 drvn cascn fold1 vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcas2 mirror cascn fold2 vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* low-voltage cascode mirror on top, about 3 uA a side
xtop1 top1 mirror vdd vdd sg13_lv_pmos w=6u l=3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xtop2 top2 mirror vdd vdd sg13_lv_pmos w=6u l=3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xcasp1 drvp cascp top1 vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcasp2 mirror cascp top2 vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* floating class-ab control
xabp drvn abp drvp vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xabn drvp abn drvn vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* class-ab bias stacks, output devices replicated at a quarter
* output nmos at W/L 1/4 so that drvn sits near 0.46 V, above the two stacked saturation voltages
xrepp stackp stackp vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xabpr abp abp stackp vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrepn stackn stackn vss vss sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xabnr abn abn stackn vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* push-pull output, about 3 uA quiescent
xoutp gate drvp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.38p as=0.68p pd=3.38u ps=6.76u
* L 2u rather than 8u, because the 16 um2 gate of L 8u slowed drvn and cost 4 to 8 degrees at ff_hot
xoutn gate drvn vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* cascode miller compensation into the low-impedance cascode sources
* 100 um2 a side puts the loop's unity gain at 8 to 9 MHz and the closed loop above 10 MHz
* the 52k in series adds a zero near 20 MHz, worth 15 to 20 degrees of phase margin
* at 77k the loop gain at ss_cold climbs back to -2 dB near 30 MHz
xccp top1 zp cap_cmim w=10u l=10u
* zero resistors as drawn, six stripes of the PCell
xrzp zp gate vss rppd w=0.5u l=16.5u b=5
xccn fold1 zn cap_cmim w=10u l=10u
xrzn zn gate vss rppd w=0.5u l=16.5u b=5

* feedback network, G = 1 + RfB/RfA = 3, RfA 250k
* the switch opens the vctl path while disabled
xswctl vctl en ctl vss sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* written as drawn in stripes of 12.3u, keeping 77.1u and 154.3u of model length
xrfa ctl minus vss rhigh w=0.5u l=12.285u b=5
xrfb minus gate vss rhigh w=0.5u l=12.24u b=11
* capacitive divider in about the inverse ratio, sized so that the gate follows sense flat to 10 MHz
* without it the input capacitance at minus puts a pole near 6 MHz in the loop
xcfb gate minus cap_cmim w=10u l=10u
xcfa ctl minus cap_cmim w=15u l=15u

* disable clamps
xoffib ib en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffbn biasn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffcn cascn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffcp cascp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffabp abp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffabn abn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffdp drvp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffdn drvn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffgt gate enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads come from the extracted layout

.ends fbamp
