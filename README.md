# Gaito

Gaito is a 14 GHz LC voltage-controlled oscillator hard IP on IHP SG13G2, built from sg13_lv devices at 1.2 V. It clocks the half-rate serializer of a 28 Gb/s optical-link transmitter. The core is a complementary cross-coupled NMOS/PMOS pair on a differential tank, tuned by AC-coupled inversion-mode varactors and a 2-bit cap_cmim band bank. Its current comes from a regulated PMOS tail source through a tail-noise filter (Hegazi, Sjöland and Abidi, IEEE Journal of Solid-State Circuits, December 2001): a capacitor on the tail node and a series coil to the pair's common node, sized to resonate with that node at twice the carrier. com still holds more capacitance than the coil was sized for, so it resonates below 2f0 (pn bench), and the filter does not lower this circuit's phase noise against a plain tail capacitor (see Results). The PMOS pair's wells sit on vnw, 0.73 of a tail level that the bias block makes from a diode stack, so the pair's sources are about 0.25 V forward of their wells and the tail keeps more headroom at the slow corners. The same tail level presets the regulation's hold while en is low, so the first enable after power-up starts the core like any later one. A CML buffer delivers the clock.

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

Every figure below is from `make corners` (`signoff run signoff/gaito.toml`, output kept in runs/corners.md and runs/corners.log), simulated in ngspice 45 with the kit's corner models. The core is extracted from its layout (capacitance only) and the bias and buffer are schematics; the top level adds its own estimated route capacitors. The osc bench runs at band 2 and vtune 0.6 V, and push at the band and vtune that its search puts within 100 MHz of 14 GHz. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 85 C), fast (ff, 1.26 V, -20 C) and slow_cold (ss, 1.14 V, -20 C). The drawn core's area is 3209.7 µm² as `signoff run signoff/core.toml` reports it (the bounding box that Magic prints for the drawn cells, which the datasheet quotes, is 57.00 × 56.11 µm, 3198 µm²), and its DRC in the kit's KLayout deck and its LVS in Magic and Netgen pass.

| figure | limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| carrier at band 2, 0.6 V (GHz) | 13.6 to 14.4 at tt | 13.954 | 13.874 | 13.978 | 13.982 |
| start-up from en to 90% (ns) | at most 10 | 3.17 | 5.66 | 2.26 | 7.01 |
| start-up at band 3, 0.1 V (ns) | at most 10 (project row) | 4.08 | 9.70 | 2.75 | **17.31** |
| restart after a long en-low interval (ns) | at most 10 (project row) | 4.20 | 9.49 | 2.96 | **10.90** |
| buffer swing (mVpp differential) | at least 300 | 723 | 658 | 765 | 666 |
| duty cycle (%) | 48 to 52 | 49.93 | 49.81 | 50.00 | 49.84 |
| duty cycle, 30 mismatch samples (%) | 48 to 52 | 49.33 to 50.63 | | | |
| supply current (mA) | at most 12 at tt | 3.68 | 3.34 | 3.97 | 3.40 |
| lowest carrier over bands and vtune (GHz) | at most 13.6 | 13.320 | 13.246 | 13.361 | 13.284 |
| highest carrier over bands and vtune (GHz) | at least 14.4 | 14.770 | 14.851 | 14.649 | 14.873 |
| smallest band overlap in 13.6 to 14.4 GHz (MHz) | at least 0 | 232 | 185 | 276 | 199 |
| supply pushing (MHz/V) | at most 150 | 56.7 | 126.2 | 34.6 | 115.4 |
| core current change per volt of supply (%/V) | at most 10 (project row) | 9.5 | **27.5** | 2.1 | **28.1** |
| small-signal loop gain at the DC point | at least 2 (project row) | 2.83 | **1.65** | 3.88 | **1.42** |
| phase margin of the tail regulation (degrees) | at least 60 (project row) | 80.3 | 89.1 | 74.6 | 90.1 |
| phase noise at 1 MHz, model estimate (dBc/Hz) | at most -98 at slow, goal -104 at tt | **-98.0** | -100.2 | | |
| tail filter against a plain Ctf, model estimate (dB) | goal at least 1.5 at tt | **-0.9** | | | |
| model carrier error at band 2, 0.6 V (%) | at most 1.5 | 0.39 | 0.19 | 0.98 | 0.08 |

Figures in bold miss their limit and are listed in signoff/pending with their reasons. The phase noise and the tail filter's gain are model estimates of the pn bench (impulse sensitivity from twin transients and device noise from .noise at 16 bias points, on the extracted core), not transient results; the phase-noise row binds at slow and holds there, and the goal at tt is missed. The model's carrier is compared with one whole-circuit transient at each corner. doc/datasheet.md is the reference manual, generated by `make datasheet` from the same run. The design values and failures are in doc/design_notes.md, and the review of the plan is in doc/design_review.rst. runs/corners.log ends in SIGNOFF OPEN. The last make corners took 28.6 minutes on this machine's 8 cores: the spec group of signoff/gaito.toml 1593 s and its faults 122 s. signoff starts its jobs in the order of the rows, so pn at tt began 584 s into the spec group, after osc's 34 runs and the tune and push searches, and ran 1007 s, alone for its last 8.5 minutes; it is what bounds the sign-off's time. CI runs the same sign-off with signoff/core.toml beside it, and its time is in the CI log. The first CI run with the pn and model benches took 45.5 minutes; the design notes' CI time section says what was changed.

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
| `make pn` | the phase-noise estimate at the four corners (with the plain-capacitor tail at tt), kept in runs/pn.md |
| `make model` | the frequency model against a whole-circuit transient at the four corners, kept in runs/model.md |
| `make datasheet` | doc/datasheet.md and its plots from the output of `make corners` |

The mismatch run on duty cycle (30 fixed seeds at tt) is part of `signoff run`. The benches dfdi, restart's hand runs, buffer_tran and varactor_cv are run by hand (`signoff sim signoff/gaito.toml BENCH --corner ...`); no row of the specification uses dfdi, buffer_tran or varactor_cv, so `signoff run` leaves them out.
