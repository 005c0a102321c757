Design notes
============

Each entry is a design failure met while building the channel, with its
cause and the fix that is now in the cells or benches.

PMOS load latch in open loop
----------------------------

The first stage 1 had only the diode loads M7 and M8 with the
cross-coupled M5 and M6. Swept open loop at typical over the 20 mismatch
seeds (signoff sim of ota_dc at typical), OUT jumped at different input
voltages on the way up and down, and the input-referred hysteresis was 1.4
to 3.9 mV. The closed-loop sweep read
0 mV on the same seeds, because the loop holds OUT on the unstable branch.

The cause is the load's positive feedback. With mismatch, the loop gain
gm5 / gm8 of the cross-coupled load reached 1 on some seeds, because the
diode current was only the pair's weak-inversion current.

The fix is a pair of strong-inversion sinks ML1 and ML2 (13u/30u, about
2.6 uA each) on d1 and d2. They add current to the diodes but not to M5 and
M6, which brings iD5/iD7 down to about 0.62 and leaves margin against
mismatch. The open-loop hysteresis then read 0 mV on every seed. The ota_dc
bench now measures open loop on waimon_open as well as closed loop, and
gives no hysteresis figure at all when the DC gain has the wrong sign.

Load latch at slow_cold
-----------------------

The first whole ``signoff run signoff/waimon.toml`` (on commit 90c0aa6)
found open-loop hysteresis of 4.1 to 7.4 mV
at slow_cold on 17 of the 20 seeds of ota_dc, with M5 and M6 at 7u
(iD5/iD7 of 0.64). Typical and fast_hot stayed below 1 uV, and the
closed-loop sweep read nothing on any seed.

Hand runs of the open-loop part of ota_dc at slow_cold over the 20 seeds
showed that the cross-coupled load sets it. Extra bleed current in stage 1
(iD3/iD1 down to 0.73) left seed 16 latched, while narrower M5 and M6
cleared it. At 6.5u the hysteresis stayed on most seeds, and at 6u it was
gone on all of them, so the edge is sharp. M5 and M6 are now 5u, which puts
iD5/iD7 at about 0.46 at every corner and keeps a clear distance from that
edge. The stage gain falls with it, which the ota_gain row covers.

Latched start with light at fast_hot
------------------------------------

At fast_hot with 20 uA of photocurrent, a run of the start-up bench left
OUT at 0 V.
During the ramp the photocurrent pulls inn far below VREF, M2's shifted
gate falls until M2 is off, and the cross-coupled pair then steers the
whole tail into M1. x goes high, MP stays off, and the channel stays in
that state.

The fix is MSU, a narrow NMOS (0.45u/2u) from x to inn with its gate on
VREF. It conducts only while inn is more than a threshold below VREF, pulls
x down and turns MP on. In normal operation inn sits at VREF, so MSU is off
with Vgs = 0 and adds only its off current to x. The project row
startup_lit runs the start-up bench at 20 nA and 20 uA with 10 us and
20 ms ramps.

False operating points
----------------------

In hand runs of a reduced ota_dc deck at typical over the 20 seeds,
ngspice's own operating point (plain Newton, then gmin stepping) came out
wrong at 10 uA and 20 uA on several seeds. OUT read up to
110 mV above VREF + iph Rf while x was unchanged, so KCL at vo did not hold.
A .dc sweep of the photocurrent from zero gave the right answer on every
seed, and so did a transient from zero supplies.

Where gmin stepping failed, the transient that ngspice tries next also
failed with "timestep too small", because it starts from the state that the
failed stepping left. A clean transient (optran 0 0 0 10n 100u 0) gave the
right answer on all 20 seeds at 0, 10 uA and 20 uA. A 50 us transient is too
short, since the channel has not settled by then. With M5 and M6 at 5u,
100 us was too short as well. In the whole signoff run on commit 2670983,
on two seeds at typical the 1 Hz gain at zero
photocurrent read 21.5 dB and 67 dB, taken about a point that was still
moving, against 83.1 dB and 84.5 dB from a 300 us transient in hand runs of
the same decks. Steps of 100 ns fail at the
start of the transient. Every operating point now comes from a 300 us
transient with 20 ns steps (optran 0 0 0 20n 300u 0), which gave the gain
on all 20 seeds at typical in those hand runs.

ngspice 45 cannot start a .dc sweep from such a transient, and each one
costs several seconds. The sweeps in the transfer, ota_dc and calibration
benches therefore ramp VDD up from 0 in the first part of the sweep and then
move the stimulus (the calibration bench takes its test-mode readings at the
end of a supply ramp alone), so that plain Newton
starts from a dead circuit and every point follows from the one before. A
down sweep from 20 uA, which had to start at 20 uA, failed on 2 of 20 seeds;
the up and down sweeps are now one sweep. Through the open-loop trip point,
where OUT moves by tenths of a volt for each input step, the sweep needs
more than the default 50 Newton iterations at one step, so itl2 is 3000.

Transients that switch the mode pins, and a few .dc sweeps at fast_hot
while VDD was still near 1 V, failed with "timestep too small" at VREF,
where four T midpoints meet. Putting a 1 mOhm resistor between VREF and the
midpoints cured it, which pointed at the linear solver rather than the
circuit. Sparse 1.3 with a larger pivot threshold (pivrel = 0.1) or KLU
both ran the failing cases at first. The benches now use KLU, with three
exceptions. The noise bench keeps Sparse 1.3 because ngspice 45 runs no
.noise analysis with KLU. The settling bench keeps it too, since KLU took
minutes over each mode change and still stopped at some. That bench passes
every corner only with short steps at the switching instants (0.1 us at
most, gear integration, reltol = 1e-4, trtol = 1, 1 us pin edges) and with
VDD ramped up inside the run, because its starting transient failed under
those settings at slow_cold. The start-up bench, whose slow ramp makes OUT
come off the upper rail at about VDD = 2 V, runs with gear integration and
reltol = 1e-4.

IREF before the supply is up
----------------------------

In the first hand runs of the start-up bench (typical, seed 1), the tester's
1 uA source charged IREF to 7 V
while VDD was still 0, since nothing can sink the current there. The bench
source now stops at VDD, as the pad's ESD diode would hold it.

Bias and injector cells
-----------------------

These came up in the testgen and bias block runs made while sizing the
cells, which have not been rerun since.

- The IREF pad first drove the gate line to testgen and the OTA directly,
  so every load on that line sat on the pad. The series rppd RB now
  separates the pad from the gate line and carries no DC current.
- A plain diode reference gave the 10 uA injector an error of -0.33 % from
  the difference in drain voltage alone. The reference and both injectors
  are cascoded, so their drains sit at the same voltage.
- The 100 nA injector came out low by the kit's length offset. A length of
  119.3 um instead of 120 um cancelled it at typical only, and the rest
  (-0.5 % at slow_cold) became 10.7 % at 5 nA after correction. The section
  "Injectors from one unit" gives the fix.
- xschem exits with status 10 when a schematic leaves an input undriven,
  even though it writes the netlist. The Makefile checks the netlist file
  instead of the exit status.

Stale tia_core netlist
----------------------

The Makefile first rebuilt a netlist only when its own schematic changed.
tia_core's netlist holds ota_stage1, so the second whole signoff run still
simulated M5 and M6 at 7u after ota_stage1.sch had changed, and showed the
slow_cold hysteresis again. Every netlist now depends on every schematic
and symbol in cells/.

