<!-- written by make crossings from build/crossings/spec/table.md -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance, 20 nA to 20 uA endpoints, typical | at least 49.5, at most 50.5 | 55.533 | kOhm | ss_hot_wcs | 44.673 | 55.533 | missed on the schematic |
| Transimpedance, 20 nA to 20 uA endpoints, every corner | at least 44, at most 56 | 55.533 | kOhm | ss_hot_wcs | 44.673 | 55.533 | met on the schematic |
| Endpoint-fit nonlinearity, 20 nA to 20 uA, extracted core | at most 1 | 0.0053262 | mV | ff_hot_wcs | 0.0017832 | 0.0053262 | met on the schematic |
| Endpoint-fit nonlinearity, stretch | at most 0.3 | 0.0053262 | mV | ff_hot_wcs | 0.0017832 | 0.0053262 | met on the schematic (stretch) |
| Loop phase margin with the photodiode and 10 pF, extracted | at least 55 | 71.186 | deg | fast_hot_3v0 iph=20n | 71.186 | 76.46 | met on the schematic |
| Closed-loop -3 dB bandwidth at 200 nA and 20 uA, extracted | at least 20 | 121.51 | kHz | ss_hot_wcs iph=20u | 121.51 | 225.36 | met on the schematic |
| Photocurrent error after two-point correction at 5 nA, stretch | at most 10 | 7.4259 | % | fast_hot_3v0 | 1.2353 | 7.4259 | met on the schematic (stretch) |
| Raw output offset before correction, reported | no limit | 1.6476 | mV | fast_hot_3v0 | 1.0227 | 2.2237 | measured on the schematic (stretch) |
| Output settled within 1 mV after VDD ramps from 0 | at most 200 | 125.21 | us | ff_hot_wcs | 66.658 | 125.21 | met on the schematic |
| Loop gain at 10 Hz through the vo to fb probe, so the probe opens the loop | at least 60 | 83.083 | dB | ss_hot_wcs | 83.083 | 89.045 | met on the schematic |
| Loop phase margin in every mode, photodiode parked in the test modes | at least 55 | 71.494 | deg | fast_hot_3v0 tm0=0 tm1=0 | 71.494 | 79.111 | met on the schematic |
| Start-up with light present, fast and 20 ms VDD ramps | at most 200 | 132 | us | ff_hot_wcs iph=20n tramp=10u | 0 | 132 | met on the schematic |
| OUT within 1 mV of its new level after each mode change, normal to test low, high, zero and back | at most 100 | 71.974 | us | ss_hot_wcs iph=20u | 22.95 | 71.974 | met on the schematic |
| Movement of the reference line nbias over every mode change | at most 10 | 0.8218 | mV | ff_cold_bcs iph=20u | 0.439 | 0.8218 | met on the schematic |
