.subckt core vdd vss en outp outn vtune b0 b1 vbp vvar tail com

* enable
xmeni enb en vss vss sg13_lv_nmos w=1u l=0.13u ; drives the switch gate only
xmepi enb en vdd vdd sg13_lv_pmos w=2u l=0.13u

* tail source and switch
xmtail td vbp vdd vdd sg13_lv_pmos w=80u l=0.3u ng=10 ; 1:5 copy of the bias diode
xmsw tail enb td vdd sg13_lv_pmos w=60u l=0.13u ng=10 ; drain-side switch, so vbp sees only a small kick at en edges
xctf tail vdd cap_cmim w=36u l=36u ; 2 pf, shorts tail noise near 2f0
* a trickle current keeps tail and com near their operating point while en is low, so start-up
* does not wait for ctf to charge from ground
xmka tail en vdd vdd sg13_lv_pmos w=0.5u l=1u ; tens of ua, far below a starting current

* cross-coupled pairs
xmpp outp outn com com sg13_lv_pmos w=60u l=0.13u ng=15 ; wells at com, shortest length since pmos vt barely falls with length
xmpn outn outp com com sg13_lv_pmos w=60u l=0.13u ng=15
xmnp outp outn vss vss sg13_lv_nmos w=24u l=0.2u ng=6 ; 0.2 um lowers vt for start-up at slow_cold
xmnn outn outp vss vss sg13_lv_nmos w=24u l=0.2u ng=6

* varactors
xccp outp gvp cap_cmim w=15.2u l=15.2u ; about 4x the varactor maximum
xccn outn gvn cap_cmim w=15.2u l=15.2u
xrbp gvp vvar vss rhigh w=0.5u l=7u b=0 ; about 20k
xrbn gvn vvar vss rhigh w=0.5u l=7u b=0
xvarp vtune gvp vtune vss sg13_lv_nmos w=20u l=0.35u ng=10 ; about 86 ff inverted, 24 ff depleted
xvarn vtune gvn vtune vss sg13_lv_nmos w=20u l=0.35u ng=10

* band bank, bit 0
xi0n b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; complement for the plate bias
xi0p b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc0p outp a0 cap_cmim w=4.6u l=4.6u ; about 32 ff, a step near 3% of the carrier
xc0n outn c0 cap_cmim w=4.6u l=4.6u
xsw0 a0 b0 c0 vss sg13_lv_nmos w=10u l=0.13u ng=4 ; scaled with its capacitor
xr0a a0 b0n vss rhigh w=0.5u l=7u b=0 ; plates to vdd when off
xr0c c0 b0n vss rhigh w=0.5u l=7u b=0

* band bank, bit 1
xi1n b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; complement for the plate bias
xi1p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc1p outp a1 cap_cmim w=6.4u l=6.4u ; about 61 ff, twice bit 0
xc1n outn c1 cap_cmim w=6.4u l=6.4u
xsw1 a1 b1 c1 vss sg13_lv_nmos w=20u l=0.13u ng=8 ; scaled with its capacitor
xr1a a1 b1n vss rhigh w=0.5u l=7u b=0
xr1c c1 b1n vss rhigh w=0.5u l=7u b=0

* wire estimates
cwp outp vss 15f
cwn outn vss 15f
cwc com vss 5f
cwt tail vss 5f
.ends core