Bench faults
------------

Each of these gave a wrong or empty figure in a first run of its bench and
was fixed in the bench.

- The loop bench read 0 dB at 10 Hz, because the photodiode source in the
  fixture carries an AC value of 1 and drove both injection runs. The bench
  sets it to zero first.
- In ota_dc, reset restores every source to its netlist value, so the
  photodiode source came back at 2 uA and OUT read 2.30 V at the top of a
  20 uA sweep. The bench zeroes it again after each reset.
- ngspice's echo keeps six digits, which is 10 uV at 1.2 V and 4 % of a
  5 nA reading. The calibration bench prints each reading with print, at
  ten digits.
- The start-up bench lost its ramp time, because a vector made in the
  operating-point plot is not visible in the transient plot that follows.
- The noise bench saved only one node, and ngspice then kept no noise
  output at all. It saves everything.
- wrdata of vectors cut from a sweep wrote values past their end, so the
  transfer bench writes whole vectors and the plot script cuts them.
- A one-point .ac makes frequency a scalar, so ota_dc's test of
  frequency[0] stopped every run with "indexing a scalar". It tests the
  length of frequency.
- The calibration bench's last reading at 600 us fell outside the run,
  since 4 x 150 us rounds a little past 600 us, and no time point lay on
  600 us either. The run goes on to 601 us and the photocurrent source has
  a breakpoint at 600 us.
- A fixture source named bphoto clashed with the supply and start-up
  benches' own bphoto ("device already exists"). The fixture's source was
  renamed, and later went with the plain photocurrent source.
- ``make crossings`` stopped before writing its table, because the
  typical-only row function_typ reads as missed at the crossings and
  ``signoff sim`` then exits 1. The target writes the table whatever the
  exit status, so failures are recorded too.


Rf segments and MIM plates
--------------------------

