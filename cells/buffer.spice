.subckt buffer vdd vss en inp inn outp outn vbn vcmb

* input coupling
* bottom plates face the tank to keep their substrate capacitance off the gates
xccp gp inp cap_cmim w=10u l=10u ; 152 ff, about 6x the gate side
xccn gn inn cap_cmim w=10u l=10u ; 152 ff, about 6x the gate side
xcbp inp vss cparasitic c=2f ; metal5 plate to substrate, estimated
xcbn inn vss cparasitic c=2f ; metal5 plate to substrate, estimated

* gate bias
xrbp gp vcmb vss rhigh w=0.5u l=7u b=0 ; about 21 kohm, light tank loading
xrbn gn vcmb vss rhigh w=0.5u l=7u b=0 ; about 21 kohm, light tank loading

* pair
xm1 outn gp cs vss sg13_lv_nmos w=18u l=0.13u ng=4 ; about 27 ff at the gate, full switching at 0.5 v diff peak
xm2 outp gn cs vss sg13_lv_nmos w=18u l=0.13u ng=4 ; about 27 ff at the gate, full switching at 0.5 v diff peak

* enable and tail
xmen cs en tail vss sg13_lv_nmos w=80u l=0.13u ng=16 ; wide, about 20 mv drop
xmtail tail vbn vss vss sg13_lv_nmos w=80u l=0.3u ng=20 ; 20:1 copy of the bias diode, 2 ma keeps it saturated

* loads
xrlp vdd outp vss rppd w=2u l=1.6u b=0 ; about 240 ohm, same unit as the vcmb string
xrln vdd outn vss rppd w=2u l=1.6u b=0 ; about 240 ohm, same unit as the vcmb string

.ends buffer
