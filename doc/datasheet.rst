waimon datasheet
================

waimon is a DC-coupled transimpedance front end for the monitor photodiode
of an optical-link transceiver, on IHP SG13G2 with sg13_hv devices only. It
holds the photodiode cathode at VREF (1.2 V) and gives
OUT = VREF + offset + Iph Rf with Rf = 50 kOhm, so 20 nA to 20 uA of
photocurrent reads as 1.2 V to 2.2 V on the 10 pF sampling capacitor of the
monitor ADC. Two static pins select test modes in which the photodiode is
parked and a mirror of the reference current is injected instead, so that
you can measure the offset and transimpedance of each part and correct later
readings.

Operation
---------

The OTA has two Miller-compensated stages. Both inputs pass through PMOS
source followers, which lift them from 1.2 V to a level where the stage 1
stack has headroom on thick-oxide devices. Stage 1 is an NMOS pair with
split sources s1 and s2, cross-coupled to the tail (M3, M4) with bleed sinks
on s1 and s2, under a PMOS diode load with its own cross-coupled pair (M5,
M6). Both cross-couplings feed back positively and raise the stage gain
without a cascode. M1 and M2 each have their body at their own source and M3
and M4 at the tail, as drawn in isolated p-wells. PMOS mirrors scaled to 0.1
of the load current form the high-impedance node x. Stage 2 is a PMOS common
source with an NMOS sink, compensated by 11 pF of cmim and a 5 kOhm rppd
nulling resistor. Rf is one rppd of 194.34 um by 1 um, and Cf is 15 pF of
cmim across it.

A narrow NMOS from x to inn, with its gate on VREF, conducts only while inn
is far below VREF. It pulls x down and turns the output stage on, so that
the channel starts with light present on a slow supply ramp.

Pins
----

=========  =========  ================  ==========================================
Pin        Direction  Level             Function
=========  =========  ================  ==========================================
VDD        supply     3.0 V to 3.6 V    analog supply
VSS        ground     0 V               ground and substrate
IREF       input      1 uA into the pin reference current for bias and injectors
VREF       input      1.2 V             non-inverting input and T-switch midpoints
PD         input      1.2 V             photodiode cathode, anode at VSS
OUT        output     1.2 V to 2.2 V    to the ADC sampling capacitor
TM1, TM0   input      0 or VDD, static  mode select, open pins read 0
=========  =========  ================  ==========================================

Modes
-----

====  ====  =========  =============  =================
TM1   TM0   Mode       Photodiode     Injected into inn
====  ====  =========  =============  =================
0     0     normal     on inn         none
0     1     test low   parked at VSS  100 nA
1     0     test high  parked at VSS  10 uA
1     1     test zero  parked at VSS  none
====  ====  =========  =============  =================

Every switch on inn or PD is half of a T whose midpoint is held at VREF while
the T is open, so that its leakage flows from VREF and not into inn. The
injectors stay biased in every mode and their currents are steered either
into inn or into VDD, so that a mode change moves no bias line. This costs
10.1 uA of supply current in normal mode.

Electrical characteristics
--------------------------