The kit's rppd model adds about 35 Ohm at each contacted end of a device,
and the extraction keeps each drawn segment as a device of its own. Eight
segments of the single resistor's 194.34 um would have read 50.49 kOhm at
typical. Rf is now eight segments of 24.055 um in the schematic as well as
in the layout. ``tools/rf_string.sp`` (the string alone, run by hand with
the kit's ``.spiceinit``) reads 50.0013 kOhm at typical and 55.524 kOhm
with wcs resistors at 85 C.

One MIM device may not exceed 5,625 um2 (MIM.g), which Magic's own rules do
not check. Cf is two plates of 70.71 um and Cc two of 60.53 um, in the
schematic and in the layout.

Well junctions missing from the extraction
------------------------------------------

Magic extracts no well junctions, neither the isolated p-wells of M1 to M4
nor the n-wells of the level shifters MSA and MSB, which sit at inp_s and
inn_s. These nets are ports of tia_core, and the channel and the core
testbench attach cparasitic devices to them (subcircuit core_junctions),
sized from the drawn wells with the kit's zero-bias junction figures.

Layout script
-------------

These came up while the first layout was drawn with ``make layout``.

- Every second run of the script doubled each device. ``load tia_core``
  read the previous run's cell from build/layout, and the new instances
  were added to it. The script now deletes the old ``.mag`` files first.
- Tcl divides integers as integers, so ``$w / 2`` was 0 for a 1 um finger
  and the vias missed their contacts. Every half is now taken as ``/ 2.0``.
- The generator's source and drain via strips on 1 um PMOS fingers fell
  under the Metal2 minimum area (M2.d). Every contact gets a Metal2 strip
  0.3 um wide.
- The generator's vias do not fit on the 0.45 um fingers of MSU, and its
  gate bars leave no room for a Metal2 pad between them. MSU is drawn with
  separate gate contacts, and its contacts get their own via stack.
- Via4 may not touch the MIM bottom plate (MIM.i). The bottom plate is
  reached through a Metal5 tab below it.
- Two stubs of s1 and s2 overlapped where a stub rising from M3 and M4 met
  one dropping from the M1 and M2 wells, which would short the two nets.
  The script orders the tracks of each channel so that a stub from below
  always ends under one from above, and stops when it cannot.

Magic's GDS and the kit's DRC deck
----------------------------------

These came up in ``signoff run signoff/tia_core.toml`` on the first layouts.

- LVS found no rppd in the layout. Magic's output rules for EXTBlock and
  pSD over a resistor (``bloat-all pres``) write nothing on this kit, and
  its input rules need both to find the device. ``tools/finish_gds.py``
  adds both over each body and its heads, grown by 0.18 um.
- The added pSD came 0.25 um from the pSD of the resistor's guard ring
  (pSD.b, 36 places). The script merges the two where they come closer than
  0.32 um.
- ThickGateOx along the isolation ring is 0.85 um wide wherever no device's
  own ThickGateOx joins it (TGO.f, 3 places between M3 and M4). A 1.6 um
  margin inside the ring separated the band from every device and gave 5
  places, so the margin is back at 1.5 um and ThickGateOx now fills each
  isolated well.
- Magic's own rules still report the TopMetal1 plates of the four MIM
  devices as wider than 30 um without slots (Slt.c) and their TopMetal1
  tabs as too close to the MIM (MIM.e). The kit's deck reports neither.

Core testbench
--------------

The first run of benches/core.sp gave no figure, since each ``op`` makes a
plot of its own and the first level was gone when the second was taken.
The bench keeps both levels in variables.

Start-up transients that stopped
--------------------------------

With the extracted core, ota_dc at typical over 20 seeds lost sample 20:
the start-up transient at 20 uA stopped with "timestep too small", every
node at NaN, while VDD was still near 0.56 V. Putting the bench reference
and the photocurrent on the soft start only moved the failure to other
seeds (5, then 6 of 20). Gear integration ran those six, and a run of ota_dc and
calibration at the three corners with 20 seeds then still lost 5 of 120
runs at the same point of the ramp, at every photocurrent and in the test
modes as well. Gear with reltol 1e-4, as the start-up bench already used,
ran all of them. The fixture sets both for every bench, and keeps the
reference on the soft start.

A photocurrent brought up with the soft start (a B source reading the
current of the photodiode source) left OUT jumping by up to 2.5 mV late in
the start-up bench's record, in 10 of its 15 runs, so the photodiode source
is a plain current source again.

In the run of ota_dc, calibration and startup at the three corners with 20
seeds on commit e035971 (signoff sim, 8 jobs), all 60 ota_dc runs, all 63
calibration runs and all 15 start-up runs converged and settled.

Figures from analyses that failed
---------------------------------

- A failed transient or .ac leaves the previous plot current, so a bench
  went on reading the vectors of the run before. In a hand run in which
  every start-up failed, ota_dc printed gain_min_db = 600, the log of its
  starting value. The benches destroy the old plots first, and a point
  counts only where every test on it could be evaluated and passed, since
  ngspice takes a test on a missing vector as false.
- The loop, closed and noise benches started from "settled" and cleared it
  on a failed test, which a missing vector never triggers. They now start
  from "not settled". The loop bench also checks that its second injection
  run made a plot of its own.
- meas results keep seven digits, 1 uV at 1.2 V. Movements of 20 nV read as
  0, and a reading taken that way would have lost 0.4 % at 5 nA. The
  calibration bench takes its readings and movements from the vectors.

Bench cost
----------

In .ci/run on a clean clone of e271fe5 (8 cores), ota_dc took a median of
75 s a run (289 s at most, at fast_hot) and calibration 61 s (163 s at
most). In a standalone ngspice run of the typical seed 1 deck of ota_dc from
commit 52f3ef3 (37.5 s), with the time of each analysis printed,
16 s went to the first part of the closed-loop sweep, which ramps the
supply: a few supply steps failed Newton, and each spent all 3000
iterations of itl2 before gmin stepping took over. With itl2 = 200 that
sweep took 2.2 s and gave the same figures, and the open-loop sweep took
4.3 s instead of 7.0 s with itl2 = 1000 and the same crossings (itl2 = 100
moved them). The transfer bench's sweep runs with itl2 = 200 as well. Six
start-up transients of about 2.3 s each remain, since every .ac needs the
transient that shows its own point settled.

The calibration bench took seven start-up transients, one for each
reading. The four normal-mode readings now come from one start-up at 5 nA
and one transient in which the photocurrent steps every 150 us, each read
at the end of its hold after the settling test. The readings and the
corrected figure at typical did not move (0.41086 % at 5 nA before and
after).

In .ci/run on a clean clone of 8d1bfa8 (8 cores, now with the extracted
core, the leakage bench and two planted faults), ota_dc took a median of
24.7 s a run (31.1 s at most) and calibration 14.6 s (21.0 s at most), read
from the times of each run's files. The benches took 52 CPU-minutes in all
against 217, and the whole of .ci/run 8 min 2 s against 27 min 47 s.

In .ci/run on a clean clone of b5cbba0, with the model, the decoder and all
four planted faults, the model bench took 23 to 24 s a run, stage1 4 to
31 s (31 s at slow_cold), logic_bench 5 s and logic_flow 38 s, read from
the times of each run's files. The faults took 32 s and the whole of
.ci/run 8 min 34 s.

.ci/run on a clean clone of 72907ef, the first with the log calibration
over 20 seeds at every corner, took 28 min 39 s against 20 min 17 s for
78fad2d, with 1522 s in the spec check. A single log calibration run took
about 35 s on an idle machine, whichever start-up step it was given, so
the cost is in its transient steps at reltol 1e-6: the test-mode start-ups
now run 3 ms with steps of at most 50 us (163 and 141 points against 284
and 268, the same readings to 1 nV). Each of its three transients spends
most of its time in the sign-off's start-up transient of 300 us in steps
of 200 ns (9 to 14 s of analysis each on an idle machine). The 20 uA case of range_settle, at reltol 1e-6 and steps of at most
0.1 us over 2 ms, took 10 minutes of one core late in the run; it now
changes range after 100 us and stops 0.5 ms later (3 min 38 s for the
whole signoff sim of that case on this machine).

.ci/run on a clean clone of a03b7ac then ran green but took 30 min 50 s,
with 1640 s in the spec check and 210 CPU-minutes in the benches, against
181 in the run of 72907ef: ota_dc alone took 68.5 CPU-minutes against 49.4
for the same 60 runs, so the machine's speed varies by a fifth between
runs. The log calibration's 61 runs took 41.9 CPU-minutes. With its seeds
at the typical corner alone, .ci/run of b2b6b8b still took 30 min 4 s (198
CPU-minutes, ota_dc 76.8 of them), and the leakage bench's 339 s run in log
normal started 19 minutes in, since signoff starts runs in the order of the
configuration's benches. The seeds row now lives in ``seeds/waimon.toml``,
which ``make log-calibration-seeds`` runs at all three corners into
``doc/log_calibration_seeds.md`` (60 runs, worst 7.31 % at slow_cold, on
the sources of b2b6b8b); a nominal row holds every corner in CI. The
benches with the longest single runs (leakage, range_settle, startup, loop
and settle) now come first in the configuration.

.ci/run of a758a74 then took 26 min 24 s, with 1404 s in the spec check.
The leakage and range_settle runs still ended last, so signoff does not
start runs strictly in the configuration's order.

Injectors from one unit
-----------------------

The reference and both injectors are built from one 1u/60u unit in
parallel: ten units for the reference, one for 100 nA and a hundred for
10 uA. The unit keeps the reference's W/L of 1/6, so the OTA's copies of
1u/30u fingers keep their current, and it has four times the area of a
0.5u/30u unit for matching. calibration_error_5n, run nominal at the three
corners (signoff sim, commit 894491b), went from 10.66 % to 1.23 % at
slow_cold, with 1.37 % at typical and 7.39 % at fast_hot. Of the fast_hot
figure, 6.4 % is the photodiode's own leakage of 320 pA at 85 C, which
flows only in normal mode. calibration_error over 20 seeds is at most
0.73 % (fast_hot sample 15) in the run of commit e035971.

Leakage into inn
----------------

The first leakage run at fast_hot (signoff sim, commit 13b0f91) read
49.5 pA in test high and 49.3 pA in test low against 50 pA. Nearly 40 pA of it came from the PMOS of the tgate
that steers the unused injector to VDD: off, with its well at VDD, its
drain junction at the injector line fed the line and so took that much
less from inn. The injectors now reach VDD through an NMOS alone
(nswitch), which leaves the line about a threshold below VDD, inside the
cascodes' range. The figure is at most 12.5 pA, in normal mode, and 8 to
10 pA in the test modes (signoff sim, commit 894491b). The bench runs with
rshunt switched off, since its 1 TOhm on each node of the copied Rf took
about 40 pA between the current probe and inn.

A planted fault that ties the park T's midpoint to VSS instead of VREF
raised the normal-mode figure only from 12.5 to 17.3 pA in the kit's
models, so it does not serve as a fault for that row. The circuit fault
swaps the controls of the photodiode T's midpoint switch instead, which
the transimpedance row catches (24.48 kOhm at typical).

Crossings
---------

``make crossings`` runs the transfer, loop, closed, startup, calibration
and settle benches nominal at five crossings of the specification's
ranges and writes doc/crossings.md. In its run on commit 3f03a9d every row
that applies there was met. The transimpedance spans 44.67 kOhm (bcs
passives at -40 C, with ss or ff) to 55.53 kOhm (wcs passives at 85 C),
inside 44 to 56 kOhm, and 45.53 kOhm with ff at 85 C and 3.0 V. The
typical-only row function_typ reads as missed at every crossing, because
``signoff sim`` holds it there too. The lowest phase margin is 71.2
degrees (ff at 85 C and 3.0 V, 20 nA), the lowest bandwidth 121.5 kHz
(ss with wcs at 85 C, 20 uA), the worst corrected error at 5 nA 7.43 %,
and the slowest start-up 132 us (ff with wcs at 85 C, 20 nA, 10 us ramp).

Stage 1 closed form
-------------------

The stage1 bench sweeps ota_stage1 alone over a differential input of
+-60 mV around the level that the drawn core's shifters give at VREF, with x
held at the diode loads' level, and compares the current into x with the
closed form of the Park analysis (section 2) extended by the load sinks and
the 0.1 output mirrors. The parameters come from copies of the stage's own
devices: IA, IB, the sink current, the load ratio and the mirror ratios at
the terminal voltages of their originals, and n from M1 and M3 at the
currents that the closed form gives them (IA / 2 + IB and IA / 2). In the
CI run of b5cbba0 the closed form is within 5.2 to 5.9 % of full scale at
the three corners. Its Gm at zero input is 19 % above the sweep's, mostly
because M1 and M3 have slightly different slope factors (1.39 and 1.42 at
typical, from the same run's stage1.json), which the
closed form's single n cannot hold: with iD3 / iD1 = 0.8 the pair's boost
is 1 / (1 - 0.8 n1 / n3), 4.5 rather than 5.

Three faults of the bench's first cut, each met in a ``signoff sim`` run of
the working tree that was not committed:

- The M1 copy sat at the sweep's own operating point. With the planted
  fault (M1 and M2 bodies at VSS) s1 moved down by 0.28 V, the copy, whose
  body is at its source, carried 58 uA instead of 0.63 uA, and its n of
  3.5 bent the closed form towards the faulty sweep (14.5 % at fast_hot).
  n now comes from M1 and M3 at the closed form's own currents, and the
  fault reads 29.9 to 35.1 % (the fault runs of the CI run of b5cbba0 and
  of the final commit).
- The bench read x from the core's inner net. In a copy with the fault, LVS
  of the core no longer matches the changed schematic, the extracted
  netlist keeps Magic's own names, and the bench stopped. It now reads only
  the core's ports and holds x at the level of d1 inside ota_stage1, 85 mV
  below the channel's x at typical. Moving x by 0.5 V either way changed
  the figure by less than 0.1 % of full scale.
- Values were printed with echo, which rounds to six digits (10 uV at
  1.2 V). Every value is now printed with ``print`` and numdgt at 12.

Channel model
-------------

The model bench fits the channel model at each corner from four block runs
and compares its OUT with the whole channel's at 20 nA, 2 uA and 20 uA:
one Rf segment of the extracted core against its mean voltage and
temperature, the drawn core closed by its own Rf with the input error
v(inp) - v(inn) read at seven output levels (offset, gain and curvature),
the injectors into a node held at VREF, and .noise of the channel split by
device. In the CI run of b5cbba0 the model is within 0.6 to 1.8 uV of the
channel on nominal devices, and the README gives the whole table.

With mismatch the comparison means nothing, because each block deck draws
the mismatch of its own devices, so its core and Rf are other parts than
the channel's. In a ``signoff sim`` run with two seeds, on the working tree
before commit c426343, the model missed the
channel by 5.0 to 5.3 mV. model_agreement is a nominal row, and the records
use only the spread of the block figures over the seeds.

Noise by device
---------------

ngspice's integrated total for each device does not add up to its total
noise, because each integral is fitted on its own. In a hand ngspice run of
a three-device deck (not committed) at 5 points a decade the gap was 9 %. The model bench therefore writes the noise1
spectra of every device to an ASCII rawfile and integrates them itself. It
checks that the devices add up to the output spectrum within 1 % at every
frequency and that its own integral is within 2 % of onoise_total. The first
cut took the bulk net for the model name of every MOS of the extracted
core and grouped the shifters under the start-up device, which the table
showed as two equal shares of 7.7 %.

In the CI run of b5cbba0 the output mirrors M9, M10, MN1 and MN2 give the
largest share at typical (24.6 % of the power, 20.9 uVrms of 42.1), ahead
of the cross-coupled pair and the input pair. They are the smallest devices
of stage 1 (1u by 1u and 1u by 4u), sized for the x node's pole. The noise
row holds with 18 uVrms to spare, so they stay as they are.

Corrected error at low currents
-------------------------------

The stretch row at 5 nA is run nominal. Over mismatch, the 100 nA injector
is a single unit against a reference of ten, and its ratio error enters
the corrected reading at 5 nA twenty times over (100 nA / 5 nA), through
the intercept that the correction extrapolates from the test-low reading.
The corrected-error records of ``make records`` show this, together with
the effect of reading each level once with the channel's full-band noise.

Decoder
-------

- The stock power grid places its TopMetal stripes 75.6 um apart from an
  offset of 13.6 um, and a 40 um core stopped with PDN-0185 in a flow run of
  the first cut (not committed). The core is 60 um square in a 100 um die,
  and the platform's own grid file is used.
- The flow's run target pipes OpenROAD through tee, so the exit status of
  the per-corner slack script is lost. The flow bench requires all four
  slack lines and checks them against 6_report.json within 1 ps.
- The transistor check models an open mode pin as 1 TOhm to VDD. The
  project's rshunt puts another 1 TOhm from every node to ground, so without
  its pull-down such a pin would divide to about VDD / 2, and the check of
  an open pin depends on the decoder's own pull-downs (no run was made
  without them).

Log range runs
--------------

The figures in the sections below, from "Log element" on, come from
``signoff sim`` runs of one bench at one corner on the working tree while
the log range was built (between commits a9cc034 and 78fad2d, and on the
working tree after 8cad854, on this machine), unless they name a CI run.
Those single runs are not kept. Most runs after 8cad854 had the switches on
PD and pd_mid as NMOS switches alone, which were then taken out again
("Leakage in the log range").

Log element
-----------

MLG was sized from ``make mlg-sweep`` (``tools/mlg_sweep.py``), which sweeps
the source of the device alone with its drain at 1.2 V, its gate at 1.0 V and
its well at 2.5 V, at the three corners. The conformance column is the worst
error from 20 pA to 1 nA of the current read through the line of OUT at
10 nA and 100 nA. It includes the device's own drain junction, which is
why the fast_hot figure is large against 20 pA of channel current. In the
channel, the photodiode's 320 pA of dark current at 85 C adds to the light.

.. list-table::
   :header-rows: 1

   * - Size
     - Corner
     - OUT at 20 pA (V)
     - OUT at 100 nA (V)
     - mV per decade, 100 pA to 100 nA
     - Conformance (%)
   * - 20u/2u, 4 fingers
     - typical
     - 1.636
     - 1.859
     - 59.6, 59.8, 62.1
     - 27.3
   * -
     - slow_cold
     - 1.786
     - 1.960
     - 46.3, 46.5, 48.9
     - 37.2
   * -
     - fast_hot
     - 1.490
     - 1.760
     - 71.9, 71.4, 73.6
     - 13.0
   * - 48u/0.5u, 6 fingers
     - typical
     - 1.535
     - 1.755
     - 59.3, 59.4, 59.6
     - 3.1
   * -
     - slow_cold
     - 1.700
     - 1.871
     - 46.1, 46.2, 46.5
     - 4.5
   * -
     - fast_hot
     - 1.368
     - 1.642
     - 72.5, 70.9, 71.0
     - 30.4

The 20u/2u device of the plan runs at an inversion coefficient of about 0.2
at 100 nA, and its top decade is 4 % steeper than the one below. A line
through 10 nA and 100 nA then misses 20 pA by 27 % at typical, so W/L went
to 96. Hand runs of 32u/0.5u, 40u/1u and 64u/1u gave 4.5 %, 6.5 % and 4.0 %
at typical, and the drain junction at ff and 85 C grows with the width
(4.4, 5.6 and 8.9 pA against 6.7 pA for 48u/0.5u). In the drawn core the
outer diffusions of the six fingers are sources, so inn sees three drain
stripes rather than four.

The gate sits at VREF in the log range, passed by an NMOS switch, so it
follows neither the supply nor the temperature and needs no filter. The well
VW comes from a 1 uA copy of the PMOS reference into three NMOS diodes of
8u/1u, with 1 pF across them. A first choice of four 1u/4u diodes put VW at
3.3 V at typical and 3.6 V at slow_cold, above the supply. With three 4u/1u
diodes slow_cold reached 2.76 V, which left the PMOS source 0.24 V at 3.0 V.
OUT moves by about 0.27 of a change of VW, so the 0.7 V spread of VW over
the corners (2.0 to 2.7 V) shifts the log intercept, which calibration
removes. In the linear range the gate goes to VDD rather than to VW,
because OUT at 20 uA (2.11 V at fast_hot) lies above VW there.

Log loop phase margin
---------------------

With Clog at 3 pF, as planned, the loop bench in log normal at 100 nA at
typical read 28.7 degrees, and 33.5 degrees in log test high. The loop
gain showed a second pole near 300 Hz and a phase of -175 degrees at
10 kHz before the zeros brought it back at the 170 kHz crossover. A
schematic run with Clog at 9 pF read 61.2 degrees, and one at 7.5 pF read
55.6 to 58.8 degrees over the corners. Clog is now two plates of 4.5 pF, and
Cf one plate of 6 pF, so the linear range keeps its 15 pF. On the extracted
core the log normal margin at 100 nA is 56.3 degrees at typical, close to
the 55 degree row, and settling from 1 nA to 100 pA takes 9.9 ms against
20 ms.

Operating points in the log range
---------------------------------

The start-up transient of 300 us does not settle the log range at low
currents. Clog couples the rise of OUT onto inn, and that charge leaves
only through the photocurrent, about 130 ms at 20 pA. A loop run at 20 pA
read OUT moving 0.5 mV in 50 us after it, and a start-up transient of 60 ms
still left 175 uV. The loop and leakage benches lengthen the start-up
transient in the log range (200 ms at 20 pA, 10 ms at 1 nA and in log test
low).

The start-up transient ends on the transient's last state, not on a DC
solution: a start-up of 3 ms at 20 pA left OUT at 1.051 V, where the DC
level is 1.637 V. A .dc sweep ends on a DC solution, but the analyses after
it start again from the start-up transient, so a .dc ramp cannot hand its
point to a loop or noise run in ngspice 45.

A DC method for the log range
-----------------------------

The first log transfer and log calibration benches ramped VDD from zero by
.dc and then stepped the light. The ramps stopped with "timestep too small"
at VREF at slow_cold (at zero supply) and at fast_hot (at 0.41 of the
ramp), so five rows had no figure there (see "Supply ramps that stopped").
A .dc of the light alone after a start-up transient also stopped at its
first point at typical: the .dc's first point runs its own start-up
transient, which failed there, and does not start from the state that the
one before it left.

What runs at every corner is a transient at the corner's own supply:
start up with 100 nA of light, where Clog's charge leaves within the first
millisecond, and then step the light down to 20 pA (``log_stair.inc``).
Each level is held for a time inversely proportional to its current, 20 us
at 100 nA and 100 ms at 20 pA, since a falling step settles by slew and
then by the loop's small-signal time constant, both inversely proportional
to the current. The post script reads OUT at the end of each level and
refuses a level whose OUT moved more than 20 uV over the last fifth of its
hold. Single runs at typical, on the working tree before this commit:

- A falling step from 100 nA to 20 pA settled to 1.636800 V within 100 ms
  (0.1 mV by 50 ms), where the .dc ramp had read 1.637 V, and 15 s of run
  time covered 400 ms.
- Held 20 us and 40 us per 100 nA, the 38 levels agreed within 4.3 uV
  (0.02 % of current). Over the last fifth of each hold OUT moved at most
  3.2 uV at typical, 1.6 uV at slow_cold and 5.3 uV at fast_hot.
- The transfer bench's two staircases take about 25 s each. The first
  light source, pow(10, v(decade)) with decade in log10 of amperes, stopped
  the start-up transient: Newton's first guess of 0 V on the node is 1 A.
  The node now holds log10 of the light over 100 nA.
- At slow_cold the staircase stopped at 0.82 ms with "timestep too small"
  at VREF when abstol was 1e-16 and reltol 1e-6. abstol 1e-15 with reltol
  1e-6 runs, and so does the tenfold tighter check at 1e-16 and 1e-7.

The log calibration bench reads log test low and high each from its own
start-up of 3 ms (OUT moves less than 20 uV over the last 1 ms), and its
normal readings from a staircase of quarter decades, 16 levels. Seven of
its first 60 mismatch runs stopped at the staircase's start, where the
step had grown towards the 1 ms limit; breakpoints at the start and at
the end of the first level let all seven run. Half decades read the same
2.949 % at typical with 40 % fewer steps, but in the CI run of 2910cff one
of 60 mismatch runs still moved 28 uV over the last fifth of the 10 nA
level, and with holds 2.5 times as long seven of 60 stopped early in the
staircase ("timestep too small" at VREF), so the bench keeps quarter
decades. The log
supply bench starts at each supply with 100 nA and steps down to 1 nA at
1 ms; a start-up at 1 nA itself had not settled after 10 ms at slow_cold,
where OUT still moved 2.6 to 3.1 mV over the next 1 ms.

Every log bench now runs without the sign-off shunt, at abstol 1e-15 and
reltol 1e-6. The loop bench switches both in the log range from its
control section, and a shunt probe (1 V on a capacitor) checks that the
shunt is off. Without the shunt its start-up transient no longer settled
at 20 pA: after 200 ms OUT still moved 104 uV in 50 us, since Clog's charge
then leaves only through the light. Its light in the log range now starts
at 100 nA and falls to the case's current between 0.7 and 3 ms of the
start-up transient, on an RC node that is 1 V in any DC solution; a first
fall within 0.2 ms left OUT rising from 1.1 V, because the core had not
reached the 100 nA level yet. With 150 ms at 20 pA the point then moves
0.3 nV in 50 us, and the log normal margins read as before at typical:
78.9, 78.6 and 56.3 degrees at 20 pA, 1 nA and 100 nA. The range-settle
bench runs its three cases with the shunt off at the same tolerances (322,
34 and 12 us at typical).

Each log bench has a parameter tight that makes abstol and reltol tenfold
tighter, and ``make tolerance-check`` runs each at both and writes
``doc/tolerance_check.md``. That target has not yet run on the final
sources of this work, so the file is not in the tree. Its runs on the
working tree with the NMOS photodiode switches (see "Leakage in the log
range"), at typical, each at its own and then at tenfold tighter
tolerances:

- log supply sensitivity 0.119267 and 0.119267 mV;
- log settling 9.9362 and 9.9384 ms;
- log calibration error, nominal, 2.94903 and 2.94903 %;
- log start-up 136.43 and 136.50 us;
- log phase margin 78.8908, 78.6481 and 56.2696 degrees at 20 pA, 1 nA
  and 100 nA, the same at both;
- range settling 321.91 and 321.94 us, 33.64 and 33.66 us, and at 20 uA
  (with the earlier 2 ms run) 13.114 and 13.123 us;
- the leakage bench at fast_hot: 4.197 pA, and at abstol 1e-16 its
  start-up transient stopped ("timestep too small"), so it has no
  tenfold check.

A ``reset`` in ngspice drops options set in the control section, so the
benches that reset between runs set them again after each reset.

Two bench slips on the way: the loop bench's light first took
min(1, 100 nA / iph) as the base of its fall, which is 1 below 100 nA, so
the light sat at iph from the start and the 20 pA point again did not
settle (max is right); and signoff writes no values for a row of which one
run gave none, so the leakage bench's tolerance check runs its two cases
into two folders.

Supply ramps that stopped
-------------------------

The .dc benches ramp VDD from zero. With the first cut of the new cells
several ramps stopped near zero supply ("timestep too small", trouble at
VREF), each for its own reason:

- The decoder's 0.3u/400u pull-downs stopped the linear transfer at
  0.2 V of VDD. At 200 um the ramp runs.
- The log element's gate line had two transmission gates, to VREF and to
  VDD, and no DC path while both were off. VREF now passes through an NMOS
  alone and VDD through the PMOS half of a tgate. The same ramp failed with
  the gate line tied through both tgates and ran with either change alone.
- A first filter of 20 kOhm and 1 pF between VREF and the gate line made a
  singular rppd node, and was removed.
- With the Rf string floating on rb while the T is open, 13 of 20 seeds of
  ota_dc at typical stopped at the ramp's second step on a singular node
  inside an Rf segment. ota_dc now runs with a 10 GOhm shunt on every
  node, where the sign-off sets 1 TOhm. The shunt moves its figures: on
  nominal devices at fast_hot the smallest gain reads 78.87 dB with it and
  79.19 dB with the sign-off's 1 TOhm, and the input at which OUT crosses
  2.2 V -2.58 against -2.22 mV; at typical and slow_cold the run without it stops in its
  start-up transient (single runs on a copy of the working tree). The
  shunt stays, and dropping it stays open (signoff/pending).
- A current drawn from PD before the switches conduct has no path. The log
  benches raise the light from half to 80 % of the ramp.
- Clamping VREF to half the supply in the fixture helped one ramp and
  stopped others, and was dropped.

The start-up bench stopped at 136 us on two of twelve cases after the new
injector's second mirror stage came in. Steps of at most 0.5 us run every
case.

Mode changes in the log range
-----------------------------

The settle bench also runs the log range at 20 nA: log normal, log test
low, log test high and back to log normal (log test zero has no current
into inn, so OUT has no level there). The first run at slow_cold gave no
figure: the start-up at 20 nA had not settled by the first change at
400 us, and OUT still moved 218 uV over the last 50 us of a hold. The first
hold is now 1 ms longer in the log range. Single runs at the three corners
then read 118.8 to 129.5 us against the 100 us of the linear row (118.9 to
129.8 us in the CI run of b2b6b8b), set by
the change from log test high (100 nA) back to 20 nA: OUT falls 42 mV, and
MLG's current, which falls with it, discharges Clog and the input node, a
time constant of about 34 us at 20 nA. The changes into log test low and
high settle in 42 to 64 us and 10 to 13 us. nbias moves 0.40 to 0.46 mV.
mode_settling_log stays open (signoff/pending); a faster fall needs less
capacitance on inn, which the log loop's margin does not allow.

Second injector stage
---------------------

- The first cut fed the second stage's NMOS diode straight from the NMOS
  feed, and the operating point settled with both small injectors at zero.
  An NMOS diode needs a source, so a PMOS mirror of 1u/100u units now turns
  the 1 uA feed around.
- A plain operating point of bias and testgen alone settled at nbias of
  -2e17 V without an error message. The injector's own check deck sets
  nodesets on IREF, nbias and ncas and stops if nbias is outside 0.6 to
  1.3 V.
- The 20-seed sigma of the 10 nA injector moved from 0.36 % to 0.49 % when
  only the order of instances in the netlist changed, since the random draws
  follow that order. The injector was sized on 100 seeds (0.37 %).

Leakage in the log range
------------------------

In log normal, dark, at fast_hot the net leakage into inn read 10.51 pA
against the 10 pA row with four drain stripes of MLG on inn, and 10.45 pA
with three, so MLG's drain junction is not the larger part of it. In
normal modes PD and pd_mid join inn, and the photodiode T's two tgates (PD
to pd_mid, pd_mid to VREF) and the park T's tgate on PD put PMOS drain
junctions in wells at VDD on those nodes. The third attempt made switches
of NMOS alone of them (single runs on the working tree after 8cad854):

- All three as NMOS switches: 4.20 pA at fast_hot, but the CI run of
  72907ef lost the linear transfer bench at slow_cold, whose .dc supply ramp
  stopped near 0.36 V ("timestep too small" at VREF), so the locked
  transimpedance and nonlinearity rows had no figure there.
- On that deck, with the midpoint switch or the park switch alone as an
  NMOS switch the ramp stopped too; with only the switch from PD to pd_mid
  as an NMOS switch it ran at slow_cold. That channel read 9.58 pA, but its
  ramp then stopped at typical.

The switches are back to tgates and the row stays open at 10.45 pA
(signoff/pending). The fix needs a start-up that does not depend on the
order in which floating nodes wake up as VDD rises, which the linear
benches' supply ramps do not have. Log test low reads 5.1 pA. The leakage
bench's first try with abstol at 1e-16 stopped its transient at 5 ns in
the supply branch, so it runs with abstol 1e-15 and reltol 1e-6. The
feedback current is read from two copies of the core, one with MLG as in
the channel and one with MLG off, so that MLG's source junction cancels. A
log-range leakage run takes 3.5 to 4.5 minutes, most of it in the
lengthened start-up transient at reltol 1e-6.

More bench failures of the log range
------------------------------------

- The first whole sign-off run with the log range read no value on 22 of
  the 60 ota_dc runs, and on stage1, startup and settle at slow_cold. stage1
  still instantiated tia_core with its old ports, the start-up needed
  shorter steps, settle stopped on the VREF clamp that was then dropped, and
  ota_dc needed the shunt described above. The second
  whole run, with a 100 GOhm shunt, still lost 4 of 60; 10 GOhm runs all.
- A first log supply bench ramped VDD by .dc to 3.6 V and read OUT at 3.0
  and 3.3 V on the way. It stopped at its first point at typical and at
  slow_cold, also with the light held at zero, so it now starts up at each
  supply with a 10 ms transient and reads OUT after a further 1 ms.
- In that bench a reset undid the ``alter`` that moves the light from the
  fixture's source to the bench's own ramped one, and the ramps stopped
  with 1 nA drawn from PD at zero supply.
- The log calibration bench's .dc ramps stopped at fast_hot as well, and a
  nominal run took 3 minutes, so only a nominal row at typical was in the
  configuration. On the staircase of "A DC method for the log range" a
  nominal run takes about 35 s, and the row over 20 seeds at every corner
  is in the configuration.
- With range_settle on KLU, two of nine cases stopped at the LOG edge, and
  on Sparse alone the log range at 20 uA stopped before the change. Sparse
  with trtol 1 runs all three cases at typical. At 20 uA in the log range,
  200 times the range's top, OUT creeps by tens of mV per 100 us, so that
  start is not held to have settled.
- In the CI run of 78fad2d the log transfer's first sweep stopped at fast_hot
  at 0.41 of the ramp. An earlier single run without the light ramp had run
  there (1.47 % conformance).

The log loop above the range's top
----------------------------------

With MLG saturated, its current follows fb and ignores inn, so inn
integrates and the log loop has two integrators (R22). The first cut's
margin fell below 55 degrees near 120 nA, and with 20 uA of light it
oscillated at about 150 kHz at every corner, OUT swinging 82 mV peak to
peak and inn swinging from 0.25 to 2.0 V.

A source resistor Rs between fb and MLG's source caps MLG's
transconductance at gm / (1 + gm Rs) < 1 / Rs, so the zero of the feedback
factor stays below 1 / (2 pi Rs C) at every current. The single-pole bound
Rs C >= 2 / (beta wu) leaves out the OTA's excess phase, so Rs C is sized
at about 3.5 to 4 us.

The first try put Cf on inn beside Clog (C = 15 pF) with Rs of 40 Rf
segments (248.5 kOhm, 3.73 us). The extracted core read 60.4 degrees at
1 uA at fast_hot and every log figure was met, but in the whole sign-off run
the linear benches' start-ups at 20 uA stopped at their first time point
("timestep too small" at VREF) on 3 of 60 ota_dc runs and in the start-up
bench at slow_cold and fast_hot. The same ota_dc seed ran with Cf moved back
to rb, so Cf stays on rb and Clog (9 pF) alone is the log loop's C. Rs is
66 Rf segments, 410 kOhm at typical, so that Rs Clog = 3.69 us; at fast_hot,
with rppd and cmim both at bcs (0.9 of typical each), it is 3.0 us. The
segments are Rf's own (w = 1 um, l = 23.92 um), so Rs tracks the Rf that
the linear calibration measures. The law becomes OUT = VS + I Rs, 41 mV at
100 nA, and the correction carries I Rs with Rs from the measured Rf. With
Cf on rb, LOG still moves Cf's charge when it changes (range_settling).

Intercept from a replica
------------------------

MLGR, a copy of MLG interdigitated with it in one row of two-finger units
on the same well, carries Iref from VX and sets MLG's gate. Its gate is
tied to its drain. Its VSD is then its VSG, about 0.6 V, against MLG's 0.2
to 0.5 V, and the difference in drain-induced barrier lowering is counted
in the drift budget. A loop that holds MLGR's drain at VREF would remove
it, at the cost of an amplifier whose stability and start-up need their
own rows.

The start-up of the log loop bench at 20 pA
-------------------------------------------

At 20 pA OUT approaches its level with the time constant C UT / I, about
12 ms with Clog alone and 20 ms with the 15 pF of the first try, so the
loop bench's start-up transient (optran) ran for 150 ms. Such an optran took
over 10 minutes of CPU with 15 pF, and a 20 ms one more than 5 minutes,
against 76 s for a plain transient of 150 ms. The bench now runs a plain
transient of 100 ms after a 2 ms optran and reads OUT's level at its end.
For each later analysis a pull term in the light source takes OUT to that
level during a 5 ms optran (1 uS, fading with a 400 us time constant) and
is zero in the DC solution. In a single run with 15 pF at typical, OUT then
moved 1.4 nV over the 50 us after the start-up, and the run took 93 s.

Overload above the log range
----------------------------

With 20 uA of light in log normal the first cut's log loop oscillated at
every corner, at typical with a period of about 6.6 us, OUT swinging 1.986
to 2.068 V and inn swinging 0.25 to 2.0 V (inn reached -0.074 V on the
rising edge), as R22 predicts. It still recovered to within 1 % of 100 nA
in 62 to 118 us. With Rs and Cf on inn OUT goes to the rail without
ringing: the ripple over the last 50 us at 20 uA reads about 1e-7 mV, and
the recovery takes 284 us at typical (CI run of 5bd68a3) and 273 to 290 us
at slow_cold and fast_hot (make log-corners on the same sources), set by x
slewing back across Cc from the rail.

At 20 uA in the log range inn sits at about -0.44 V on its junctions, and
MSU pulls the stage 1 output x down to -0.34 V. After LOG falls, inn rises
to 2.19 V within 5 us, but x must slew back to 2.6 V across Cc at about
20 mV/us before OUT leaves the rail. range_settling_20u therefore reads 145
to 195 us over the corners, where it read 9 us on the first cut, and OUT
lands on its linear level with no latch.

Reference current and the log reading
-------------------------------------

On the first cut OUT at 1 nA moved 0.46 mV for 1 % of IREF at typical,
against 0.2 mV allowed. VW comes from three diodes fed by a mirror of IREF
and moved 1.62 mV for 1 % of IREF, of which about 0.28 reached OUT through
MLG's body. With the replica on the same well VW drops out, and VX and Iref
come from VREF / R1, so the reading follows VREF rather than IREF:
log_iref_sensitivity reads 0.004 mV at typical.

The log range's falling step
----------------------------

A falling step in the log range settles by slew and then with the loop's
time constant C (UT / I + Rs). From 100 nA to 20 pA the first cut settled
within 1 % in 41.8 ms at typical, not the 0.1 s that C dV / I predicts,
since MLG's excess current discharges Clog quickly while VS is still high
and the tail's time constant C UT / I (about 9 ms at 25.7 pA with the dark
current) sets the rest. ``make log-falling-step`` records it at every corner
in doc/log_falling_step.md: on the sources of 5bd68a3, 41.9 ms at typical,
46.0 ms at slow_cold and 3.5 ms at fast_hot, where the 320 pA of dark
current shortens the tail.

