gaito whole circuit at tt with the band-select search in icarus on its band pins
.include $ROOT/cells/gaito.spice
.include $ROOT/benches/whole_circuit.sp
.param bandlogic=1 target_ghz=14.19 stop_ns=80
.param refns=0.25 divide=2 window=64 settle=8 bandwait=4 readwait=4 resetns=0.5 startns=1
.csparam targetghz={target_ghz} runstop={stop_ns} refperiod={refns} divider={divide}
.csparam windowcycles={window} settlecycles={settle} bandcycles={bandwait} readcycles={readwait}

* reference clock, reset and start, through bridges to the logic
vref refa 0 pulse(0 {vdd} {refns*0.5n} 20p 20p {refns*0.5n-20p} {refns*1n})
vrst rsta 0 pwl(0 0 {resetns*1n} 0 {resetns*1n+50p} {vdd})
vstart starta 0 pwl(0 0 {startns*1n} 0 {startns*1n+50p} {vdd})
ainputs [refa rsta starta] [clk_ref rst_n start] inputbridge
.model inputbridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* divider n on the buffer output
acarrier [%vd(clkp clkn)] [carrier] carrierbridge
.model carrierbridge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
adivider carrier fdiv divider
.model divider d_fdiv div_factor={divide} high_cycles={divide/2} rise_delay=10p fall_delay=10p

* the search; hold_vtune is left open, since vtune stays at 0.6 V.
* d_cosim holds every output low at the operating point, which is taken before icarus runs, so
* b1 leaves the logic inverted and is inverted back here. the run then starts at band 2 as the
* other benches do.
asearch [clk_ref rst_n start fdiv] [~b1d b0d hold_vtune busy done error outside] search
.model search d_cosim simulation="ivlng" sim_args=["search_cosim.vvp"] delay=10p

* band pins from the corner supply with 50 ps edges, through the 1k of the fixture
abands [b0d b1d done] [b0s b1s done_v] pinbridge
.model pinbridge dac_bridge out_low=0 out_high={vdd+dv} t_rise=50p t_fall=50p

.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(clkp) v(clkn) v(b0) v(b1) v(done_v) v(xdut.vsw) v(xdut.xcore.g0) v(xdut.xcore.g1)

let stop = runstop * 1e-9
let target_count = floor(targetghz * windowcycles * refperiod / divider + 0.5)
shell iverilog -g2012 -o search_cosim.vvp -Psearch_cosim.TARGET=$&target_count -Psearch_cosim.WINDOW=$&windowcycles -Psearch_cosim.SETTLE=$&settlecycles -Psearch_cosim.BAND_WAIT=$&bandcycles -Psearch_cosim.READ_WAIT=$&readcycles $ROOT/benches/search_cosim.sv $ROOT/rtl/band_search.sv

* start as the command benches do, with en high, the kick and the hold from the fixture's table.
* an operating point ahead of the transient would end the logic's simulation, so the hold is the
* tt row of benches/hold_start.sp and is not read from hset.
alterparam enref=1
alterparam kickq=120f
alterparam vhold=0.9310
reset
tran 2p $&stop 0 2p
rusage time

let clk = v(clkp) - v(clkn)
let vsw = v(xdut.vsw)
let g0 = v(xdut.xcore.g0)
let g1 = v(xdut.xcore.g1)
wrdata search_tt.txt clk vsw g0 g1 v(b0) v(b1) v(done_v)

* the band at the pins when the run ends; a failed meas keeps its old value, so each starts impossible
let done_pin_ns = -1
let b0_v = -1
let b1_v = -1
let pins_at = stop - 20e-12
meas tran done_pin_ns when v(done_v)=0.6 rise=1 >> meas.log
meas tran b0_v find v(b0) at=$&pins_at >> meas.log
meas tran b1_v find v(b1) at=$&pins_at >> meas.log
if b0_v < 0 or b1_v < 0
  echo "error: the band pins were not measured"
  quit 1
end
let pin_band = 2 * (b1_v gt 0.6) + (b0_v gt 0.6)
echo "pin_band = $&pin_band"
if done_pin_ns < 0
  echo "error: done did not rise within the run"
  quit 1
end
let done_pin_ns = done_pin_ns * 1e9
echo "done_pin_ns = $&done_pin_ns"
.endc
.end
