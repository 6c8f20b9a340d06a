# Gaito

Gaito is a 14 GHz LC voltage-controlled oscillator hard IP on IHP SG13G2, built from sg13_lv devices at 1.2 V. It clocks the half-rate serializer of a 28 Gb/s optical-link transmitter. The core is a complementary cross-coupled NMOS/PMOS pair on a differential tank, tuned by AC-coupled inversion-mode varactors and a 2-bit cap_cmim band bank. Its current comes from a PMOS tail source whose noise is kept out of the tank by tail-noise filtering (Hegazi, Sjöland and Abidi, IEEE Journal of Solid-State Circuits, December 2001): a capacitor on the tail node and a series coil to the pair's common node, resonant with that node at twice the carrier. A CML buffer delivers the clock.

```
                    vdd
                     |
  iref ->+------+  [tail pmos]--[en switch]--+-- Ctf to vdd
         | bias |--vbp (filtered)        tail|
         +------+                            Lt (tail coil)
          | vvar  vbn  vcmb                  | com: pmos pair sources and wells (+ n-well diode)
          |          outp -------------------+---------- outn   pmos pair, cross-coupled
          |            |       Ltank (523 pH)          |
          +--Rb--[varactor gates]==Cc== outp, outn; sources and drains on vtune
          |            |     band bank (b0, b1)        |
          |          outp ------------------------------ outn   nmos pair, sources at vss
          v                     | cap_cmim coupled
      +--------+  clkp, clkn
      | buffer |-----> load: copy of the buffer input pair and 20 fF per side
      +--------+
```

## Results

Every figure below is from `make corners` (`signoff run signoff/gaito.toml`, output kept in runs/corners.md and runs/corners.log), simulated in ngspice 45 with the kit's corner models. The core is extracted from its layout (capacitance only) and the bias and buffer are schematics; the top level adds its own estimated route capacitors. The osc bench runs at band 2 and vtune 0.6 V, and push at the band and vtune that its search puts within 100 MHz of 14 GHz. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 85 C), fast (ff, 1.26 V, -20 C) and slow_cold (ss, 1.14 V, -20 C). The drawn core measures 57.0 × 56.3 µm (3210 µm², `signoff run signoff/core.toml`), and its DRC in the kit's KLayout deck and its LVS in Magic and Netgen pass.

| figure | limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| carrier at band 2, 0.6 V (GHz) | 13.6 to 14.4 at tt | 13.953 | 13.872 | 13.978 | 13.980 |
| start-up from en to 90% (ns) | at most 10 | 3.18 | 5.68 | 2.27 | 7.05 |
| start-up at band 3, 0.1 V (ns) | at most 10 (project row) | 4.09 | 9.69 | 2.76 | **17.34** |
| restart after a long en-low interval (ns) | at most 10 (project row) | 4.21 | 9.53 | 2.96 | **10.99** |
| buffer swing (mVpp differential) | at least 300 | 722 | 658 | 764 | 666 |
| duty cycle (%) | 48 to 52 | 49.93 | 49.81 | 50.00 | 49.84 |
| duty cycle, 30 mismatch samples (%) | 48 to 52 | 49.33 to 50.63 | | | |
| supply current (mA) | at most 12 at tt | 3.67 | 3.34 | 3.97 | 3.40 |
| lowest carrier over bands and vtune (GHz) | at most 13.6 | 13.319 | 13.244 | 13.360 | 13.282 |
| highest carrier over bands and vtune (GHz) | at least 14.4 | 14.769 | 14.849 | 14.648 | 14.871 |
| smallest band overlap in 13.6 to 14.4 GHz (MHz) | at least 0 | 232 | 185 | 276 | 199 |
| supply pushing (MHz/V) | at most 150 | 55.0 | 122.6 | 33.5 | 102.5 |
| core current change per volt of supply (%/V) | at most 10 (project row) | 9.4 | **27.0** | 2.0 | **27.6** |
| small-signal loop gain at the DC point | at least 2 (project row) | 2.83 | **1.65** | 3.88 | **1.42** |
| phase margin of the tail regulation (degrees) | at least 60 (project row) | 80.3 | 89.1 | 74.6 | 90.1 |
| phase noise at 1 MHz (dBc/Hz) | at most -98 at slow | about -101 | about -103 | | |

Figures in bold miss their limit and are listed in signoff/pending with their reasons. The phase noise is a hand estimate from measured figures in doc/design_notes.md (Phase noise, a hand estimate), not a simulation; the pn bench, the model and the datasheet are not built yet and are listed in signoff/pending. runs/corners.log was made while signoff/pending still listed pushing and the coverage rows, which were met in that run, so its verdict reads FAIL for those stale lines; the pending list was brought to the run's figures afterwards. The design values and failures are in doc/design_notes.md, and the review of the plan is in doc/design_review.rst. A whole CI run (.ci/run on a clean clone, empty HOME) took 31 minutes 49 seconds on 8 cores, with other simulations sharing the machine, against the 30 minutes aimed at; most of it is the mismatch run and the tune and push searches (see the design notes' Benches section).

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

## Set up and test

```
make tt
make test
```

`make tt` is the main job: it draws the core, makes a Python environment in .venv with numpy, scipy, matplotlib and pytest, and runs the whole circuit at typical (band 2, vtune 0.6 V) on the extracted core. `make test` runs the measurement code's tests. CI (.ci/run) runs `make test`, `make layout` and then `signoff run` on every configuration in signoff/.

The project needs ngspice 45, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in signoff/pending.

## Make targets

| target | what it does |
|---|---|
| `make tt BAND=2 VTUNE=0.6` | start-up, frequency and buffer swing of the whole circuit at typical |
| `make corners` | `signoff run` on signoff/gaito.toml (every row at the four corners and the mismatch run, on the extracted core), kept in runs/ whether it passes or not |
| `make cv` | the large-signal tank capacitance against vtune at tt and slow_cold, drawn into doc/cv.png |
| `make test` | the measurement code's tests |
| `make signoff` | `signoff run` on every configuration |
| `make layout` | the core's GDS from layout/core.tcl in Magic, and doc/layout.png |
| `make pex` | the extracted core, and osc at tt on it |
| `make crossings` | the shortest bench of each block at the corner crossings, kept in runs/crossings.md |
| `make pn`, `make model`, `make datasheet` | not built yet, they exit non-zero |

The mismatch run on duty cycle (30 fixed seeds at tt) is part of `signoff run`. The benches dfdi, restart's hand runs, buffer_tran and varactor_cv are run by hand (`signoff sim signoff/gaito.toml BENCH --corner ...`); no row of the specification uses dfdi, buffer_tran or varactor_cv, so `signoff run` leaves them out.
