gaito core alone on its lumped coils, band 2 and vtune 0.6 v
.param vtune=0.6

vsup vdd 0 {vdd}

* vbp from a diode copy of the bias block's, 1:10 with the tail
ibp vbp 0 0.3m
xmpd vbp vbp vdd vdd sg13_lv_pmos w=16u l=0.3u ng=2
* vsw from a divider near the bias block's 0.89 v at tt, and vvar from vsw through its filter
rs1 vdd vsw 26k
rs2 vsw 0 74k
csw vsw 0 10p
rvv vsw vvar 2meg
cvv vvar 0 13.5p

* vtune through 1k with 2 pf at the pin, en high, band 2
vtsrc vts 0 {vtune}
rvt vts vtune 1k
cvt vtune 0 2p
ven ens 0 {vdd}
ren ens en 1k
vb0 b0 0 0
vb1 b1s 0 {vdd}
rb1 b1s b1 1k

* vbr shares the vbp diode, and rep is loaded with about the replica's current
rrep rep 0 15k

* the pmos pair's wells (vnw) on com, with no well-bias node here
xcore vdd 0 en outp outn vtune b0 b1 vbp vvar tail com rep vbp vsw com core
xtank outp outn tank_coil
xtail tail com tail_coil

* a 50 ps kick across the tank starts the oscillation from the operating point
ikick outp outn pulse(0 100u 10p 10p 10p 50p)

.option method=gear reltol=1e-4
.control
save v(outp) v(outn)
tran 0.5p 10n
let tank = v(outp) - v(outn)

* a failed meas keeps its old value, so each starts impossible
let period20 = -1
let top = -10
let bottom = 10
let early = -1
meas tran period20 trig tank val=0 rise=1 td=7n targ tank val=0 rise=21 td=7n >> meas.log
meas tran top max tank from=7n to=10n >> meas.log
meas tran bottom min tank from=7n to=10n >> meas.log
meas tran early pp tank from=5.5n to=7n >> meas.log
let swing = top - bottom
if period20 <= 0 or swing < 0.4 or early < 0
  echo "error: the tank does not oscillate, or a measure was not found"
  quit 1
end
* a growing or decaying envelope is refused, as gaito.measure refuses it
let change = abs(swing - early) / swing * 100
if change >= 3
  echo "error: the tank envelope still changes by $&change %"
  quit 1
end
let freq_ghz = 20 / period20 / 1e9
let amp_mv = swing / 2 * 1e3
echo "freq_ghz = $&freq_ghz"
echo "amp_mv = $&amp_mv"
.endc
.end