Mode settling in the log range with Rs
--------------------------------------

In the first try, with Cf on inn and Rs of 40 segments, mode_settling_log
read 111.2 us at typical, 124.5 us at fast_hot and 91.6 us at slow_cold
against 100 us (single signoff sim runs with the stand-in reference). The
worst change was log normal at 20 nA into log test low (10 nA), where OUT
falls about 20 mV with a time constant of roughly (Clog + Cf + Cin)(UT / I
+ Rs), about 50 us at 10 nA. With Cf back on rb the log loop's C is Clog
alone, and the CI run of cc12a9d read 60.5 to 78.3 us at the three corners,
so the row is met. Leakage into inn in log normal at fast_hot reads 10.48 pA
(10.45 pA before), log test low 5.12 pA and log test high 8.01 pA.

Staircase holds with Rs
-----------------------

The log staircase's holds of 20 us x (100 nA / I) were sized for 9 pF on
inn. With 15 pF and Rs every level but 20 pA still moved 15 to 413 uV over
the last fifth of its hold at typical. The loop's time constant is about
(Clog + Cf)(UT / I + Rs), and Rs about doubles it at 100 nA. Level k is now
held t0 r^k + t1 r^(k / 2), with t0 = 30 us and t1 = 40 us, and the half
power keeps each level's start time in closed form. With t1 = 25 us the
first fall at slow_cold still moved 23.5 uV; the chosen holds leave at most
9.1 uV at all three corners. The log transfer's staircase then runs in 14
to 16 s.

