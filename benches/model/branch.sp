* one rbank at the bandwidth code, its gates swept from a source
.param rc_code=2 vicm=0.40 vdiff=10m vgate=0

vsupply vdd 0 {vdd}
vsel0 rsel0 0 {rc_code == 0 ? vdd : 0}
vsel1 rsel1 0 {rc_code == 1 ? vdd : 0}
vsel2 rsel2 0 {rc_code == 2 ? vdd : 0}
vsel3 rsel3 0 {rc_code == 3 ? vdd : 0}

* driving ends at the common mode plus and minus half the step, virtual grounds at the common mode
vap ap 0 {vicm + vdiff/2}
van an 0 {vicm - vdiff/2}
vbp bp 0 {vicm}
vbn bn 0 {vicm}

vgate gp 0 {vgate}
egate gn 0 gp 0 1

xbank ap an bp bn gp gn sp sn rsel0 rsel1 rsel2 rsel3 0 rbank
