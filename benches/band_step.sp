gaito whole circuit, carrier and band switch rail after a band change
.include $ROOT/cells/gaito.spice
.include $ROOT/benches/whole_circuit.sp
.param bandlogic=1 stepns=6 stop_ns=300
.csparam runstop={stop_ns}

* band 2 until stepns, then band 1, so both bits switch at once
vstep0 b0s 0 pwl(0 0 {stepns*1n} 0 {stepns*1n+50p} {vdd+dv})
vstep1 b1s 0 pwl(0 {vdd+dv} {stepns*1n} {vdd+dv} {stepns*1n+50p} 0)

.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(clkp) v(clkn) v(xdut.vsw) v(hset)

* started as the command benches are, from the kick with en high and the settled hold
alterparam enref=1
alterparam kickq=120f
op
let hold = v(hset)
alterparam vhold = $&hold
reset
save v(clkp) v(clkn) v(xdut.vsw)
let stop = runstop * 1e-9
tran 2p $&stop 0 2p
let clk = v(clkp) - v(clkn)
let vsw = v(xdut.vsw)
wrdata band_step.txt clk vsw
.endc
.end
