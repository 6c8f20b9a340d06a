# Design notes

These notes hold the measured values that replace the plan's hand estimates, and every design failure met so far with its cause and fix. All figures are from schematic simulations in ngspice with the kit's corner models, unless a note says otherwise. The run that made each figure is named beside it.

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
| PMOS pair | 60/0.13 µm, 15 fingers, wells at com | lowest VSG for its capacitance |
| tail | 160/0.3 µm, 20 fingers, gate vbp | wide for headroom and loop gain at slow |
| en switch | 120/0.13 µm PMOS, 20 fingers, on the tail's drain side | small kick on vbp at en edges |
| replica | 8/0.3 µm tail finger and 6/0.13 µm switch finger, gate vbr | carries a twentieth of the tail at the same VSG and VSD |
| trickle device | 0.5/1 µm PMOS, on while en is low | keeps tail and com charged |
| Ctf | cap_cmim 36 × 36 µm, about 2 pF | shorts tail noise near 2f0 |
| varactors | 20/0.35 µm NMOS, 10 fingers, per side | tuning of about 4% per band |
| Cc | cap_cmim 15.2 × 15.2 µm, about 0.35 pF | four times the varactor maximum |
| Rb | rppd 0.5/5.6 µm, about 3 kΩ | low noise on the varactor gates (RV-5) |
| band bank | cap_cmim 5.2 µm (bit 0) and 7.2 µm (bit 1) squares, NMOS switches 20/0.13 and 40/0.13 µm with gates at vsw | steps of about 2% |
| tank coil | 523 pH differential, 3.07 Ω, 15 fF per terminal | centres the bands on the extracted core (RV-4) |
| tail coil | 430 pH, 7.57 Ω, 5 fF per terminal | resonates with com near 28 GHz |

The first core used 16/0.13 µm NMOS and 40/0.13 µm PMOS pairs with a 500 pH coil. It ran at 18.7 GHz, and at slow_cold it did not start. The pairs were widened, the NMOS length raised to 0.2 µm, and the coil moved to 625 pH, then to 590 pH with the larger band capacitors, to 515 pH on the extracted core, and to 523 pH for the margins below.

## Measured values at the DC point and in oscillation

The loopgain bench compares the real part of the tank admittance with en high and with en low at the DC point. The osc bench prints the mean tail VSD and core current in steady oscillation (band 2, vtune 0.6 V).

| figure | tt | slow | fast | slow_cold | run |
|---|---|---|---|---|---|
| small-signal loop gain at the DC point | 2.79 | 1.65 | 4.22 | 1.57 | loopgain |
| tank parallel resistance (Ω, differential) | 741 | 649 | 828 | 712 | loopgain |
| mean tail VSD in oscillation (mV) | 198 | 139 | 271 | 120 | osc, make corners |
| core current (mA) | 1.06 | 0.83 | 1.26 | 0.80 | osc, make corners |
| settled tank amplitude (mV, differential peak) | 810 | 653 | 885 | 717 | osc, make corners |

The plan asks for a loop gain of at least 3 at slow_cold. The core reaches 1.57, and 1.65 at slow. It still starts within 5.9 ns at slow_cold, so the start-up row holds, but the margin is thin and the next sizing pass must raise it. The loopgain bench is run by hand (`signoff sim signoff/gaito.toml loopgain --corner slow_cold`), because no row of the specification uses it.

## Bias

| figure | tt | slow | fast | slow_cold | run |
|---|---|---|---|---|---|
| vbp (V) | 0.443 | 0.335 | 0.557 | 0.338 | bias_dc |
| vvar (V) | 0.892 | 0.975 | 0.818 | 0.939 | bias_dc |
| vvar change per volt of vdd (mV/V) | 14.0 | 26.7 | 16.3 | 7.2 | bias_dc |
| vvar noise at 1 MHz (nV/√Hz) | 1.22 | 1.16 | 1.36 | 0.82 | bias_noise |
| vbp noise at 1 MHz (nV/√Hz) | 2.17 | 2.32 | 2.14 | 1.68 | bias_noise |
| vbp step for 25 fC (mV) | 1.05 | 1.10 | 1.01 | 1.07 | bias_kick |

The figures come from `signoff sim signoff/gaito.toml bias_dc bias_noise bias_kick --corner tt,slow,fast,slow_cold`. vbp is filtered by 200 kΩ of rhigh and a 23.6 pF PMOS gate capacitor, a corner near 34 kHz. vvar is filtered by 2 MΩ and 13.5 pF of cap_cmim, near 5.9 kHz. The last three lines of the table are rows of signoff/gaito.toml (vvar_supply, vvar_noise, enable_kick).

