* waimon log range calibration readings
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.include benches/sweep.inc

.param logarithmic=1

* No sign-off shunt of 1 TOhm, as in the log transfer bench
.option rshunt=1e14 abstol=1e-16 reltol=1e-6

xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* light from 20 pA to 100 nA, rising from half to 80 % of the supply ramp
.param light_low=20p light_high=100n
blight PD 0 i={light_low} * pow({light_high} / {light_low}, v(shape)) * max(0, min(1, (v(tri) + 0.5) / 0.3))

.control
save v(OUT) v(shape)
set numdgt = 10

* log test low and high, each the end of a supply ramp from zero
* Mode 1 is log test low (TM0 high) and 2 log test high (TM1 high).
foreach mode 1 2
  let tm1 = floor($mode / 2)
  let tm0 = $mode - 2 * tm1
  alterparam tm1 = $&tm1
  alterparam tm0 = $&tm0
  reset
  alter iphoto dc = 0
  option itl2=200
  optran 1 1 1 100n 10u 0
  dc vtri -1 0 0.02
  let total = length(v(OUT))
  if total > 50
    let reading = v(OUT)[total - 1]
    echo "logcal: test $mode"
    print reading
  else
    echo "logcal: the ramp in test $mode stopped early"
  end
  destroy all
end

* log normal, light steps after the ramp
alterparam tm1 = 0
alterparam tm0 = 0
reset
alter iphoto dc = 0
option itl2=200
optran 1 1 1 100n 10u 0
dc vtri -1 1.01 0.04
let dark = @bleak[i]
echo "log_transfer: dark current $&dark A"
wrdata log_normal.txt v(shape) v(OUT)
.endc
.end