The figures of this section come from single signoff sim and scratch
runs on the core of the first try (Cf on inn, Rs of 40 segments); the
holds were kept for the final core, where every level read settled in the
CI run of 5bd68a3.

The log transfer bench used to run a second staircase at tenfold tighter
tolerances in CI. On the new core it took 173 s of CPU at typical and more
than 11 minutes at fast_hot, against about 15 s at the bench's own
tolerances, so it runs only in ``make tolerance-check``, where at typical it
moved OUT by at most 3.3 uV.

The conformance row now reads the source voltage VS = OUT - I Rs, with I Rs
read across Rs in the bench (net ls, which the extracted core keeps). I Rs
read that way agrees with Rs from the linear calibration times the current
to within 0.1 %.

The log calibration bench takes linear test zero and test high readings as
well, for Rs. At the log tolerances the two linear start-ups cost 17 s of
analysis; at the calibration bench's own tolerances they cost 7 s and gave
the same readings to ten digits.

Range settling cost
-------------------

With its rows at every corner, range_settle took 2.4 to 2.6 CPU-minutes per
corner at steps of at most 0.1 us. The LOG edge now comes from a PWL
source, whose breakpoints keep the steps short through the change, and the
rest of the run takes steps of up to 1 us. The figures agree within 0.8 us
at all three corners (typical 416.49, 24.04 and 173.92 us against 417.29,
24.017 and 173.94 us), and at tenfold tighter tolerances read 416.76, 24.033
and 173.93 us. A corner now takes 59 to 70 CPU-s.

