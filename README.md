# Gaito

Gaito is a 14 GHz LC voltage-controlled oscillator hard IP on IHP SG13G2, built from sg13_lv devices at 1.2 V. It clocks the half-rate serializer of a 28 Gb/s optical-link transmitter. The core is a complementary cross-coupled NMOS/PMOS pair on a differential tank, tuned by AC-coupled inversion-mode varactors and a 2-bit cap_cmim band bank. Its current comes from a regulated PMOS tail source through a tail-noise filter (Hegazi, Sjöland and Abidi, IEEE Journal of Solid-State Circuits, December 2001): a capacitor on the tail node and a series coil to the pair's common node, sized to resonate with that node at twice the carrier. com still holds more capacitance than the coil was sized for, so it resonates below 2f0 (pn bench), and the filter does not lower this circuit's phase noise against a plain tail capacitor (see Results). The PMOS pair's wells sit on vnw, 0.73 of a tail level that the bias block makes from a diode stack, so the pair's sources are about 0.25 V forward of their wells and the tail keeps more headroom at the slow corners. The same tail level presets the regulation's hold while en is low, so the first enable after power-up starts the oscillation like any later one, and after every enable the carrier settles with the filtered bias nodes over about 100 µs (see Results). A CML buffer delivers the clock.

```
                    vdd
                     |
  iref ->+------+  [tail pmos]--[en switch]--+-- Ctf to vdd
         | bias |--vbp (filtered)        tail|
         +------+                            Lt (tail coil)
          | vvar  vbn  vcmb                  | com: pmos pair sources; wells on vnw (+ n-well diode)
          |          outp -------------------+---------- outn   pmos pair, cross-coupled
          |            |       Ltank (521 pH)          |
          +--Rb--[varactor gates]==Cc== outp, outn; sources and drains on vtune
          |            |     band bank (b0, b1)        |
          |          outp ------------------------------ outn   nmos pair, sources at vss
          v                     | cap_cmim coupled
      +--------+  clkp, clkn
      | buffer |-----> load: copy of the buffer input pair and 20 fF per side
      +--------+
```

## Results

Every figure below is from `make corners` (`signoff run signoff/gaito.toml`, output kept in runs/corners.md and runs/corners.log), simulated in ngspice 45 with the kit's corner models. The core is extracted from its layout (capacitance only) and the bias and buffer are schematics; the top level adds its own estimated route capacitors. The osc bench runs at band 2 and vtune 0.6 V, and push and pn at the band and vtune that push's search puts within 100 MHz of 14 GHz. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 85 C), fast (ff, 1.26 V, -20 C) and slow_cold (ss, 1.14 V, -20 C). The drawn core's area is 3751.2 µm² as `signoff run signoff/core.toml` reports it (the bounding box that Magic prints for the drawn cells, which the datasheet quotes, is 57.00 × 65.61 µm, 3740 µm²), and its DRC in the kit's KLayout deck and its LVS in Magic and Netgen pass. The kit's deck checks the wide-line space rules (M1.e and M1.f, Mn.e and Mn.f on Metal2 to Metal5) only between a wide line and a narrow one, not between two wide lines, so `make layout` checks them as their text reads (layout/wide_space.py, with the kit's rule values), and the drawn core has no space short of them.

