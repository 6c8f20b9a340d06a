gaito whole circuit, restart after a short and a long en-low interval
.include $ROOT/cells/gaito.spice
.include $ROOT/benches/whole_circuit.sp
.param seedrms=1.17u
* start-up seed as in the osc bench: 4kT/rp of a 600 ohm tank, a new value every 10 ps
iseed xdut.outp xdut.outn dc 0 trrandom(2 10p 0 {seedrms} 0)
* trapezoidal at a 2 ps step, as in the osc bench
.option method=trap reltol=1e-4

* the hold starts at the settled hold of the nominal die (hset of the whole-circuit fixture)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.outp) v(xdut.outn) v(xdut.xbias.hold) v(xdut.vbp) v(hset) v(xdut.xbias.sn)
op
let h = v(hset)
echo "hold_start_v = $&h"
alterparam vhold = $&h
alterparam enref=1

* en high from the start, low from 10 to 15 ns, high again; 14 ns after the restart
alterparam offns=10
alterparam onns=15
reset
tran 2p 29n 0 2p
let tank = v(xdut.outp) - v(xdut.outn)
wrdata restart_short.txt tank
meas tran vbp_off find v(xdut.vbp) at=10n >> meas.log
meas tran vbp_on find v(xdut.vbp) at=15n >> meas.log
let vbp_short_mv = (vbp_on - vbp_off) * 1e3
echo "vbp_short_mv = $&vbp_short_mv"

* a long interval: with en low the hold is preset to the bias block's tail level. op gives that
* level, since the preset drives the hold (op ignores .ic), and the start-up from en low (en
* rising at 1 ns) begins with the hold there
alterparam enref=0
alterparam offns=1e6
alterparam onns=2e6
reset
op
let hleak = v(xdut.xbias.hold)
echo "hold_long_v = $&hleak"
alterparam vhold = $&hleak
reset
tran 2p 25n 0 2p
let tank = v(xdut.outp) - v(xdut.outn)
wrdata restart_long.txt tank
.endc
.end
