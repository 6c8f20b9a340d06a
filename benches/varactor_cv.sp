gaito large-signal tank capacitance of the core against vtune
.param vtune=0.6 amp=0.4 vcm=0.47

* core held off, tank nodes driven with the oscillation's own swing
vsup vdd 0 {vdd}
.include $ROOT/benches/reference.sp
ibase nr 0 50u
xref vdd nr iref reference_mirror
xbias vdd 0 iref en tail rep vbr vbp vvar vbn vcmb vsw vnw bias
vven en 0 0
vb0 b0 0 0
vb1 b1 0 {vdd}
vvt vtune 0 {vtune}
vp drvp 0 sin({vcm} {amp} 14g)
vn drvn 0 sin({vcm} {-amp} 14g)
rp drvp outp 1
rn drvn outn 1
xcore vdd 0 en outp outn vtune b0 b1 vbp vvar tail com rep vbr vsw vnw core

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save i(vp) v(outp)
foreach v 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vtune=$v
  reset
  tran 0.25p 1.5n 0 0.25p
  let iside = -i(vp)
  let vside = v(outp)
  wrdata cv_{$v}.txt iside vside
end
.endc
.end