## Large-signal tank capacitance

The varactor_cv bench drives the tank nodes of the core, held off, with a 14 GHz sine of the amplitude that osc measured (0.40 V per side at tt, 0.35 V at slow_cold) and takes the capacitance from the quadrature current at the carrier. The plot holds the core's side of the tank only (pairs, varactors, band bank at code 2 and wiring), without the buffer and the coil. The swing spreads the varactor's step over 0.1 to 0.9 V. `make cv` remakes the plot below.

![Tank capacitance per side against vtune](cv.png)

## Benches

The whole-circuit benches share benches/whole_circuit.sp, which holds the sources of a system and the buffer's load. osc runs two transients: a reference with en high at the operating point, and the start-up run from en low with en rising at 1 ns. tune runs eight transients a corner, one for each band at vtune 0.1 V and at 1.1 V, each from the operating point with en high. A vtune step inside one transient would settle with Rb·(Cc + Cv), about 8 ns, so two short runs cost less than one long one. push runs two transients at band 2 and vtune 0.6 V, the setting nearest 14 GHz at tt, 30 mV apart toward nominal.

The seed current across the tank is a trrandom source of 3.7 µA rms with a new value every picosecond, the white density 4kT/Rp of a 600 Ω tank. It was sized from the tank resistance that loopgain measures (650 to 830 Ω), not from a .noise run. The start-up time depends on the seed only through its logarithm.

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

Attempt 3 held the replica drain at the real tail node, sensed through 200 kΩ and a 2 pF hold capacitor whose switch opens while en is low, and met the limit at tt, slow and fast. Its state differs between the DC point and oscillation (at tt the core carries 0.79 mA at the DC point and 1.11 mA in oscillation), so every transient bench must start with the hold node at the settled tail voltage, found by two to four extra transients. The figures above were taken that way. The amplifiers tried for this loop failed in one of two ways. A two-stage amplifier with a cascoded sink gave 63 to 97 dB of loop gain and no phase margin, because the replica's gain rises by about 40 dB when it saturates (loop broken between the amplifier and the replica gate, en low and at the DC point). A resistor sink and a single degenerated stage were stable (56 to 85 degrees), but gave only 6 to 13 dB at slow and slow_cold, where the replica sits 70 mV from vdd and its gate has little control, and ran out of range at the top of vbp at tt. The circuit now uses a third amplifier: NMOS followers move rep and hold down to a PMOS input pair, a second stage drives the replica gate (vbr) with Miller compensation (6 pF and 5 kΩ), and the 4 MΩ and 20 pF vbp filter sits outside the replica loop, so the loop's bandwidth does not reach the real tail at 1 MHz. A 16 kΩ resistor sinks the replica current and bounds the replica's gain when it saturates. With the loop broken between the amplifier and the replica gate and the hold held at its settled level, hand-run .ac gave 65 dB and 79 degrees at tt, 73 dB and 74 degrees at fast, 44 dB and 90 degrees at slow_cold and 39 dB and 90 degrees at slow. The hand-run transients then gave -42, -115, -36 and -88 MHz/V at tt, slow, fast and slow_cold (schematic, one hold for both supplies), with the core current moving 4.8, 13.5, 1.6 and 14.5 %/V. These figures have not yet been reproduced by the push bench on the extracted core, so both rows stay open in signoff/pending.

## Loop gain and the band bank

The band switches now see vsw (0.82 to 0.94 V) on their gates instead of vdd, so their on-resistance rose and Rp fell from 741 to 609 Ω at tt. Doubling both switches restored it (731 Ω). The tail was doubled to 160/0.3 µm to raise the DC current at slow, and the gate resistors were set to 10 kΩ of rppd as a middle point between their noise and the tank loading. The loopgain bench then gives 3.39 at tt, 2.04 at slow, 5.27 at fast and 1.81 at slow_cold (`signoff sim signoff/gaito.toml loopgain`, schematic, before the band capacitors were enlarged), so slow_cold is still short of 2. A 240 µm tail gave only 1.93 there, because at the DC point the pairs sit in weak inversion under a stack that fills the supply. The band capacitors were enlarged by about 27% (5.2 and 7.2 µm squares) and the tank coil moved to 590 pH, which put band 3 at 0.1 V at 13.21 GHz at slow_cold and band 0 at 1.1 V at 14.65 GHz at fast (hand-run transients, schematic).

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
- A 0.5 mV tolerance on the hold let the core current sit about 0.1% off its settled value, which is about 10 MHz/V of error in a 60 mV pushing step. The bench tolerance is now 0.05 mV, and a test with a known answer catches the larger bound.
