.subckt gaito vdd vss iref en b0 b1 vtune clkp clkn
.ends
