* one rbank at the bandwidth code with its two fbamps and the bias block, as in the filter
.param rc_code=2 vicm=0.40 vbank=0.40 vdiff=10m vctl_set=0.17

.include ../supplies.sp
vsel0 rsel0 0 {rc_code == 0 ? vdd : 0}
vsel1 rsel1 0 {rc_code == 1 ? vdd : 0}
vsel2 rsel2 0 {rc_code == 2 ? vdd : 0}
vsel3 rsel3 0 {rc_code == 3 ? vdd : 0}

* control through the chip's 10 kOhm, input common mode for the bias block's sense
vcontrol vctl_source 0 {vctl_set}
rcontrol vctl_source vctl 10k
vinp inp 0 {vicm}
vinn inn 0 {vicm}
xbias ibias vdd inp inn vctl vcm vctlb iota1 iota2 ifb1 ifb2 ifb3 ifb4 ifb5 ifb6 ifb7 ifb8 vdd 0 bias

* the other amplifiers' bias currents into diode drops from vdd
vota1 iota1 0 {vdd - 0.5}
vota2 iota2 0 {vdd - 0.5}
vfb3 ifb3 0 {vdd - 0.5}
vfb4 ifb4 0 {vdd - 0.5}
vfb5 ifb5 0 {vdd - 0.5}
vfb6 ifb6 0 {vdd - 0.5}
vfb7 ifb7 0 {vdd - 0.5}
vfb8 ifb8 0 {vdd - 0.5}

* both ends at the OTAs' output common mode, where their loops hold the filter's banks
vap ap 0 {vbank + vdiff/2}
van an 0 {vbank - vdiff/2}
vbp bp 0 {vbank}
vbn bn 0 {vbank}
xbank ap an bp bn gp gn sp sn rsel0 rsel1 rsel2 rsel3 0 rbank
xfbp sp vctlb gp ifb1 vdd vdd 0 fbamp
xfbn sn vctlb gn ifb2 vdd vdd 0 fbamp

* the corner's temperature as a node voltage
btemperature celsius 0 v = temper
rtemperature celsius 0 1meg
