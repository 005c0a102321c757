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
load with its own cross-coupled pair. It gives 77.9 to 89.8 dB of DC gain over
the corners and seeds of the CI run below from a two-stage Miller OTA with 1 uA of stage 1 tail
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
`.ci/run` ran it in a clean clone of commit b5cbba0, at the typical
(tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, passives wcs) and fast_hot
(ff, 3.6 V, 85 C, passives bcs) corners, with 20 mismatch seeds for the gain,
hysteresis and calibration rows. That whole run of `.ci/run` took
8 min 34 s on the 8 cores of this machine. The commits after it change
documents and the inputs of one test only, and `.ci/run` on the final
commit gave the same table.

Every channel bench simulates tia_core as extracted from its drawn layout
(capacitance only, with the isolated-well junctions attached at its ports),
so the transimpedance, nonlinearity, gain, phase margin, bandwidth, noise,
calibration and leakage figures are all on the extracted core. bias, testgen,
modedec, tgate and nswitch are not drawn and stay schematic, which is why
signoff reads each status as "on the schematic". The model row compares the
model, fitted from block runs at each corner, with the whole channel. The
stage 1 row holds the weak-inversion closed form to a sweep of the
ota_stage1 schematic. The decoder's rows come from its Icarus bench (with a
transistor check of modedec against the same mode table) and from the stock
OpenROAD flow at its slow and fast Liberty corners. The area is that of the
drawn core. `signoff run signoff/tia_core.toml` passed in the same run: no
DRC error, an LVS match, and the extracted core alone at 45.53 to
54.47 kOhm. Both configurations ended SIGNOFF PASS, all four planted faults
were caught, and signoff/pending is empty.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance, 20 nA to 20 uA endpoints, typical | at least 49.5, at most 50.5 | 50.01 | kOhm | typical | 50.01 | 50.01 | met on the schematic |
| Transimpedance, 20 nA to 20 uA endpoints, every corner | at least 44, at most 56 | 45.531 | kOhm | fast_hot | 45.531 | 54.469 | met on the schematic |
| Endpoint-fit nonlinearity, 20 nA to 20 uA, extracted core | at most 1 | 0.0051569 | mV | fast_hot | 0.0019203 | 0.0051569 | met on the schematic |
| Endpoint-fit nonlinearity, stretch | at most 0.3 | 0.0051569 | mV | fast_hot | 0.0019203 | 0.0051569 | met on the schematic (stretch) |
| OTA DC gain over an output of 1.2 V to 2.2 V, schematic, mismatch | at least 70 | 77.857 | dB | fast_hot sample 18 | 77.857 | 89.846 | met on the schematic |
| Up and down sweeps differ by less than 1 mV input-referred, mismatch | at most 0.999 | 0.0011121 | mV | fast_hot sample 18 | 2.1973e-06 | 0.0011121 | met on the schematic |
| Loop phase margin with the photodiode and 10 pF, extracted | at least 55 | 71.411 | deg | fast_hot iph=20n | 71.411 | 77.383 | met on the schematic |
| Closed-loop -3 dB bandwidth at 200 nA and 20 uA, extracted | at least 20 | 145.74 | kHz | slow_cold iph=20u | 145.74 | 191.35 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, typical, from .noise | at most 60 | 42.072 | uV | typical iph=20u | 42.053 | 42.072 | met on the schematic |
| Photocurrent error after two-point correction, 200 nA to 20 uA, mismatch | at most 3 | 0.7256 | % | fast_hot sample 15 | 0.050277 | 0.7256 | met on the schematic |
| Photocurrent error after two-point correction at 5 nA, stretch | at most 10 | 7.3891 | % | fast_hot | 1.234 | 7.3891 | met on the schematic (stretch) |
| Raw output offset before correction, reported | no limit | 1.5455 | mV | typical | 1.0229 | 2.2237 | measured on the schematic (stretch) |
| Supply current in normal mode, photocurrent excluded, typical | at most 100 | 42.216 | uA | typical | 42.216 | 42.216 | met on the schematic |
| Output settled within 1 mV after VDD ramps from 0 | at most 200 | 105.46 | us | fast_hot | 78.132 | 105.46 | met on the schematic |
| Model output within 0.5 mV of the transistors at 20 nA, 2 uA and 20 uA | at most 0.5 | 0.0017965 | mV | slow_cold | 0.0006439 | 0.0017965 | met on the schematic |
| Decoder RTL bench and reset test failures | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Worst slack of the hardened decoder at the slow corner, 5 % derate | at least 0 | 0.60445 | ns | typical | 0.60445 | 0.60445 | met on the schematic |
| Worst slack of the hardened decoder at the fast corner, 5 % derate | at least 0 | 0.36372 | ns | typical | 0.36372 | 0.36372 | met on the schematic |
| Routing and DRC violations of the hardened decoder | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Area of the drawn core, reported | no limit | 65072 | um2 | the bounding box of tia_core | 65072 | 65072 | measured (stretch) |
| Loop gain at 10 Hz through the vo to fb probe, so the probe opens the loop | at least 60 | 85.132 | dB | fast_hot | 85.132 | 87.05 | met on the schematic |
| Loop phase margin in every mode, photodiode parked in the test modes | at least 55 | 71.711 | deg | fast_hot tm0=0 tm1=0 | 71.711 | 80.022 | met on the schematic |
| Start-up with light present, fast and 20 ms VDD ramps | at most 200 | 110.09 | us | fast_hot iph=20n tramp=10u | 0 | 110.09 | met on the schematic |
| A lone 50 kOhm rppd in .noise gives 4kTR | at least 0.9, at most 1.1 | 1 |  | typical | 1 | 1 | met on the schematic |
| OUT within 1 mV of its new level after each mode change, normal to test low, high, zero and back | at most 100 | 65.455 | us | slow_cold iph=20u | 25.897 | 65.455 | met on the schematic |
| Movement of the reference line nbias over every mode change | at most 10 | 0.6347 | mV | fast_hot iph=20u | 0.5 | 0.6347 | met on the schematic |
| Current into inn from everything but the photodiode, dark, every mode | at most 50 | 12.497 | pA | fast_hot tm0=0 tm1=0 | 8.0374 | 12.497 | met on the schematic |
| Stage 1 closed form against the DC sweep of ota_stage1 over +-60 mV, worst output-current difference as a share of full scale | at most 15 | 5.9045 | % | fast_hot | 5.1848 | 5.9045 | met on the schematic |

