<!-- written by make records (waimon.records) from the model bench runs in build/records/spec/model -->

# Model records

The channel model is fitted at each corner from its block runs by the model bench,
whose runs at the three corners, nominal and with 20 mismatch seeds, make these records.

## Runs

| Corner | Nominal | Mismatch runs | Failed runs |
|---|---|---|---|
| typical | yes | 20 | 0 |
| slow_cold | yes | 20 | 0 |
| fast_hot | yes | 20 | 0 |

## Transfer, 1000 logarithmic points from 5 nA to 20 uA

| Corner | Transimpedance, 20 nA to 20 uA (kOhm) | Nonlinearity, 20 nA to 20 uA (mV) | Nonlinearity, 5 nA to 20 uA (mV) |
|---|---|---|---|
| typical | 50.009 | 0.00284 | 0.00285 |
| slow_cold | 54.469 | 0.00186 | 0.00186 |
| fast_hot | 45.531 | 0.00523 | 0.00524 |

## Corrected error, 5000 draws at each corner

The draws take offset and both injector errors from normal laws with the mean and
spread of the mismatch runs. With reading noise, each of the three calibration
readings and each later reading is a single sample with the channel's rms output
noise from 10 Hz to 100 kHz at 2 uA. The two-point correction is the product's own
code. The tables give the 99.73 % quantile of the error's magnitude.

### With reading noise

| Corner | 5 nA | 20 nA | 200 nA | 2000 nA | 20000 nA | Refused |
|---|---|---|---|---|---|---|
| typical | 79.864 % | 20.036 % | 2.061 % | 0.582 % | 0.562 % | 0 of 5000 |
| slow_cold | 67.483 % | 16.660 % | 1.771 % | 0.615 % | 0.612 % | 0 of 5000 |
| fast_hot | 95.536 % | 24.833 % | 2.536 % | 0.566 % | 0.521 % | 0 of 5000 |

### Without reading noise

| Corner | 5 nA | 20 nA | 200 nA | 2000 nA | 20000 nA | Refused |
|---|---|---|---|---|---|---|
| typical | 37.778 % | 9.345 % | 0.979 % | 0.536 % | 0.552 % | 0 of 5000 |
| slow_cold | 40.350 % | 10.032 % | 1.054 % | 0.588 % | 0.605 % | 0 of 5000 |
| fast_hot | 39.778 % | 9.950 % | 1.049 % | 0.506 % | 0.508 % | 0 of 5000 |

| Corner | Offset (mV) | Low injector error (%) | High injector error (%) | Reading noise (uV rms) |
|---|---|---|---|---|
| typical | -2.231 +- 3.458 | -0.092 +- 0.624 | -0.084 +- 0.165 | 42.08 |
| slow_cold | -1.673 +- 3.270 | -0.101 +- 0.670 | -0.098 +- 0.179 | 35.02 |
| fast_hot | -2.942 +- 3.611 | -0.073 +- 0.584 | -0.074 +- 0.153 | 48.13 |
