.subckt bias vdd vss iref en tail rep vbr vbp vvar vbn vcmb vsw vnw

* input mirror, 25 ua a unit
xrc iref nb vss rppd w=1u l=12u ; 3.2 kohm, lifts the cascode gates 0.16 v above nb
xmci nb iref si vss sg13_lv_nmos w=20u l=0.5u ng=2 ; cascode, gate on the iref pin
xmi si nb vss vss sg13_lv_nmos w=20u l=1u ng=2 ; two 10u units, low overdrive for headroom

* replica sink
* a resistor, not a mirror, so the gain at rep stays near 20 db when the replica saturates,
* as it does with en low before the hold has ever been set
xrs rep vss vss rppd w=0.5u l=30u ; 16 kohm, 60 ua at the tail level, so the core carries 1.2 ma

* tail sense and hold
* while en is low the hold is preset to the tail level, so the loop keeps a vbp near that of
* the oscillating core, and the first start after power-up finds the follower on
xbei enl en vss vss sg13_lv_nmos w=1u l=0.13u
xbep enl en vdd vdd sg13_lv_pmos w=2u l=0.13u
xrsn tail sn vss rhigh w=0.5u l=68u ; 200 kohm, 400 ns with xch
xmh hold enl sn vdd sg13_lv_pmos w=1u l=0.13u
xmhp hold en vpre vdd sg13_lv_pmos w=1u l=0.13u ; preset
xch hold vss cap_cmim w=32u l=32u ; 2 pf

* tail level
* a stack of one pmos and one nmos diode, at about the pairs' density, sits near the mean tail
* voltage of steady oscillation over process and temperature. the feed comes from the
* iref copy, not a resistor, so the level does not follow vdd.
xmpre vpre pb vdd vdd sg13_lv_pmos w=2.2u l=1u ng=1 ; 2.8 ua from the iref copy xmpb
xmsp vpre vsx vsx vpre sg13_lv_pmos w=1u l=0.3u ng=1
xmsn vsx vsx vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* pmos pair well bias
* 0.73 of the tail level keeps the pair's sources 0.25 to 0.28 v forward of their well, and
* under 0.4 v at the top of com's 2f0 swing
xrw1 vpre vnw vss rhigh w=0.5u l=91.8u ; 270 kohm
xrw2 vnw vss vss rhigh w=0.5u l=248.2u ; 730 kohm
xcw vnw vss cap_cmim w=60u l=60u ; 5.4 pf, 135 khz

* regulation amplifier
* rep and hold sit 0.1 v below vdd, so followers move them down to a pmos input pair
xmfr vdd rep rs vss sg13_lv_nmos w=8u l=0.3u ng=1
xmfh vdd hold hs vss sg13_lv_nmos w=8u l=0.3u ng=1
xmkr rs nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ; a fifth of a unit, 5 ua
xmkh hs nb vss vss sg13_lv_nmos w=2u l=1u ng=1
xmkb pb nb vss vss sg13_lv_nmos w=2u l=1u ng=1
xmpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmat st pb vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1 ; 4 ua, a low gm keeps the miller capacitor small
xma1 d1 hs st vdd sg13_lv_pmos w=20u l=1u ng=2 ; hold on the diode side
xma2 o1 rs st vdd sg13_lv_pmos w=20u l=1u ng=2
xma3 d1 d1 vss vss sg13_lv_nmos w=4u l=1u ng=1
xma4 o1 d1 vss vss sg13_lv_nmos w=4u l=1u ng=1
xma5 vbr o1 vss vss sg13_lv_nmos w=8u l=1u ng=1 ; 10 ua
xma6 vbr pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xrz o1 oz vss rppd w=0.5u l=10u ; 5 kohm, moves the miller zero off the right half plane
xcm oz vbr cap_cmim w=107u l=107u ; 18 pf, about 63 degrees at tt with the two-finger replica

* vbp filter, outside the replica loop
xrp vbr vbp vss rhigh w=0.5u l=1360u ; 4 mohm, 2 khz with xcp
xcp vbp vdd cap_cmim w=114u l=114u ; 20 pf, mim since a mos gate would leak through xrp

* vbn feed
xmcp vbpd iref sp vss sg13_lv_nmos w=40u l=0.5u ng=4 ; 4 units, 0.10 ma
xmp sp nb vss vss sg13_lv_nmos w=40u l=1u ng=4
xmpd vbpd vbpd vdd vdd sg13_lv_pmos w=5.3u l=0.3u ng=1

* vvar stack
xmcr pr iref sr vss sg13_lv_nmos w=4u l=2u ng=1 ; long cascode, pr follows vdd
xmr sr nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ; about 3.3 ua
xmpr dr pr vdd vdd sg13_lv_pmos w=40u l=4u ng=4 ; weak inversion, saturated at 0.15 v
* xmpc holds dr one pmos vsg above vm, close to vsw, so xmpr and xmpf keep equal vsd at 1.14 v
* and slow. a narrower xmpc lifts dr above vsw, and vvar then falls steeply with vdd.
xmpc pr vm dr vdd sg13_lv_pmos w=10u l=2u ng=1
xmpf vsw pr vdd vdd sg13_lv_pmos w=40u l=4u ng=4 ; stack feed, copy of xmpr
xms1 vsw vsw vm vss sg13_lv_nmos w=3.05u l=8u ng=1 ; long diodes, tracks nmos vt, 0.89 v at tt, also the band switch rail
xms2 vm vm vss vss sg13_lv_nmos w=3.05u l=8u ng=1
xrv vsw vvar vss rhigh w=0.5u l=680u ; 2 mohm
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
