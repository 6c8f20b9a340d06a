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

Every figure below is from the first schematic, before the regulated tail and the drawn core (area 57.0 × 56.3 µm, 3210 µm², signoff run signoff/core.toml), simulated in ngspice 45 with the kit's corner models by `make corners`, whose output is kept in runs/corners.md and runs/corners.log. The osc bench runs at band 2 and vtune 0.6 V. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 85 C), fast (ff, 1.26 V, -20 C) and slow_cold (ss, 1.14 V, -20 C).

| figure | limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| carrier at band 2, 0.6 V (GHz) | 13.6 to 14.4 at tt | 13.93 | 14.11 | 13.71 | 14.30 |
| start-up from en to 90% (ns) | at most 10 | 2.57 | 5.83 | 1.87 | 5.93 |
| buffer swing (mVpp differential) | at least 300 | 724 | 602 | 793 | 613 |
| duty cycle (%) | 48 to 52 | 50.01 | 50.02 | 50.01 | 50.02 |
| duty cycle, 30 mismatch samples (%) | 48 to 52 | 49.40 to 50.50 | | | |
| supply current (mA) | at most 12 at tt | 3.62 | 3.07 | 4.04 | 3.04 |
| lowest carrier over bands and vtune (GHz) | at most 13.6 | 13.12 | 13.27 | 12.95 | 13.30 |
| highest carrier over bands and vtune (GHz) | at least 14.4 | 15.11 | 15.52 | 14.70 | 15.55 |
| smallest band overlap in 13.6 to 14.4 GHz (MHz) | at least 0 | 305 | 282 | 360 | 293 |
| supply pushing (MHz/V) | at most 150 | 1322 | 1453 | 822 | 1961 |

Pushing misses its limit at every corner and is listed in signoff/pending, with the rows and parts not built yet (the phase-noise estimate, the model, the drawn core and the datasheet). The area will be reported once the core is drawn. The design values and failures are in doc/design_notes.md, and the review of the plan is in doc/design_review.rst.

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
