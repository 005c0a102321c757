* waimon settling after mode changes
.include channel/waimon.spice
.include benches/fixture.inc

* Sparse 1.3 with pivrel = 0.1 runs the mode changes; KLU stalls on them.
.option sparse

* VDD ramps up over the first 10 us, so the run starts from a dead circuit
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* mode pins through 1 kOhm with 1 us edges
* Linear range: normal, then test low, test high, test zero and normal
* again, 400 us each. Log range (LOG high from the start): log normal, then
* log test low, log test high, log test high again and log normal. Log test
* zero has no current into inn, so OUT has no level to settle to there, and
* the third hold repeats test high instead.
* In the log range the first hold is 1 ms longer (lead), since the charge
* that Clog couples onto inn at start-up leaves through the 20 nA of light.
.param logarithmic=0 hold=400u edge=1u lead={1m * logarithmic}
vtm1 tm1_src 0 pwl(0 0 {lead+2*hold} 0 {lead+2*hold+edge} {vdd} {lead+4*hold} {vdd} {lead+4*hold+edge} 0)
rtm1 tm1_src TM1 1k
vtm0 tm0_src 0 pwl(0 0 {lead+hold} 0 {lead+hold+edge} {vdd} {lead+2*hold} {vdd} {lead+2*hold+edge} 0
+ {lead+3*hold} 0 {lead+3*hold+edge} {vdd * (1 - logarithmic)} {lead+4*hold} {vdd * (1 - logarithmic)} {lead+4*hold+edge} 0)
rtm0 tm0_src TM0 1k
blog log_src 0 v={logarithmic} * v(vdd_src)
rlog log_src LOG 1k
bhold hold_time 0 v={hold}
.csparam logarithmic={logarithmic}
.csparam lead={lead}
.csparam run_stop={lead + 5 * hold}
.option method=gear reltol=1e-4 trtol=1

.control
save v(OUT) v(xdut.xopen.nbias) v(hold_time)

* Newton fails at VREF where the T switches change state ("timestep too
* small") unless the steps are short there: 0.1 us at most, gear
* integration, reltol 1e-4 and trtol 1.
tran 0.1u $&run_stop 0 0.1u
let hold = v(hold_time)[0]

* settling after each change, to 1 mV of the level at the end of its hold
* A failed meas keeps the value set before it, which no crossing can have.
let settle_worst = 0
let fine_worst = 0
let drift_worst = 0
let lost = 0
foreach change 1 2 3 4
  if logarithmic > 0.5
    if $change = 3
      continue
    end
  end
  let start = lead + $change * hold
  let stop = start + hold - 1u
  let before = stop - 50u
  let level = -1e9
  let earlier = 1e9
  let out_high = 1e9
  let out_low = -1e9
  meas tran level find v(OUT) at=$&stop
  meas tran earlier find v(OUT) at=$&before
  meas tran out_high max v(OUT) from=$&before to=$&stop
  meas tran out_low min v(OUT) from=$&before to=$&stop
  let drift = abs(level - earlier)
  if out_high - out_low > drift
    let drift = out_high - out_low
  end
  if drift > drift_worst
    let drift_worst = drift
  end
  let error = abs(v(OUT) - level)
  let last_out = -1
  meas tran last_out when error=1m cross=last from=$&start to=$&stop
  if last_out < start
    let lost = 1
  end
  let settle = last_out - start
  echo "change $change: OUT $&level V, settled after $&settle s"
  if settle > settle_worst
    let settle_worst = settle
  end

  * time to 10 uV, 0.2 nA at 50 kOhm, for the calibration wait
  let outside = (error gt 10u) and (time gt start) and (time lt stop)
  let fine = vecmax(time * outside) - start
  if fine > fine_worst
    let fine_worst = fine
  end
end

* reference line during the whole run
let bias_from = lead + 200u
meas tran nbias_high max v(xdut.xopen.nbias) from=$&bias_from
meas tran nbias_low min v(xdut.xopen.nbias) from=$&bias_from

* no figure while OUT still moves at the end of a hold
* The figures need the whole run and every test evaluated and passed, since
* a test on a missing vector comes out false.
echo "largest movement over the last 50 us of a hold $&drift_worst V"
if lost > 0
  echo "OUT never left 1 mV of its level after a change, so the change was lost"
end
if drift_worst > 50u
  echo "OUT still moves at the end of a hold"
end
set figure = 0
if time[length(time) - 1] > run_stop - 1u
  if lost = 0
    if drift_worst < 50u
      set figure = 1
    end
  end
end
if $figure = 1
  let settle_us = 1e6 * settle_worst
  let bias_shift_mv = 1000 * (nbias_high - nbias_low)
  echo "settle_us = $&settle_us"
  echo "bias_shift_mv = $&bias_shift_mv"
  if drift_worst < 2u
    let settle_fine_us = 1e6 * fine_worst
    echo "settle_fine_us = $&settle_fine_us"
  else
    echo "OUT moves more than 2 uV at the end of a hold, so there is no 10 uV figure"
  end
else
  echo "the run stopped early or a change had not settled, so there are no figures"
end
.endc
.end
