# Design notes

These notes hold the measured values that replace the plan's hand estimates, and every design failure met so far with its cause and fix. Figures up to the Supply pushing section's hand-run table are from schematic simulations in ngspice with the kit's corner models. From the regulated tail on, figures come from `make corners` (`signoff run signoff/gaito.toml --out build/corners`, kept in runs/corners.md), in which the core is extracted from its layout (capacitance only) and the bias and buffer are schematics, unless a note says otherwise. The run that made each figure is named beside it.

## Thresholds and lengths at slow_cold

The gate voltage needed for a given gm/ID was read from a DC sweep of 10 µm devices at slow_cold (ss, -20 C, VDS 0.6 V).

| device | length (µm) | VGS at gm/ID = 15 (V) | ID/W there (µA/µm) | VGS at gm/ID = 10 (V) | ID/W there (µA/µm) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 0.13 | 0.57 | 8.7 | 0.67 | 29 |
| sg13_lv_nmos | 0.30 | 0.46 | 6.9 | 0.55 | 20 |
| sg13_lv_nmos | 0.50 | 0.43 | 5.4 | 0.51 | 14 |
| sg13_lv_pmos | 0.13 | 0.60 | 4.6 | 0.68 | 12 |
| sg13_lv_pmos | 0.30 | 0.55 | 2.0 | 0.63 | 5.2 |
| sg13_lv_pmos | 0.50 | 0.54 | 1.3 | 0.62 | 3.4 |

A longer NMOS gains about 0.1 V of threshold between 0.13 and 0.3 µm. The PMOS gains almost nothing from length. At gm/ID of 10 the two devices alone need 1.22 V at 0.3 and 0.13 µm, so at slow_cold the core always runs with the pair in moderate inversion and the tail out of saturation. The NMOS pair was therefore given 0.2 µm and the PMOS pair the minimum length.

## Core sizing

| part | size | reason |
|---|---|---|
| NMOS pair | 24/0.2 µm, 6 fingers | starts at slow_cold inside the tank budget |
| PMOS pair | 60/0.13 µm, 15 fingers, wells on vnw | lowest VSG for its capacitance, forward body bias of about 0.25 V |
| tail | 640/0.3 µm, 40 fingers of 16 µm, gate vbp | headroom and loop gain at the slow corners, and four times the gate area of the first tail for less flicker noise |
| en switch | 480/0.13 µm PMOS, 40 fingers of 12 µm, on the tail's drain side | small kick on vbp at en edges, a few mV of drop |
| enable inverter | 4/0.13 µm NMOS and 8/0.13 µm PMOS | drives the switch gate |
| replica | 32/0.3 µm and 24/0.13 µm, two fingers of each, gate vbr | carries a twentieth of the tail at the same VSG and VSD |
| trickle device | 0.5/1 µm PMOS, on while en is low | keeps tail and com charged |
| Ctf | cap_cmim 36 × 36 µm, about 2 pF | shorts tail noise near 2f0 |
| varactors | 20/0.35 µm NMOS, 10 fingers, per side | tuning of about 4% per band |
| Cc | cap_cmim 15.2 × 15.2 µm, about 0.35 pF | four times the varactor maximum |
| Rb | rppd 0.5/5.6 µm, about 3 kΩ | low noise on the varactor gates (RV-5) |
| band bank | cap_cmim 5.2 µm (bit 0) and 7.2 µm (bit 1) squares, NMOS switches 20/0.13 and 40/0.13 µm with gates at vsw | steps of about 2% |
| tank coil | 521 pH differential, 3.06 Ω, 15 fF per terminal | centres the bands on the extracted core (RV-4) |
| tail coil | 430 pH, 7.57 Ω, 5 fF per terminal | resonates with com near 28 GHz |

The first core used 16/0.13 µm NMOS and 40/0.13 µm PMOS pairs with a 500 pH coil. It ran at 18.7 GHz, and at slow_cold it did not start. The pairs were widened, the NMOS length raised to 0.2 µm, and the coil moved to 625 pH, then to 590 pH with the larger band capacitors, to 515 pH on the extracted core, to 523 pH for the margins below, and to 521 pH for the body-biased core, whose highest carrier at fast came to 14.614 GHz at 523 pH (1.49% above 14.4 GHz, tune at fast by hand).

## Measured values at the DC point and in oscillation

The loopgain bench compares the real part of the tank admittance with en high and with en low at the DC point. The osc bench prints the mean tail VSD, the core current, the hold of the tail regulation and the well junctions' forward bias in steady oscillation (band 2, vtune 0.6 V). All from the last make corners (runs/corners.md), on the extracted core with the 521 pH coil, the PMOS pair's wells on vnw and the fourfold tail.

| figure | tt | slow | fast | slow_cold | run |
|---|---|---|---|---|---|
| small-signal loop gain at the DC point | 3.05 | 2.19 | 3.66 | 2.00001 | loopgain |
| tank parallel resistance (Ω, differential) | 549 | 509 | 595 | 531 | loopgain |
| mean tail VSD in oscillation (mV) | 252 | 141 | 354 | 110 | osc |
| core current (mA) | 1.23 | 1.16 | 1.33 | 1.24 | osc |
| settled tank amplitude (mV, differential peak) | 769 | 723 | 801 | 799 | osc |
| hold of the tail regulation (V) | 0.931 | 0.987 | 0.882 | 1.021 | osc |
| mean forward bias of the PMOS pair's sources on com against vnw (mV) | 246 | 256 | 241 | 265 | osc |
| peak forward bias of the well junctions, en low to steady oscillation (mV) | 389 | 365 | 370 | 396 | osc, row well_forward_bias |
| supply current with en low (mA) | 0.511 | 0.499 | 0.525 | 0.497 | osc |
| start-up at band 2, 0.6 V (ns) | 3.00 | 4.51 | 2.35 | 4.41 | osc |
| start-up at band 3, 0.1 V (ns) | 3.67 | 6.75 | 2.90 | 7.37 | osc, row startup_band3 |

The loop gain of the plan (at least 3 at slow_cold) is missed there, and the project row (at least 2) is met at slow_cold by 0.00001, no margin to speak of: with the devices' drain and source buses 0.03 µm closer (against the kit's M3.e) the same make corners gave 1.997. At the DC point of a core that does not oscillate both pairs' thresholds at -20 C fill most of the 1.14 V supply, and the pairs sit near weak inversion. The one lever left inside this issue's bounds was more forward bias of the PMOS pair's wells, and it is bounded by the 400 mV held for latch-up (see Headroom from body bias and the design failures).

## Headroom from body bias

The four project rows that missed at the slow corners (core_supply, loop_gain, startup_band3, restart_long) all came from the 65 to 95 mV left across the tail there. Attempt 1 is the extracted core of the previous sign-off (27.5 and 28.1 %/V, loop gain 1.65 and 1.42, 9.7 and 17.3 ns at band 3, 9.5 and 10.9 ns after a long en-low interval, at slow and slow_cold). Two further attempts were made, each measured by hand with `signoff sim` on the extracted core (bias and buffer as schematics) at slow and slow_cold.

Attempt 2 moved the PMOS pair's wells from com to vnw, a bias-block node at a fixed fraction of the tail level (see Bias), so the pair's sources sit about 0.25 to 0.3 V forward of their wells, and preset the hold from the same tail level while en is low. The n-well diode moved with the wells. Schematic runs at slow_cold gave the oscillating tail node 12 mV lower at 0.14 mA more core current, about 40 mV at equal current, close to the 48 mV that a DC sweep of 10 µm devices gave for 0.3 V of forward bias.

Attempt 3 kept the body bias and made the tail source and its en switch four times wider (640/0.3 and 480/0.13 µm), with the replica in two fingers of each so that it still carries a twentieth of the tail. The wider tail needs less VSD for the same current and runs closer to saturation, and its four times larger gate area lowers its flicker noise (see Phase noise). The tail level was then retuned to the settled hold at every corner and the well bias set to 0.73 of it.

| row (limit) | corner | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| loop_gain (at least 2) | slow | 1.65 | 1.94 | 2.19 |
| loop_gain | slow_cold | 1.42 | 1.77 | 2.00001 |
| core_supply (at most 10 %/V) | slow | 27.5 | 17.2 | 12.5 |
| core_supply | slow_cold | 28.1 | 19.8 | 17.9 |
| startup_band3 (at most 10 ns) | slow | 9.70 | 7.02 | 6.75 |
| startup_band3 | slow_cold | 17.31 | 7.89 | 7.37 |
| restart_long (at most 10 ns) | slow | 9.49 | 4.4 to 4.8 | 4.50 |
| restart_long | slow_cold | 10.90 | 4.4 to 4.8 | 4.41 |
| mean tail VSD in oscillation (mV) | slow | 94 | 126 | 141 |
| mean tail VSD in oscillation (mV) | slow_cold | 67 | 93 | 110 |

