gaito whole circuit, start-up from enable at the nominal setting
.include $ROOT/cells/gaito.spice
.include $ROOT/benches/whole_circuit.sp
.param seedrms=1.17u stop_ns=14
.csparam startstop={stop_ns}

* start-up seed: white current of 4kT/rp for a 600 ohm tank, a new value every 10 ps
* (50 ghz wide, so 2*seedrms^2*10p = 4kT/rp); a value every ps forces a time step four
* times shorter than the oscillation needs and makes each run four times slower
iseed xdut.outp xdut.outn dc 0 trrandom(2 10p 0 {seedrms} 0)

* trapezoidal at a 2 ps step reads the carrier as far below its fine-step value as gear at 1 ps
* (about 30 mhz), with about half the solver iterations
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xdut.outp) v(xdut.outn) v(clkp) v(clkn) v(vdd) i(vsup) v(iref) v(xdut.xcore.td) v(xdut.com) v(xdut.tail) v(xdut.vvar) v(xdut.vbp) v(xdut.xbias.hold) v(hset) v(xdut.vnw)

* run lengths; the reference runs start from a 120 fc kick with en high and measure their last
* 3 ns. with the fourfold tail nearer saturation, the tail node settles more slowly on ctf, and
* at tt the envelope still fell by 1.2% over 3 to 6 ns, so the runs are 8 ns long.
let stop = startstop * 1e-9
let refstop = 8e-9
let from = stop - 3e-9
let reffrom = refstop - 3e-9

* hold of the tail regulation, by secant steps on the mean tail voltage of the reference run,
* from the settled hold of the nominal die (hset)
* a failed meas keeps its old value, so each starts impossible
alterparam enref=1
alterparam kickq=120f
op
setplot const
let hold = op1.v(hset)
let prev_hold = 0
let prev_error = 0
let settled = 0
let step = 0
while step < 8
  alterparam vhold = $&hold
  reset
  tran 2p $&refstop 0 2p
  let tail_mean = -1
  meas tran tail_mean avg v(xdut.tail) from=$&reffrom to=$&refstop >> meas.log
  if tail_mean < 0
    echo "error: the tail voltage was not measured"
    quit 1
  end
  let error = tail_mean - hold
  if abs(error) < 0.2e-3
    let settled = 1
    break
  end
  * the mean tail voltage moves about 0.55 v per volt of hold, so the first step is a newton step
  let next = hold + error / 0.45
  if step > 0
    let next = hold - error * (hold - prev_hold) / (error - prev_error)
  end
  let prev_hold = hold
  let prev_error = error
  let hold = next
  let step = step + 1
end
if settled = 0
  echo "error: the tail hold did not settle within 0.2 mV in 8 runs"
  quit 1
end
echo "hold_v = $&hold"

* reference run with en high, the last run of the search
let tank = v(xdut.outp) - v(xdut.outn)
let clk = v(clkp) - v(clkn)
wrdata osc_ref.txt tank clk

* start-up from en low
alterparam enref=0
alterparam kickq=0
reset
tran 2p $&stop 0 2p
let tank = v(xdut.outp) - v(xdut.outn)
let clk = v(clkp) - v(clkn)
wrdata osc_start.txt tank clk
* operating figures; a failed meas keeps its old value, so each starts impossible
let iref_v = -1
let vvar_v = -1
let vbp_v = -1
let idd = 1
let idd_off = 1
let vsd = -1
let vcoil = -1
meas tran iref_v find v(iref) at=0.9n >> meas.log
meas tran vvar_v find v(xdut.vvar) at=0.9n >> meas.log
meas tran vbp_v find v(xdut.vbp) at=0.9n >> meas.log
meas tran idd avg i(vsup) from=$&from to=$&stop >> meas.log
* supply current with en low, before the en edge at 1 ns
meas tran idd_off avg i(vsup) from=0.2n to=0.9n >> meas.log
let vsdtail = v(vdd) - v(xdut.xcore.td)
meas tran vsd avg vsdtail from=$&from to=$&stop >> meas.log
let vcoilt = v(xdut.tail) - v(xdut.com)
meas tran vcoil avg vcoilt from=$&from to=$&stop >> meas.log

* forward bias of the pmos pair's well junctions: the sources on com and the drains on the tank,
* the peak over the whole start-up, which passes the dc point where com sits highest
let fwd = -1
let fwd_com = -1
let fwd_outp = -1
let fwd_outn = -1
let fcom = v(xdut.com) - v(xdut.vnw)
let foutp = v(xdut.outp) - v(xdut.vnw)
let foutn = v(xdut.outn) - v(xdut.vnw)
meas tran fwd avg fcom from=$&from to=$&stop >> meas.log
meas tran fwd_com max fcom >> meas.log
meas tran fwd_outp max foutp >> meas.log
meas tran fwd_outn max foutn >> meas.log
if fwd_com < 0 or fwd_outp < -1 or fwd_outn < -1
  echo "error: a forward bias was not measured"
  quit 1
end
let fwd_peak = fwd_com
if fwd_outp > fwd_peak
  let fwd_peak = fwd_outp
end
if fwd_outn > fwd_peak
  let fwd_peak = fwd_outn
end

if iref_v < 0 or vvar_v < 0 or vbp_v < 0 or idd > 0 or idd_off > 0 or vsd < 0 or vcoil < 0 or fwd < 0
  echo "error: an operating figure was not measured"
  quit 1
end

* the mean coil voltage over its series resistance is the mean core current
let idd_ma = -idd*1e3
let idd_off_ma = -idd_off*1e3
let tail_vsd_mv = vsd*1e3
let core_ma = vcoil/7.57*1e3
echo "iref_v = $&iref_v"
echo "vvar_v = $&vvar_v"
echo "vbp_v = $&vbp_v"
echo "idd_ma = $&idd_ma"
echo "idd_off_ma = $&idd_off_ma"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "core_ma = $&core_ma"
let well_forward_mv = fwd*1e3
let well_forward_peak_mv = fwd_peak*1e3
echo "well_forward_mv = $&well_forward_mv"
echo "well_forward_peak_mv = $&well_forward_peak_mv"
.endc
.end
