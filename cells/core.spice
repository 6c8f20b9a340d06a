.subckt core vdd vss en outp outn vtune b0 b1 vbp vvar tail com rep vbr vsw vnw

* enable
xmeni enb en vss vss sg13_lv_nmos w=4u l=0.13u ; drives the switch gate only
xmepi enb en vdd vdd sg13_lv_pmos w=8u l=0.13u

* tail source and switch
xmtail td vbp vdd vdd sg13_lv_pmos w=640u l=0.3u ng=40 ; wide for headroom at the slow corners and for low flicker noise
xmsw tail enb td vdd sg13_lv_pmos w=480u l=0.13u ng=40 ; drain-side switch, so vbp sees only a small kick at en edges
* replica, two fingers of each, so it carries a twentieth of the tail at the same vsg and vsd
xmrep rd vbr vdd vdd sg13_lv_pmos w=32u l=0.3u ng=2
xmrsw rep vss rd vdd sg13_lv_pmos w=24u l=0.13u ng=2 ; always on, as the en switch is in oscillation
xctf tail vdd cap_cmim w=36u l=36u ; 2 pf, shorts tail noise near 2f0
* a trickle current keeps tail and com near their operating point while en is low, so start-up
* does not wait for ctf to charge from ground
xmka tail en vdd vdd sg13_lv_pmos w=0.5u l=1u ; tens of ua, far below a starting current

* cross-coupled pairs
xmpp outp outn com vnw sg13_lv_pmos w=60u l=0.13u ng=15 ; shortest length since pmos vt barely falls with length
xmpn outn outp com vnw sg13_lv_pmos w=60u l=0.13u ng=15
xmnp outp outn vss vss sg13_lv_nmos w=24u l=0.2u ng=6 ; 0.2 um lowers vt for start-up at slow_cold
xmnn outn outp vss vss sg13_lv_nmos w=24u l=0.2u ng=6

* varactors
xccp outp gvp cap_cmim w=15.2u l=15.2u ; about 4x the varactor maximum
xccn outn gvn cap_cmim w=15.2u l=15.2u
xrbp gvp vvar vss rppd w=0.5u l=5.6u b=0 ; about 3k
xrbn gvn vvar vss rppd w=0.5u l=5.6u b=0
xvarp vtune gvp vtune vss sg13_lv_nmos w=20u l=0.35u ng=10 ; about 86 ff inverted, 24 ff depleted
xvarn vtune gvn vtune vss sg13_lv_nmos w=20u l=0.35u ng=10

* band bank, bit 0
* the switch gate and the plate bias run from vsw, a vss-referenced rail, so the on
* resistance and the off junctions do not follow vdd
xi0n b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; complement, also the plate bias
xi0p b0n b0 vsw vdd sg13_lv_pmos w=1u l=0.13u
xg0n g0 b0n vss vss sg13_lv_nmos w=0.5u l=0.13u
xg0p g0 b0n vsw vdd sg13_lv_pmos w=1u l=0.13u
xc0p outp a0 cap_cmim w=5.2u l=5.2u ; about 41 ff, a step near 3% of the carrier
xc0n outn c0 cap_cmim w=5.2u l=5.2u
xsw0 a0 g0 c0 vss sg13_lv_nmos w=20u l=0.13u ng=8 ; wide, as its gate sits at vsw
xr0a a0 b0n vss rhigh w=0.5u l=7u b=0 ; plates to vsw when off
xr0c c0 b0n vss rhigh w=0.5u l=7u b=0

* band bank, bit 1
xi1n b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; complement, also the plate bias
xi1p b1n b1 vsw vdd sg13_lv_pmos w=1u l=0.13u
xg1n g1 b1n vss vss sg13_lv_nmos w=0.5u l=0.13u
xg1p g1 b1n vsw vdd sg13_lv_pmos w=1u l=0.13u
xc1p outp a1 cap_cmim w=7.2u l=7.2u ; about 78 ff, twice bit 0
xc1n outn c1 cap_cmim w=7.2u l=7.2u
xsw1 a1 g1 c1 vss sg13_lv_nmos w=40u l=0.13u ng=16 ; wide, as its gate sits at vsw
xr1a a1 b1n vss rhigh w=0.5u l=7u b=0
xr1c c1 b1n vss rhigh w=0.5u l=7u b=0
.ends core