A shorter start-up step that lost operating points
---------------------------------------------------

To cut CI time the sign-off's start-up transient was tried with steps of at
most 1 us instead of 200 ns. ota_dc at typical took 23 s instead of 43 s
and the calibration bench 10 s instead of 21 s, with the same figures on the
nominal devices. Over seeds, however, the start-up at 20 uA failed on 5 of
the first 20 ota_dc runs ("The operating point could not be simulated
successfully"), so the step stays at 200 ns.

Bench slips of the drift bench
------------------------------

- optran set in a control section does not survive a reset. The first drift
  decks set it there, and after each reset the start-up fell back to
  ngspice's own path, in which every node carried a 1 TOhm shunt despite
  rshunt = 1e30. The log readings sat up to 5.4 mV high at 20 pA while
  every level still passed the settle check. The deck's start-up file now
  sets optran, as signoff's does.
- A change of mode inside one transient (linear test low to test high, log
  normal to log test low) stopped with "timestep too small" at VREF. Each
  test mode gets its own start-up, as in the calibration benches.
- ``tran ... $&stair_stop`` takes the stop time as printed to six digits,
  so the run ended 0.16 us short of the staircase's stop and the run-end
  check failed. The staircase now runs 100 us past its stop.
- The model benches' fatal pattern included "singular matrix", which the
  gmin stepping before every transient operating point prints. Decks that
  rely on optran use a pattern without it; a real failure still shows as an
  error or "timestep too small".
- ngspice pastes a braced expression into a B source without parentheses,
  so ``{stair_root - 1}`` multiplied wrongly and every start-up of the log
  calibration stopped with "out of range for sqrt". The B sources take single
  parameters, each in parentheses.

The replica's reference
-----------------------

The bias cell's V-to-I converter forces VREF across R1 (24 rppd segments of
1u/193.2u, 1.2 MOhm) through a follower, so I0 = VREF / R1 = 1 uA. Copies
of I0 from mirror units of 1u/20u at 100 nA go into VX, down R0 (8 of the
same segments) into VREF, and into a sink that returns I0 from VREF. Iref =
I0 / 100 comes from a chain of strong-inversion units (ten 1u/200u units at
10 nA). VGR carries 1 pF. The failures on the way:

