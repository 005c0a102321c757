* waimon bench fixture

* KLU instead of Sparse 1.3: with Sparse's pivots Newton fails at VREF,
* where four T midpoints meet, as the supply ramps or the mode changes
* (design notes, "False operating points")
.option klu

* Gear integration and reltol 1e-4 for the start-up transient: with the
* trapezoidal rule, 5 of 20 mismatch samples stopped it near VDD = 0.56 V
* with every node at NaN ("timestep too small"), and gear alone still lost 5
* of 120. Every reading is taken at a settled point, where the method does
* not matter.
.option method=gear reltol=1e-4
.param iph=2u

* soft start for the operating-point transient
* The supply sources follow v(soft), which rises with a 10 us time constant
* from 0 V at the start of the transient and is 1 V in every DC solution.
* A step of the whole supply at t = 0 needs steps of 20 ns or less and left
* x about 60 uV short of its final value after 300 us (design notes,
* "Operating points that had not settled").
vsoft soft_src 0 1
rsoft soft_src soft 10k noisy=0
csoft soft 0 1n

* VREF from a 1.2 V reference with 1 kOhm output resistance
* The reference follows the soft start, since 1.2 V on VREF and the T
* midpoints into a dead core stopped the start-up transient ("timestep too
* small") on one mismatch sample.
bvref vref_src 0 v=1.2 * v(soft)
rvref vref_src VREF 1k

* tester reference current into IREF, 1 GOhm output resistance
* The source's compliance stops at VDD, as the pad's ESD diode would, so that
* IREF does not charge to kilovolts before the supply is up.
.param iref=1u
biref 0 IREF i={iref} * min(1, max(0, (v(VDD) - v(IREF)) / 0.1))
riref IREF 0 1G

* photodiode: 2 pF, photocurrent and leakage drawn from PD
cpd PD 0 2p
iphoto PD 0 dc {iph} ac 1
bleak PD 0 i=5p*pow(2,(temper-25)/10)
