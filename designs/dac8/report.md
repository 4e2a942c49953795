## Unit cell

This part is written by the unit-cell stage of `tersize size designs/dac8`, together with sizing.json and unitcell_gm_id.svg.

The unit spread that keeps |INL| within 0.5 LSB with a yield of 99.9 % is sigma(I)/I <= 1 / (2 C sqrt(2^8)) = 0.950 %, with C = 3.2905. The source is sized for 0.7 of it (0.665 %), with A_VT = 5.456 mV um read from the kit's models for nfet_01v8_lvt. At the typical operating point the source runs at gm/ID = 7.55 /V, so its Pelgrom spread is 0.668 %.

| Device | Model | W (um) | L (um) | nf |
|---|---|---|---|---|
| source | nfet_01v8_lvt | 2.27 | 16.75 | 1 |
| switch (each) | nfet_01v8_lvt | 5 | 0.15 | 2 |
| cascode | nfet_01v8_lvt | 2.07 | 1 | 1 |
| cascode | nfet_03v3_nvt | 1.83 | 0.5 | 1 |
| bias mirror | pfet_01v8_lvt | 8 | 4 | 2 |
| bias copy | nfet_01v8_lvt | 2.27 | 16.75 | 1 |
| cascode diode | nfet_01v8_lvt | 1 | 19.67 | 1 |
| cascode diode | nfet_03v3_nvt | 0.42 | 0.87 | 1 |

Headroom is judged at code 255, with the switch gate at vdd and outp at vdd - 275 mV. The source and the cascode must each keep VDS - VDSAT of at least 50 mV at every one of the 45 corners, by ngspice operating point.

| Cascode | Worst corner | Source margin (mV) | Cascode margin (mV) | ns (V) | nc (V) | Unit current (uA) |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | fs_m40C_1v08 | 57.0 | 102.2 | 0.235 | 0.399 | 0.9987 to 1.0004 |
| nfet_03v3_nvt | fs_m40C_1v08 | 99.3 | 75.4 | 0.276 | 0.399 | 0.9953 to 1.0026 |

The candidates were taken in rising source gm/ID, so in falling gate area. A candidate goes to the operating points only when the tables give it the margin at every corner.

| Source gm/ID (/V) | Gate area (um^2) | Worst margin, tables (mV) | Worst margin, ngspice (mV) | Outcome |
|---|---|---|---|---|
| 4 | 10.78 | -115.7 |  | tables give less than the margin |
| 5.5 | 20.38 | -10.8 |  | tables give less than the margin |
| 6 | 24.25 | 24.4 |  | tables give less than the margin |
| 6.5 | 28.46 | 38.4 |  | tables give less than the margin |
| 7 | 33.00 | 50.3 | 46.3 | operating points fail at 5 corners |
| 7.5 | 37.89 | 60.4 | 57.0 | chosen |
| 10 | 67.36 | 87.9 |  | tables pass |
| 16 | 172.43 | 122.9 |  | tables pass |

![gm/ID of the source](unitcell_gm_id.svg)
