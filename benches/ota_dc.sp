* waimon OTA DC gain and hysteresis
.include channel/waimon.spice
.include benches/fixture.inc

vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD vo fb TM1 TM0 waimon_open
cload vo 0 10p

* rlink closes the loop, rdrive takes fb over in the open-loop sweeps
rlink vo fb 1m
rdrive fb fb_src 1T
vfb fb_src 0 1.2

.control
save v(vo) v(VREF) v(xdut.inn)

* gain at 1 Hz, closed loop, OUT from 1.2 V to 2.2 V
set lowest_gain = 1e30
foreach current 0 2u 4u 6u 8u 10u 12u 14u 16u 18u 20u
  alter iphoto dc = $current
  ac lin 1 1 1
  let gain = mag(v(vo)) / mag(v(VREF) - v(xdut.inn))
  if gain < $lowest_gain
    set lowest_gain = "$&gain"
  end
end
let gain_min_db = 20 * log10($lowest_gain)
echo "gain_min_db = $&gain_min_db"

* closed loop, iph up then down, inputs compared at equal iph
dc iphoto 0 20u 0.2u
let up = v(VREF) - v(xdut.inn)
set closed_up = $curplot
dc iphoto 20u 0 -0.2u
let down = v(VREF) - v(xdut.inn)
let n = length(down)
let k = 0
let closed_worst = 0
while k < n
  let mirrored = n - 1 - k
  let step = abs({$closed_up}.up[k] - down[mirrored])
  if step > closed_worst
    let closed_worst = step
  end
  let k = k + 1
end
echo "closed-loop hysteresis $&closed_worst V"
set closed_worst = "$&closed_worst"

* open loop, fb driven through 40 mV either way of VREF, vo free, photocurrent off
alter iphoto dc = 0
alter rlink = 1T
alter rdrive = 1m
dc vfb 1.16 1.24 20u
set rising = $curplot
let falls = v(vo)[0] - v(vo)[length(v(vo)) - 1]
set falls = "$&falls"
dc vfb 1.24 1.16 -20u
set falling = $curplot

* measure needs a rising scale
let reversed = -{"v-sweep"}
setscale reversed

* inputs at equal OUT, 1.2 V to 2.2 V
let open_worst = 0
foreach level 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2
  setplot $rising
  let at_rising = 1e9
  meas dc at_rising when v(vo)=$level cross=1
  setplot $falling
  let at_falling = 1e9
  meas dc at_falling when v(vo)=$level cross=1
  let step = abs({$rising}.at_rising + at_falling)
  if step > open_worst
    let open_worst = step
  end
end
echo "open-loop hysteresis $&open_worst V, output fall across the sweep $falls V"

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
