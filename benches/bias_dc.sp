bias dc operating point
.param vtest={vdd}
vsup vs 0 {vtest}
rsup vs vdd 0.2

* reference current
.include $ROOT/benches/reference.sp
iref0 rd 0 50u
xref vdd rd ri reference_mirror
viref ri iref 0

xbias vdd 0 iref vdd tl rep vbr vbp vvar vbn vcmb vsw vnw bias

* the core's tail and replica, the tail node held at its oscillating mean, 0.24 v below vdd
.include $ROOT/benches/core_standin.sp
xstand vdd vbp vbr rep tl core_standin
vtd tl 0 {vtest-0.24}

* buffer tail copy
xbtail bd vbn 0 0 sg13_lv_nmos w=80u l=0.3u ng=20
vbd bd 0 0.3

* gate loads
rvl vvar gv 20k
xgv 0 gv 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
rcl vcmb gc 20k
xgc 0 gc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
rsl vsw gs 20k
xgs 0 gs 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

.control
op
let tail = i(vtd) * 1e3
let buftail = -i(vbd) * 1e3
* ibias counts the iref current, not the bench diode
let ibias = (-i(vsup) - i(vtd)) * 1e3 - 0.05
let vvar0 = v(vvar)
let vsw0 = v(vsw)
let iref0 = i(viref)

* second point 30 mv toward nominal, as 1.14 and 1.26 v end the supply range
let step = -0.03
if v(vs) < 1.19
  let step = 0.03
end
let vnext = v(vs) + step
echo "vbp_v = $&v(vbp)"
echo "vvar_v = $&v(vvar)"
echo "vbn_v = $&v(vbn)"
echo "vcmb_v = $&v(vcmb)"
echo "vsw_v = $&v(vsw)"
echo "iref_v = $&v(iref)"
echo "tail_ma = $&tail"
echo "buftail_ma = $&buftail"
echo "ibias_ma = $&ibias"

alterparam vtest = $&vnext
reset
op
let dvvar = (v(vvar) - op1.vvar0) / op1.step * 1e3
echo "dvvar_mv_per_v = $&dvvar"
let dvsw = (v(vsw) - op1.vsw0) / op1.step * 1e3
echo "dvsw_mv_per_v = $&dvsw"
let irefpct = (i(viref) - op1.iref0) / op1.iref0 / op1.step * 100
echo "iref_pct_per_v = $&irefpct"
.endc
.end
