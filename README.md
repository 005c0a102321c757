# waimon

waimon is a DC-coupled receive-power monitor for the monitor photodiode of an
optical-link transceiver, on IHP SG13G2 with sg13_hv devices only. A
transimpedance amplifier holds the photodiode cathode at 1.2 V and turns 20 nA
to 20 uA of photocurrent into 1.2 V to 2.2 V at the typical corner on the 10 pF
sampling capacitor of the transceiver's monitor ADC. A third static pin, LOG,
selects a logarithmic range from 20 pA to 100 nA, in which a PMOS log element
driven at its source takes the place of the 50 kOhm feedback resistor, and OUT
rises by UT ln 10 (46 to 71 mV) per decade. Two static mode pins disconnect the
photodiode and inject 10 nA, 100 nA or 10 uA from mirrors of the reference
current, so that a production tester can calibrate each range and correct later
readings with the Python code in `waimon/`: a two-point or three-point fit in
the linear range and a log fit in the log range.

The log range stays stable above its top: a source resistor of 410 kOhm on
the log element caps its transconductance, so the log loop keeps at least
55 degrees of margin from 20 pA to 1 uA at every corner (59.3 degrees at
worst, in the CI run of cc12a9d), and with 20 uA of
light OUT goes to the rail without ringing and returns to within 1 % of a
100 nA reading in a few hundred microseconds. A replica of the log element,
run at VREF + 0.4 V with a reference current of VREF / R1 / 100 from a V-to-I
converter in the bias cell, sets the element's gate, so OUT =
VX + UT ln(I / Iref) + I Rs. The element's threshold and well drop out, the
reading follows VREF rather than the tester's IREF, and one calibration at
27 C holds from -40 to 85 C when the correction is given the die temperature
or a later pair of log test readings.

After correction the linear range holds 3 % of reading from 200 nA to 20 uA
over the corners and 20 mismatch seeds. The 5 nA figure in the results is
from nominal devices: over mismatch the two-point fit reads 38 to 40 % off at
5 nA at the 99.73 % level in the model's records, because the 100 nA
injector's spread enters its intercept. The three-point fit takes the
intercept from test zero instead. Below about 20 nA, use the log range.

The OTA's first stage uses partial positive feedback: an NMOS input pair with
split sources, cross-coupled to the tail with bleed sinks, under a PMOS diode
load with its own cross-coupled pair. It gives 76.8 to 89.3 dB of DC gain
over the corners and seeds of the CI run below from a two-stage Miller OTA
with 1 uA of stage 1 tail current.

```
   IREF 1 uA ->[ bias ]--nbias, ncas, pbias, VW, VX, VGR-----------------+
                  |                                                       |
                  +--> [ testgen ] 10 nA, 100 nA, 10 uA, steered to inn or VDD
                                                                          |
   VREF 1.2 V ----------------------------------+             +-----------v----------------+
                                                +--> inp ---->| tia_core: PMOS shifters,   |
   PD --+--[S_PD1]--m--[S_PD2]-------------------+--> inn ---->| ota_stage1, stage 2,       |--> vo --+--> OUT, 10 pF
        |            |                           |             | Cc, Rz, Clog 9 pF, Rs, MLG |         |
        |         [S_MID]-> VREF                 +--<-[fbswitch T]--- rb: Rf 50 kOhm, Cf 6 pF |<-- fb --+
        |                                                      | replica MLGR               |
        +--[S_PK1]--k--[S_PK2]-- VSS                           +----------------------------+
                    |
                 [S_KM]-> VREF
   LOG, TM1, TM0 --> [ modedec ] --> switch controls
```

