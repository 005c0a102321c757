* waimon settling after a change of range
.include channel/waimon.spice
.include benches/fixture.inc

* transition 1: LOG 0 to 1 at 20 nA, 2: LOG 1 to 0 at 20 nA, 3: LOG 1 to 0 at 20 uA
.param transition=1 iph=20n edge=1u
* The change comes after 400 us and the run goes on 1.6 ms, except at 20 uA
* (transition 3), where the log range's start is not held to have settled
* and the linear range settles within tens of us: there the change comes
* after 100 us and the run goes on 0.5 ms, a third of the steps.
.param change_at={transition == 3 ? 100u : 400u}
.param run_stop={change_at + (transition == 3 ? 0.5m : 1.6m)}
.param log_before={transition == 1 ? 0 : 1}
.param log_after={1 - log_before}

* Sparse 1.3 with pivrel = 0.1 runs the change of range, as in the settle
* bench, with trtol 1 as there; KLU stopped at the LOG edge on two of nine
* cases, and Sparse alone in the log range at 20 uA.
.option sparse
.option trtol=1

* No sign-off shunt, and abstol far below the 20 nA of the smallest case,
* as in the log benches. tight = 1 runs at tenfold tighter abstol and reltol,
* for make tolerance-check; the sign-off runs with tight = 0.
.option rshunt=1e30 abstol=1e-15 reltol=1e-6
.param tight=0
.csparam tight={tight}

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* mode pins through 1 kOhm, LOG changing with a 1 us edge
* The edge comes from a PWL source, whose corners are breakpoints, so that
* no step passes over the change and the run can take steps of up to 1 us
* elsewhere. With 0.1 us steps throughout it read the same figures within
* 0.8 us at the three corners and took three times as long.
vlog_ctl log_ctl 0 pwl(0 {log_before} {change_at} {log_before} {change_at + edge} {log_after})
blog log_src 0 v=v(vdd_src) * v(log_ctl)
rlog log_src LOG 1k
rtm1 TM1 0 1k
rtm0 TM0 0 1k

* thermal voltage at the run's temperature
bthermal thermal 0 v=8.617333e-5 * (temper + 273.15)
.csparam log_after = {log_after}
.csparam start_check = {transition < 3 ? 1 : 0}
.csparam change_at = {change_at}
.csparam run_stop = {run_stop}

.control
save v(OUT) v(thermal)
set numdgt = 10
if tight > 0.5
  option abstol=1e-16 reltol=1e-7
end

* start in the first range, change range, run on
tran 1u $&run_stop
let last = length(time) - 1
let final = v(OUT)[last]
let thermal_voltage = v(thermal)[0]

* band: 1 mV in the linear range, 1 % of current in the log range
let band = 1m
if log_after > 0.5
  let band = thermal_voltage * ln(1.01)
end
let start = change_at
let before = (time gt start - 100u) and (time lt start)
let tail = (time gt run_stop - 0.2m)
let before_moves = vecmax(v(OUT) * before - 1e9 * (1 - before)) - vecmin(v(OUT) * before + 1e9 * (1 - before))
let tail_moves = vecmax(v(OUT) * tail - 1e9 * (1 - tail)) - vecmin(v(OUT) * tail + 1e9 * (1 - tail))
let outside = (abs(v(OUT) - final) gt band) and (time gt start)
let last_outside = vecmax(time * outside)
let out_before = v(OUT)[0]
echo "range_settle: OUT $&final V at the end, band $&band V"
echo "range_settle: OUT moves $&before_moves V before the change and $&tail_moves V over the last 0.2 ms"

* no figure unless the run ended, the start had settled and the end is flat
* At 20 uA, 200 times the log range's top, OUT in the log range still creeps
* by tens of mV per 100 us, so that start is not held to have settled.
set figure = 0
set start_settled = 0
if before_moves < 50u
  set start_settled = 1
end
if start_check < 0.5
  set start_settled = 1
end
if time[last] > run_stop - 1u
  if $start_settled = 1
    if tail_moves < band / 5
      set figure = 1
    end
  end
end
if $figure = 1
  let settle_us = (last_outside - start) * 1e6
  echo "settle_us = $&settle_us"
else
  echo "range_settle: the run ended early, the start or the end was still moving, so there is no figure"
end
.endc
.end
