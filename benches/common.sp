* the deck sets code, rc_code and vctl_set

.include codes.sp

* control voltage through the chip's 10 kOhm
vcontrol vctl_source 0 {vctl_set}
rcontrol vctl_source vctl 10k

* codes from cmos drivers
vcc0 cc0_s 0 {vdd*ccb0}
vcc1 cc1_s 0 {vdd*ccb1}
vcc2 cc2_s 0 {vdd*ccb2}
vcc3 cc3_s 0 {vdd*ccb3}
vrc0 rc0_s 0 {vdd*rcb0}
vrc1 rc1_s 0 {vdd*rcb1}
rcc0 cc0_s cc0 1k
rcc1 cc1_s cc1 1k
rcc2 cc2_s cc2 1k
rcc3 cc3_s cc3 1k
rrc0 rc0_s rc0 1k
rrc1 rc1_s rc1 1k

* adc input
cloadp outp 0 2p
cloadn outn 0 2p
