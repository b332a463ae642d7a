* both OTAs open loop, each with the filter's load, from the bias block
.param code=7 vicm=0.40 vctl_set=0.17
.include ../codes.sp
.param rc_code=2

.include ../supplies.sp
vcc0 cc0 0 {vdd*ccb0}
vcc1 cc1 0 {vdd*ccb1}
vcc2 cc2 0 {vdd*ccb2}
vcc3 cc3 0 {vdd*ccb3}

vcontrol vctl 0 {vctl_set}
vinp inp 0 {vicm}
vinn inn 0 {vicm}
xbias ibias vdd inp inn vctl vcm vctlb iota1 iota2 ifb1 ifb2 ifb3 ifb4 ifb5 ifb6 ifb7 ifb8 vdd 0 bias
vfb1 ifb1 0 {vdd - 0.5}
vfb2 ifb2 0 {vdd - 0.5}
vfb3 ifb3 0 {vdd - 0.5}
vfb4 ifb4 0 {vdd - 0.5}
vfb5 ifb5 0 {vdd - 0.5}
vfb6 ifb6 0 {vdd - 0.5}
vfb7 ifb7 0 {vdd - 0.5}
vfb8 ifb8 0 {vdd - 0.5}

* inputs at the common mode that the bias block makes, one volt differential
vi1p g1p vcm dc 0 ac 0.5
vi1m g1m vcm dc 0 ac 0.5 180
vi2p g2p vcm dc 0 ac 0.5
vi2m g2m vcm dc 0 ac 0.5 180
xota1 g1p g1m o1p o1n vcm iota1 vdd vdd 0 ota
xota2 g2p g2m o2p o2n vcm iota2 vdd vdd 0 ota

* loads to an ac ground at the common mode: OTA1 drives C1 and two banks, OTA2 C2, one bank and the adc
vground ground vcm 0
xc1p o1p ground cc0 cc1 cc2 cc3 0 capbank
xc1n o1n ground cc0 cc1 cc2 cc3 0 capbank
r1p o1p ground 5k noisy=0
r1n o1n ground 5k noisy=0
xc2pa o2p ground cc0 cc1 cc2 cc3 0 capbank
xc2pb o2p ground cc0 cc1 cc2 cc3 0 capbank
xc2na o2n ground cc0 cc1 cc2 cc3 0 capbank
xc2nb o2n ground cc0 cc1 cc2 cc3 0 capbank
r2p o2p ground 10k noisy=0
r2n o2n ground 10k noisy=0
cadcp o2p 0 2p
cadcn o2n 0 2p