- VX followed the supply. The first amplifier, an 8u/4u NMOS pair with a
  PMOS mirror load and no cascodes, moved VX by 0.25 mV from 3.0 to 3.6 V
  against the 0.2 mV row, since the load's diode side sits at VDD - VSG and
  the pair's VDS changed with VDD. Cascodes on both pair drains and both
  loads cut it to 0.003 mV.
- The supply ramps of the .dc benches stopped. With the pair's cascodes
  biased from pcas, the transfer bench stopped with "timestep too small"
  at VREF near VDD = 0.6 V at typical, and the bias cell alone with ideal
  sources stopped at all three corners. Below 1.3 V pcas sits at 0, so the
  cascodes were off and two inner nodes were held only by leakage and the
  1 TOhm shunt. The pair's cascodes now take VX, a fixed 1.6 V node that
  also exists during the ramp, which leaves 0.33 V on the pair at every
  corner, and the transfer bench runs at all three corners. The ramp is
  still sensitive: 6 of 12 single-node 10 GOhm shunts, tried by hand at
  slow_cold, stopped it.
- VGR held back the start-up. While VDD ramps, VGR follows VX up to about
  1.2 V because VW is still low, and only Iref pulls it back. With 1.5 pF on
  VGR, VX took 153 us at slow_cold; with 1 pF, 135 us.
