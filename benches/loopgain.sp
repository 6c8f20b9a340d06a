gaito small-signal loop gain of the core at its dc point
.param band=2 vtune=0.6 enref=1 dv=0
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2)}

vsup vdds 0 {vdd}
rsup vdds vdd 0.2
ibase nr 0 50u
xmr1 nr nr vdd vdd sg13_lv_pmos w=4u l=1u
xmr2 iref nr vdd vdd sg13_lv_pmos w=4u l=1u
vtsrc vts 0 {vtune}
rvt vts vtune 1k
cvt vtune 0 2p
ven ens 0 {enref*vdd}
ren ens en 1k
vb0 b0s 0 {bit0*vdd}
rb0 b0s b0 1k
vb1 b1s 0 {bit1*vdd}
rb1 b1s b1 1k

.include $ROOT/cells/gaito.spice
xdut vdd 0 iref en b0 b1 vtune clkp clkn gaito

vload vl 0 {vdd}
xmlp dlp clkp sl 0 sg13_lv_nmos w=18u l=0.13u ng=4
xmln dln clkn sl 0 sg13_lv_nmos w=18u l=0.13u ng=4
xrlp vl dlp 0 rppd w=2u l=1.6u b=0
xrln vl dln 0 rppd w=2u l=1.6u b=0
iltail sl 0 2m
cwlp clkp 0 20f
cwln clkn 0 20f

* differential test current across the tank
itest xdut.outn xdut.outp dc 0 ac 1

.control
* the pair carries no current with en low, so that run gives the tank loss alone
alterparam enref=0
reset
ac lin 401 10g 18g
let yoff = 1/(v(xdut.outp) - v(xdut.outn))

alterparam enref=1
reset
op
let cm_v = v(xdut.outp)
let com_v = v(xdut.com)
let dc_idd_ma = -i(vsup)*1e3
echo "cm_v = $&cm_v"
echo "com_v = $&com_v"
echo "dc_idd_ma = $&dc_idd_ma"
ac lin 401 10g 18g
let yon = 1/(v(xdut.outp) - v(xdut.outn))

* resonance where the active admittance turns from capacitive to inductive
let b = imag(yon)
let gon = real(yon)
let goff = real(ac1.yoff)
let k = 1
let found = 0
while k < length(b)
  if found = 0 and b[k-1] < 0 and b[k] >= 0
    let found = k
  end
  let k = k + 1
end
if found = 0
  echo "error: no resonance between 10 and 18 GHz"
  quit 1
end
let f0 = real(frequency[found])
let loop_gain = 1 - gon[found]/goff[found]
let rp_ohm = 1/goff[found]
let f0_ghz = f0/1e9
echo "f0_ghz = $&f0_ghz"
echo "rp_ohm = $&rp_ohm"
echo "loop_gain = $&loop_gain"
.endc
.end