| figure | limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| carrier at band 2, 0.6 V (GHz) | 13.6 to 14.4 at tt | 13.949 | 13.869 | 13.972 | 13.988 |
| start-up from en to 90% (ns) | at most 10 | 3.00 | 4.51 | 2.35 | 4.41 |
| start-up at band 3, 0.1 V (ns) | at most 10 (project row) | 3.67 | 6.75 | 2.90 | 7.37 |
| start-up at the first enable after power-up (ns) | at most 10 (project row) | 3.57 | 6.05 | 2.64 | 5.99 |
| restart after 5 ns of en low (ns) | at most 10 (project row) | 2.95 | 4.26 | 2.41 | 4.33 |
| restart after a long en-low interval (ns) | at most 10 (project row) | 2.96 | 4.50 | 2.34 | 4.41 |
| buffer swing (mVpp differential) | at least 300 | 715 | 649 | 760 | 660 |
| duty cycle (%) | 48 to 52 | 49.87 | 49.74 | 49.97 | 49.75 |
| duty cycle, 30 mismatch samples (%) | 48 to 52 | 49.26 to 50.44 | | | |
| supply current (mA) | at most 12 at tt | 3.66 | 3.34 | 3.95 | 3.40 |
| lowest carrier over bands and vtune (GHz) | at most 13.6 | 13.323 | 13.239 | 13.368 | 13.280 |
| highest carrier over bands and vtune (GHz) | at least 14.4 | 14.763 | 14.829 | 14.664 | 14.860 |
| smallest band overlap in 13.6 to 14.4 GHz (MHz) | at least 0 | 235 | 185 | 279 | 201 |
| supply pushing, settled (MHz/V) | at most 150 | 18.7 | 12.8 | 46.7 | 38.9 |
| core current change per volt of supply (%/V) | at most 10 (project row) | 5.6 | **12.5** | 6.3 | **17.9** |
| small-signal loop gain at the DC point | at least 2 (project row) | 3.05 | 2.19 | 3.66 | 2.00001 |
| vbp step for 25 fC assumed into the bias, stand-in core (mV) | at most 1.5 (project row) | 1.21 | 1.11 | 1.32 | 1.11 |
| vbp change over restart's 5 ns of en low, whole circuit (mV) | | 5.91 | 4.13 | 8.15 | 3.91 |
| phase margin of the tail regulation (degrees) | at least 60 (project row) | 62.9 | 74.7 | 68.4 | 84.7 |
| forward bias of the PMOS pair's wells, peak (mV) | at most 400 (project row) | 389 | 365 | 370 | 396 |
| phase noise at 1 MHz, model estimate (dBc/Hz) | at most -98 at slow; -98 at every corner (project row); goal -104 at tt | **-96.6** | -98.0 | **-95.7** | -98.9 |
| tail filter against a plain Ctf, model estimate (dB) | goal at least 1.5 at tt | **-2.3** | | | |
| model carrier error at band 2, 0.6 V (%) | at most 1.5 | 0.46 | 0.20 | 1.07 | 0.02 |

Figures in bold miss their limit and are listed in signoff/pending with their reasons: the locked rows of the specification hold, and two project rows (core_supply and phase_noise_corners) and the two stretch goals are missed. Two figures meet their limits with almost no margin: the loop gain at slow_cold (2.00001 against at least 2) and the phase-noise estimate at slow (-98.04 against -98 dBc/Hz, the locked row). With the devices' drain and source buses drawn 0.03 µm closer, against the kit's M3.e, the same make corners gave 1.997 and -98.89, so a small change of the drawn core can move either across its limit. The band-select search's testbench row band_search_bench is missed too (see Band-select search). The phase noise and the tail filter's gain are model estimates of the pn bench (impulse sensitivity from twin transients and device noise from .noise at 16 bias points, on the extracted core), not transient results. The model's carrier is compared with one whole-circuit transient at each corner. doc/datasheet.md is the reference manual, generated by `make datasheet` from the same run. The design values and failures are in doc/design_notes.md, and the review of the plan is in doc/design_review.rst. runs/corners.log ends in SIGNOFF OPEN; the reasons it prints beside the pending rows are those of signoff/pending when the run started, before their figures were brought up to this run.

