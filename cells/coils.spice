* lumped coil models; the pdk has no inductor model, so these are ideal l and r

.subckt tank_coil p n
* re-centred on the extracted core, so that fast's lowest and highest carriers clear 13.6 to 14.4 ghz by about 1.7%
.param lt=521p rs=3.06 cterm=15f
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
