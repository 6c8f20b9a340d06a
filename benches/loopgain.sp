gaito small-signal loop gain of the core at its dc point
.include $ROOT/cells/gaito.spice
.include $ROOT/benches/whole_circuit.sp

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
