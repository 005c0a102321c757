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
load with its own cross-coupled pair. It gives about 90 dB of DC gain from a
two-stage Miller OTA at about 1 uA of stage 1 current.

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

RESULTS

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
