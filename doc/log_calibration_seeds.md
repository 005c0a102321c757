<!-- written by make log-calibration-seeds from build/log_calibration_seeds/spec/table.md -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Log range: current error after the log fit through the 10 nA and 100 nA test readings, 20 pA to 100 nA, mismatch | at most 10 | 7.3129 | % | slow_cold sample 10 | 0.55574 | 7.3129 | met on the schematic |
| Log range: current error after the log fit through the 10 nA and 100 nA test readings, 20 pA to 100 nA, nominal, every corner | at most 10 | 4.4874 | % | slow_cold | 1.5942 | 4.4874 | met on the schematic |
| Log range: current error after the log fit through the 10 nA and 100 nA test readings, 20 pA to 100 nA, nominal | at most 10 | 4.4874 | % | slow_cold | 1.5942 | 4.4874 | met on the schematic |