Attempt 2's figures are from build/att2 runs of loopgain, osc and push by hand, and attempt 3's from the last make corners on the final circuit (runs/corners.md): the well bias at 0.73 of the tail level, the 18 pF Miller capacitor and the 521 pH coil. By-hand runs of attempt 3 before the well bias went from 0.72 to 0.73 of the tail level gave a loop gain of 2.01 at slow_cold and a core_supply of 20.1 %/V there. The preset brought restart_long within its limit in attempt 2 already, because a long en-low interval now leaves the hold at the tail level instead of the en-low tail voltage.

core_supply still misses at slow and slow_cold after attempt 3 (12.5 and 17.9 %/V), and loop_gain meets its row at slow_cold with no margin (2.00001). The push runs show why the loop cannot hold the current: the replica's current is the hold over the 16 kΩ sink resistor, so when the hold rises with the pairs' common mode (4.7 mV for the 60 mV step at slow_cold) the regulated current rises by the same fraction, and the core current's own rise feeds back through the pairs' common mode (0.32 V/mA there). This amplifies the small difference between the replica's share and the tail's share by about 1.6. A current sink in place of the resistor would remove that gain but raises the regulation's loop gain by 10 to 20 dB, which the phase margin row (60 degrees, 74.6 at fast before) cannot carry without a redesign of the amplifier's compensation. The NMOS pair in the kit's isolated p-well was not tried: its deep n-well needs 2.2 µm of p-well to the vnw well and 3.2 µm between deep n-wells, which would reopen the core's floorplan. The row stays in signoff/pending with its best figure after three attempts.

## Bias

| figure | tt | slow | fast | slow_cold | run |
|---|---|---|---|---|---|
| vbp with the core stand-in (V) | 0.559 | 0.487 | 0.642 | 0.464 | bias_dc |
| stand-in tail current (mA) | 1.24 | 1.05 | 1.46 | 1.07 | bias_dc |
| vvar (V) | 0.890 | 0.975 | 0.816 | 0.940 | bias_dc |
| vvar change per volt of vdd (mV/V) | 4.6 | 15.1 | 8.9 | -4.1 | bias_dc |
| reference current change per volt of vdd (%/V) | 0.04 | 0.07 | 0.03 | 0.06 | bias_dc |
| vvar noise at 1 MHz (nV/√Hz) | 1.23 | 1.17 | 1.36 | 0.82 | bias_noise |
| vbp noise at 1 MHz (nV/√Hz) | 0.50 | 0.47 | 0.56 | 0.35 | bias_noise |
| stand-in tail current noise at 1 MHz (pA/√Hz) | 35.3 | 32.5 | 38.3 | 32.3 | bias_noise |
| vbp step for 25 fC (mV) | 1.27 | 1.16 | 1.41 | 1.16 | bias_kick |

The bias benches hold a stand-in of the core's regulated parts (benches/core_standin.sp): the tail, its en switch and the replica, with the tail node held 0.24 V below vdd. vbp is filtered by 4 MΩ of rhigh and 20 pF of cap_cmim outside the replica loop, a corner near 2 kHz. vvar is filtered by 2 MΩ and 13.5 pF of cap_cmim, near 5.9 kHz. The rows vvar_supply, vvar_noise and enable_kick hold the bias figures at every corner.

The tail level vpre is a stack of one PMOS diode (1/0.3 µm, well at its source) on one NMOS diode (0.5/4 µm), fed with 2.8 µA from a copy of the bias's iref-derived PMOS diode. It presets the hold while en is low, and 0.73 of it, through 270 and 730 kΩ of rhigh with 5.4 pF of cap_cmim (a corner near 135 kHz), is the PMOS pair's well bias vnw. The stack's sizes were chosen from operating points of the bias alone against the settled holds of the body-biased core with the first tail (osc, build/att2 runs): 0.958, 1.001, 0.894 and 1.074 V at tt, slow, fast and slow_cold with a 5 µA feed and the pairs' own lengths, which put the hold 56 mV above its settled value at slow_cold, far enough to rail the regulation (vbp at 35 mV) while en is low; the final stack gives 0.950, 0.989, 0.883 and 1.023 V, within +21 to -2 mV of those holds. A resistor feed from vdd was tried first and moved the level by about 0.3 V per volt of supply.

## Large-signal tank capacitance

The plot below was made by `make cv` on the first circuit's schematic, before Rb, the band bank and the coil changed, and has not been remade. The varactor_cv bench drives the tank nodes of the core, held off, with a 14 GHz sine of the amplitude that osc measured (0.40 V per side at tt, 0.35 V at slow_cold) and takes the capacitance from the quadrature current at the carrier. The plot holds the core's side of the tank only (pairs, varactors, band bank at code 2 and wiring), without the buffer and the coil. The swing spreads the varactor's step over 0.1 to 0.9 V. `make cv` remakes the plot below.

![Tank capacitance per side against vtune](cv.png)

## Benches

The whole-circuit benches share benches/whole_circuit.sp, which holds the sources of a system and the buffer's load. Since the tail regulation keeps its hold from earlier operation and settles over 400 ns (the hold) and 80 µs (vbp), far longer than a transient, every whole-circuit run starts with the hold set by .ic where the bench has found it: the mean tail voltage of steady oscillation. osc searches it with up to eight reference runs of 8 ns (secant steps on the mean tail voltage over the last 3 ns, 0.2 mV), from the settled hold of the nominal die at the corner (hset, a table by supply and temperature from the osc runs of make corners in benches/hold_start.sp, which the fixture and tailloop include, and which a test compares with the same table in the tuning code) with a Newton first step on the measured slope of the map (the mean tail voltage moves 0.51 to 0.62 V per volt of hold). Each reference run starts from the operating point with en high and a 120 fC kick across the tank (kickq of the fixture), so it does not wait for a start-up from the seed. The body-biased core with the fourfold tail overshoots its settled swing by about 15% in the first nanosecond and then settles more slowly than the first core (at tt the envelope still fell by 1.2% over 3 to 6 ns and the carrier at fast moved 2.5 MHz between the windows ending at 6 and 9 ns, hand runs), so the reference runs were lengthened from 6 to 8 ns, tune's and push's from 9 to 12 ns and pn's settle runs from 6 to 8 ns, and the kick cut from 150 to 120 fC. The mean tail voltage still creeps by about 0.5 mV between 6 and 12 ns (hand runs at tt), so the short runs settle the hold slightly above the 12 ns runs of the first sign-off (0.96741 against 0.96681 V at tt with 8 ns runs), about 0.3 MHz of carrier for 0.6 mV. The last reference run is the reference of the start-up run from en low, which starts from the seed alone. tune and push settle the hold the same way to 0.05 mV in 12 ns runs with the same kick, and take their carriers and currents from the last 3 ns. A hold left 0.05 mV off its map is about 0.1 mV off its fixed point, about 0.25 µA of core current (2.5 mA per volt of hold at tt) and 0.1 MHz of carrier at -332 MHz/mA, so up to about 3 MHz/V of the pushing figure when the two supply points err in opposite directions; the known-answer test of push allows the same bound for its stand-in.

The seed current across the tank is a trrandom source of 1.17 µA rms with a new value every 10 ps, the white density 4kT/Rp of a 600 Ω tank up to 50 GHz. osc, tune, push and restart run trapezoidal integration with a 2 ps step limit; the pn bench's runs use gear at 2 ps (see Phase noise) and the model bench's block decks gear at 1 ps. Hand runs at tt on the extracted core (6 ns from the 150 fC kick, not part of the project) read the carrier at 13.9924 GHz with gear at 0.5 ps, 13.9665 with gear at 1 ps, 13.8917 with gear at 2 ps, 13.9922 with trapezoidal integration at 1 ps and 13.9653 with trapezoidal integration at 2 ps. Trapezoidal integration at 2 ps thus reads the carrier as gear at 1 ps did, about 27 MHz (0.2%) below the fine-step value, with 10833 solver iterations against 19589. The first benches used gear for its robustness with the kit's MOS (Tool notes, on 'timestep too small'); with trapezoidal integration every run of make corners (the osc runs at the four corners and band 3, the 30 mismatch samples, tune, push and restart) completed, and every figure moved by less than 3% from the gear runs (runs/corners.md against the previous commit's). The offset is far inside the 1.7% margins of the coverage rows and cancels in pushing.

