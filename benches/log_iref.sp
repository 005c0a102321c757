* waimon log range OUT against IREF at 1 nA
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

.param logarithmic=1
.param settle_hold=10m step_hold=4m iref_step=0.01
.param low_at={settle_hold} high_at={settle_hold + step_hold}
.param run_stop={settle_hold + 2 * step_hold}

* No sign-off shunt, and abstol far below the light, as in the log benches
.option rshunt=1e30 abstol=1e-15 reltol=1e-6

* tight = 1 runs at tenfold tighter abstol and reltol, for make
* tolerance-check; the sign-off runs with tight = 0
.param tight=0
.csparam tight={tight}

* light: 100 nA through the start-up, then down to 1 nA in log current over
* 0.5 ms from 1 ms, as in the log supply bench
blight PD 0 i=1n * pow(100, max(0, min(1, 1 - (time - 1m) / 0.5m)))

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* IREF steps: 1.00, then 0.99, then 1.01 times iref, 10 us edges
* The step source adds to the fixture's tester source, with the same
* compliance at VDD, so the three readings come from one start-up.
viref_shift iref_shift 0 pwl(0 0 {low_at} 0 {low_at + 10u} {-iref_step}
+ {high_at} {-iref_step} {high_at + 10u} {iref_step})
biref_step 0 IREF i={iref} * v(iref_shift) * min(1, max(0, (v(VDD) - v(IREF)) / 0.1))

.csparam low_at={low_at}
.csparam high_at={high_at}
.csparam run_stop={run_stop}

.control
save v(OUT)
set numdgt = 10

* make tolerance-check: abstol and reltol tenfold tighter
if tight > 0.5
  option abstol=1e-16 reltol=1e-7
end
alter iphoto dc = 0

* start up at 100 nA, fall to 1 nA, then step IREF
tran 10u $&run_stop 0 10u
let last = length(time) - 1

* read OUT at the end of each hold, flat to 4 uV over its last 1 ms
* 4 uV is 2 % of the 0.2 mV limit.
let hold_end = vector(3)
let hold_end[0] = low_at
let hold_end[1] = high_at
let hold_end[2] = run_stop
let reading = vector(3)
set flat = 0
foreach hold 0 1 2
  let window = (time gt hold_end[$hold] - 1m) and (time le hold_end[$hold])
  let window_high = vecmax(v(OUT) * window - 1e9 * (1 - window))
  let window_low = vecmin(v(OUT) * window + 1e9 * (1 - window))
  let reading[$hold] = window_high
  let step_moves = window_high - window_low
  let step_reading = window_high
  echo "log_iref: hold $hold OUT $&step_reading V, moving $&step_moves V over its last 1 ms"
  if step_moves < 4u
    let flat = $flat + 1
    set flat = "$&flat"
  end
end

* no figure unless the run ended and all three holds were flat
if time[last] > run_stop - 1u
  if $flat = 3
    let low_shift = reading[1] - reading[0]
    let high_shift = reading[2] - reading[0]
    echo "log_iref: OUT moves $&low_shift V at 0.99 and $&high_shift V at 1.01 times IREF"
    let iref_shift_mv = max(abs(low_shift), abs(high_shift)) * 1000
    echo "iref_shift_mv = $&iref_shift_mv"
  else
    echo "log_iref: $flat of 3 holds were flat, so there is no figure"
  end
else
  echo "log_iref: the run ended early, so there is no figure"
end
.endc
.end
