bias kick on vbp
vsup vs 0 {vdd}
rsup vs vdd 0.2

* reference current
.include $ROOT/benches/reference.sp
iref0 rd 0 50u
xref vdd rd iref reference_mirror

xbias vdd 0 iref vdd tl rep vbr vbp vvar vbn vcmb vsw bias

* core stand-in: the tail, its en switch and the replica, the tail node held at its
* oscillating mean, 0.24 v below vdd
xtail td vbp vdd vdd sg13_lv_pmos w=160u l=0.3u ng=20
xtsw tl 0 td vdd sg13_lv_pmos w=120u l=0.13u ng=20
vtd tl 0 {vdd-0.24}
xrep rpd vbr vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1
xrsw rep 0 rpd vdd sg13_lv_pmos w=6u l=0.13u ng=1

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
