* one capacitor bank between a driven output and a held virtual ground
.param code=7 vicm=0.40
.include ../codes.sp
.param rc_code=2

vsupply vdd 0 {vdd}
vcc0 cc0 0 {vdd*ccb0}
vcc1 cc1 0 {vdd*ccb1}
vcc2 cc2 0 {vdd*ccb2}
vcc3 cc3 0 {vdd*ccb3}

vout out 0 dc {vicm} ac 1
vvg vg 0 {vicm}
xbank out vg cc0 cc1 cc2 cc3 0 capbank