- The Iref cascode, biased from ncas, had 5 mV of margin at slow_cold. MI
  and MID are now self-cascoded with weak-inversion cascodes, which leaves
  at least 61 mV.
- With 2u/40u loads the converter's margin fell to 63 degrees, since the
  load diode's pole came close to the crossover; 1u/20u loads give 74
  degrees.

The converter adds 3.4 uA of supply current (47.85 uA in normal mode at
typical, against 44.43 uA before), and R1 and R0 take 6,182 um2 of poly
before spacing.

Supply ramps with the replica
-----------------------------

In the whole sign-off run with the source resistor, the replica and its
reference, the transfer bench's .dc supply ramp stopped at slow_cold near
zero supply (a singular Rf segment, then "timestep too small" at VREF).
A 10 GOhm resistor from VGR to VSS let it run on the first channel with Cf
on inn, but not once Cf was back on rb, and a 1 GOhm one did not either. A
10 GOhm shunt on every node, as in ota_dc, ran it at all three corners. The
shunt's currents are linear in the node voltages, so at slow_cold the
endpoint transimpedance read 54.449 kOhm against 54.448 kOhm without it on
the earlier channel, and the nonlinearity moved by under 1 uV. The shunt
stays in the transfer bench until the linear benches start up without a
supply ramp (R32).

Bench cost with the replica's reference
---------------------------------------

.ci/run on a clean clone of cc12a9d took 35 min 25 s on 8 cores, 240
CPU-minutes, with 1795 s in the channel's spec check and 184 s in the
planted faults. ota_dc's 60 runs took 86 CPU-minutes and the calibration
bench's 63 runs 34, read from the times of each run's files. A nominal ota_dc
run at typical took 67 s with the bias cell's V-to-I converter and 39 s with
the earlier bias cell and ideal VX and Iref, with the same figure (84.74
dB); in its open-loop sweep the converter's bias cell took 16,540 Newton
iterations against 5,021. Merging R0 and R1 into long segments in the
schematic saved 1 s, and lumping Rs into one resistor none.

Two changes tried to cut ota_dc's start-ups failed: start-up steps of 1 us
lost the gain points on about half of the seeds at typical, also with the
light on the soft start. So the log rows added at slow_cold and fast_hot in
this work (the log loop, probe, log test modes, overload, V-to-I converter
and range settling) run at typical in CI and at the two other corners in
``make log-corners`` (log_corners/waimon.toml), and the log loop's
start-ups at 1 nA and 100 nA are shorter (58 s and 42 s a run at typical
against 125 s and 137 s, with the same margins to the printed digits).

.ci/run on a clean clone of 5bd68a3, with those rows at typical only,
took 29 min 33 s and 200 CPU-minutes, with 1485 s in the channel's spec
check and 149 s in the planted faults.

.ci/run on a clean clone of 8154df4, whose sources differ from 5bd68a3's in
documents only, ended green with the same results table but took 48 min
13 s and 328 CPU-minutes, with 2427 s in the channel's spec check and 229 s
in the planted faults: about 1.6 times the CPU time of the 5bd68a3 run on
the same benches and points. Only the machine and the day differ between
the two runs, but the cause of the slower runs was not measured. No bench
was cut for it; CI is past the 30 minutes and stays open as ci_time in the
pending list.
