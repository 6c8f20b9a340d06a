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
| tail | 80/0.3 µm, 1:5 copy of the bias diode | 1.5 mA nominal, about 1.1 mA delivered at tt |
| en switch | 60/0.13 µm PMOS on the tail's drain side | small kick on vbp at en edges |
| trickle device | 0.5/1 µm PMOS, on while en is low | keeps tail and com charged |
| Ctf | cap_cmim 36 × 36 µm, about 2 pF | shorts tail noise near 2f0 |
| varactors | 20/0.35 µm NMOS, 10 fingers, per side | tuning of about 5% per band |
| Cc | cap_cmim 15.2 × 15.2 µm, about 0.35 pF | four times the varactor maximum |
| Rb | rhigh 0.5/7 µm, about 20 kΩ | light tank loading |
| band bank | cap_cmim 4.6 µm (bit 0) and 6.4 µm (bit 1) squares, NMOS switches 10/0.13 and 20/0.13 µm | steps of about 3% |
| tank coil | 625 pH differential, 3.67 Ω, 15 fF per terminal | centres the bands for the corner shifts |
| tail coil | 430 pH, 7.57 Ω, 5 fF per terminal | resonates with com near 28 GHz |

The first core used 16/0.13 µm NMOS and 40/0.13 µm PMOS pairs with a 500 pH coil. It ran at 18.7 GHz, and at slow_cold it did not start. The pairs were widened, the NMOS length raised to 0.2 µm, and the coil moved to 625 pH.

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

## Design failures

- Buffer tail starved. The load rppd measures 242 Ω, so vcmb sat 0.37 V below vdd and the 3 mA tail had no headroom. The tail was cut to a 20:1 copy (2 mA) and the vcmb replica to 10 load units at 0.1 mA, so the replica and the buffer's output common mode agree.
- vvar followed vdd. A plain PMOS feed gave 49 mV/V at tt and 186 mV/V at slow, because the feed had only 0.15 V at 85 C. A compensating device (xmpc) now holds the reference drain near the stack top.
- vvar noise was 2.0 nV/√Hz at slow with 1.48 MΩ and 9.6 pF. The filter was raised to 2 MΩ and 13.5 pF.
- A 10 µm long PMOS capacitor on vbp added 2.3 nV/√Hz of channel noise. It was split into 4 µm fingers.
- Start-up at slow_cold took 9.8 ns. With en low the tail node fell to 0.08 V, and the 2 pF Ctf took 3 ns to recharge before the envelope began to grow. A trickle PMOS now keeps tail and com near their operating point while en is low, and start-up fell to 6.0 ns.
- The tune bench refused band 3 at slow and band 2 at slow_cold in 10 ns runs, and band 3 at slow_cold in 14 ns runs, all with vtune at 0.1 V, because the envelope had not settled. The larger tank and lower parallel resistance of band 3 slow its start-up to about 10 ns at slow_cold. Its transients are now 20 ns long.
- Pushing is 822 to 1961 MHz/V against 150 MHz/V (make corners). The tail is close to or in triode at every corner, so the core current moves about 2 mA/V with the supply, and the carrier moves about -640 MHz/mA of core current (a 6% step of the bench's iref at tt, run by hand on a copy of the push deck). With the tail replaced by an ideal 1.09 mA source in another such copy, the deck gives 195 MHz/V at tt, so the tail's output resistance is the main cause and the rest comes from supply-referenced biases. This row is open in signoff/pending.