The extracted core has 191 MOS devices, one for each drawn finger (the tail and the en switch are 42 each with their replicas), against 23 in the schematic core, and the device models take most of a whole-circuit run. The deck benches (osc, restart, powerup, loopgain, tailloop) simulate the extracted netlist as signoff writes it. The command benches (tune, push, pn, model, dfdi) simulate it with each set of identical parallel fingers joined into one instance with m set to their count (gaito/netlist.py): instances in one subcircuit with the same four nets, model and parameters, which leaves 94 of the 232 MOS instances of the whole circuit. Parallel identical devices carry the same current, charge and noise as one with m, and in hand runs at the extracted core's bias the joined netlist gave the mean tail voltage and tank node over 1 to 2 ns within 1e-7 V of the unjoined one, in 4.6 s against 11.3 s, and the same td noise at 1 MHz at one of pn's fast bias points (7.73027e-11 against 7.73027e-11). push at tt gave 18.69 MHz/V and 5.57 %/V joined against 18.86 and 5.59 unjoined (`signoff sim` against make corners, the difference from the two runs' step sequences). Between the two make corners of the final circuit, unjoined and joined, pn at fast printed the en switch's own noise as 69.069 and 69.070 pA/√Hz, so the joined instances' noise scales with m, and push's four corners took 1415 and 696 s, pn's 5654 and 2677 s. Under a mismatch header each finger draws its own deviation, so there the netlist is used whole; no command bench runs mismatch samples.

tailloop breaks the regulation loop between the amplifier output and the replica gate, with the hold forced to the corner's settled hold and a 20 Ω resistor across the tank so that the core does not oscillate at its DC point. restart starts the whole circuit with en high, takes en low for 5 ns and high again, and in a second run starts it from the end state of a long en-low interval.

## Supply pushing

Attempt 1 was the first circuit, with 822 to 1961 MHz/V (make corners, schematic). Attempts 2 and 3 split the remaining paths and tried a regulated tail. The figures of this section are from hand-run transients of the whole schematic at band 2 and vtune 0.6 V, 60 mV toward nominal, with an ideal 50 µA reference into iref so that the bench mirror is out of the figure. They were not run through signoff, and the scripts that ran them are not part of the project. The core current is the mean coil voltage over whole carrier cycles, because a window that cuts a cycle leaves a residue of the coil's 2f0 voltage of about ±3%.

| case | corner | pushing (MHz/V) | core current change (%/V) |
|---|---|---|---|
| first circuit | tt | -1344 | -101 |
| band-switch gates and plate bias on vsw, Rb 3 kΩ | tt | -1178 | -156 |
| attempt 2: replica drain held at a fixed 0.95 V | tt | 74 | -12 |
| attempt 2: the same at 0.98 V | tt | 298 | -41 |
| attempt 2: the same at 1.02 V | tt | 533 | -104 |
| attempt 2: the same at 0.96 V | slow_cold | -610 | 127 |
| attempt 3: replica drain held at the sensed tail node | tt | -14 | -0.3 |
| attempt 3, 160 µm tail | tt | 53 | -5.5 |
| attempt 3, 160 µm tail | slow | -20 | 1.0 |
| attempt 3, 160 µm tail | fast | -28 | 0.9 |
| circuit as it stands (diode bias, 160 µm tail) | tt | -1525 | -175 |

Moving the band-switch gates and the off-state plate bias from vdd to vsw (the vss-referenced top of the vvar stack) cut the band path.

Attempt 2 added a one-finger replica of the tail and its switch, with an amplifier that sets vbp so that the replica carries a tenth of the core current while its drain sits at a fixed reference. The tail sits in triode with 120 to 200 mV across it, so a replica whose drain differs from the real tail node by a few millivolts carries a different share of the current at each supply. The pushing moved by about 10 MHz/V for each millivolt of error, and its zero lay near 0.94 V at tt and above 1.02 V at slow_cold, too far apart for any vss-referenced level.

Attempt 3 held the replica drain at the real tail node, sensed through 200 kΩ and a 2 pF hold capacitor whose switch opens while en is low, and met the limit at tt, slow and fast. Its state differs between the DC point and oscillation (at tt the core carries 0.79 mA at the DC point and 1.11 mA in oscillation), so every transient bench must start with the hold node at the settled tail voltage, found by two to four extra transients. The figures above were taken that way. The amplifiers tried for this loop failed in one of two ways. A two-stage amplifier with a cascoded sink gave 63 to 97 dB of loop gain and no phase margin, because the replica's gain rises by about 40 dB when it saturates (loop broken between the amplifier and the replica gate, en low and at the DC point). A resistor sink and a single degenerated stage were stable (56 to 85 degrees), but gave only 6 to 13 dB at slow and slow_cold, where the replica sits 70 mV from vdd and its gate has little control, and ran out of range at the top of vbp at tt. The circuit now uses a third amplifier: NMOS followers move rep and hold down to a PMOS input pair, a second stage drives the replica gate (vbr) with Miller compensation (6 pF and 5 kΩ), and the 4 MΩ and 20 pF vbp filter sits outside the replica loop, so the loop's bandwidth does not reach the real tail at 1 MHz. A 16 kΩ resistor sinks the replica current and bounds the replica's gain when it saturates. With the loop broken between the amplifier and the replica gate and the hold held at its settled level, hand-run .ac gave 65 dB and 79 degrees at tt, 73 dB and 74 degrees at fast, 44 dB and 90 degrees at slow_cold and 39 dB and 90 degrees at slow. The hand-run transients then gave -42, -115, -36 and -88 MHz/V at tt, slow, fast and slow_cold (schematic, one hold for both supplies), with the core current moving 4.8, 13.5, 1.6 and 14.5 %/V. On the extracted core of the last make corners (runs/corners.md; 521 pH coil, wells on vnw, fourfold tail) push gives the figures below, each at the band and vtune that its search put within 100 MHz of 14 GHz, with the hold settled at both supplies. Pushing is met at every corner. The core current's change per volt misses the project row of 10 %/V at slow and slow_cold; the Headroom from body bias section gives the three attempts and the cause, and the row stays in signoff/pending.

| corner | band, vtune (V) | pushing (MHz/V) | core current (mA, first and second supply) | core current change (%/V) |
|---|---|---|---|---|
| tt | 2, 0.600 | 18.7 | 1.209, 1.205 | 5.6 |
| slow | 2, 0.750 | 12.8 | 1.156, 1.165 | 12.5 |
| fast | 2, 0.600 | 46.7 | 1.262, 1.257 | 6.3 |
| slow_cold | 2, 0.600 | 38.9 | 1.224, 1.237 | 17.9 |

## Loop gain and the band bank

The band switches now see vsw (0.82 to 0.94 V) on their gates instead of vdd, so their on-resistance rose and Rp fell from 741 to 609 Ω at tt. Doubling both switches restored it (731 Ω). The tail was doubled to 160/0.3 µm to raise the DC current at slow, and the gate resistors were set to 10 kΩ of rppd as a middle point between their noise and the tank loading. The loopgain bench then gives 3.39 at tt, 2.04 at slow, 5.27 at fast and 1.81 at slow_cold (`signoff sim signoff/gaito.toml loopgain`, schematic, before the band capacitors were enlarged), so slow_cold is still short of 2. A 240 µm tail gave only 1.93 there, because at the DC point the pairs sit in weak inversion under a stack that fills the supply. The band capacitors were enlarged by about 27% (5.2 and 7.2 µm squares) and the tank coil moved to 590 pH, which put band 3 at 0.1 V at 13.21 GHz at slow_cold and band 0 at 1.1 V at 14.65 GHz at fast (hand-run transients, schematic).

Rb then went to 3 kΩ of rppd for its noise (RV-5), and with the regulated tail, the body bias and the extracted core the DC loop gain is as the table of Measured values gives (2.00001 to 3.66, make corners).

## Tuning range and margins

tune runs each band at vtune 0.1 and 1.1 V at every corner (make corners, extracted core). With the 515 pH coil that the diode-biased circuit's extraction had set, fast's lowest carrier was 13.465 GHz, a margin of 1.0% below 13.6 GHz (first signoff run of the regulated circuit, build output not kept). Every carrier scales as the inverse root of the coil, so a factor of 0.9925 balances fast's margins at both ends: the coil is now 523 pH, its 3.07 Ω keeping Q. With the PMOS pair's wells on vnw the highest carrier at fast fell to 14.614 GHz (tune by hand), 1.49% above 14.4 GHz, so the coil went to 521 pH with 3.06 Ω. The margins in the last make corners are:

| corner | lowest carrier (GHz) | margin below 13.6 GHz | highest carrier (GHz) | margin above 14.4 GHz | smallest overlap (MHz) |
|---|---|---|---|---|---|
| tt | 13.323 | 2.0% | 14.763 | 2.5% | 235 |
| slow | 13.239 | 2.7% | 14.829 | 3.0% | 185 |
| fast | 13.368 | 1.7% | 14.664 | 1.8% | 279 |
| slow_cold | 13.280 | 2.4% | 14.860 | 3.2% | 201 |

At tt, band 2 runs from 13.606 GHz at 0.1 V to 14.152 GHz at 1.1 V, a mean tuning gain of 0.55 GHz/V, and osc's nominal setting (band 2, 0.6 V) gives 13.949 GHz.

## Tail regulation loop

tailloop (the last make corners, extracted core, 18 pF Miller capacitor) breaks the loop between the amplifier output and the replica gate, with the hold at the corner's settled hold.

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| loop gain at 100 Hz (dB) | 53.9 | 72.4 | 50.4 | 76.3 |
| unity-gain frequency (MHz) | 2.84 | 0.90 | 4.32 | 0.93 |
| phase margin (degrees) | 62.9 | 74.7 | 68.4 | 84.7 |
| replica drain against the hold (mV) | -0.8 | -1.7 | -0.4 | -0.8 |
| vbp 800 µs after release from vdd, against its operating point (mV) | 0.09 | 0.39 | 0.005 | 1.98 |
| the same from vss (mV) | -0.14 | -0.49 | -0.009 | -2.05 |

The row tail_phase_margin holds the phase margin to 60 degrees. The transients release vbp from vdd and from vss with the loop closed and the hold at its settled value, and both reach the operating point; the 2 mV left at slow_cold after 800 µs is the 80 µs vbp filter's tail with the loop's low gain there. These runs hold the hold, so they do not show the slow outer path through the tail node; that path's gain is the slope of the hold map, 0.51 to 0.62, below one at every corner, so it converges.


## Restart after en low

restart (the last make corners, extracted core) gives the start-up from en rise to 90% of the final amplitude:

| case | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| en low for 5 ns, from steady oscillation (ns) | 2.95 | 4.26 | 2.41 | 4.33 |
| vbp change over those 5 ns (mV) | 5.9 | 4.1 | 8.1 | 3.9 |
| after a long en-low interval (ns) | 2.96 | 4.50 | 2.34 | 4.41 |
| hold at the end of a long en-low interval (V) | 0.950 | 0.989 | 0.882 | 1.023 |

While en is low the hold is preset through a PMOS switch to the tail level of the bias block, so after a long interval it sits at that level instead of leaking to the en-low tail voltage, as it did before the preset (0.639 V at tt and 0.827 V at slow_cold, which took the restart at slow_cold to 10.9 ns). The level lies 1 to 19 mV above the settled hold (the table's last row against the hold of Measured values), so the restart after a long interval takes about as long as the start-up from a settled hold. The run starts from the operating point with en low, which the preset now fixes.

## Power-up

The powerup bench (benches/powerup.sp, gaito/powerup.py) starts the whole circuit from an all-zero state (uic) and ramps the supply to the corner's vdd in 10 µs. In the first case en stays low through a 2 ms quiet run, with long gear steps and the seed silent, and the post step finds when vbp, vvar, vbr and the hold stay within 1 mV of their final values; a start-up run then takes the slow nodes from the end of the quiet run and raises en. In the second case en follows the supply through the ramp, and the start-up run begins where vbp has fallen near its operating point. From the last make corners (extracted core):

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| bias settling from the start of the ramp (µs) | 571 | 691 | 425 | 894 |
| start-up from the en edge after it (ns, row startup_powerup) | 3.57 | 6.05 | 2.64 | 5.99 |
| 90% amplitude from the start of the ramp, en high throughout (µs) | 395 | 404 | 300 | 424 |

The bias settling is set by vbp's 2 kHz filter and the hold's preset, so a system waits about 1 ms after the supply is up before it raises en, which the datasheet's Power-up section states. With en high through the ramp the core starts once the bias is up, and the carrier moves while vbp settles.

## Core current to frequency

On the first regulated circuit, before the body bias and the fourfold tail, dfdi (run by hand: `signoff sim signoff/gaito.toml dfdi --corner tt,slow` and `--corner fast,slow_cold`, extracted core) steps the hold by ±3 mV at band 2 and 0.6 V, since a resistor in the bias, not the reference, now sets the core current: the carrier moves -332 MHz/mA at tt (1.243 to 1.256 mA, 13.976 to 13.972 GHz), -225 MHz/mA at slow, -411 MHz/mA at fast and -305 MHz/mA at slow_cold. The first circuit gave -600 to -735 MHz/mA. tt and fast stay above the 300 MHz/mA aimed at in RV-2. vvar moves at most 0.08 mV between the two runs, so the figure is the pairs' and the tail node's own, not the varactor bias. Which parts of the tank cause the rest (varactor_cv at two amplitudes) was not run on this circuit. On the final circuit pn prints df/dI from hold steps of both signs at the setting nearest 14 GHz: -451, -447, -517 and -358 MHz/mA at tt, slow, fast and slow_cold (make corners), about half again the first circuit's; which parts of the tank carry the rise was not traced (see Phase noise).

## Mismatch

The mismatch run of the last make corners (30 fixed seeds at tt, osc at band 2 and 0.6 V, extracted core) gives:

| figure | least | greatest | standard deviation |
|---|---|---|---|
| hold (V) | 0.922 | 0.939 | 0.005 |
| core current (mA) | 1.207 | 1.306 | 0.028 |
| carrier (GHz) | 13.922 | 13.979 | 0.015 |
| duty cycle (%) | 49.26 | 50.44 | 0.34 |
| start-up (ns) | 2.83 | 3.46 | 0.16 |

The core current spreads by 2.3% (one standard deviation) and the carrier by 15 MHz. Which devices cause the current's spread was not run. Start-up at band 3 and 0.1 V under 12 mismatch samples at slow_cold, where the loop gain is smallest, was run once outside CI (`signoff sim signoff/gaito.toml osc --corner slow_cold --samples 12 --at band=3 --at vtune=0.1 --at stop_ns=22`, extracted core, fixed seeds): the samples start in 5.94 to 6.87 ns against 7.33 ns for the nominal die, their holds settle at 1.022 to 1.034 V, the wells' forward bias peaks at 378 to 387 mV, and the duty cycle stays within 48.96 to 50.05%. The samples use the kit's mismatch library for ss, whose mean devices differ a little from the ss corner's, which may be why every sample starts faster than the nominal die. The same run reports function_tt as missed at 13.26 GHz, because that row is defined at band 2 and 0.6 V and this run is at band 3 and 0.1 V.

## Crossings

`make crossings` ran bias_dc, bias_kick, buffer_tran and osc (extracted core) at slow_cold and at the crossings fast_hot_low (ff, 1.14 V, 85 C), slow_fast_passives (ss with bcs passives, 1.14 V, 85 C) and fast_slow_passives (ff with wcs passives, 1.26 V, -20 C), outside CI, on the final circuit, and kept the result in runs/crossings.md. Every row holds at every crossing. The carrier at band 2 and 0.6 V stays between 13.90 and 14.02 GHz, start-up takes at most 4.41 ns (7.37 ns at band 3 and 0.1 V, slow_cold), vvar moves at most 21.7 mV/V (slow_fast_passives), and the wells' forward bias peaks at 396 mV (slow_cold) against the 400 mV held for latch-up.

## CI time

The first CI run with the pn and model benches (.ci/run on a clean clone, empty HOME, 8 cores) took 45 minutes 31 seconds against the 30 minutes aimed at, with about 270 core-minutes of transients. The benches were then shortened: a 120 fC kick across the tank (kickq of the whole-circuit fixture) starts every run that begins with en high near its settled swing; osc, tune, push and restart integrate with the trapezoidal rule at a 2 ps step instead of gear at 1 ps (see Benches), with the same carrier to about 1 MHz and about half the solver iterations; pn's impulses are 1.1 ns apart on the tank nodes and 1.5 ns on the tail node; and .ci/run runs signoff/core.toml beside signoff/gaito.toml. The make corners after those changes took 28.6 minutes and about 151 core-minutes.

This issue's benches added pn at every corner, the powerup bench and two restart cases, and the body-biased core's slower settling lengthened every reference run (see Benches), while the fourfold tail and en switch brought the extracted core from 143 to 191 devices. The first make corners of the final circuit took 53.9 minutes and 312 core-minutes (user time of `/usr/bin/time make corners`), pn at tt alone 32 minutes on one core. The command benches now join the extracted netlist's identical parallel fingers (see Benches), and the last make corners took 37.1 minutes on 8 cores, the spec group 2066 s and its faults 159 s, and 232 core-minutes:

| bench | core-minutes | runs |
|---|---|---|
| osc, 30 mismatch samples at tt | 78.2 | each up to three 8 ns reference runs and a 14 ns start-up run, on the netlist as extracted |
| osc, four corners at band 2 and at band 3 | 22.2 | band 3's start-up runs are 22 ns |
| pn, four corners (and the plain variant at tt) | 44.6 | pn at tt 15.1 minutes, the longest single job |
| powerup | 21.8 | two runs of about 1 ms a corner |
| tune | 17.6 | |
| restart | 17.4 | |
| push | 11.6 | |
| model | 5.0 | |
| tailloop, loopgain and the bias benches | 5.4 | |

The figures are each run folder's span of file times, summed by bench. 232 core-minutes is half again the 150 aimed at: a machine with 2 cores would spend about 116 minutes in the simulation alone, at the edge of CI's 120-minute limit, so the overrun stays in signoff/pending (sign_off_time). The deck benches take 145 core-minutes on the netlist as signoff extracts it, one device a drawn finger, and the mismatch samples cannot be joined since each finger draws its own deviation. Two CI runs of the last commits (.ci/run on a clean clone, empty HOME, 8 cores) took 35 minutes 43 seconds and 226 core-minutes, and 38 minutes 24 seconds and 237 core-minutes, with the gaito spec group at 1958 and 2059 s, against the 30 minutes aimed at. The band-select search then added its testbench (about 6 core-minutes in Icarus), the planted fault's rerun of it (about 6) and the flow (6.8 minutes on two threads), and the make corners of this commit took 41.7 minutes on 8 cores, the spec group 2221 s and its faults 279 s, and 250 core-minutes. On a machine with 2 cores that is about 125 minutes of simulation, past CI's 120-minute limit. CI on a clean clone of that commit took 39 minutes 30 seconds and 247 core-minutes, with the gaito spec group at 2064 s and its faults at 252 s, and on the clean-up after it 42 minutes 1 second and 262 core-minutes (2205 and 262 s). signoff started the pn runs after osc's mismatch samples in this run (pn at tt at 15 minutes in), and pn at slow_cold, started last, set the end of the spec group. The levers left are fewer reference runs a mismatch sample (each settles its own hold from the nominal die's, up to three runs) and a tail and en switch drawn in fewer, wider fingers, which would cut the extracted core's device count by about a fifth. CI on a clean clone of the commit that copies the locked limits' new definition of band_search_bench, with no circuit or bench changed, took 33 minutes 40 seconds and 213 core-minutes (user and system time), with the gaito spec group at 1730 s and its faults at 246 s, and on the documents' last commit 31 minutes 6 seconds and 197 core-minutes (1629 and 200 s), still above the 150 aimed at. On the drawing with its buses spaced for M3.e, two make corners took 43.4 minutes and 269 core-minutes (spec group 2269 s, faults 300 s) and 37.7 minutes and 224 core-minutes (1992 and 263 s), the second with make model's new band table and partly beside make search_tt on two cores; the second's run folders give osc's mismatch samples 93.4 core-minutes, osc at the corners 21.9, pn 35.5, tune 19.4, powerup 16.1, restart 12.8, push 11.7, model 4.1, the band-select search's testbench 5.1 and its flow 5.5. The two runs' figures agree in every row but band_search_bench, which follows the band table; what made the first run 45 core-minutes slower was not traced. CI on a clean clone of the commit with those reruns took 33 minutes 39 seconds and 208 core-minutes of user and system time (the gaito spec group 1704 s, its faults 265 s).

## Frequency model

gaito/model.py gives the carrier as f = sqrt(1/(L·C) − (R/L)²)/2π, with L = 521 pH and R = 3.06 Ω of the tank coil and C half the capacitance on one side of the tank, the sum of eight named parts. The model bench (`signoff sim signoff/gaito.toml model`, one command a corner) first runs a bias operating point, which gives vvar, vsw, vbn, vcmb and the replica's current with the hold at the corner's settled value. Four block decks then run at the corner with the sizes of the model's own table (the sizes of cells/core.spice, which a test compares with that file), each driven differentially at 14 GHz with 0.25 to 0.55 V on each side. Each part's capacitance and conductance are the quadrature and in-phase fundamentals of its drive current. The varactor branch runs at 21 vtune points and the band bits on and off. The pairs sit on the tail coil and Ctf, fed with twenty replica currents, and the buffer runs with the testbench's load. The coil's terminal capacitance and the top level's route capacitors are read from their cells, and only the wiring capacitors of the extracted core (on outp, outn and the branches' inner nets) are taken from the extracted netlist. The swing comes from the model too, by first-harmonic balance of the pairs' negative conductance against the coil's loss and the other parts' in-phase conductance, and it agrees with the transient within 2%.

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| model carrier at band 2, 0.6 V (GHz) | 13.928 | 13.923 | 13.875 | 14.012 |
| transient carrier (GHz) | 13.992 | 13.896 | 14.024 | 14.010 |
| error (%, limit 1.5) | 0.46 | 0.20 | 1.07 | 0.02 |
| pairs (fF a side) | 243.7 | 232.5 | 257.8 | 231.6 |
| varactor branch (fF) | 46.2 | 50.1 | 43.7 | 44.8 |
| band bit 1, on (fF) | 78.8 | 86.2 | 71.2 | 86.2 |
| extracted wiring (fF) | 58.9 | 58.9 | 58.9 | 58.9 |