The row enable_kick (bias_kick, the bias block as a schematic) injects 25 fC into vbp beside a stand-in of the core's tail; that charge is assumed, not what an enable couples in the whole circuit, where starting and stopping the core moves the tail device's drain and its gate-drain capacitance couples the swing into vbp. The restart bench (extracted core, make corners) prints the whole circuit's step as vbp_short_mv, vbp's change from en falling to en rising 5 ns later: 3.91 mV at slow_cold to 8.15 mV at fast, 3.5 to 6.2 times the row's step at the same corner. Every en edge moves vbp and, through the varactors, vvar, and both return only through their filters outside the regulation loop, vbp with a time constant of 80 µs (4 MΩ and 20 pF) and vvar with 27 µs (2 MΩ and 13.5 pF), the bias block's nominal values. The carrier settles with them over about 100 µs after each enable, so a band search or a lock check waits that long or tracks the drift; no bench of the sign-off follows the carrier over that time. The pushing figure is the settled change: the push bench takes the carrier at two supplies 60 mV apart, each with the hold of the tail regulation settled and vbp at its operating point for that supply. It holds for supply changes slower than vbp's filter, whose corner lies near 2 kHz. vbp is filtered outside the regulation loop, so the regulation does not correct a faster supply change, the tail current then follows the supply, and the carrier moves more than the figure says; no bench of the sign-off measures that.

