gaito whole circuit, power-up from an all-zero state
.include $ROOT/cells/gaito.spice
.include $ROOT/benches/whole_circuit.sp
.param seedrms=1.17u rampus=10 quietus=2000 stop_ns=22 seedns=1
.csparam rampstop={rampus} quietstop={quietus} startstop={stop_ns}

* start-up seed as in the osc bench, silent until seedns so that the quiet runs take long steps
iseed xdut.outp xdut.outn dc 0 trrandom(2 10p {seedns*1n} {seedrms} 0)

* the slow nodes: zero for the all-zero start, and where the quiet run left them for the start-up
* run that follows it, whose operating point then finds the fast nodes. the tail is slow too while
* the tail device is barely on, as it is when vbp falls with en high.
.param vbp0=0 vvar0=0 vbr0=0 tail0=0
.ic v(xdut.vbp)={vbp0} v(xdut.vvar)={vvar0} v(xdut.vbr)={vbr0} v(xdut.tail)={tail0}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.outp) v(xdut.outn) v(xdut.com) v(vdd) v(en) v(iref) v(xdut.vbp) v(xdut.vvar) v(xdut.vbr) v(xdut.xbias.hold) v(xdut.tail) v(xdut.xbias.sn) v(xdut.vsw) v(xdut.vbn) v(xdut.vcmb) v(xdut.vnw) v(xdut.xcore.td)

let ramp_ns = rampstop * 1e3
let quiet = quietstop * 1e-6
let quiet_ns = quietstop * 1e3
let beyond_ns = quiet_ns + 1e3
let stop = startstop * 1e-9

* two cases: en raised after the quiet interval, and en following the supply through the ramp
foreach high 0 1
  set case = low
  if $high = 1
    set case = high
  end

  * quiet run from zero with long gear steps; no seed, since the tank is at rest
  alterparam rampns = $&ramp_ns
  alterparam seedns = $&beyond_ns
  alterparam enref = $high
  if $high = 1
    alterparam enns = $&ramp_ns
  else
    alterparam enns = $&beyond_ns
  end
  alterparam vhold = 0
  alterparam vbp0 = 0
  alterparam vvar0 = 0
  alterparam vbr0 = 0
  alterparam tail0 = 0
  option method=gear
  reset
  tran 10n $&quiet 0 100n uic
  let vbp = v(xdut.vbp)
  let vvar = v(xdut.vvar)
  let vbr = v(xdut.vbr)
  let hold = v(xdut.xbias.hold)
  wrdata powerup_quiet_{$case}.txt vbp vvar vbr hold

  * where the start-up run begins: the end of the quiet run with en low; with en high, the first
  * time the falling vbp reaches the end value of the en-low case, which is the tail gate that a
  * normal en edge meets (the quiet run's core does not oscillate, so past there it parts from a
  * real one). each value starts impossible, since a failed meas keeps its old value.
  let tfrom = quiet
  if $high = 1
    let tfrom = -1
    meas tran tfrom when v(xdut.vbp) = $low_vbp fall=1 >> meas.log
    if tfrom < 0
      echo "error: with en high vbp never fell to $low_vbp V"
      quit 1
    end
  end
  let tat = tfrom * 0.999999999
  let vbp_at = -100
  let vvar_at = -100
  let vbr_at = -100
  let hold_at = -100
  let tail_at = -100
  meas tran vbp_at find v(xdut.vbp) at=$&tat >> meas.log
  meas tran vvar_at find v(xdut.vvar) at=$&tat >> meas.log
  meas tran vbr_at find v(xdut.vbr) at=$&tat >> meas.log
  meas tran hold_at find v(xdut.xbias.hold) at=$&tat >> meas.log
  meas tran tail_at find v(xdut.tail) at=$&tat >> meas.log
  if vbp_at < -99 or vvar_at < -99 or vbr_at < -99 or hold_at < -99 or tail_at < -99
    echo "error: a slow node was not found at $&tat s"
    quit 1
  end
  set vbp_from = $&vbp_at
  set vvar_from = $&vvar_at
  set vbr_from = $&vbr_at
  set hold_from = $&hold_at
  set tail_from = $&tail_at
  set fast = ( xdut.com xdut.xbias.sn xdut.vsw xdut.vbn xdut.vcmb xdut.vnw xdut.xcore.td xdut.outp iref )
  set fast_from = ( )
  foreach node $fast
    let value = -100
    meas tran value find v($node) at=$&tat >> meas.log
    if value < -99
      echo "error: v($node) was not found at $&tat s"
      quit 1
    end
    set fast_from = ( $fast_from $&value )
  end
  set from_s = $&tfrom
  if $high = 0
    set low_vbp = $vbp_from
  end
  echo "start state, en $case, at $from_s s: vbp $vbp_from vvar $vvar_from vbr $vbr_from hold $hold_from tail $tail_from"

  * start-up run from that state at a 2 ps step, trapezoidal as in the osc bench; with en low
  * it rises at 1 ns, where the seed starts, and with en high the seed starts at once
  alterparam rampns = 0
  alterparam enns = 1
  if $high = 1
    alterparam seedns = 0
  else
    alterparam seedns = 1
  end
  alterparam vhold = $hold_from
  alterparam vbp0 = $vbp_from
  alterparam vvar0 = $vvar_from
  alterparam vbr0 = $vbr_from
  alterparam tail0 = $tail_from
  option method=trap
  reset
  tran 2p $&stop 0 2p
  let tank = v(xdut.outp) - v(xdut.outn)
  let origin = tank * 0 + $from_s
  wrdata powerup_start_{$case}.txt tank origin

  * the operating point must put the fast nodes where the quiet run left them
  let start_fast = vector(9)
  let index = 0
  foreach node $fast
    let start_fast[index] = v($node)[0]
    let index = index + 1
  end
  let end_fast = vector(9)
  let index = 0
  foreach value $fast_from
    let end_fast[index] = $value
    let index = index + 1
  end
  let transfer_mv = vecmax(abs(start_fast - end_fast)) * 1e3
  echo "transfer_mv_$case = $&transfer_mv"
  if transfer_mv > 1
    echo "error: the start-up run's operating point is not the end of the quiet run"
    echo "nodes: $fast"
    echo "quiet run: $fast_from"
    print start_fast
    quit 1
  end
end
.endc
.end
