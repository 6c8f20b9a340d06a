* lumped coil models; the pdk has no inductor model, so these are ideal l and r

.subckt tank_coil p n
.param lt=515p rs=3.02 cterm=15f
l1 p mid {lt/2}
r1 mid mid2 {rs}
l2 mid2 n {lt/2}
cp p 0 {cterm} ; terminal to substrate
cn n 0 {cterm}
.ends tank_coil

.subckt tail_coil a b
.param lt=430p rs=7.57 cterm=5f
l1 a mid {lt}
r1 mid b {rs}
ca a 0 {cterm}
cb b 0 {cterm}
.ends tail_coil
