* waimon supply ramp and stimulus for .dc sweeps

* VDD rises from 0 while vtri < 0, so a .dc sweep starts from a dead circuit
* and follows the solution from there (design notes, "False operating
* points"). Over vtri from 0 to 2 the stimulus goes up and back down.
.param vdd_rate=1 ramp_base=0 ramp_top=0
vtri tri 0 0
bsupply vdd_src 0 v={vdd} * v(soft) * max(0, min(1, 1 + {vdd_rate} * v(tri)))
rsupply vdd_src VDD 1
bshape shape 0 v=max(0, 1 - abs(v(tri) - 1))

* photocurrent on top of the fixture's own source
bramp PD 0 i={ramp_base} + ({ramp_top} - {ramp_base}) * v(shape)
