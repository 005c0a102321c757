Design notes
============

Each entry is a design failure met while building the channel, with its
cause and the fix that is now in the cells or benches.

PMOS load latch in open loop
----------------------------

The first stage 1 had only the diode loads M7 and M8 with the
cross-coupled M5 and M6. Swept open loop at typical over the 20 mismatch
seeds, OUT jumped at different input voltages on the way up and down, and
the input-referred hysteresis was 1.4 to 3.9 mV. The closed-loop sweep read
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

Latched start with light at fast_hot
------------------------------------

At fast_hot with 20 uA of photocurrent, a start-up run left OUT at 0 V.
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

With mismatch seeds, ngspice's own operating point (plain Newton, then gmin
stepping) came out wrong at 10 uA and 20 uA on several seeds. OUT read up to
110 mV above VREF + iph Rf while x was unchanged, so KCL at vo did not hold.
A .dc sweep of the photocurrent from zero gave the right answer on every
seed, and so did a transient from zero supplies.

Where gmin stepping failed, the transient that ngspice tries next also
failed with "timestep too small", because it starts from the state that the
failed stepping left. A clean transient (optran 0 0 0 10n 100u 0) gave the
right answer on all 20 seeds at 0, 10 uA and 20 uA. A 50 us transient is too
short, since the channel has not settled by then. Steps of 20 ns passed on
the seeds but failed in test zero mode, so every operating point now comes
from the 10 ns transient.

ngspice 45 cannot start a .dc sweep from such a transient. The sweeps in the
transfer, ota_dc and calibration benches therefore ramp VDD up from 0 in the
first part of the sweep and then move the stimulus, so that plain Newton
starts from a dead circuit and every point follows from the one before. A
down sweep from 20 uA, which had to start at 20 uA, failed on 2 of 20 seeds;
the up and down sweeps are now one sweep. Through the open-loop trip point,
where OUT moves by tenths of a volt for each input step, the sweep needs
more than 50 Newton iterations, so itl2 is 500.

Transients that switch the mode pins failed with "timestep too small" at
VREF, where four T midpoints meet. Steps of 0.1 us instead of 1 us cured
some runs and not others, as did gear integration or a tighter reltol
alone. The settling bench now runs with all three. The start-up bench, whose
slow ramp makes OUT come off the upper rail at about VDD = 2 V and then
failed the same way, runs with gear integration and reltol = 1e-4.

IREF before the supply is up
---------------------------

In the first start-up runs the tester's 1 uA source charged IREF to 7 V
while VDD was still 0, since nothing can sink the current there. The bench
source now stops at VDD, as the pad's ESD diode would hold it.

Bias and injector cells
-----------------------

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
