* waimon calibration readings
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.include benches/sweep.inc

xdut VDD 0 IREF VREF PD OUT TM1 TM0 waimon
cload OUT 0 10p

.control
save v(OUT) v(VREF)
set numdgt = 10

* test zero, low and high, photodiode lit and parked
* Each reading is the last point of a supply ramp in .dc, because ngspice 45
* cannot start a .dc sweep from a transient (design notes, "False operating
* points"); reset restores the transient operating point, so optran follows
* every reset.
alterparam tm1 = 1
alterparam tm0 = 1
reset
optran 1 1 1 100n 10u 0
dc vtri -1 0 0.01
let reading = v(VREF)[100]
echo "cal: vref 0"
print reading
let reading = v(OUT)[100]
echo "cal: zero 0"
print reading
alterparam tm1 = 0
alterparam tm0 = 1
reset
optran 1 1 1 100n 10u 0
dc vtri -1 0 0.01
let reading = v(OUT)[100]
echo "cal: low 0"
print reading
alterparam tm1 = 1
alterparam tm0 = 0
reset
optran 1 1 1 100n 10u 0
dc vtri -1 0 0.01
let reading = v(OUT)[100]
echo "cal: high 0"
print reading

* normal readings from sweeps that start at zero supply
alterparam tm1 = 0
alterparam tm0 = 0
alterparam ramp_top = 500n
reset
alter iphoto dc = 0
optran 1 1 1 100n 10u 0
dc vtri -1 1 0.01
let reading = v(OUT)[101]
echo "cal: normal 5e-09"
print reading
alterparam ramp_top = 20u
reset
alter iphoto dc = 0
optran 1 1 1 100n 10u 0
dc vtri -1 1 0.01
let reading = v(OUT)[101]
echo "cal: normal 2e-07"
print reading
let reading = v(OUT)[110]
echo "cal: normal 2e-06"
print reading
let reading = v(OUT)[200]
echo "cal: normal 2e-05"
print reading
.endc
.end