In the linear range the fbswitch T joins rb to inn, and Rf with Cf and Clog
(15 pF) is the feedback. In the log range the T opens with its midpoint at
VREF, and the log element MLG (source on fb through Rs, drain on inn, gate on
the replica's VGR, well at VW) carries the photocurrent, with Clog alone
across it.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 V to 3.6 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| IREF | input | 1 uA into the pin | reference current |
| VREF | input | 1.2 V | OTA non-inverting input and the log range's reference, about 10 to 20 nA drawn |
| PD | input | 1.2 V | photodiode cathode, anode at VSS |
| OUT | output | 1.2 V to 2.2 V at typical; at 20 uA, about 2.11 V (fast_hot) to 2.29 V (slow_cold), CI run of 5bd68a3 | linear: OUT = VREF + offset + Iph Rf; log: OUT = VX + UT ln(Iph / Iref) + Iph Rs |
| LOG | input | 0 or VDD, static | 0: linear range, 1: log range; an open pin reads 0 |
| TM1, TM0 | input | 0 or VDD, static | mode select; open pins read 0 |

| LOG | TM1 | TM0 | Mode | Photodiode | Injected into inn |
|---|---|---|---|---|---|
| 0 | 0 | 0 | normal | on inn | none |
| 0 | 0 | 1 | test low | parked at VSS | 100 nA |
| 0 | 1 | 0 | test high | parked at VSS | 10 uA |
| 0 | 1 | 1 | test zero | parked at VSS | none |
| 1 | 0 | 0 | log normal | on inn | none |
| 1 | 0 | 1 | log test low | parked at VSS | 10 nA |
| 1 | 1 | 0 | log test high | parked at VSS | 100 nA |
| 1 | 1 | 1 | log test zero | parked at VSS | none; its reading is undefined and not used |

## Results

The table is the spec/table.md of `signoff run signoff/waimon.toml` as
`.ci/run` ran it in a clean clone of commit 5bd68a3 with an empty HOME, at
the typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, passives wcs)
and fast_hot (ff, 3.6 V, 85 C, passives bcs) corners, with 20 mismatch
seeds for the gain, hysteresis and calibration rows. That whole run of
`.ci/run` took 29 min 33 s on the 8 cores of this machine, 27 s inside the
30 minutes and far over the 15 aimed at (design notes, "Bench cost with the
replica's reference"). The commits after it change documents and
`signoff/pending` only. `.ci/run` of 8154df4, on the same sources, gave the
same table and ended green, but took 48 min 13 s (328 CPU-minutes), past the
30 minutes (`ci_time` in `signoff/pending`).

Every locked row of the specification is met at every corner with the
source resistor, the replica and its reference in place. The log range's
DC rows (OUT at 20 pA and 100 nA, conformance, supply sensitivity and the
log calibration error) are met at every corner, and so is the settling
after a change of mode in the log range. One calibration at 27 C holds to
8.25 % of the photodiode's whole current at -40 C and 85 C with the die
temperature given, and to 9.92 % with a field pair of log test readings
instead (typical process and supply). The log reading moves 0.004 mV for
1 % of IREF. The log loop, probe, log test mode, overload, V-to-I converter
and range-settling rows run at typical in CI, and at slow_cold and fast_hot
in `make log-corners`, since with them `.ci/run` took 35 min 25 s. That
target, run on the sources of 5bd68a3 (`doc/log_corners.md`), met all of
them at slow_cold and fast_hot, with 59.3 degrees of log margin at worst
(fast_hot, 1 uA), except the probe row at 20 pA. Two rows miss and stand in `signoff/pending` with their figures:
the net leakage into inn in log normal at fast_hot (10.51 pA against 10 pA),
and the loop gain at 10 Hz through the probe at 20 pA (55.5 dB against 60 dB
on the extracted core, 88 dB on the schematic core). The list also records
that ota_dc and transfer keep a 10 GOhm shunt on every node for their
supply ramps, that the linear start-ups are not shown at the corner
crossings (R32), that the leakage bench has no run at tenfold tighter
tolerances, that the log calibration over 20 seeds and the falling step
were recorded on the earlier core, that the cells other than tia_core are
not drawn, and the CI time. All five planted faults were caught, the log
element's and its replica's well wired to VDD by the log supply row at
typical (2.29 mV against 1 mV in a single run).

The log benches take their DC figures from transients at the corner's own
supply: a start-up with 100 nA of light, then a staircase of light down to
20 pA in which each level is held in proportion to the loop's time
constant, Clog (UT / I + Rs), and read at its end
(`benches/log_stair.inc`). They run without the sign-off shunt, at abstol
1e-15 and reltol 1e-6. The log conformance row reads the law on MLG's
source voltage VS = OUT - I Rs, with I Rs taken across Rs in the extracted
core, and the log calibration bench takes Rs from the linear test zero and
test high readings, each after its own start-up. `make tolerance-check`
reruns each log bench at tenfold tighter tolerances and writes
`doc/tolerance_check.md`. The log transfer's tighter staircase runs only
there, since in CI it took 173 s of CPU at typical and more than 11
minutes at fast_hot. The target has not run on these sources yet, and its
earlier runs are in the design notes.

Every channel bench simulates tia_core as extracted from its drawn layout
(capacitance only, with the isolated-well junctions attached at its ports).
bias, testgen, fbswitch, modedec, tgate and nswitch are not drawn and stay
schematic, which is why signoff reads each status as "on the schematic".
The model row compares the model, fitted from block runs at each corner
(now with the closed Rf T from its own block run), with the whole channel.
The three-point rows and the 5 nA stretch row are judged at DC. The area is
that of the drawn core. `signoff run signoff/tia_core.toml` passed in the
same run: no DRC error, an LVS match with Rs, MLG and MLGR drawn, and the
extracted core alone inside 44 to 56 kOhm.

<!-- results table: tools/results_table.py from the CI run's spec/table.md -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance, 20 nA to 20 uA endpoints, typical | at least 49.5, at most 50.5 | 50.008 | kOhm | typical | 50.008 | 50.008 | met on the schematic |
| Transimpedance, 20 nA to 20 uA endpoints, every corner | at least 44, at most 56 | 45.55 | kOhm | fast_hot | 45.55 | 54.449 | met on the schematic |
| Endpoint-fit nonlinearity, 20 nA to 20 uA, extracted core | at most 1 | 0.0076247 | mV | fast_hot | 0.0060241 | 0.0076247 | met on the schematic |
| Endpoint-fit nonlinearity, stretch | at most 0.3 | 0.0076247 | mV | fast_hot | 0.0060241 | 0.0076247 | met on the schematic (stretch) |
| OTA DC gain over an output of 1.2 V to 2.2 V, schematic, mismatch | at least 70 | 78.024 | dB | fast_hot sample 15 | 78.024 | 90.024 | met on the schematic |
| Up and down sweeps differ by less than 1 mV input-referred, mismatch | at most 0.999 | 0.0010937 | mV | fast_hot sample 16 | 1.1512e-06 | 0.0010937 | met on the schematic |
| Loop phase margin with the photodiode and 10 pF, extracted | at least 55 | 70.362 | deg | fast_hot iph=20n | 70.362 | 76.695 | met on the schematic |
| Closed-loop -3 dB bandwidth at 200 nA and 20 uA, extracted | at least 20 | 146.47 | kHz | slow_cold iph=20u | 146.47 | 194.63 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, typical, from .noise | at most 60 | 42.278 | uV | typical iph=20u | 42.124 | 42.278 | met on the schematic |
| Photocurrent error after two-point correction, 200 nA to 20 uA, mismatch | at most 3 | 0.559 | % | fast_hot sample 2 | 0.019694 | 0.559 | met on the schematic |
| Photocurrent error after two-point correction at 5 nA, stretch | at most 10 | 5.8434 | % | fast_hot | 0.32886 | 5.8434 | met on the schematic (stretch) |
| Raw output offset before correction, reported | no limit | 1.5456 | mV | typical | 1.023 | 2.2237 | measured on the schematic (stretch) |
| Supply current in normal mode, photocurrent excluded, typical | at most 100 | 47.853 | uA | typical | 47.853 | 47.853 | met on the schematic |
| Output settled within 1 mV after VDD ramps from 0 | at most 200 | 99.194 | us | fast_hot | 66.302 | 99.194 | met on the schematic |
| Model output within 0.5 mV of the transistors at 20 nA, 2 uA and 20 uA | at most 0.5 | 0.014333 | mV | fast_hot | 0.010732 | 0.014333 | met on the schematic |
| Decoder RTL bench and reset test failures | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Worst slack of the hardened decoder at the slow corner, 5 % derate | at least 0 | 0.58376 | ns | typical | 0.58376 | 0.58376 | met on the schematic |
| Worst slack of the hardened decoder at the fast corner, 5 % derate | at least 0 | 0.35293 | ns | typical | 0.35293 | 0.35293 | met on the schematic |
| Routing and DRC violations of the hardened decoder | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Area of the drawn core, reported | no limit | 87471 | um2 | the bounding box of tia_core | 87471 | 87471 | measured (stretch) |
| Loop gain at 10 Hz through the vo to fb probe, so the probe opens the loop | at least 60 | 85.114 | dB | fast_hot | 85.114 | 87.024 | met on the schematic |
| Loop phase margin in every mode, photodiode parked in the test modes | at least 55 | 70.676 | deg | fast_hot tm0=0 tm1=0 | 70.676 | 79.157 | met on the schematic |
| Start-up with light present, fast and 20 ms VDD ramps | at most 200 | 102.75 | us | fast_hot iph=20n tramp=10u | 0 | 102.75 | met on the schematic |
| A lone 50 kOhm rppd in .noise gives 4kTR | at least 0.9, at most 1.1 | 1 |  | typical | 1 | 1 | met on the schematic |
| OUT within 1 mV of its new level after each mode change, normal to test low, high, zero and back | at most 100 | 65.392 | us | slow_cold iph=20u | 25.844 | 65.392 | met on the schematic |
| Movement of the reference line nbias over every mode change | at most 10 | 0.5285 | mV | fast_hot iph=20u | 0.427 | 0.5285 | met on the schematic |
| Log range: OUT within 1 mV of its new level after each mode change, log normal to log test low, log test high and back | at most 100 | 78.3 | us | fast_hot iph=20n logarithmic=1 | 60.445 | 78.3 | met on the schematic |
| Log range: movement of the reference line nbias over every mode change | at most 10 | 0.4063 | mV | fast_hot iph=20n logarithmic=1 | 0.372 | 0.4063 | met on the schematic |
| Current into inn from everything but the photodiode, dark, every mode | at most 50 | 19.744 | pA | fast_hot tm0=0 tm1=0 | 13.024 | 19.744 | met on the schematic |
| Stage 1 closed form against the DC sweep of ota_stage1 over +-60 mV, worst output-current difference as a share of full scale | at most 15 | 5.8919 | % | fast_hot | 5.1849 | 5.8919 | met on the schematic |
| Log range: OUT at 20 pA of light | at least 1.32 | 1.4435 | V | typical | 1.4435 | 1.488 | met on the schematic |
| Log range: OUT at 100 nA of light | at most 2.15 | 1.7015 | V | fast_hot | 1.6917 | 1.7015 | met on the schematic |
| Log range: current read through the line of VS = OUT - I Rs (MLG's source, I Rs read across Rs) at 10 nA and 100 nA, worst error from 20 pA to 100 nA, nominal | at most 5 | 4.7751 | % | slow_cold | 1.5583 | 4.7751 | met on the schematic |
| Log range: OUT at 1 nA across VDD 3.0, 3.3 and 3.6 V, typical process and temperature | at most 1 | 0.0044553 | mV | typical | 0.0044553 | 0.0044553 | met on the schematic |
| Log range: OUT at 1 nA across VDD 3.0, 3.3 and 3.6 V | at most 1 | 0.078299 | mV | fast_hot | 0.0044553 | 0.078299 | met on the schematic |
| Replica reference: phase margin of the V-to-I converter's loop | at least 55 | 74.272 | deg | typical | 74.272 | 74.272 | met on the schematic |
| Replica reference: VX within 0.1 % of its final value after VDD ramps from 0 | at most 200 | 111.27 | us | typical | 111.27 | 111.27 | met on the schematic |
| Replica reference: VX across VDD 3.0, 3.3 and 3.6 V | at most 0.2 | 0.0030849 | mV | typical | 0.0030849 | 0.0030849 | met on the schematic |
| Replica reference: Iref across VDD 3.0, 3.3 and 3.6 V | at most 1 | 0.00024554 | % | typical | 0.00024554 | 0.00024554 | met on the schematic |
| Log range: OUT within 1 % of current after 20 uA of light for 200 us falls back to 100 nA | at most 1000 | 284.49 | us | typical | 284.49 | 284.49 | met on the schematic |
| Log range: OUT peak to peak over the last 50 us at 20 uA of light | at most 10 | 1.4941e-07 | mV | typical | 1.4941e-07 | 1.4941e-07 | met on the schematic |
| Log range: OUT at 1 nA with IREF at 0.99 and 1.01 uA against 1.00 uA, larger magnitude | at most 0.2 | 0.0040686 | mV | typical | 0.0040686 | 0.0040686 | met on the schematic |
| Log range: OUT within 1 % of the final current after light steps from 1 nA to 100 pA | at most 20 | 9.9872 | ms | typical | 9.9872 | 9.9872 | met on the schematic |
| Log range: magnitude of the net leakage into inn, MLG's drain junction included, log normal, dark | at most 10 | 10.51 | pA | fast_hot logarithmic=1 tm0=0 tm1=0 | 10.51 | 10.51 | missed on the schematic |
| Log range: current into inn from everything but the photodiode, log test low | at most 50 | 5.1451 | pA | fast_hot logarithmic=1 tm0=1 tm1=0 | 5.1451 | 5.1451 | met on the schematic |
| Log range: current into inn from everything but the photodiode, log test high | at most 50 | 8.0767 | pA | fast_hot logarithmic=1 tm0=0 tm1=1 | 8.0767 | 8.0767 | met on the schematic |
| OUT within 1 mV (linear) or 1 % of current (log) of its final level after LOG goes 0 to 1 and 1 to 0 at 20 nA, and 1 to 0 at 20 uA | at most 1000 | 255.17 | us | typical iph=20n transition=1 | 23.901 | 255.17 | met on the schematic |
| OUT within 1 mV of its final level after LOG goes 1 to 0 at 20 uA, no latch on the way back | at most 1000 | 173.67 | us | typical iph=20u transition=3 | 173.67 | 173.67 | met on the schematic |
| Log range: loop phase margin with the photodiode and 10 pF, 20 pA to 1 uA, above the range's top included | at least 55 | 64.782 | deg | typical iph=1u logarithmic=1 | 64.782 | 78.919 | met on the schematic |
| Log range: loop gain at 10 Hz through the vo to fb probe, so the probe opens the loop | at least 60 | 55.494 | dB | typical iph=20p logarithmic=1 | 55.494 | 119.38 | missed on the schematic |
| Log range: loop phase margin in log test low, photodiode parked | at least 55 | 75.141 | deg | typical logarithmic=1 tm0=1 tm1=0 | 75.141 | 75.141 | met on the schematic |
| Log range: loop phase margin in log test high, photodiode parked | at least 55 | 69.039 | deg | typical logarithmic=1 tm0=0 tm1=1 | 69.039 | 69.039 | met on the schematic |
| Log range: supply current in log normal mode at 100 nA, photocurrent excluded | at most 100 | 47.925 | uA | typical iph=100n logarithmic=1 | 47.925 | 47.925 | met on the schematic |
| Photocurrent error after three-point correction, 200 nA to 20 uA, DC, mismatch | at most 3 | 0.40683 | % | fast_hot sample 12 | 0.01399 | 0.40683 | met on the schematic |
| Photocurrent error after three-point correction at 5 nA, DC, mismatch | at most 10 | 6.6045 | % | fast_hot sample 1 | 0.006691 | 6.6045 | met on the schematic |
| Log range: current error after the log fit through the 10 nA and 100 nA test readings, 20 pA to 100 nA, nominal, every corner | at most 10 | 4.6953 | % | slow_cold | 1.6066 | 4.6953 | met on the schematic |
| Log range: current error after the log fit through the 10 nA and 100 nA test readings, 20 pA to 100 nA, nominal | at most 10 | 3.2476 | % | typical | 3.2476 | 3.2476 | met on the schematic |
| Log range: current error after calibration at 27 C, read at -40 C and 85 C with the die temperature, 20 pA to 100 nA, nominal | at most 10 | 8.245 | % | typical | 8.245 | 8.245 | met on the schematic |
| Log range: current error after calibration at 27 C, read at -40 C and 85 C with a field pair of log test readings instead of the temperature, 20 pA to 100 nA, nominal | at most 10 | 9.9229 | % | typical | 9.9229 | 9.9229 | met on the schematic |
| Start-up with LOG high and 100 nA of light, OUT within 1 % of current after VDD ramps from 0 | at most 1000 | 137.41 | us | typical | 137.41 | 137.41 | met on the schematic |
| OUT within 10 uV (0.2 nA at 50 kOhm) of its new level after each mode change, reported for the calibration wait | no limit | 47.527 | us | typical iph=20n | 45.322 | 69.68 | measured on the schematic (stretch) |

The records that are too long for CI come from the model: the 1,000-point
transfer and the corrected error over 5,000 draws at each corner, in
`doc/model_records.md` (`make records`). They were not rerun for the
three-point fit or the log range. The datasheet, `doc/datasheet.rst`, gives
the electrical characteristics, the noise contributions by device and the
calibration procedures of both ranges.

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
| `make mlg-sweep` | sweeps the log element alone at the three corners (the table in the design notes, "Log element") |
| `make log-calibration-seeds` | runs the log calibration over 20 mismatch seeds at all three corners (`seeds/waimon.toml`) and writes `doc/log_calibration_seeds.md` |
| `make log-corners` | runs the log loop, log test mode, overload, V-to-I converter and range-settling rows at slow_cold and fast_hot (`log_corners/waimon.toml`), which CI runs at typical only, and writes `doc/log_corners.md` |
| `make log-falling-step` | runs the log range's falling step from 100 nA to 20 pA at all three corners (`falling_step/waimon.toml`) and writes `doc/log_falling_step.md` |
| `make tolerance-check` | runs each log bench at the typical corner (leakage at fast_hot) at its own and at tenfold tighter abstol and reltol, and writes `doc/tolerance_check.md` |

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
| `cells/` | xschem schematics: tia_core, ota_stage1, bias, testgen, tgate, nswitch, fbswitch, modedec |
| `channel/waimon.spice` | the channel, waimon_open (vo and fb apart) and waimon (joined as OUT) |
| `benches/` | ngspice benches, their shared fixture and the post scripts |
| `waimon/` | correction procedure, bench measurements, the model and its block runs, the decoder's bench and flow scripts (Python) |
| `rtl/mode_decoder.sv` | the mode decoder in SystemVerilog |
| `logic/` | the mode table, the decoder's Icarus testbench, and its OpenROAD flow configuration and constraints |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `layout/tia_core.tcl` | the Magic script that draws tia_core |
| `tools/` | GDS finishing, the layout picture, the datasheet plots, the log element's sweep, the tolerance-check table, and the results tables of this file and the datasheet from a CI run's spec/table.md |
| `crossings/`, `seeds/`, `log_corners/`, `falling_step/` | configurations run outside CI by `make crossings`, `make log-calibration-seeds`, `make log-corners` and `make log-falling-step` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, the crossings table and the model records |
