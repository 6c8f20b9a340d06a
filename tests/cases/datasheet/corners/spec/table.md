| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| carrier at the nominal setting | at least 13.6, at most 14.4 |  |  |  |  |  | met on the schematic |
| from enable to 90% of the final amplitude | at most 10 |  |  |  |  |  | met on the schematic |
| duty cycle under mismatch | at least 48, at most 52 |  |  |  |  |  | met on the schematic |
| lowest carrier over the bands | at most 13.6 |  |  |  |  |  | met on the schematic |
| carrier change per volt of supply | at most 150 |  |  |  |  |  | met on the schematic |
| phase noise at 1 MHz | at most -98 |  |  |  |  |  | met on the model |
| phase noise at 1 MHz | at most -104 |  |  |  |  |  | missed on the model (stretch) |
| model against transient at mid-tune | at most 1.5 |  |  |  |  |  | met on the model |
| varactor bias noise at 1 MHz | at most 2 |  |  |  |  |  | met on the schematic |
| vbp step for an assumed 25 fC | at most 1.5 |  |  |  |  |  | met on the schematic |
| core current change per volt of supply | at most 10 |  |  |  |  |  | missed on the schematic |
| start-up at band 3 and vtune 0.1 V | at most 10 |  |  |  |  |  | missed on the schematic |
| small-signal loop gain | at least 2 |  |  |  |  |  | not measured |
