* a cut of an extracted core: two en switch fingers, a tail finger and a pair finger
.subckt core vdd vss en outp outn vtune b0 b1 vbp vvar tail com rep vbr vsw
X0 outp outn com com sg13_lv_pmos w=4u l=0.13u
X2 tail enb td vdd sg13_lv_pmos w=6u l=0.13u
X5 vdd vbp td vdd sg13_lv_pmos w=8u l=0.3u
X7 td enb tail vdd sg13_lv_pmos w=6u l=0.13u
X9 vdd en enb vdd sg13_lv_pmos w=2u l=0.13u
.ends core
