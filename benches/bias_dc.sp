bias dc operating point
.param vtest={vdd}
vsup vs 0 {vtest}
rsup vs vdd 0.2

* reference mirror
iref0 rd 0 50u
xpr rd rd vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xpm ri rd vdd vdd sg13_lv_pmos w=40u l=2u ng=4
viref ri iref 0

xbias vdd 0 iref vbp vvar vbn vcmb bias

* core tail copy
xtail td vbp vdd vdd sg13_lv_pmos w=80u l=0.3u ng=10
vtd td 0 {vtest-0.25}

* buffer tail copy
xbtail bd vbn 0 0 sg13_lv_nmos w=80u l=0.3u ng=20
vbd bd 0 0.3

* gate loads
rvl vvar gv 20k
xgv 0 gv 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
rcl vcmb gc 20k
xgc 0 gc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

.control
op
let tail = i(vtd) * 1e3
let buftail = -i(vbd) * 1e3
* ibias counts the iref current, not the bench diode
let ibias = (-i(vsup) - i(vtd)) * 1e3 - 0.05
let vvar0 = v(vvar)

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
echo "iref_v = $&v(iref)"
echo "tail_ma = $&tail"
echo "buftail_ma = $&buftail"
echo "ibias_ma = $&ibias"

alterparam vtest = $&vnext
reset
op
let dvvar = (v(vvar) - op1.vvar0) / op1.step * 1e3
echo "dvvar_mv_per_v = $&dvvar"
.endc
.end
