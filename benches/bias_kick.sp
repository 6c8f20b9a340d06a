bias kick on vbp
vsup vs 0 {vdd}
rsup vs vdd 0.2

* reference current
.include $ROOT/benches/reference.sp
iref0 rd 0 50u
xref vdd rd iref reference_mirror

xbias vdd 0 iref vdd tl rep vbr vbp vvar vbn vcmb vsw vnw bias

* the core's tail and replica, the tail node held at its oscillating mean, 0.24 v below vdd
.include $ROOT/benches/core_standin.sp
xstand vdd vbp vbr rep tl core_standin
vtd tl 0 {vdd-0.24}

* enable edge charge, 25 fc
ikick 0 vbp pulse(0 25u 10n 20p 20p 1n)

.control
tran 20p 200n
let v0 = vecmax(v(vbp) * (time lt 9n))
let vpeak = vecmax(v(vbp) * (time gt 10n))
let step = (vpeak - v0) * 1e3
echo "vbp_step_mv = $&step"
.endc
.end
