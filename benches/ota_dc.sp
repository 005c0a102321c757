* waimon OTA DC gain and hysteresis
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.include benches/sweep.inc

xdut VDD 0 IREF VREF PD vo fb TM1 TM0 waimon_open
cload vo 0 10p

* rlink closes the loop, rdrive takes fb over in the open-loop sweeps
rlink vo fb 1m
rdrive fb fb_src 1T

* fb drive for the open-loop sweep
.param fb_low=1.16 fb_span=0.08
bfb fb_src 0 v={fb_low} + {fb_span} * v(shape)

.control
save v(vo) v(VREF) v(xdut.inn) v(shape)

* gain at 1 Hz, closed loop, OUT from 1.2 V to 2.2 V
set lowest_gain = 1e30
foreach current 0 10u 20u
  alter iphoto dc = $current
  ac lin 1 1 1
  let gain = mag(v(vo)) / mag(v(VREF) - v(xdut.inn))
  echo "gain at $current A: $&gain"
  if gain < $lowest_gain
    set lowest_gain = "$&gain"
  end
end
let gain_min_db = 20 * log10($lowest_gain)
echo "gain_min_db = $&gain_min_db"

* closed loop, iph up to 20 uA and back, inputs compared at equal iph
* ngspice 45 cannot start a .dc sweep from a transient, so plain Newton
* starts each sweep at zero supply; reset restores the transient operating
* point, so optran follows every reset.
alterparam ramp_top = 20u
reset
alter iphoto dc = 0
optran 1 1 1 100n 10u 0
dc vtri -1 2 0.01
let input = v(VREF) - v(xdut.inn)
let n = length(input)
let k = 100
let closed_worst = 0
while k < n
  let mirrored = n - 1 - (k - 100)
  let step = abs(input[k] - input[mirrored])
  if step > closed_worst
    let closed_worst = step
  end
  let k = k + 1
end
let top = v(vo)[200]
echo "closed-loop hysteresis $&closed_worst V, OUT at the top $&top V"
set closed_worst = "$&closed_worst"

* open loop, fb up 80 mV and back, vo free, photocurrent off
alterparam ramp_top = 0
alterparam vdd_rate = 20
reset
alter iphoto dc = 0
alter rlink = 1T
alter rdrive = 1m
optran 1 1 1 100n 10u 0
dc vtri -0.05 2 0.00025
let input = v(VREF) - v(xdut.inn)
let falls = v(vo)[200] - v(vo)[4200]
set falls = "$&falls"

* inputs at equal OUT, 1.2 V to 2.2 V, fb rising then falling
let open_worst = 0
foreach level 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2
  let on_rise = 1e9
  let on_fall = -1e9
  meas dc on_rise find input when v(vo)=$level fall=1 from=0
  meas dc on_fall find input when v(vo)=$level rise=1 from=0
  let step = abs(on_rise - on_fall)
  if step > open_worst
    let open_worst = step
  end
end
echo "open-loop hysteresis $&open_worst V, OUT falls $falls V as fb rises"

* no figure with a DC gain of the wrong sign
if $falls > 1
  let hysteresis_mv = 1000 * open_worst
  if $closed_worst > open_worst
    let hysteresis_mv = 1000 * $closed_worst
  end
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "open-loop gain has the wrong sign or does not swing"
end
.endc
.end
