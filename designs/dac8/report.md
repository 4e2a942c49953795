<!-- written by tersize size (unit-cell stage), together with sizing.json and unitcell_gm_id.svg -->
## Unit cell

The unit spread that keeps |INL| within 0.5 LSB with a yield of 99.9 % is sigma(I)/I <= 1 / (2 C sqrt(2^8)) = 0.950 %, with C = 3.2905. The source is sized for 0.7 of it, a target of 0.665 %, with A_VT = 5.456 mV um read from the kit's models for nfet_01v8_lvt. The target is confirmed at the typical operating point of each cell, from the source's gm/ID by ngspice and the Pelgrom rule.

| Cascode | Corner | Source gm/ID, ngspice (/V) | Spread, Pelgrom estimate (%) | Target (%) |
|---|---|---|---|---|
| nfet_01v8_lvt | tt_27C_1v20 | 7.577 | 0.6611 | 0.6648 |
| nfet_03v3_nvt | tt_27C_1v20 | 7.619 | 0.6647 | 0.6648 |

| Device | Model | W (um) | L (um) | nf |
|---|---|---|---|---|
| source | nfet_01v8_lvt | 2.31 | 16.93 | 1 |
| switch (each) | nfet_01v8_lvt | 5 | 0.15 | 2 |
| cascode | nfet_01v8_lvt | 2.07 | 1 | 1 |
| cascode | nfet_03v3_nvt | 1.83 | 0.5 | 1 |
| bias mirror | pfet_01v8_lvt | 8 | 4 | 2 |
| bias copy | nfet_01v8_lvt | 2.31 | 16.93 | 1 |
| cascode diode | nfet_01v8_lvt | 1 | 19.67 | 1 |
| cascode diode | nfet_03v3_nvt | 0.42 | 0.87 | 1 |

Headroom is judged at code 255, with the switch gate at vdd and outp at vdd - 275 mV. The source and the cascode must each keep VDS - VDSAT of at least 50 mV at every one of the 45 corners, by ngspice operating point.

| Cascode | Worst corner | Source margin (mV) | Cascode margin (mV) | ns (V) | nc (V) | Unit current (uA) |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | fs_m40C_1v08 | 57.6 | 102.2 | 0.235 | 0.399 | 0.9987 to 1.0004 |
| nfet_03v3_nvt | fs_m40C_1v08 | 99.9 | 75.4 | 0.276 | 0.399 | 0.9953 to 1.0026 |

The candidates were taken in rising source gm/ID, so in falling gate area. The search estimates the headroom of each from the gm/ID tables, and a candidate goes to the operating points only when that estimate gives it the margin at every corner. A candidate that keeps the margin there but misses the spread target is scaled at its own W/L to the gate area that the target needs at the gm/ID of its operating point, and confirmed again, at most 2 times.

| Source gm/ID (/V) | Source W x L (um) | Worst margin, table estimate (mV) | Worst margin, ngspice (mV) | Spread, Pelgrom estimate (%) | Outcome |
|---|---|---|---|---|---|
| 4 | 0.75 x 14.4 | -115.7 |  |  | tables give less than the margin |
| 5.5 | 1.28 x 16 | -10.8 |  |  | tables give less than the margin |
| 6 | 1.49 x 16.33 | 24.4 |  |  | tables give less than the margin |
| 6.5 | 1.73 x 16.55 | 38.4 |  |  | tables give less than the margin |
| 7 | 1.98 x 16.68 | 50.3 | 46.3 | 0.6706 | operating points fail at 5 corners and spread above the target |
| 7.5 | 2.27 x 16.75 | 60.4 | 57.0 | 0.6714 | spread above the target |
| 7.5 | 2.3 x 16.92 |  | 57.3 | 0.6650 | resized: spread above the target |
| 7.5 | 2.31 x 16.93 |  | 57.6 | 0.6647 | resized: chosen |
| 10 | 4.07 x 16.58 | 87.9 |  |  | tables pass |
| 16 | 12.12 x 14.25 | 122.9 |  |  | tables pass |

![gm/ID of the source](unitcell_gm_id.svg)
