ideal lc oscillator, a known answer for the impulse sensitivity code
* 500 ph with 260 ff is 13.96 ghz; 880 ohm is a q of 20; the tanh limiter is odd and
* memoryless, so the amplitude is restored without a phase shift and gamma is a pure sine
.param lval=500p cval=260f rval=880 gain=3 vlim=0.1
l1 tank 0 {lval}
c1 tank 0 {cval}
r1 tank 0 {rval}
bneg tank 0 i = -{gain/rval*vlim}*tanh(v(tank)/{vlim})
ikick 0 tank pwl(0 0 10p 10m 20p 0)
