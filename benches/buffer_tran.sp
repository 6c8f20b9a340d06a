buffer transient bench
.option method=gear reltol=1e-4

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* bias stand-in
* fed from the buffer supply, and its two 0.1 ma legs are counted in ibuf_ma
iref vdd vbn 100u
xmdiode vbn vbn 0 0 sg13_lv_nmos w=4u l=0.3u ng=1
xmmirror vcmb vbn 0 0 sg13_lv_nmos w=4u l=0.3u ng=1
xrcm1 vdd cm1 0 rppd w=2u l=1.6u b=0
xrcm2 cm1 cm2 0 rppd w=2u l=1.6u b=0
xrcm3 cm2 cm3 0 rppd w=2u l=1.6u b=0
xrcm4 cm3 cm4 0 rppd w=2u l=1.6u b=0
xrcm5 cm4 cm5 0 rppd w=2u l=1.6u b=0
xrcm6 cm5 cm6 0 rppd w=2u l=1.6u b=0
xrcm7 cm6 cm7 0 rppd w=2u l=1.6u b=0
xrcm8 cm7 cm8 0 rppd w=2u l=1.6u b=0
xrcm9 cm8 cm9 0 rppd w=2u l=1.6u b=0
xrcm10 cm9 vcmb 0 rppd w=2u l=1.6u b=0

* tank drive
vtankp tankp 0 sin(0.45 0.35 14g)
vtankn tankn 0 sin(0.45 -0.35 14g)
rtankp tankp inp 100
rtankn tankn inn 100
ctankp inp 0 50f
ctankn inn 0 50f

* enable
venable enable 0 pwl(0 0 100p 0 150p {vdd})
renable enable en 1k

xbuffer vdd 0 en inp inn outp outn vbn vcmb buffer

* load copy on its own supply
vload load 0 {vdd}
xrloadp load loadp 0 rppd w=2u l=1.6u b=0
xrloadn load loadn 0 rppd w=2u l=1.6u b=0
xmloadp loadn outp loadcs 0 sg13_lv_nmos w=18u l=0.13u ng=4
xmloadn loadp outn loadcs 0 sg13_lv_nmos w=18u l=0.13u ng=4
xmloaden loadcs load loadtail 0 sg13_lv_nmos w=80u l=0.13u ng=16
xmloadtail loadtail vbn 0 0 sg13_lv_nmos w=80u l=0.3u ng=20
cwirep outp 0 20f
cwiren outn 0 20f

.control
save outp outn vcmb vsupply#branch
tran 0.5p 5n 0 0.5p
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
let ok = 1

* a failed meas keeps its old value, so every result starts from an impossible one
* raw meas lines go to meas.log to keep them out of the printed figures
let dmax = -1e3
let dmin = 1e3
meas tran dmax max vd from=4n to=5n >> meas.log
meas tran dmin min vd from=4n to=5n >> meas.log
if dmax < -1e2 or dmin > 1e2
  let ok = 0
end

let vcavg = -1
let vcmbavg = -1
let iavg = 1
meas tran vcavg avg vc from=4n to=5n >> meas.log
meas tran vcmbavg avg v(vcmb) from=4n to=5n >> meas.log
meas tran iavg avg vsupply#branch from=4n to=5n >> meas.log
if vcavg < 0 or vcmbavg < 0 or iavg > 0
  let ok = 0
end

* zero crossings over ten cycles
let ncycles = 10
let trise = vector(ncycles + 1)
let tfall = vector(ncycles + 2)
let k = 1
while k <= ncycles + 2
  let tx = -1
  meas tran tx when vd=0 fall=$&k td=4n >> meas.log
  if tx < 0
    let ok = 0
  end
  let tfall[k - 1] = tx
  if k <= ncycles + 1
    let tx = -1
    meas tran tx when vd=0 rise=$&k td=4n >> meas.log
    if tx < 0
      let ok = 0
    end
    let trise[k - 1] = tx
  end
  let k = k + 1
end

* high time runs from each rise to the next fall
let shift = 0
if tfall[0] < trise[0]
  let shift = 1
end
let thigh = 0
let k = 0
while k < ncycles
  let thigh = thigh + tfall[k + shift] - trise[k]
  let k = k + 1
end
let duty = 100 * thigh / (trise[ncycles] - trise[0])

if ok = 1
  let swing = 1000 * (dmax - dmin)
  let ibuf = -1000 * iavg
  echo "swing_mvpp = $&swing"
  echo "duty_pct = $&duty"
  echo "ibuf_ma = $&ibuf"
  echo "vcm_out_v = $&vcavg"
  echo "vcmb_v = $&vcmbavg"
else
  echo "error: a measurement was not found"
end
.endc
.end
