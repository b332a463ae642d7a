rbank HD3 of the 10 kOhm branch at both ends of vctl and at the tuned setting
.param vcm=0.4
.param vpk=0.15
.param fin=200k
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8

* supplies and controls, 10 kOhm code
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel0 rsel0 0 0
vsel1 rsel1 0 0
vsel2 rsel2 0 {vdd}
vsel3 rsel3 0 0
vctl ctlsrc 0 0.3
rctl ctlsrc vctl 10k
ibp ibp 0 5u
ibn ibn 0 5u

* tone on the driving ends, virtual grounds held
vap asrcp 0 dc {vcm} sin({vcm} {vpk} {fin})
van asrcn 0 dc {vcm} sin({vcm} {-vpk} {fin})
rap asrcp ap 10
ran asrcn an 10
vbp bp 0 {vcm}
vbn bn 0 {vcm}

xbank ap an bp bn gp gn sp sn rsel0 rsel1 rsel2 rsel3 0 rbank
xfbp sp vctl gp ibp en vdd 0 fbamp
xfbn sn vctl gn ibn en vdd 0 fbamp

.control
set num_threads=1
save v(ap) v(an) v(ctlsrc) i(vbp) i(vbn)

* tuned setting from the resistance against vctl, with a small dc step across the bank
* out of reach, the nearer end is taken and tuned_out_of_reach says which (-1 for 0.10 V, 1 for 0.50 V)
alter vap dc=0.405
alter van dc=0.395
dc vctl 0.1 0.5 0.005
let rk = (v(ap) - v(an))/(i(vbp) - i(vbn))
let sweep = v(ctlsrc)
let last = length(rk) - 1
let target = 10e3
let reach = 0
if rk[0] > target
  let tuned = 0.1
  let reach = -1
end
if rk[last] < target
  let tuned = 0.5
  let reach = 1
end
if reach = 0
  let index = 0
  let tuned = 0.1
  while index < last
    if rk[index] <= target
      if rk[index + 1] > target
        let tuned = sweep[index] + (target - rk[index])*(sweep[index + 1] - sweep[index])/(rk[index + 1] - rk[index])
      end
    end
    let index = index + 1
  end
end
let r_lo = rk[0]/1e3
let r_hi = rk[last]/1e3
echo "r_kohm_vctl0p10 = $&r_lo"
echo "r_kohm_vctl0p50 = $&r_hi"
echo "vctl_tuned = $&tuned"
echo "tuned_out_of_reach = $&reach"
set vtuned = "$&tuned"
alter vap dc=0.4
alter van dc=0.4

* the three settings, one period after one period of settling
foreach setting 1 2 3
  if $setting = 1
    alter vctl dc=0.1
    set label = vctl0p10
  end
  if $setting = 2
    alter vctl dc=$vtuned
    set label = tuned
  end
  if $setting = 3
    alter vctl dc=0.5
    set label = vctl0p50
  end
  tran 4n 10u 5u
  linearize i(vbp) i(vbn)
  let count = length(time) - 2
  let wt = 2*pi*200e3*time[0,count]
  let x = i(vbp)[0,count] - i(vbn)[0,count]
  let hd3 = 10*log10((mean(x*sin(3*wt))^2 + mean(x*cos(3*wt))^2)/(mean(x*sin(wt))^2 + mean(x*cos(wt))^2))
  let ipk = 2*sqrt(mean(x*sin(wt))^2 + mean(x*cos(wt))^2)*1e6
  echo "hd3_dbc_$label = $&hd3"
  echo "idiff_peak_ua_$label = $&ipk"
  set hd3_$setting = "$&hd3"
end
let settings = vector(3)
let settings[0] = $hd3_1
let settings[1] = $hd3_2
let settings[2] = $hd3_3
let worst = vecmax(settings)
echo "hd3_dbc = $&worst"
.endc

.end
