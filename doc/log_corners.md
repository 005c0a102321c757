<!-- written by make log-corners from build/log_corners/spec/table.md -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loop phase margin with the photodiode and 10 pF, extracted | at least 55 | 70.362 | deg | fast_hot iph=20n | 70.362 | 76.695 | met on the schematic |
| Loop gain at 10 Hz through the vo to fb probe, so the probe opens the loop | at least 60 | 85.114 | dB | fast_hot | 85.114 | 87.024 | met on the schematic |
| Loop phase margin in every mode, photodiode parked in the test modes | at least 55 | 70.676 | deg | fast_hot tm0=0 tm1=0 | 70.676 | 79.157 | met on the schematic |
| Replica reference: phase margin of the V-to-I converter's loop | at least 55 | 73.317 | deg | fast_hot | 73.317 | 74.893 | met on the schematic |
| Replica reference: VX within 0.1 % of its final value after VDD ramps from 0 | at most 200 | 166.62 | us | slow_cold | 60.799 | 166.62 | met on the schematic |
| Replica reference: VX across VDD 3.0, 3.3 and 3.6 V | at most 0.2 | 0.0033102 | mV | slow_cold | 0.0031401 | 0.0033102 | met on the schematic |
| Replica reference: Iref across VDD 3.0, 3.3 and 3.6 V | at most 1 | 0.00054085 | % | fast_hot | 0.00022264 | 0.00054085 | met on the schematic |
| Log range: OUT within 1 % of current after 20 uA of light for 200 us falls back to 100 nA | at most 1000 | 289.7 | us | fast_hot | 272.72 | 289.7 | met on the schematic |
| Log range: OUT peak to peak over the last 50 us at 20 uA of light | at most 10 | 1.5654e-07 | mV | slow_cold | 1.2862e-07 | 1.5654e-07 | met on the schematic |
| OUT within 1 mV (linear) or 1 % of current (log) of its final level after LOG goes 0 to 1 and 1 to 0 at 20 nA, and 1 to 0 at 20 uA | at most 1000 | 271.76 | us | slow_cold iph=20n transition=1 | 22.301 | 271.76 | met on the schematic |
| OUT within 1 mV of its final level after LOG goes 1 to 0 at 20 uA, no latch on the way back | at most 1000 | 194.57 | us | fast_hot iph=20u transition=3 | 145.02 | 194.57 | met on the schematic |
| Log range: loop phase margin with the photodiode and 10 pF, 20 pA to 1 uA, above the range's top included | at least 55 | 59.335 | deg | fast_hot iph=1u logarithmic=1 | 59.335 | 80.221 | met on the schematic |
| Log range: loop gain at 10 Hz through the vo to fb probe, so the probe opens the loop | at least 60 | 55.729 | dB | slow_cold iph=20p logarithmic=1 | 55.729 | 120.15 | missed on the schematic |
| Log range: loop phase margin in log test low, photodiode parked | at least 55 | 73.356 | deg | fast_hot logarithmic=1 tm0=1 tm1=0 | 73.356 | 76.981 | met on the schematic |
| Log range: loop phase margin in log test high, photodiode parked | at least 55 | 65.927 | deg | fast_hot logarithmic=1 tm0=0 tm1=1 | 65.927 | 72.293 | met on the schematic |
| At slow_cold and fast_hot: Log range: loop phase margin with the photodiode and 10 pF, 20 pA to 1 uA, above the range's top included | at least 55 | 59.335 | deg | fast_hot iph=1u logarithmic=1 | 59.335 | 80.221 | met on the schematic |
| At slow_cold and fast_hot: Log range: loop gain at 10 Hz through the vo to fb probe, so the probe opens the loop | at least 60 | 55.729 | dB | slow_cold iph=20p logarithmic=1 | 55.729 | 120.15 | missed on the schematic |
| At slow_cold and fast_hot: Log range: loop phase margin in log test low, photodiode parked | at least 55 | 73.356 | deg | fast_hot logarithmic=1 tm0=1 tm1=0 | 73.356 | 76.981 | met on the schematic |
| At slow_cold and fast_hot: Log range: loop phase margin in log test high, photodiode parked | at least 55 | 65.927 | deg | fast_hot logarithmic=1 tm0=0 tm1=1 | 65.927 | 72.293 | met on the schematic |
| At slow_cold and fast_hot: Log range: OUT within 1 % of current after 20 uA of light for 200 us falls back to 100 nA | at most 1000 | 289.7 | us | fast_hot | 272.72 | 289.7 | met on the schematic |
| At slow_cold and fast_hot: Log range: OUT peak to peak over the last 50 us at 20 uA of light | at most 10 | 1.5654e-07 | mV | slow_cold | 1.2862e-07 | 1.5654e-07 | met on the schematic |
| At slow_cold and fast_hot: Replica reference: phase margin of the V-to-I converter's loop | at least 55 | 73.317 | deg | fast_hot | 73.317 | 74.893 | met on the schematic |
| At slow_cold and fast_hot: Replica reference: VX within 0.1 % of its final value after VDD ramps from 0 | at most 200 | 166.62 | us | slow_cold | 60.799 | 166.62 | met on the schematic |
| At slow_cold and fast_hot: Replica reference: VX across VDD 3.0, 3.3 and 3.6 V | at most 0.2 | 0.0033102 | mV | slow_cold | 0.0031401 | 0.0033102 | met on the schematic |
| At slow_cold and fast_hot: Replica reference: Iref across VDD 3.0, 3.3 and 3.6 V | at most 1 | 0.00054085 | % | fast_hot | 0.00022264 | 0.00054085 | met on the schematic |
| At slow_cold and fast_hot: OUT within 1 mV (linear) or 1 % of current (log) of its final level after LOG goes 0 to 1 and 1 to 0 at 20 nA, and 1 to 0 at 20 uA | at most 1000 | 271.76 | us | slow_cold iph=20n transition=1 | 22.301 | 271.76 | met on the schematic |
| At slow_cold and fast_hot: OUT within 1 mV of its final level after LOG goes 1 to 0 at 20 uA, no latch on the way back | at most 1000 | 194.57 | us | fast_hot iph=20u transition=3 | 145.02 | 194.57 | met on the schematic |