The figures below come from ``signoff run signoff/waimon.toml`` as the CI
script ran it in a clean clone of commit 8d1bfa8, at the typical, slow_cold
and fast_hot corners, with 20 mismatch seeds where a row names mismatch.
Every channel bench simulates tia_core as extracted from its drawn layout
(capacitance only, with the isolated-well junctions attached at its ports).
The bias, injector, decoder and switch cells are not drawn and stay
schematic, so signoff reads each status as "on the schematic". "Worst" is
the figure nearest its limit over the corners and seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - Transimpedance, 20 nA to 20 uA endpoints, typical
     - at least 49.5, at most 50.5
     - 50.01
     - kOhm
     - typical
     - met on the schematic
   * - Transimpedance, 20 nA to 20 uA endpoints, every corner
     - at least 44, at most 56
     - 45.531
     - kOhm
     - fast_hot
     - met on the schematic
   * - Endpoint-fit nonlinearity, 20 nA to 20 uA, extracted core
     - at most 1
     - 0.0051569
     - mV
     - fast_hot
     - met on the schematic
   * - Endpoint-fit nonlinearity, stretch
     - at most 0.3
     - 0.0051569
     - mV
     - fast_hot
     - met on the schematic (stretch)
   * - OTA DC gain over an output of 1.2 V to 2.2 V, schematic, mismatch
     - at least 70
     - 77.857
     - dB
     - fast_hot sample 18
     - met on the schematic
   * - Up and down sweeps differ by less than 1 mV input-referred, mismatch
     - at most 0.999
     - 0.0011121
     - mV
     - fast_hot sample 18
     - met on the schematic
   * - Loop phase margin with the photodiode and 10 pF, extracted
     - at least 55
     - 71.411
     - deg
     - fast_hot iph=20n
     - met on the schematic
   * - Closed-loop -3 dB bandwidth at 200 nA and 20 uA, extracted
     - at least 20
     - 145.74
     - kHz
     - slow_cold iph=20u
     - met on the schematic
   * - Output noise, 10 Hz to 100 kHz, typical, from .noise
     - at most 60
     - 42.072
     - uV
     - typical iph=20u
     - met on the schematic
   * - Photocurrent error after two-point correction, 200 nA to 20 uA, mismatch
     - at most 3
     - 0.7256
     - %
     - fast_hot sample 15
     - met on the schematic
   * - Photocurrent error after two-point correction at 5 nA, stretch
     - at most 10
     - 7.3891
     - %
     - fast_hot
     - met on the schematic (stretch)
   * - Raw output offset before correction, reported
     - no limit
     - 1.5455
     - mV
     - typical
     - measured on the schematic (stretch)
   * - Supply current in normal mode, photocurrent excluded, typical
     - at most 100
     - 42.216
     - uA
     - typical
     - met on the schematic
   * - Output settled within 1 mV after VDD ramps from 0
     - at most 200
     - 105.46
     - us
     - fast_hot
     - met on the schematic
   * - Area of the drawn core, reported
     - no limit
     - 65072
     - um2
     - the bounding box of tia_core
     - measured (stretch)
   * - Loop gain at 10 Hz through the vo to fb probe, so the probe opens the loop
     - at least 60
     - 85.132
     - dB
     - fast_hot
     - met on the schematic
   * - Loop phase margin in every mode, photodiode parked in the test modes
     - at least 55
     - 71.711
     - deg
     - fast_hot tm0=0 tm1=0
     - met on the schematic
   * - Start-up with light present, fast and 20 ms VDD ramps
     - at most 200
     - 110.09
     - us
     - fast_hot iph=20n tramp=10u
     - met on the schematic
   * - A lone 50 kOhm rppd in .noise gives 4kTR
     - at least 0.9, at most 1.1
     - 1
     -  
     - typical
     - met on the schematic
   * - OUT within 1 mV of its new level after each mode change, normal to test low, high, zero and back
     - at most 100
     - 65.455
     - us
     - slow_cold iph=20u
     - met on the schematic
   * - Movement of the reference line nbias over every mode change
     - at most 10
     - 0.6347
     - mV
     - fast_hot iph=20u
     - met on the schematic
   * - Current into inn from everything but the photodiode, dark, every mode
     - at most 50
     - 12.497
     - pA
     - fast_hot tm0=0 tm1=0
     - met on the schematic

The rows of the model and of the decoder's logic are not measured yet.
The corrected error at 5 nA is largest at fast_hot, where 6.4 of its
7.39 % is the photodiode's own leakage of 320 pA at 85 C, which flows in
normal mode only and which calibration cannot see.


Typical curves
--------------

The curves below come from ``make plots`` on the same sources as the CI run
named above. It runs the transfer, loop, closed and noise benches at the
typical corner with nominal devices and draws them with
``tools/datasheet_plots.py``.

.. image:: img/transfer.png

.. image:: img/loop.png

.. image:: img/noise.png

Calibration
-----------

Read OUT once in test zero, test low and test high at the temperature and
supply of use, then pass the readings to the correction code:

.. code-block:: python

   from waimon.correction import calibrate, correct

   calibration = calibrate(v_zero, v_low, v_high, vref=v_ref)
   iph = correct(calibration, v_out)

``calibrate`` fits the transimpedance from the low and high readings and
refuses readings that cannot come from a working channel, with an error
that says why:

- the readings do not rise from test zero to test low to test high, as with
  crossed mode pins or a missing reference current;
- the transimpedance is outside 44 to 56 kOhm, as with a reference current
  at half its value;
- the ratio (V_low - V_zero) / (V_high - V_zero) is more than 8.1 % from its
  nominal 0.0100. The window is the worst injector ratio error (2 % and 1 %
  of the two injectors in opposite directions) plus three sigma of the
  noise on a 5 mV step read twice at 60 uVrms.

The injectors are mirrors of IREF, so an error of the tester's reference
current passes one for one into the fitted transimpedance and into every
corrected reading, and no check of the readings can see it. The corrected
error of the channel itself is at most 0.73 % over the corners and seeds of
the CI run, so IREF must be within 2 % of 1 uA during calibration to keep
the corrected error under 3 %.

Not covered yet
---------------

There is no model of errors and noise yet, no table of noise contributions,
and no RTL or flow for the decoder's logic. The signoff pending list names
each of these.