All figures are from the model bench of the last make corners (runs/corners.md, extracted core for the wiring and the transient, which is a 12 ns run of the tune bench's kind, trapezoidal at 2 ps from the 120 fC kick, with the hold from the corner's table); `make model` was rerun on this circuit, and runs/model.md gives the same figures. The pairs hold almost half of the tank, about twice the plan's budget. The remaining error, the model low by 1.07% at fast, comes from the pairs: with the extracted pair devices (drawn diffusions and dummies) in place of the table's, the pairs' block gives about 12 fF less a side at fast, which the model cannot see because it takes device sizes only from its table. Away from mid-tune the model is looser: at the ends of the tuning range it differs from the tune bench's transients by up to about 1% (band 0 at 1.1 V at fast, doc/datasheet_tuning.png), because the pairs' share and the varactor's large-signal curve move with the swing there. That choice of sizes is deliberate, so that a layout that differs from the design (the planted fault draws bit 1's capacitors at 6.2 instead of 7.2 µm) moves the transient by about 1.8% but not the model, and the model row fails.

## Phase noise

The pn bench (gaito/pn.py, `signoff sim signoff/gaito.toml pn --corner NAME`) makes a model estimate at 1 MHz on the extracted core at every corner, at the band and vtune that push's search puts nearest 14 GHz, and at tt also with a plain capacitor in place of the tail filter. It is not a transient result, because the simulator's devices are silent in transient. Each of its figures is computed from the following runs, all with the hold of the tail regulation settled first (8 ns runs from an operating point with en high and a 120 fC kick across the tank, measured over their last 3 ns; gear at a 2 ps step).

- Impulse sensitivity. Charge impulses of 10 fC (tank nodes) and 40 fC (tail node) are injected at 16 phases in one transient a node, from 5 ns after the kick and 1.1 ns apart (1.5 ns on the tail node, whose shift settles with Ctf and the pairs' common-mode conductance), rounded to whole cycles, with a twin run of opposite charge. In make corners with gaps of 1.2 and 1.8 ns, a tank impulse's shift 1.1 ns after it was within 1% of its value at 1.2 ns, and the tail node's within 3.7% after 1.3 ns and 0.3% after 1.7 ns of its value at 1.8 ns. A remainder passes to the next impulse, whose charge has the opposite sign, so it lowers mostly the tail's mean sensitivity, which the estimate does not use. The twins' half-difference wobbles by up to about 0.8 mrad at slow as their step sequences differ, and 20 fC on the tail node moved the phase by at most 14.6 mrad there; the tail node takes 40 fC, so that the largest settled shifts of every node are more than 30 times the wobble. The settled phase shift is half the difference between the twins' zero crossings, found with a cubic through four samples. The charges alternate in sign from one impulse to the next, because the tail node's sensitivity has a large mean and 16 impulses of one sign piled up more than a quarter cycle of phase. The sensitivity is fitted with seven harmonics and taken on 16 equal phases.
- Device noise. At 16 bias points across the cycle, taken from the settled run, every node with state is held at its instantaneous voltage: outp, outn, tail and the tail device's drain td by voltage sources, whose currents are the short-circuit noise currents, and com, the varactor gates, the band plates, the buffer's gates and the hold through 1 kH, which is open at the frequencies of interest. .noise runs with the bias block inside, so vbp's filter and the tail regulation count.
- Tank term: the cycle mean of (h_p·i_p + h_n·i_n)² at f0, with each tank node's sensitivity less its mean, so the two nodes' correlated currents are weighted together.
- Tank low term: the same with the sensitivities' means, at 1 MHz. It carries the pairs' flicker noise, which moves the tank's common mode and with it the pairs' capacitance.
- Tail term: (h_t less its mean) times the tail and td currents at 2f0, the tail's noise near 2f0.
- Core-current and en switch terms (RV-22): (df/dI)²·S_I/(2fm²) for each low-frequency noise current, carried by the transfer where it enters. A DC current of 20 µA of both signs injected at the tail device's drain td gives td_mhz_per_ma and the share of it that reaches the core (td_core_share), and the same across the en switch gives switch_mhz_per_ma; S_I is the td current's noise at 1 MHz less the en switch's own, which is carried by the switch's transfer. Hold steps of ±4 mV give df/dI per mA of core current (dfdi_mhz_per_ma), which pn prints beside td_mhz_per_ma over td_core_share as their check. The tail's noise at the offset is counted here and only here: the tail term uses the tail sensitivity less its mean, and the tail node's own current at 1 MHz, which holds the pairs' noise returning through the tail coil, is left out. The tank low term's transfer from the tank nodes' mean sensitivity (tank_low_mhz_per_ma) is printed beside that of a common-mode DC current injected on both tank nodes (tank_cm_mhz_per_ma).
- Tuning terms: K²·S/(2fm²) with the local gains from runs at vtune 20 mV higher and with vvar moved about 20 mV by 10 nA, and the densities at 1 MHz of the vtune pin, of the varactor gates' mean and of vvar. Rb's share is the gates' less vvar's, because each Rb tunes one varactor.

| term | tt, filter | tt, plain Ctf | slow | fast | slow_cold |
|---|---|---|---|---|---|
| tank, at f0 | -105.6 | -106.2 | -105.1 | -105.9 | -106.6 |
| tank low, pairs' flicker through the common mode | -100.9 | -102.8 | -101.7 | -100.6 | -102.1 |
| tail, near 2f0 | -127.5 | -133.7 | -129.2 | -127.1 | -133.0 |
| core current, through the td transfer | -100.3 | -104.1 | -103.3 | -98.5 | -105.1 |
| en switch | -142.4 | -148.9 | -135.7 | -130.0 | -160.8 |
| vtune's 1 kΩ source | -111.5 | -111.8 | -113.7 | -113.0 | -112.1 |
| Rb | -110.4 | -110.9 | -111.8 | -112.4 | -111.6 |
| vvar | -122.3 | -122.8 | -125.3 | -122.4 | -126.4 |
| sum (dBc/Hz) | **-96.6** | -98.9 | -98.0 | **-95.7** | -98.9 |
| band, vtune (V) | 2, 0.600 | 2, 0.600 | 2, 0.749 | 2, 0.600 | 2, 0.600 |
| carrier (GHz, gear at 2 ps) | 13.925 | 13.877 | 13.959 | 13.958 | 13.946 |
| tank amplitude (mV, differential peak) | 742 | 770 | 714 | 762 | 787 |
| local tuning gain of vtune (GHz/V) | 0.92 | | 0.65 | 0.84 | 0.94 |
| td transfer (MHz/mA) and its share of the core current | -398, 0.90 | -260, 0.89 | -294, 0.71 | -488, 0.90 | -245, 0.64 |
| df/dI from the hold steps (MHz/mA of core current) | -451 | | -447 | -517 | -358 |
| td transfer over its share (MHz/mA) | -443 | | -417 | -540 | -382 |
| tank low transfer from the mean sensitivity, against the common-mode injection (MHz/mA) | -154, -222 | | -135, -152 | -166, -253 | -136, -146 |
| tail current noise less the en switch at 1 MHz (pA/√Hz) | 34.2 | 33.9 | 33.0 | 34.6 | 32.2 |
| com's resonance against 2f0 | 0.84 | | 0.82 | 0.85 | 0.84 |

Attempts on the row phase_noise_corners (at most -98 dBc/Hz at every corner), each from a make corners on the extracted core:

| attempt | circuit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| 1 | wells on com, the first tail (160/0.3 µm) | -99.3 | -101.5 | -97.0 | -103.0 |
| 2 | wells on vnw at 0.73 of the tail level, the fourfold tail (640/0.3 µm) | -96.6 | -98.0 | -95.7 | -98.9 |

Attempt 1's figures are those that signoff/pending held before this circuit, and attempt 2's are from the last make corners; with the devices' drain and source buses drawn 0.03 µm closer (against the kit's M3.e) the same make corners gave -96.5, -98.9, -96.1 and -99.3. A third attempt (a longer tail channel or a lower df/dI) was not made.

All figures of the table above are model estimates of the pn bench in the last make corners (runs/corners.md, extracted core). The plain variant runs without the consistency checks (hold steps and the common-mode injection), so its df/dI and tank transfer are not printed. The locked phase-noise row (at most -98 dBc/Hz at slow) holds by 0.04 dB, no margin to speak of: the estimate at slow moved by 0.85 dB between the two drawings above, at a vtune 20 mV apart, so a small change of the drawn core can take it across the limit. The project row phase_noise_corners misses at tt and fast, and the goal of -104 at tt is missed by 7.4 dB; both stay in signoff/pending.

The core-current term and the pairs' flicker through the tank common mode lead at every corner, and both act at the offset, where no tail filter helps. The fourfold tail lowered the tail device's flicker (the td noise less the switch is 34.2 pA/√Hz at tt against 37.4 before, and in a hand run of fast's noise deck at one bias point, which printed each device's share, the tail's flicker was 27.4 of its 34.6 pA/√Hz, its channel noise 16.5 and its gate current 8.2), but the body-biased core moves more with its current: the td transfer at tt rose from -216 to -398 MHz/mA, so the core-current term reads -100.3 dBc/Hz at tt. At fast, -98 dBc/Hz needs the core-current term near -104.7, the tail's noise near 17 pA/√Hz, below the 18.4 pA/√Hz that its channel noise and gate current alone gave in that hand run, or a transfer near -240 MHz/mA; neither was tried in this issue. The plain variant's td transfer is -260 MHz/mA against the filter's -398, so with this com the tail coil itself raises the carrier's sensitivity to the tail current, and the filter comes out 2.3 dB worse than the plain capacitor (tail_filter). com resonates at 0.82 to 0.85 of 2f0 (the .ac run of com's impedance at the mean bias point): moving the wells off com raised it from 0.75, but com still holds the pairs' source capacitance. Retuning the tail coil to 240 pH was tried on the first circuit (-95.4 against -97.8 dBc/Hz at tt) and the coil stays at 430 pH; the filter's retuning belongs to the tail-filter issue.

## Band-select search

The window follows from the smallest band step at mid-tune in the model's band table, 227 MHz between bands 1 and 2 at fast (1.64%). With N = 64 and the reference at 200 MHz a window of W cycles gives that step 0.0177·W counts, so the ten counts per count of error (±2) that the step needs call for W of at least 1130. W = 1536 gives 27 counts at 200 MHz and 35 at 156.25 MHz. SETTLE (1024 cycles, 5.1 µs at 200 MHz) takes a 0.5 V step of vtune to 3 mV at the testbench's 1 µs time constant, about 0.02% of the carrier at 0.7 GHz/V. The outside margins are the smallest reach of the outer bands in the table, 1.18% above mid-tune for band 0 at fast and 2.42% below it for band 3 at slow, rounded down to 3/256 and 6/256.

The testbench (`make search` on the logic as committed) fails 42 of its 1321 searches, every one on the span rule: the chosen band is the nearest at mid-tune, and its span misses a target that another band holds. Of those, 33 have no band that meets both rules. The bands are lopsided, because the varactors flatten toward 1.1 V: they reach 0.9 to 1.9% above their mid-tune carrier and 2.4 to 3.1% below it, while adjacent bands lie 1.6 to 2.5% apart. A target just above the top of a band's reach can then be nearer that band at mid-tune by more than the 4 counts that the testbench allows, and held by the band above alone. Every such search comes from the ±3% perturbation. In the unperturbed table the search misses 13.84 GHz at slow_cold, which band 3 does not reach (13.828 GHz at 1.1 V); band 2, 2.5 counts farther at mid-tune at 200 MHz, holds it and would meet both rules. No choice of band can pass those 33 searches, so the row band_search_bench stays in signoff/pending. The attempts; 2 and 3 were estimated on the band table that make model wrote before the drawn core's buses were spaced for M3.e, whose bands lay about 14 MHz lower:

- Attempt 1, the nearest band by count, as planned (rtl/band_search.sv, `make search`): 42 failures, 33 of them beyond any choice, on the last make model's table (45 and 39 on the table before the drawn core's buses were spaced for M3.e).
- Attempt 2, the nearest band with a charge of 1 to 3 counts against a band whose count lies below the target, which prefers the band that tunes down to the target (a Python estimate of the choice over the testbench's targets and perturbations with the count error drawn at random, four seeds, not a testbench run): 1 to 9 fewer span failures, and from 1 count up, nearest-rule failures (1 to 10 in 1312 searches) where the count error misled the charge.
- Attempt 3, distances weighted 1.5 and 2 times above the count, for the same reason (the same estimate): 14 and 7 span failures, but 67 and 137 nearest-rule failures, since such a choice leaves the nearest band by more than the count's error by design.

Only a more symmetric tuning range would remove the conflicts, which is the varactor work of the phase-noise redesign. The planted fault (tests/faults/band_search_skips_band3.patch) raises the testbench's failures to 317 (`make search` on a patched copy, run by hand), but signoff counts a fault as caught only on a check that passes without it, so it stays listed too.

A band change pulls vsw down by about 0.3 V (0.877 to 0.569 V at tt, 0.930 to 0.634 V at slow_cold), because the band switch gates' inverters run from vsw, a diode-stack rail with little capacitance, and each gate change takes its charge from that rail. The band_step bench (benches/search_tt.toml, extracted core, band 2 to band 1 with both bits switching, 300 ns, by hand) gives vsw within 5 mV after 221 ns at tt and 224 ns at slow_cold, and the carrier within 0.01% after 206 and 222 ns. BAND_WAIT is 64 cycles (320 ns at 200 MHz). A decoupling capacitor on vsw would shorten the wait. It was not added, since the wait costs 0.6 µs of a 48 µs search.

The first flow with the search's decisions unregistered missed setup by 0.67 ns at the slow library (1.08 V, 125 C), on paths through the Gray decode and subtraction, through the distance and its comparison, and through the outside limits. Each now has a register of its own, which costs five reference cycles a search, and the flow closes with 0.256 ns at slow and 0.110 ns at fast (`make flow`).

The mixed-signal run (`make search_tt`, runs/search_tt.md) puts the logic in d_cosim on the whole circuit at tt, with a 4 GHz reference, N = 2, 16 ns windows and 1 ns band waits, so that it ends within an 80 ns run (done at 77.6 ns). Both searches ended on band 3, because vsw had fallen to 0.55 V by the third window and the switches were half off, so bands 1 and 2 read about 14.57 GHz. The counts agree with the carrier measured over the same windows within 0.65 counts. The run shows the rail's settling, not the logic's choice, and a run long enough for 64-cycle waits at a realistic reference was not made.

## Design failures

- Buffer tail starved. The load rppd measures 242 Ω, so vcmb sat 0.37 V below vdd and the 3 mA tail had no headroom. The tail was cut to a 20:1 copy (2 mA) and the vcmb replica to 10 load units at 0.1 mA, so the replica and the buffer's output common mode agree.
- vvar followed vdd. A plain PMOS feed gave 49 mV/V at tt and 186 mV/V at slow, because the feed had only 0.15 V at 85 C. A compensating device (xmpc) now holds the reference drain near the stack top.
- vvar noise was 2.0 nV/√Hz at slow with 1.48 MΩ and 9.6 pF. The filter was raised to 2 MΩ and 13.5 pF.
- A 10 µm long PMOS capacitor on vbp added 2.3 nV/√Hz of channel noise. It was split into 4 µm fingers.
- Start-up at slow_cold took 9.8 ns. With en low the tail node fell to 0.08 V, and the 2 pF Ctf took 3 ns to recharge before the envelope began to grow. A trickle PMOS now keeps tail and com near their operating point while en is low, and start-up fell to 6.0 ns.
- The tune bench refused band 3 at slow and band 2 at slow_cold in 10 ns runs, and band 3 at slow_cold in 14 ns runs, all with vtune at 0.1 V, because the envelope had not settled. The larger tank and lower parallel resistance of band 3 slow its start-up to about 10 ns at slow_cold. Its transients are now 20 ns long.
- Pushing is 822 to 1961 MHz/V against 150 MHz/V (make corners). The tail is close to or in triode at every corner, so the core current moves about 2 mA/V with the supply, and the carrier moves about -640 MHz/mA of core current (a 6% step of the bench's iref at tt, run by hand on a copy of the push deck). With the tail replaced by an ideal 1.09 mA source in another such copy, the deck gives 195 MHz/V at tt, so the tail's output resistance is the main cause and the rest comes from supply-referenced biases. This row is open in signoff/pending.
- Pushing, attempts 2 and 3: a fixed-reference replica could not hold the pushing at every corner, and the first two amplifiers for the sensed-node replica were unstable or too weak at slow. The third amplifier is in the circuit (see Supply pushing).
- Moving the band-switch gates to vsw lowered Rp by 18%, because the switches lost 0.3 V of gate drive. Both switches were doubled.
- The hold search in osc.sp first failed because ngspice does not evaluate an expression after $& in a meas window. The window start is now computed in its own variable.
- A 0.5 mV tolerance on the hold let the core current sit about 0.1% off its settled value, which is about 10 MHz/V of error in a 60 mV pushing step. The bench tolerance is now 0.05 mV. Since the first step became a Newton step, a settle may stop one run earlier, so the known-answer test of push allows the error that two hold tolerances leave (about 5 MHz/V in its stand-in) instead of a fixed 0.5 MHz/V.
- The first CI run of the regulated circuit failed. The bias benches still named the bias block's old port list, and ngspice refused the instance; they now carry a stand-in of the tail, its switch and the replica. The stand-in's replica drain was first named rd, the bench's reference node, which starved the reference and put vvar at 0.17 V; it was renamed.
- In the same run tune and push passed their 30-minute time-out at every corner, and the whole CI took 116 minutes. Each 18 ns transient on the extracted core took about 3.5 minutes, because the seed source's new value every picosecond set a breakpoint every picosecond, and every hold settle took four to six runs from a guess of 1.0 V. The seed now changes every 10 ps at the same density, runs use a 1 ps step limit (see Benches), and the searches start from the corner's settled hold; an 18 ns run takes about a minute with six in parallel.
- osc's hold search at band 3 and 0.1 V at slow_cold did not settle in five runs. From 1.0 V the Newton step took the hold to 1.106 V, where the replica sits 35 mV from vdd and the map bends, and the secant steps wandered. The search now starts from the corner's settled hold and may take eight runs.
- A restart after a long en-low interval took 11.0 ns at slow_cold, because the hold leaked to the en-low tail voltage. The hold is now preset to the bias block's tail level while en is low, and the restart takes 4.42 ns there (see Restart after en low).
- The restart bench first held the hold where op put it with en low, 15 mV, which is gmin's doing and not a state of the circuit; from there the regulation amplifier's follower is off and the core never started. The bench now takes the sense node's voltage.
- Retuning the tail coil to resonate with com at 2f0 (240 pH) raised the phase-noise estimate at tt by 2.4 dB (see Phase noise). The coil stays at 430 pH.
- The first pn run on the tail node stopped because the twin runs lost their matching zero crossings. The tail sensitivity is nearly all mean (-1.39 rad/pC), so 16 impulses of 40 fC of one sign moved the phase by 0.9 rad. The impulses now alternate in sign and carry 20 fC.
- At slow the tail node's phase shift had not settled 1.5 ns after an impulse (a spread of 5.1% of the largest shift over the last three crossings, against the 5% allowed). Its impulses are now 2.5 ns apart.
- The ideal-LC test of the impulse code skipped itself when ngspice was not on the path, so a CI without ngspice would have passed it unrun. It now fails there.
- CI took 45.5 minutes on 8 cores against the 30 aimed at. The sign-off held about 270 core-minutes of transients, much of them runs waiting for a start-up from the seed and gear steps of 1 ps, and signoff started pn at tt, the longest job, about 21 minutes in. The runs that begin with en high now start from a kick, osc, tune, push and restart integrate trapezoidally at 2 ps, and pn's impulses are closer together (see CI time).
- With the impulses starting 2 ns after the kick, pn at tt was refused in make corners: the envelope still fell by 1.12% over the last 0.68 ns before the first impulse, against the 1% that measure allows. They start at 3 ns.
- With the impulses moved to 1.2 ns apart on the tank nodes and 1.8 ns on the tail node, to shorten CI, make corners refused the tail node's run at slow: a spread of 0.79 mrad against a largest shift of 14.6 mrad (5.4%). The spread was the twins' wobble from their step sequences, not settling, since it stayed at that level late in each gap. The tail charge was raised from 20 to 40 fC; the run at slow then gave a largest shift of about 26 mrad and a spread of 2.9% (pn at slow by hand, `signoff sim`).
- At a 2 ps step with the trapezoidal rule the twin runs of the ideal LC oscillator drifted apart by 6 mrad, and with linear interpolation of the crossings the difference wobbled by 0.4 mrad as the step grid slid along the carrier. The impulse runs use gear and a cubic through four samples, and the LC oscillator's Γrms then comes to 0.722 at 2 ps (0.7095 at 1 ps).
- The restart bench's first long run kept en low for 20 µs in one transient; the seed source's 10 ps steps made that run take longer than any time-out. The long case now starts from the end state of the interval.
- The first enable after power-up never started the core before the hold was preset (powerup at tt on the schematic). With en low the hold leaked up to only 10 mV in 1 ms, below the regulation's follower, and vbp sat at 1.05 V. With en held high through the ramp the regulation railed (vbp 30 mV, hold 1.139 V). The hold is now preset to the tail level while en is low.
- Nodesets on vbp, vvar, vbr and the hold did not save the en-low operating point at slow from ngspice's transient fallback, because the hold floated while en was low. The preset gives it a driven path, and every operating point of osc, restart and loopgain now converges without the fallback.
- Piecewise-linear supply sources in the whole-circuit fixture made ngspice's transient fallback fail (timestep too small) at tt, slow and slow_cold. The power-up ramps are separate sources, zero unless a ramp is set.
- A power-up start-up run taken from the middle of the en-high quiet run did not match it (15 mV on the tail), because the tail node is slow while the tail device is barely on. The tail is carried over with the slow nodes.
- The first tail level, a stack fed through a 40 kΩ resistor from vdd, moved by about 0.3 V per volt of supply. Fed from the iref copy with the pairs' own lengths it sat 56 mV above the settled hold at slow_cold, where the preset put the replica drain 65 mV from vdd and railed the regulation (vbp at 35 mV while en was low). The stack's devices were lengthened (1/0.3 and 0.5/4 µm) and its feed cut to 2.8 µA, which puts it within +21 to -2 mV of the hold.
- The body-biased core with the fourfold tail settles more slowly after the kick: osc's reference run at tt was refused (the envelope fell by 1.2% over the last 3 ns of 6 ns), push at fast was refused (2.5 MHz of drift between the windows ending at 6 and 9 ns), and pn was refused at its settle runs and, in the first make corners of this circuit, at the lead of its impulse runs at tt, slow and fast (1.1 to 1.8% over the last nanosecond of a 3 ns lead). The reference runs are 8 ns, tune's and push's runs 12 ns, pn's settle runs 8 ns and its lead 5 ns, and the kick is 120 fC.
- With the well bias at 0.72 of the tail level, the forward bias of the pair's wells peaked at 406 mV at slow_cold during start-up (osc by hand), above the 400 mV held for latch-up. At 0.73 it peaks at 396 mV, and the loop gain at slow_cold falls from 2.013 to 1.997.
- With the body-biased core the highest carrier at fast came to 14.614 GHz with the 523 pH coil (tune by hand), 1.49% above 14.4 GHz against the 1.5% kept for RV-4. The coil is now 521 pH.
- The fourfold tail and its two-finger replica raised the tail regulation's unity-gain frequency at tt from 2.4 to 8.2 MHz and cut its phase margin to 54.8 degrees at tt and 57.1 at fast (tailloop, make corners), below the 60 degrees of the row tail_phase_margin. The Miller capacitor went from 6 to 18 pF, which gave 62.9, 68.4, 74.7 and 84.7 degrees at tt, fast, slow and slow_cold (tailloop by hand). 30 pF gave only 64.6 degrees at tt, so a second pole a few MHz up sets the margin; it was not traced.
- The first make corners of the final circuit took 312 core-minutes and 53.9 minutes on 8 cores, against about 150 core-minutes: pn at every corner, the powerup bench and the longer reference runs added transients, and the fourfold tail and en switch brought the extracted core to 191 devices, one a drawn finger. The command benches now join identical parallel fingers into one instance with m (see Benches), which took the sign-off to 232 core-minutes; the rest is listed as sign_off_time in signoff/pending (see CI time).
- With the fourfold tail the phase-noise estimate at fast came to -96.1 dBc/Hz against the -98 of the row phase_noise_corners (pn, make corners), worse than the -97.0 of the first tail. The wider tail lowered the tail device's flicker, but the body-biased core's carrier moves more with the core current (the td transfer at fast rose from -348 to -481 MHz/mA). Not mended in this issue; the row stays in signoff/pending (see Phase noise).
- The band-select search's first testbench judged each search by the previous one's result. On the edge after start, done was still high from the last search, so the wait for done ended at once. The testbench now waits one more edge before it looks for done.
- The outside output first compared each band's distance from the target with that band's own margin, and at slow it was raised for targets between bands 2 and 3 that band 3 reaches. It now looks at the highest and lowest counts only.
- The band-select search with its decisions unregistered missed setup by 0.67 ns at the slow library in the flow, on the Gray decode with its subtraction, the distance with its comparison and the outside limits. Each got a register of its own (see Band-select search).
- A clean-up of the band-select testbench committed a start task that called itself in place of pulsing start. It was found by reading the change before any run used it, and the task now pulses start and notes the time of the edge.
- Writing the testbench's check of the outputs after done as $isunknown of a concatenation failed 1314 of 1321 searches, because Icarus 13 returns 1 for $isunknown({outside, band}) with every bit known. Each output is now tested on its own.
- The first CI run on a clean clone of this issue's documents failed at signoff lock: the locked limits had changed the definition of band_search_bench (the review's RV-24) after the last landing, and the project still held the old copy. The project's copy is now the locked one, and the pending list says that the testbench still judges by the old rule.
- The drawn core broke the kit's rule M3.e at ten places: the drain and source buses of the band switches, the en switch, the tail, their replicas and both pairs stood 0.21 µm apart, and both buses of each are wider than 0.39 µm, which asks for 0.24 µm over a run of more than 1 µm. The kit's KLayout deck checks that rule only between a wide line and a narrow one, so the sign-off's DRC passed the core. The buses now stand 0.24 µm apart, and `make layout` checks the wide-line space rules of Metal1 to Metal5 itself (layout/wide_space.py). Moving the buses put a via3's centre halfway between grid points; rounded, the cut's square fell below its size, Magic left the cut out, and LVS found both band switches open from their plates. The procs that draw squares (cuts and via stacks), m3 and m4 lines and gate pads now put their centre on the grid first.
- make search_tt's 77 ns run ended before the search did once the drawn core's buses were spaced for M3.e: in d_cosim each window after the first began one reference cycle later than in the run before (band 1 at 22.645 against 22.395 ns), and done would have come at 77.6 ns. The run is now 80 ns.
