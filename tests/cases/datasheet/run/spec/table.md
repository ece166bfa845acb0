| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Amplifier gain | at least 55 | 57.9 | dB | fast | 57.9 | 61.4 | met |
| Amplifier offset \| untrimmed | at least -8, at most 8 | 6 | mV | typical sample 3 | -4 | 6 | met |
| Comparator offset sigma | no limit | 3.5 | mV | typical, sigma of 4 samples | 3.5 | 3.5 | measured on the schematic (stretch) |
| Ones-fraction error | at most 0.02 | 0.0156 |  | typical vin_fs=0.5 | 0.0078 | 0.0156 | met on the schematic |
| SNDR, model | at least 54 | 56.2 | dB | slow | 56.2 | 58.1 | met on the schematic |
| Area of the core | no limit | 37427 | um2 | the bounding box of core | 37427 | 37427 | measured (stretch) |
| Rule violations | at most 0 | 0 |  | typical | 0 | 0 | met |
| Logic bench failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Lint warnings | at most 0 |  |  |  |  |  | not measured |