The last make corners took 37.7 minutes on this machine's 8 cores (the spec group 1992 s, its faults 263 s) and 224 core-minutes of user time (`/usr/bin/time make corners`), and the one before it, on the same drawing and with the band table before make model was rerun, 43.4 minutes and 269 core-minutes, against the 150 aimed at, so on a machine with 2 cores its simulation alone would take about 112 to 135 minutes, at or past CI's 120-minute limit. osc's 30 mismatch samples take 93 of the last run's core-minutes, since each settles its own hold in up to three reference runs before its start-up run, and the deck benches (osc, restart, powerup, tailloop, loopgain and the bias benches), which signoff runs on the netlist as extracted, 148 in all. The analog command benches (pn, tune, push, model) take 71, on the netlist with its parallel fingers joined, and the band-select search about 16 (its testbench and the planted fault's rerun of it about 5 each, the flow about 6 minutes on two threads). The design notes' CI time section gives the split. The overrun stays in signoff/pending as sign_off_time. CI runs the same sign-off with signoff/core.toml beside it. On clean clones of the commit with the band-select search's results and of the clean-up after it, it took 39 minutes 30 seconds and 247 core-minutes, and 42 minutes 1 second and 262 core-minutes, on the same 8 cores (the gaito spec group 2064 and 2205 s), against the 30 minutes aimed at. On clean clones of the commit that copies the locked limits' new definition of band_search_bench and of the documents' last commit, with no circuit or bench changed, it took 33 minutes 40 seconds and 213 core-minutes, and 31 minutes 6 seconds and 197 core-minutes, of user and system time (the gaito spec group 1730 and 1629 s), still above the 150 aimed at. On a clean clone of the commit that reruns the corners on the core drawn for M3.e, it took 33 minutes 39 seconds and 208 core-minutes (the gaito spec group 1704 s, its faults 265 s), still above the 150 aimed at.

## Ports

| pin | type | description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.14 to 1.26 V |
| iref | input | 50 µA reference current, sunk by the bias block |
| en | input | enable, CMOS at vdd, high is on; the bias runs while en is low |
| b0, b1 | input | band select, CMOS at vdd; a high bit switches its capacitor in, so code 3 is the lowest band |
| vtune | input | tuning voltage, 0.1 to 1.1 V |
| clkp, clkn | output | differential CML clock |

The top level is `gaito` in cells/gaito.spice, with the port order `vdd vss iref en b0 b1 vtune clkp clkn`. Each block is one file in cells/. The tank and tail coils are lumped models in cells/coils.spice, because the kit has no inductor model.

## Band-select search

A frequency-locked loop outside the IP first picks the band and then closes on vtune. The band-select search in rtl/band_search.sv (synthesisable SystemVerilog) picks the band. It is clocked by the loop's reference and placed beside the oscillator, outside the drawn core.

| port | direction | description |
|---|---|---|
| clk_ref | input | the loop's reference clock, 100 to 200 MHz |
| rst_n | input | reset, asserted asynchronously and released synchronously in each clock domain |
| start | input | a rising edge starts a search; synchronous to clk_ref, ignored while busy |
| fdiv | input | the carrier divided by the loop's divider N (N = 64 gives 200 to 245 MHz) |
| target[15:0] | input | the fdiv count of the wanted carrier in one window, taken at start |
| band[1:0] | output | to b1 and b0; 2 after reset |
| hold_vtune | output | high while a search runs; the loop must then hold vtune at 0.6 V |
| busy, done | output | a search runs; the last search has ended and band holds its result |
| error | output | the last search saw a count below MIN_COUNT and ended on band 2 |
| outside | output | the last search's target lies beyond the reach of the highest or lowest band |

On a start edge the search raises busy and hold_vtune and waits SETTLE (1024) reference cycles. This is the loop's settling requirement. From wherever a previous lock left it, vtune must be within 10 mV of 0.6 V after 1024 reference cycles, which a first-order hold with a time constant up to 1.31 µs meets at 200 MHz. For each band in turn the search then sets band, waits BAND_WAIT (64) cycles for the band switch rail, counts fdiv edges over WINDOW (1536) cycles, and reads the count READ_WAIT (16) cycles after the window closes. It keeps the band whose count is nearest the target, sets band to it, lowers hold_vtune and busy, and raises done. A search takes 7499 reference cycles, 48.0 µs at 156.25 MHz and 37.5 µs at 200 MHz. The target is the wanted carrier's count, f0 · 1536 / (64 · f_ref) rounded, 1672 for 13.93 GHz at 200 MHz. The carrier settles with vbp and vvar over about 100 µs after each enable (see Results), so the loop starts a search at least that long after an en edge or tracks the drift.

The count's error is at most ±2 counts (quantisation and the synchronisers). The smallest step between adjacent bands at mid-tune is 227 MHz, between bands 1 and 2 at fast (model, make model), which is 27 counts at 200 MHz and 35 at 156.25 MHz, so the error is at most 7.3% of the step. fdiv is counted in Gray code in its own domain, and the reference domain reads the count with no handshake, so a stopped fdiv cannot hang the search. A count below MIN_COUNT (half the window, so half the count of 12.8 GHz at 200 MHz) ends the search on band 2 with error raised, and a target beyond the outer bands ends on the nearest band with outside raised. A band change pulls vsw, the band switch rail of the bias block, down by about 0.3 V, and the carrier settles within 0.01% in 206 ns at tt and 222 ns at slow_cold (band_step, extracted core, run by hand), which BAND_WAIT covers.

A band picked at one temperature need not hold the target at another. Between slow_cold and slow (ss, 1.14 V, -20 and 85 C) the ends of the bands' 0.1 to 1.1 V spans move by 26 to 52 MHz, every one lower when hot (tune, extracted core, make corners). A target near the edge of the picked band's span can leave it as the temperature moves, and the loop then rails vtune and loses lock, so the search is run again after the temperature has moved.

| figure | limit | value | source and run |
|---|---|---|---|
| failed searches of the testbench | 0 | **42** of 1321 | RTL in Icarus, `make search` |
| of those, searches that no band could pass | | 33 | RTL in Icarus, `make search` |
| longest search (µs) | | 48.00 | RTL in Icarus, `make search` |
| outputs unknown after reset | 0 | 0 | RTL in Icarus, `make search` |
| worst setup and hold slack at the slow library (ns) | at least 0 | 0.256 | routed logic, `make flow` |
| worst setup and hold slack at the fast library (ns) | at least 0 | 0.110 | routed logic, `make flow` |
| routing, DRC and antenna violations | 0 | 0 | routed logic, `make flow` |
| die area (µm²) and cells | | 71396 and 2006 | routed logic, `make flow` |

The testbench (benches/band_search_tb.sv, `make search`, and the bench band_search of the sign-off) drives the logic from a behavioural oscillator built on the model's band table (benches/band_table.txt, written by `make model`), with the reference at 156.25 and 200 MHz. It runs 41 targets over 13.6 to 14.4 GHz at each corner, again with every band moved by a fixed-seed random amount of up to ±3%, each from vtune at 0.1 and at 1.1 V, and the cases of defined behaviour: start while a search runs, reset in the middle of one, fdiv stopped in a window or at reset release, and targets below and above every band. A search fails when the chosen band's span at 0.1 to 1.1 V misses a target that another band's span holds, or when it ends on a band other than the nearest at mid-tune by more than twice the count's error. Every failure is of the first kind. The bands reach 0.9 to 1.9% above their mid-tune carrier and 2.4 to 3.1% below it, so a target just above the top of the nearest band can lie within reach of the band above only, while that band is farther at mid-tune by more than twice the count's error. No band passes both rules in 33 of the 42 failed searches, so the row band_search_bench stays in signoff/pending (see the design notes' Band-select search).

