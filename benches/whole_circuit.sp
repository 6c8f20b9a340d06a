.param band=2 vtune=0.6 enref=0 dv=0 isink=50u vhold=1.0
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2)}

* the tail regulation keeps its hold from earlier operation, so every run starts with the hold
* where the bench has found it (the mean tail voltage of steady oscillation)
.ic v(xdut.xbias.hold)={vhold}

* a charge across the tank at the start, for runs that begin with en high (enref=1): 120 fc puts
* the tank near its settled swing, so such a run does not wait for a start-up from the seed
.param kickq=0
ikick xdut.outp xdut.outn pwl(0 0 10p {kickq*1e11} 20p 0)

.include $ROOT/benches/hold_start.sp

* supply, 0.2 ohm source
vsup vdds 0 {vdd+dv}
rsup vdda vdd 0.2

* power-up: a run with rampns set ramps the supply from zero, and the reference, vtune and the
* logic pins follow it. the ramp sources sit in series (in parallel for the reference) with the
* dc ones and are zero without a ramp, because pwl supplies defeat ngspice's transient fallback of
* the operating point. their pwl corner then falls on the en edge, so no run gains a breakpoint.
.param rampns=0 enns=1
.param rampend={rampns > 0 ? rampns*1n : enns*1n} rampfrom={rampns > 0 ? 0 : 1}
vrsup vdds vdda pwl(0 {(1-rampfrom)*(vdd+dv)} {rampend} 0)

* reference current
.include $ROOT/benches/reference.sp
ibase nr 0 {isink}
irbase nr 0 pwl(0 {(rampfrom-1)*isink} {rampend} 0)
xref vdd nr iref reference_mirror

* vtune through 1k with 2 pf at the pin
vtsrc vtsa 0 {vtune}
vrts vtsa vts pwl(0 {(1-rampfrom)*vtune} {rampend} 0)
rvt vts vtune 1k
cvt vtune 0 2p

* logic pins from the corner supply, 1k and 50 ps edges
* en rises at enns unless enref starts it high; restart benches take it low at offns and
* high again at onns (both beyond any run unless set). with a ramp and enref=1, en follows the
* supply up to enns.
.param offns=1e6 onns=2e6
ven ens 0 pwl(0 {enref*rampfrom*(vdd+dv)} {enns*1n} {enref*(vdd+dv)} {enns*1n+50p} {vdd+dv}
+ {offns*1n} {vdd+dv} {offns*1n+50p} 0 {onns*1n} 0 {onns*1n+50p} {vdd+dv})
ren ens en 1k

* a bench with its own band logic sets bandlogic=1 and drives b0s and b1s itself
.param bandlogic=0
.if (bandlogic == 0)
vb0 b0a 0 {bit0*(vdd+dv)}
vrb0 b0a b0s pwl(0 {bit0*(1-rampfrom)*(vdd+dv)} {rampend} 0)
.endif
rb0 b0s b0 1k
.if (bandlogic == 0)
vb1 b1a 0 {bit1*(vdd+dv)}
vrb1 b1a b1s pwl(0 {bit1*(1-rampfrom)*(vdd+dv)} {rampend} 0)
.endif
rb1 b1s b1 1k

xdut vdd 0 iref en b0 b1 vtune clkp clkn gaito

* load: copy of the buffer input pair on its own supply, 20 ff of wire a side
vload vl 0 {vdd+dv}
xmlp dlp clkp sl 0 sg13_lv_nmos w=18u l=0.13u ng=4
xmln dln clkn sl 0 sg13_lv_nmos w=18u l=0.13u ng=4
xrlp vl dlp 0 rppd w=2u l=1.6u b=0
xrln vl dln 0 rppd w=2u l=1.6u b=0
iltail sl 0 2m
cwlp clkp 0 20f
cwln clkn 0 20f
