.subckt gaito vdd vss iref en b0 b1 vtune clkp clkn
xbias vdd vss iref en tail rep vbr vbp vvar vbn vcmb vsw vnw bias
xcore vdd vss en outp outn vtune b0 b1 vbp vvar tail com rep vbr vsw vnw core
xtank outp outn tank_coil
xtail tail com tail_coil
xwell vnw vss ddnwpsub w=26u l=6u ; n-well of the pmos pair (two rows of 15 fingers), absent from the mos model
xbuf vdd vss en outp outn clkp clkn vbn vcmb buffer
cwp outp vss 15f ; route to coil and buffer
cwn outn vss 15f
.ends gaito
