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
---------------------------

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
- The 100 nA injector came out low by the kit's length offset. Its length
  is 119.3 um instead of 120 um, which cancels about -0.5 % at typical and
  -1.1 % at slow_cold.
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
