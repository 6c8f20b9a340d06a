.subckt bias vdd vss iref vbp vvar vbn vcmb

* input mirror, 25 ua a unit
xrc iref nb vss rppd w=1u l=12u ; 3.2 kohm, lifts the cascode gates 0.16 v above nb
xmci nb iref si vss sg13_lv_nmos w=20u l=0.5u ng=2 ; cascode, gate on the iref pin
xmi si nb vss vss sg13_lv_nmos w=20u l=1u ng=2 ; two 10u units, low overdrive for headroom

* vbp leg
xmcp vbpd iref sp vss sg13_lv_nmos w=120u l=0.5u ng=12 ; 12 units, 0.30 ma
xmp sp nb vss vss sg13_lv_nmos w=120u l=1u ng=12
xmpd vbpd vbpd vdd vdd sg13_lv_pmos w=16u l=0.3u ng=2 ; 1:5 with the core tail
xrp vbpd vbp vss rhigh w=0.5u l=68u ; 200 kohm, 35 khz with xmcap
* the gate leakage of xmcap (about 25 na at tt) lifts vbp about 5 mv above vbpd, so xrp cannot grow
* much. short fingers keep the channel resistance of the capacitor, and its noise, low.
xmcap vdd vbp vdd vdd sg13_lv_pmos w=500u l=4u ng=50 ; about 23 pf, holds a 25 fc kick near 1 mv

* vvar stack
xmcr pr iref sr vss sg13_lv_nmos w=4u l=2u ng=1 ; long cascode, pr follows vdd
xmr sr nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ; about 3.3 ua
xmpr dr pr vdd vdd sg13_lv_pmos w=40u l=4u ng=4 ; weak inversion, saturated at 0.15 v
* xmpc holds dr one pmos vsg above vm, close to vs, so xmpr and xmpf keep equal vsd at 1.14 v
* and slow. a narrower xmpc lifts dr above vs, and vvar then falls steeply with vdd.
xmpc pr vm dr vdd sg13_lv_pmos w=10u l=2u ng=1
xmpf vs pr vdd vdd sg13_lv_pmos w=40u l=4u ng=4 ; stack feed, copy of xmpr
xms1 vs vs vm vss sg13_lv_nmos w=3.05u l=8u ng=1 ; long diodes, tracks nmos vt, 0.89 v at tt
xms2 vm vm vss vss sg13_lv_nmos w=3.05u l=8u ng=1
xrv vs vvar vss rhigh w=0.5u l=680u ; 2 mohm
xcv vvar vss cap_cmim w=95u l=95u ; 13.5 pf, 6 khz, mim since a mos gate leaks through xrv

* vbn leg
xmpn vbnd vbpd vdd vdd sg13_lv_pmos w=5.3u l=0.3u ng=1 ; 1/3 of the vbp diode, 0.10 ma
xmnd vbnd vbnd vss vss sg13_lv_nmos w=4u l=0.3u ng=1 ; 1:20 with the buffer tail
xrn vbnd vbn vss rhigh w=0.5u l=68u ; 200 kohm
xmncap vss vbn vss vss sg13_lv_nmos w=20u l=10u ng=2 ; 2.3 pf, 350 khz

* vcmb string, the buffer load resistor 10 times
xr1 vdd c1 vss rppd w=2u l=1.6u
xr2 c1 c2 vss rppd w=2u l=1.6u
xr3 c2 c3 vss rppd w=2u l=1.6u
xr4 c3 c4 vss rppd w=2u l=1.6u
xr5 c4 c5 vss rppd w=2u l=1.6u
xr6 c5 c6 vss rppd w=2u l=1.6u
xr7 c6 c7 vss rppd w=2u l=1.6u
xr8 c7 c8 vss rppd w=2u l=1.6u
xr9 c8 c9 vss rppd w=2u l=1.6u
xr10 c9 vcmb vss rppd w=2u l=1.6u
xmcc vcmb iref sc vss sg13_lv_nmos w=40u l=0.5u ng=4 ; 4 units, 0.10 ma
xmc sc nb vss vss sg13_lv_nmos w=40u l=1u ng=4
xcc vcmb vdd cap_cmim w=35u l=35u ; 1.8 pf to vdd, as the load sees the supply

.ends bias
