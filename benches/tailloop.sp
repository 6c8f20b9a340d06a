gaito tail regulation, loop broken between the amplifier and the replica gate
* the blocks are joined as in the gaito cell, with a test source in the vbr net between the
* amplifier output (vbra, which also feeds the vbp filter) and the replica gate (vbrc)
.param vtest={vdd} vbp0=0

* supply, reference and pins as the whole-circuit benches drive them, band 2 at 0.6 v
vsup vdds 0 {vtest}
rsup vdds vdd 0.2
.include $ROOT/benches/reference.sp
ibase nr 0 50u
xref vdd nr iref reference_mirror
vtsrc vtune 0 0.6
ven en 0 {vtest}
vb0 b0 0 0
vb1 b1 0 {vtest}

xbias vdd 0 iref en tail rep vbra vbp vvar vbn vcmb vsw vnw bias
vinj vbra vbrc dc 0 ac 1
xcore vdd 0 en outp outn vtune b0 b1 vbp vvar tail com rep vbrc vsw vnw core
xtank outp outn tank_coil
xtailcoil tail com tail_coil
xwell vnw 0 ddnwpsub w=26u l=6u
xbuf vdd 0 en outp outn clkp clkn vbn vcmb buffer
cwp outp 0 15f
cwn outn 0 15f

* 20 ohm across the tank, far below the pairs' -300 ohm, keeps the core from oscillating
* and leaves its dc point alone (the coil is a 3 ohm short at dc)
rdamp outp outn 20

* the hold sits at the mean tail voltage of steady oscillation (hset); at the dc point of a
* core that does not oscillate the tail sits higher, and the amplifier rails
.include $ROOT/benches/hold_start.sp
rhold hset xbias.hold 1

.ic v(vbp)={vbp0*vtest}

.control
op
let hold_v = v(xbias.hold)
let vbr_v = v(vbra)
echo "hold_v = $&hold_v"
echo "vbr_v = $&vbr_v"
let rep_mv = (v(rep) - v(xbias.hold)) * 1e3
echo "rep_mv_from_hold = $&rep_mv"

* loop gain: the replica gate is driven, the amplifier answers at vbra
ac dec 40 10 10g
let t = -v(vbra) / v(vbrc)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let loop_gain_db = -1000
let unity_hz = -1
let phase_at_unity = 1000
meas ac loop_gain_db find tdb at=100 >> meas.log
meas ac unity_hz when tdb=0 >> meas.log
meas ac phase_at_unity find tph when tdb=0 >> meas.log
if loop_gain_db < -999 or unity_hz < 0 or phase_at_unity > 999
  echo "error: the loop gain was not measured"
  quit 1
end
* phase of -t, so 180 degrees at the crossing means no margin
let phase_margin_deg = 180 + phase_at_unity
while phase_margin_deg > 360
  let phase_margin_deg = phase_margin_deg - 360
end
while phase_margin_deg < 0
  let phase_margin_deg = phase_margin_deg + 360
end
let unity_mhz = unity_hz / 1e6
echo "loop_gain_db = $&loop_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* large signal: vbp released from vdd and from vss with the loop closed and the hold still at
* its steady value; the outer path through the tail node and the hold is held, since without
* oscillation the tail sits where the amplifier rails
echo "vbp_op_v = $&op1.v(vbp)"
alterparam vbp0=1
reset
tran 100n 800u
let from_vdd = (v(vbp)[length(v(vbp)) - 1] - op1.v(vbp)) * 1e3
echo "vbp_error_from_vdd_mv = $&from_vdd"
alterparam vbp0=0
reset
tran 100n 800u
let from_vss = (v(vbp)[length(v(vbp)) - 1] - op1.v(vbp)) * 1e3
echo "vbp_error_from_vss_mv = $&from_vss"
.endc
.end