The flow (`make flow`, and the bench band_flow of the sign-off) is the kit's stock OpenROAD flow driven by gaito/flow.py with flow/config.mk and flow/band_search.sdc. clk_ref runs at 5 ns and fdiv at 4.0 ns, asynchronous to each other, with a 5% derate, and the final database is timed at the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, one at a time. Its DRC is the platform's KLayout deck without the chip-level density rules, which hold over windows larger than the block. `make search_tt` runs the logic in ngspice's d_cosim on the whole circuit at tt (runs/search_tt.md). Its 80 ns leave 1 ns for each band change, far short of the rail's settling, so both of its searches end on band 3.

## Set up and test

```
make tt
make test
```

`make tt` is the main job: it draws the core, makes a Python environment in .venv with numpy, scipy, matplotlib and pytest, and runs the whole circuit at typical (band 2, vtune 0.6 V) on the extracted core. `make test` runs the measurement code's tests. CI (.ci/run) runs `make test`, `make layout` and then `signoff run` on every configuration in signoff/.

The project needs ngspice 45, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in signoff/pending.

## Make targets

| target | what it does |
|---|---|
| `make tt BAND=2 VTUNE=0.6` | start-up, frequency and buffer swing of the whole circuit at typical |
| `make corners` | `signoff run` on signoff/gaito.toml (every row at the four corners and the mismatch run, on the extracted core), kept in runs/ whether it passes or not |
| `make cv` | the large-signal tank capacitance against vtune at tt and slow_cold, drawn into doc/cv.png |
| `make test` | the measurement code's tests |
| `make signoff` | `signoff run` on every configuration |
| `make layout` | the core's GDS from layout/core.tcl in Magic, its check of the wide-line space rules, and doc/layout.png |
| `make pex` | the extracted core, and osc at tt on it |
| `make crossings` | the shortest bench of each block at the corner crossings, kept in runs/crossings.md |
| `make pn` | the phase-noise estimate at the four corners (with the plain-capacitor tail at tt), kept in runs/pn.md |
| `make model` | the frequency model against a whole-circuit transient at the four corners, kept in runs/model.md, and the band table of the band-select search's testbench |
| `make search` | the band-select search's testbench in Icarus |
| `make flow` | the band-select search through the stock OpenROAD flow, and doc/band_search.png |
| `make search_tt` | the band-select search in ngspice's d_cosim on the whole circuit at tt, kept in runs/search_tt.md |
| `make datasheet` | doc/datasheet.md and its plots from the output of `make corners` |

The mismatch run on duty cycle (30 fixed seeds at tt) is part of `signoff run`. The benches dfdi, restart's hand runs, buffer_tran and varactor_cv are run by hand (`signoff sim signoff/gaito.toml BENCH --corner ...`); no row of the specification uses dfdi, buffer_tran or varactor_cv, so `signoff run` leaves them out.
