* waimon log range overload and recovery
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

.param logarithmic=1 iph=100n overload=20u
.param overload_at=0.5m overload_hold=200u edge=1u recovery_run=1.5m
.param overload_off={overload_at + overload_hold}
.param run_stop={overload_off + recovery_run}

* No sign-off shunt, and abstol far below the light, as in the log benches
.option rshunt=1e30 abstol=1e-15 reltol=1e-6

* tight = 1 runs at tenfold tighter abstol and reltol, for make
* tolerance-check; the sign-off runs with tight = 0
.param tight=0
.csparam tight={tight}

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* light: iph from the fixture through the start-up, plus the overload
ioverload PD 0 pwl(0 0 {overload_at} 0 {overload_at + edge} {overload - iph}
+ {overload_off} {overload - iph} {overload_off + edge} 0)

* thermal voltage at the run's temperature
bthermal thermal 0 v=8.617333e-5 * (temper + 273.15)

.csparam overload_at={overload_at}
.csparam overload_off={overload_off}
.csparam run_stop={run_stop}

.control
save v(OUT) v(thermal)
set numdgt = 10

* make tolerance-check: abstol and reltol tenfold tighter
if tight > 0.5
  option abstol=1e-16 reltol=1e-7
end

* start up at iph, overload, fall back to iph and run on
* The operating-point transient starts the channel at 100 nA, whose charge
* on Clog leaves well before the overload. The step limit of 0.5 us holds
* any ringing to at least ten points a cycle up to 200 kHz, above the 150 kHz
* at which the log loop without Rs oscillated; the source's corners are
* breakpoints.
tran 0.5u $&run_stop 0 0.5u
let last = length(time) - 1
let final = v(OUT)[last]
let thermal_voltage = v(thermal)[0]

* band of 1 % of current, OUT moves UT per e-fold of the current
let band = thermal_voltage * ln(1.01)
let before = (time gt overload_at - 100u) and (time lt overload_at)
let loaded = (time gt overload_off - 50u) and (time lt overload_off)
let tail = (time gt run_stop - 0.3m)
let before_moves = vecmax(v(OUT) * before - 1e9 * (1 - before)) - vecmin(v(OUT) * before + 1e9 * (1 - before))
let loaded_high = vecmax(v(OUT) * loaded - 1e9 * (1 - loaded))
let loaded_low = vecmin(v(OUT) * loaded + 1e9 * (1 - loaded))
let tail_moves = vecmax(v(OUT) * tail - 1e9 * (1 - tail)) - vecmin(v(OUT) * tail + 1e9 * (1 - tail))
let out_before = vecmax(v(OUT) * before - 1e9 * (1 - before))
let returns = final - out_before
let outside = (abs(v(OUT) - final) gt band) and (time gt overload_off)
let last_outside = vecmax(time * outside)
let loaded_points = mean(loaded) * length(loaded)
echo "log_overload: OUT $&out_before V before the overload, $&loaded_low to $&loaded_high V over its last 50 us, $&final V at the end"
echo "log_overload: band $&band V, OUT moves $&before_moves V before the overload and $&tail_moves V over the last 0.3 ms"

* no figures unless the run ended and the start had settled
set ran = 0
if time[last] > run_stop - 0.1u
  if before_moves < band / 5
    if loaded_points > 10
      set ran = 1
    end
  end
end

* ripple at the overload's end
if $ran = 1
  let ripple_mv = (loaded_high - loaded_low) * 1000
  echo "ripple_mv = $&ripple_mv"
else
  echo "log_overload: the run ended early or the start was still moving, so there are no figures"
end

* recovery only to a flat end at the level before the overload
set recovered = 0
if $ran = 1
  if tail_moves < band / 5
    if abs(returns) < band
      set recovered = 1
    end
  end
end
if $recovered = 1
  let recovery_us = (last_outside - overload_off) * 1e6
  echo "recovery_us = $&recovery_us"
end
if $ran = 1
  if $recovered = 0
    echo "log_overload: OUT had not returned to a flat end at its level before the overload, so there is no recovery figure"
  end
end
.endc
.end
