# waimon

waimon is a DC-coupled receive-power monitor for the monitor photodiode of an
optical-link transceiver, on IHP SG13G2 with sg13_hv devices only. A
transimpedance amplifier holds the photodiode cathode at 1.2 V and turns 20 nA
to 20 uA of photocurrent into 1.2 V to 2.2 V on the 10 pF sampling capacitor of
the transceiver's monitor ADC. Two static mode pins disconnect the photodiode
and inject 100 nA or 10 uA from mirrors of the reference current, so that a
production tester can measure offset and transimpedance and correct later
readings with the Python code in `waimon/`.

The OTA's first stage uses partial positive feedback: an NMOS input pair with
split sources, cross-coupled to the tail with bleed sinks, under a PMOS diode
load with its own cross-coupled pair. It gives 77 to 90 dB of DC gain over
the corners and seeds from a two-stage Miller OTA with 1 uA of stage 1 tail
current.

```
   IREF 1 uA ->[ bias ]--nbias, ncas, pbias---------------------------+
                  |                                                    |
                  +--> [ testgen ] 100 nA, 10 uA, steered to inn or VDD |
                                                                       |
   VREF 1.2 V ----------------------------------+             +--------v-------------------+
                                                +--> inp ---->| tia_core: PMOS shifters,   |
   PD --+--[S_PD1]--m--[S_PD2]-------------------+--> inn ---->| ota_stage1, stage 2,       |--> vo --+--> OUT, 10 pF
        |            |                           |             | Cc, Rz                     |         |
        |         [S_MID]-> VREF                 +-------------| Rf 50 kOhm rppd, Cf 15 pF  |<-- fb --+
        +--[S_PK1]--k--[S_PK2]-- VSS                           +----------------------------+
                    |
                 [S_KM]-> VREF
   TM1, TM0 --> [ modedec ] --> switch controls
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 V to 3.6 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| IREF | input | 1 uA into the pin | reference current |
| VREF | input | 1.2 V | OTA non-inverting input |
| PD | input | 1.2 V | photodiode cathode, anode at VSS |
| OUT | output | 1.2 V to 2.2 V | OUT = VREF + offset + Iph Rf |
| TM1, TM0 | input | 0 or VDD, static | mode select; open pins read 0 |

| TM1 | TM0 | Mode | Photodiode | Injected into inn |
|---|---|---|---|---|
| 0 | 0 | normal | on inn | none |
| 0 | 1 | test low | parked at VSS | 100 nA |
| 1 | 0 | test high | parked at VSS | 10 uA |
| 1 | 1 | test zero | parked at VSS | none |

## Results

The table is the spec/table.md of `signoff run signoff/waimon.toml` as
`.ci/run` ran it in a clean clone of commit 2eb1950, at the typical
(tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, passives wcs) and fast_hot
(ff, 3.6 V, 85 C, passives bcs) corners, with 20 mismatch seeds for the gain,
hysteresis and calibration rows. Every figure is on the schematic netlists
with estimated wire loads; rows that name an extracted core are not yet
judged on one, because the core is not drawn. The run ended SIGNOFF OPEN:
the model and logic rows have no bench yet and stand in signoff/pending.
The stretch row for the corrected error at 5 nA is missed at slow_cold
(10.7 %), where the 100 nA injector's own error of about 0.5 % is
multiplied by 20 in the intercept of the two-point fit.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance, 20 nA to 20 uA endpoints, typical | at least 49.5, at most 50.5 | 49.997 | kOhm | typical | 49.997 | 49.997 | met on the schematic |
| Transimpedance, 20 nA to 20 uA endpoints, every corner | at least 44, at most 56 | 45.502 | kOhm | fast_hot | 45.502 | 54.468 | met on the schematic |
| Endpoint-fit nonlinearity, 20 nA to 20 uA, extracted core | at most 1 | 0.0053397 | mV | fast_hot | 0.0019867 | 0.0053397 | met on the schematic |
| Endpoint-fit nonlinearity, stretch | at most 0.3 | 0.0053397 | mV | fast_hot | 0.0019867 | 0.0053397 | met on the schematic (stretch) |
| OTA DC gain over an output of 1.2 V to 2.2 V, schematic, mismatch | at least 70 | 76.628 | dB | fast_hot sample 16 | 76.628 | 89.729 | met on the schematic |
| Up and down sweeps differ by less than 1 mV input-referred, mismatch | at most 0.999 | 0.0013523 | mV | fast_hot sample 16 | 4.835e-06 | 0.0013523 | met on the schematic |
| Loop phase margin with the photodiode and 10 pF, extracted | at least 55 | 78.709 | deg | fast_hot iph=20n | 78.709 | 83.782 | met on the schematic |
| Closed-loop -3 dB bandwidth at 200 nA and 20 uA, extracted | at least 20 | 135 | kHz | slow_cold iph=20u | 135 | 163.74 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, typical, from .noise | at most 60 | 42.191 | uV | typical iph=20u | 42.175 | 42.191 | met on the schematic |
| Photocurrent error after two-point correction, 200 nA to 20 uA, mismatch | at most 3 | 0.9846 | % | slow_cold sample 19 | 0.070816 | 0.9846 | met on the schematic |
| Photocurrent error after two-point correction at 5 nA, stretch | at most 10 | 10.656 | % | slow_cold | 0.31872 | 10.656 | missed on the schematic (stretch) |
| Raw output offset before correction, reported | no limit | 1.5938 | mV | typical | 1.0552 | 2.295 | measured on the schematic (stretch) |
| Supply current in normal mode, photocurrent excluded, typical | at most 100 | 42.172 | uA | typical | 42.172 | 42.172 | met on the schematic |
| Output settled within 1 mV after VDD ramps from 0 | at most 200 | 95.983 | us | fast_hot | 69.892 | 95.983 | met on the schematic |
| Model output within 0.5 mV of the transistors at 20 nA, 2 uA and 20 uA | at most 0.5 |  | mV |  |  |  | not measured |
| Decoder RTL bench and reset test failures | at most 0 |  |  |  |  |  | not measured |
| Worst slack of the hardened decoder at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst slack of the hardened decoder at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the hardened decoder | at most 0 |  |  |  |  |  | not measured |
| Area of the drawn core, reported | no limit |  | um2 |  |  |  | not measured (stretch) |
| Loop gain at 10 Hz through the vo to fb probe, so the probe opens the loop | at least 60 | 84.923 | dB | fast_hot | 84.923 | 86.8 | met on the schematic |
| Loop phase margin in every mode, photodiode parked in the test modes | at least 55 | 79.009 | deg | fast_hot tm0=0 tm1=0 | 79.009 | 86.256 | met on the schematic |
| Start-up with light present, fast and 20 ms VDD ramps | at most 200 | 99.464 | us | fast_hot iph=20n tramp=10u | 0 | 99.464 | met on the schematic |
| A lone 50 kOhm rppd in .noise gives 4kTR | at least 0.9, at most 1.1 | 1 |  | typical | 1 | 1 | met on the schematic |
| OUT within 1 mV of its new level after each mode change, normal to test low, high, zero and back | at most 100 | 67.768 | us | slow_cold iph=20u | 26.913 | 67.768 | met on the schematic |
| Movement of the reference line nbias over every mode change | at most 10 | 0.7415 | mV | fast_hot iph=20n | 0.712 | 0.7415 | met on the schematic |

## Getting started

You need the tools of this machine's image on PATH (xschem, ngspice with the
kit's OSDI models, signoff), the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`) and Python 3.11. Two commands do the rest on a fresh clone.

Run the main job, the channel at the typical corner, which prints its
transfer:

    make main

Run the tests of the correction code and the bench measurements:

    make test

Both build what they need: the cell netlists from the xschem schematics in
`cells/` and a Python environment in `build/venv` with the packages of
`requirements.txt`. `make sim BENCH=loop CORNER=slow_cold` runs one bench at
one corner, and `make signoff` runs the whole sign-off.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). `signoff run signoff/waimon.toml` runs every bench at the
typical, slow_cold and fast_hot corners, with 20 mismatch seeds where a row
asks for them, and holds each figure to the specification's limits in
`signoff/waimon.limits.toml`. Only a run whose last line reads SIGNOFF PASS
is signed off. Rows that are not met or not built yet stand in
`signoff/pending` with their reasons, and CI prints that list.

`.ci/run` installs the system packages, builds everything from source, runs
`make test`, then `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics: tia_core, ota_stage1, bias, testgen, tgate, modedec |
| `channel/waimon.spice` | the channel, waimon_open (vo and fb apart) and waimon (joined as OUT) |
| `benches/` | ngspice benches, their shared fixture and the post scripts |
| `waimon/` | correction procedure and bench measurements (Python) |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and design notes |
