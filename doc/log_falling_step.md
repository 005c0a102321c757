<!-- written by make log-falling-step from build/log_falling_step/spec/table.md and values.csv -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Log range: OUT within 1 % of the whole current after the light falls from 100 nA to 20 pA, reported | no limit | 41.892 | ms | typical | 3.4612 | 45.952 | measured on the schematic (stretch) |

| Corner | OUT within 1 % of the whole current (ms) |
|---|---|
| typical | 41.8915 |
| slow_cold | 45.9524 |
| fast_hot | 3.46121 |
