* settled hold of the tail regulation for the nominal die at band 2 and 0.6 v on the extracted
* core (osc, make corners), by supply and temperature: where a bench's hold search starts, and
* the hold that tailloop forces. gaito/tuning.py's hold_guess holds the same table, and a test
* compares the two.
bhold hset 0 v = {vdd} > 1.23 ? 0.8824 : ({vdd} > 1.17 ? 0.9310 : (temper < 20 ? 1.0189 : 0.9858))
rhset hset 0 1meg
