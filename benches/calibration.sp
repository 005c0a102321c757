* waimon calibration readings
.include channel/waimon.spice
.include benches/fixture.inc

vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT TM1 TM0 waimon
cload OUT 0 10p

.control
save v(OUT) v(VREF)

* reference level
op
let reading = v(VREF)
echo "cal: vref 0 $&reading"

* test zero, low and high, photodiode lit and parked
alterparam tm1=1
alterparam tm0=1
reset
op
let reading = v(OUT)
echo "cal: zero 0 $&reading"
alterparam tm1=0
alterparam tm0=1
reset
op
let reading = v(OUT)
echo "cal: low 0 $&reading"
alterparam tm1=1
alterparam tm0=0
reset
op
let reading = v(OUT)
echo "cal: high 0 $&reading"

* normal readings
alterparam tm1=0
alterparam tm0=0
reset
foreach current 5e-9 2e-7 2e-6 2e-5
  alter iphoto dc = $current
  op
  let reading = v(OUT)
  echo "cal: normal $current $&reading"
end
.endc
.end