The records that are too long for CI come from the model: the 1,000-point
transfer and the corrected error over 5,000 draws at each corner, in
`doc/model_records.md` (`make records`). The datasheet, `doc/datasheet.rst`,
gives the electrical characteristics, the noise contributions by device and
the calibration procedure.

## Getting started

You need the tools of this machine's image on PATH (xschem, ngspice with the
kit's OSDI models, Magic, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, signoff), the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`) and Python 3.11. Two commands do the rest on
a fresh clone.

Run the main job, the channel at the typical corner, which prints its
transfer:

    make main

Run the tests of the correction code, the bench measurements, the model
and the decoder's bench scripts:

    make test

Both build what they need: the cell netlists from the xschem schematics in
`cells/`, a Python environment in `build/venv` with the packages of
`requirements.txt`, and for `make main` the tia_core layout in
`build/layout`, which Magic draws from `layout/tia_core.tcl`.
`make sim BENCH=loop CORNER=slow_cold` runs one bench at one corner, and
`make signoff` runs the whole sign-off.

These targets run what CI leaves out or prints on its own:

| Target | What it does |
|---|---|
| `make layout-rules` | measures LU.b and the wide-line spacing on the drawn core with `waimon/layout_rules.py` |
| `make layout-png` | draws the layout picture in `doc/img` |
| `make records` | runs the model bench at every corner, nominal and over 20 mismatch seeds, then the 1,000-point transfer and the corrected-error statistics, and writes `doc/model_records.md` and two plots |
| `make plots` | runs the loop, closed and noise benches at typical and draws their datasheet curves |
| `make crossings` | runs the shortest benches at five corner crossings and writes `doc/crossings.md` |
| `make logic-bench`, `make logic-flow` | run the decoder's bench and its OpenROAD flow alone |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). `signoff run signoff/waimon.toml` runs every bench at the
typical, slow_cold and fast_hot corners, with 20 mismatch seeds where a row
asks for them, and holds each figure to the specification's limits in
`signoff/waimon.limits.toml`. Only a run whose last line reads SIGNOFF PASS
is signed off. Rows that are not met or not built yet stand in
`signoff/pending` with their reasons, and CI prints that list.

`.ci/run` installs the system packages, builds everything from source,
prints the layout rules, runs `make test`, then `signoff run` on every
configuration in `signoff/`: `tia_core.toml` for the drawn core alone (DRC,
LVS, extraction and its own bench) and `waimon.toml` for the channel with
the planted faults in `tests/cases/faults/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics: tia_core, ota_stage1, bias, testgen, tgate, nswitch, modedec |
| `channel/waimon.spice` | the channel, waimon_open (vo and fb apart) and waimon (joined as OUT) |
| `benches/` | ngspice benches, their shared fixture and the post scripts |
| `waimon/` | correction procedure, bench measurements, the model and its block runs, the decoder's bench and flow scripts (Python) |
| `rtl/mode_decoder.sv` | the mode decoder in SystemVerilog |
| `logic/` | the mode table, the decoder's Icarus testbench, and its OpenROAD flow configuration and constraints |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `layout/tia_core.tcl` | the Magic script that draws tia_core |
| `tools/` | GDS finishing, the layout picture and the datasheet plots |
| `crossings/` | configuration of the corner crossings, outside CI |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, the crossings table and the model records |
