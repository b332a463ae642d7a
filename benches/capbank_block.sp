capbank capacitance steps over the 16 codes at 1 MHz

* ota output drive and virtual ground
vout drive 0 dc 0.40 ac 1
rout drive out 10
vvg vg 0 dc 0.40

* code inputs through cmos driver impedance
vsup sup 0 {vdd}
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
rb0 b0 cc0 1k
rb1 b1 cc1 1k
rb2 b2 cc2 1k
rb3 b3 cc3 1k

x1 out vg cc0 cc1 cc2 cc3 0 capbank

.control
set num_threads=1
setplot const
let supply = 0
save out vg sup vvg#branch
op
let const.supply = v(sup)
setplot const
let cpf = vector(16)

* series model of the bank between out and vg, one code at a time
let code = 0
while code < 16
  let v0 = (code - 2*floor(code/2))*supply
  let v1 = (floor(code/2) - 2*floor(code/4))*supply
  let v2 = (floor(code/4) - 2*floor(code/8))*supply
  let v3 = floor(code/8)*supply
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  ac lin 1 1meg 1meg
  let z = (v(out) - v(vg))/i(vvg)
  let const.cpf[code] = -1e12/(2*pi*real(frequency)*imag(z))
  setplot const
  let code = code + 1
end

let stepmax = 0
let k = 0
while k < 15
  let step = abs(100*(cpf[k+1]/cpf[k] - 1))
  if step > stepmax
    let stepmax = step
  end
  let k = k + 1
end
let c0 = cpf[0]
let c15 = cpf[15]
echo step_max_pct = $&stepmax
echo c0_pf = $&c0
echo c15_pf = $&c15
.endc

.end
