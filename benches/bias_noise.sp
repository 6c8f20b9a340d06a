bias output noise
vsup vs 0 {vdd}
rsup vs vdd 0.2

* reference current
.include $ROOT/benches/reference.sp
iref0 rd 0 dc 50u ac 1
xref vdd rd iref reference_mirror

xbias vdd 0 iref vdd tl rep vbr vbp vvar vbn vcmb vsw vnw bias

* the core's tail and replica, the tail node held at its oscillating mean, 0.24 v below vdd
.include $ROOT/benches/core_standin.sp
xstand vdd vbp vbr rep tl core_standin
vtd tl 0 {vdd-0.24}
htail tn 0 vtd 1

* buffer tail copy
xbtail bd vbn 0 0 sg13_lv_nmos w=80u l=0.3u ng=20
vbd bd 0 0.3

* gate loads
rvl vvar gv 20k
xgv 0 gv 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
rcl vcmb gc 20k
xgc 0 gc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

.control
noise v(vvar) iref0 lin 1 1meg 1meg
let vvar_nv = onoise_spectrum * 1e9
echo "vvar_nv_1mhz = $&vvar_nv"
noise v(vbp) iref0 lin 1 1meg 1meg
let vbp_nv = onoise_spectrum * 1e9
echo "vbp_nv_1mhz = $&vbp_nv"
noise v(tn) iref0 lin 1 1meg 1meg
let tail_pa = onoise_spectrum * 1e12
echo "tail_pa_1mhz = $&tail_pa"
.endc
.end
