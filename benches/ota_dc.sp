* waimon OTA DC gain and hysteresis
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.include benches/sweep.inc

* A 10 GOhm shunt on every node for these sweeps, where the sign-off sets
* 1 TOhm: with the Rf string floating on rb while VDD is near zero, 13 of 20
* seeds at typical stopped the supply ramp at its second step with a
* singular rppd node, and 100 GOhm still stopped 4 of 60.
.option rshunt=1e10

xdut VDD 0 IREF VREF PD vo fb LOG TM1 TM0 waimon_open

* photocurrent for the gain points, on the fixture's soft start
* With the fixture's source at 10 or 20 uA from the first time point, 2 of
* 20 start-ups at slow_cold stopped there ("timestep too small" at VREF) once
* the log element's source resistor and replica were in; the same seeds ran
* with the light rising with the supply. In every DC solution soft is 1 V.
vlight light 0 0
blight PD 0 i=v(light) * v(soft)
cload vo 0 10p

* rlink closes the loop, rdrive takes fb over in the open-loop sweeps
rlink vo fb 1m
rdrive fb fb_src 1T

* fb drive for the open-loop sweep
* fb moves in 600 fine steps across fb_center +- fb_window and in 100 coarse
* steps on either side of it. The bench sets fb_center from the closed-loop
* sweep before the open-loop one.
.param fb_low=1.16 fb_high=1.24 fb_center=1.2 fb_window=6m
bfb fb_src 0 v=pwl(v(shape), 0, {fb_low}, 0.125, {fb_center - fb_window},
+ 0.875, {fb_center + fb_window}, 1, {fb_high})

.control
save v(vo) v(VREF) v(xdut.inn) v(shape) v(xdut.xcore.x)

* gain at 1 Hz, closed loop, OUT from 1.2 V to 2.2 V
* Each operating point comes from the start-up transient of the [spice]
* init (optran). A transient run on from that same point shows whether it had
* settled: OUT and x must move less than 50 uV over 50 us. A failed analysis
* leaves the previous plot current, so every plot is destroyed first, and a
* point counts only where every test on it could be evaluated, since a test
* on a missing vector comes out false.
set lowest_gain = 1e30
set unsettled = 0
foreach current 0 10u 20u
  alter iphoto dc = 0
  alter vlight dc = $current
  destroy all
  tran 1u 50u 0 1u
  let last = length(time) - 1
  let vo_moves = vecmax(v(vo)) - vecmin(v(vo))
  let x_moves = vecmax(v(xdut.xcore.x)) - vecmin(v(xdut.xcore.x))
  echo "operating point at $current A: OUT moves $&vo_moves V, x moves $&x_moves V in 50 us"
  set settled = 0
  if time[last] > 49.9u
    if vo_moves < 50u
      if x_moves < 50u
        set settled = 1
      end
    end
  end
  if $settled = 0
    set unsettled = 1
  end

  destroy all
  ac lin 1 1 1
  set measured = 0
  if length(frequency) > 0
    let gain = mag(v(vo)) / mag(v(VREF) - v(xdut.inn))
    echo "gain at $current A: $&gain"
    if gain < $lowest_gain
      set lowest_gain = "$&gain"
    end
    set measured = 1
  end
  if $measured = 0
    set unsettled = 1
  end
end
if $unsettled = 0
  let gain_min_db = 20 * log10($lowest_gain)
  echo "gain_min_db = $&gain_min_db"
else
  echo "an operating point failed or had not settled, so there is no gain figure"
end

* closed loop, iph up to 20 uA and back, inputs compared at equal iph
* ngspice 45 cannot start a .dc sweep from a transient, so plain Newton
* starts each sweep at zero supply; reset restores the transient operating
* point, so optran follows every reset. Off the trip point no step needs
* more than a few dozen Newton iterations, while a supply step that fails
* spends all of itl2 before gmin stepping takes over, so this sweep runs with
* itl2 = 200. A reset restores the deck's options, so the option follows it.
alterparam ramp_top = 20u
reset
destroy all
option itl2=200
alter iphoto dc = 0
alter vlight dc = 0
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
set closed_points = "$&n"

* centre the fine steps on inn at zero photocurrent, inside the fb range
let center = v(xdut.inn)[100]
if center < 1.1665
  let center = 1.1665
end
if center > 1.2335
  let center = 1.2335
end
set center = "$&center"
echo "fine open-loop steps around fb = $center V"

* open loop, fb up 80 mV and back, vo free, photocurrent off
* 100 supply steps, then 800 steps up and 800 down
* The stop lies a little past 2, so that the last point is not lost to
* rounding in the sum of the steps.
alterparam ramp_top = 0
alterparam vdd_rate = 8
alterparam fb_center = $center
* At the trip point itl2 = 100 moved the crossings, while 1000 gives the
* same crossings as 3000 in well under the time.
reset
destroy all
option itl2=1000
alter iphoto dc = 0
alter vlight dc = 0
alter rlink = 1T
alter rdrive = 1m
optran 1 1 1 100n 10u 0
dc vtri -0.125 2.0005 0.00125
let input = v(VREF) - v(xdut.inn)
let open_points = length(input)
let falls = v(vo)[100] - v(vo)[900]
set falls = "$&falls"

* every crossing of 1.2 V to 2.2 V must lie in the fine steps
let outside = 0
if vecmin(v(vo)[100,200]) < 2.2
  let outside = 1
end
if vecmax(v(vo)[800,1000]) > 1.2
  let outside = 1
end
if vecmin(v(vo)[1600,1700]) < 2.2
  let outside = 1
end

* inputs at equal OUT, 1.2 V to 2.2 V, fb rising then falling
* A failed meas keeps the value set before it, which no crossing can have.
let open_worst = 0
let lost = 0
foreach level 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2
  let on_rise = 1e9
  let on_fall = -1e9
  meas dc on_rise find input when v(vo)=$level fall=1 from=0
  meas dc on_fall find input when v(vo)=$level rise=1 from=0
  if abs(on_rise) > 1
    let lost = 1
  end
  if abs(on_fall) > 1
    let lost = 1
  end
  let step = abs(on_rise - on_fall)
  if step > open_worst
    let open_worst = step
  end
end
echo "open-loop hysteresis $&open_worst V, OUT falls $falls V as fb rises"

* no figure with a DC gain of the wrong sign, a short sweep or a lost crossing
* The messages name what failed. The figure needs every test evaluated and
* passed, since a test on a missing vector comes out false.
if $falls < 1
  echo "open-loop gain has the wrong sign or does not swing"
end
if $closed_points < 301
  echo "closed-loop sweep stopped after $closed_points of 301 points"
end
if open_points < 1701
  echo "open-loop sweep stopped after $&open_points of 1701 points"
end
if outside > 0
  echo "OUT crosses 1.2 V to 2.2 V outside the fine open-loop steps"
end
if lost > 0
  echo "a crossing of OUT was not found"
end
set figure = 0
if $falls > 1
  if $closed_points > 300
    if open_points > 1700
      if outside = 0
        if lost = 0
          set figure = 1
        end
      end
    end
  end
end
if $figure = 1
  let hysteresis_mv = 1000 * open_worst
  if $closed_worst > open_worst
    let hysteresis_mv = 1000 * $closed_worst
  end
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "a sweep failed or a test could not be made, so there is no hysteresis figure"
end
.endc
.end
