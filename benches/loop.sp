* waimon loop gain, double injection between vo and fb
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD vo fb LOG TM1 TM0 waimon_open
cload vo 0 10p

* probe: series voltage into fb, shunt current into fb
vinj fb vo dc 0 ac 1
iinj 0 fb dc 0 ac 0

* light in the log range: 100 nA as the start-up transient begins, then
* down to iph in log current while lightctl charges from 0.5 to 0.95 V, from
* 0.7 ms to 3 ms
* At 100 nA the charge that Clog couples onto inn at start-up leaves within
* a millisecond; from a start-up at 20 pA itself it takes well over 200 ms
* without the shunt. A light source that fell from the first 0.2 ms left
* OUT rising from 1.1 V. In a DC solution lightctl is 1 V, so the light is
* iph. In the linear range this source is zero and the fixture's iphoto
* carries the light.
vlightctl lightctl_src 0 1
rlightctl lightctl_src lightctl 100k
clightctl lightctl 0 10n
* At 100 nA and above the light is iph from the start.
* Below 0.1 nA the pull term takes OUT to a target level during start-up:
* with the light at iph, it draws up to 200 nA more while fb is below the
* target and less while above, 1 uS on the 9 pF of Clog. It fades with pullctl
* (400 us), so that it outlasts the start-up of the bias and the OTA. In a
* DC solution pullctl is 1 V, so the term and its derivatives are zero.
blight PD 0 i={logarithmic * iph} * pow({max(1, 100n / iph)}, 1 - max(v(pullen), min(1, max(0, (v(lightctl) - 0.5) / 0.45))))
+ + {logarithmic} * v(pullen) * (1 - v(pullctl)) * min(200n, max(-200n, 1u * (v(target) * v(soft) - v(fb))))
vtarget target 0 0
vpullen pullen 0 0
vpullctl pullctl_src 0 1
rpullctl pullctl_src pullctl 400k
cpullctl pullctl 0 1n

* probe for rshunt, 1 V on a capacitor
vprobe probe_src 0 1
vshunt probe_src probe 0
cprobe probe 0 1f

.param tight=0
.csparam tight = {tight}
.csparam logarithmic = {logarithmic}
.csparam photocurrent = {iph}
.csparam test_low = {(1 - tm1) * tm0}

.control
save v(fb) i(vinj) v(vo) v(xdut.xcore.x) i(vshunt)

* the log range without the sign-off shunt and at picoampere tolerances
* The shunt's 1 TOhm on every node draws 2.4 pA at inn and PD, 12 % of
* 20 pA, and the default abstol of 1 pA is 5 % of it. The option here
* follows signoff's and wins, which the shunt probe checks.
* tight = 1 (make tolerance-check) makes both tenfold tighter there.
if logarithmic > 0.5
  option rshunt=1e30 abstol=1e-15 reltol=1e-6
  if tight > 0.5
    option abstol=1e-16 reltol=1e-7
  end
  alter iphoto dc = 0
end
alter iphoto acmag = 0

* lengthen the start-up transient in the log range
* The light source reaches iph by 3 ms. OUT then follows it down and
* settles with Clog (UT / I + Rs), 0.24 ms at 1 nA, so 1 nA gets 6 ms in
* steps of at most 2 us. At 100 nA the light is iph from the start and
* Clog's charge from the start-up leaves within a millisecond, and in log
* test low it leaves through the 10 nA injector (0.3 ms); both get 2 ms.
* The 300 us of the linear range leave OUT moving there. At 100 nA the
* test is against 999n, since 100n itself may not compare equal.
* At 20 pA OUT settles with a time constant of Clog UT / I, 12 ms, and a
* start-up transient (optran) of 150 ms took over 10 minutes, against about
* a minute for a plain transient of the same length. So a 100 ms transient
* finds OUT's level first, and the pull term then takes each later start-up
* of 5 ms to that level.
set pulled = 1
if logarithmic > 0.5
  if photocurrent < 0.1n
    optran 0 0 0 1u 2m 0
    tran 100u 100m 0 100u
    let last = length(time) - 1
    let tail = floor(length(time) * 0.9)
    let level = v(fb)[last]
    let drift = abs(v(fb)[last] - v(fb)[tail])
    echo "log start-up: fb $&level V at 100 ms, moved $&drift V over the last tenth"
    set pulled = 0
    if time[last] > 99.9m
      if drift < 20u
        set pulled = 1
      end
    end
    set target_level = "$&level"
    alter vtarget dc = $target_level
    alter vpullen dc = 1
    optran 0 0 0 1u 5m 0
  else
    if photocurrent < 10n
      optran 0 0 0 2u 6m 0
    else
      if photocurrent < 999n
        optran 0 0 0 1u 2m 0
      else
        if test_low > 0.5
          optran 0 0 0 1u 2m 0
        end
      end
    end
  end
end

* run on from the operating point, which must have settled
* Every analysis below starts from the same start-up transient (optran).
* OUT and x must move less than 50 uV over the next 50 us.
* A point counts as settled only where every test on it could be evaluated,
* since a test on a missing vector comes out false.
tran 1u 50u 0 1u
let last = length(time) - 1
let vo_moves = vecmax(v(vo)) - vecmin(v(vo))
let x_moves = vecmax(v(xdut.xcore.x)) - vecmin(v(xdut.xcore.x))
let shunt = abs(i(vshunt)[last])
echo "operating point: OUT moves $&vo_moves V, x moves $&x_moves V in 50 us, shunt probe $&shunt A"
* In the log range the shunt probe must read no shunt.
let shunt_limit = 1
if logarithmic > 0.5
  let shunt_limit = 1e-15
end
set settled = 0
if time[last] > 49.9u
  if vo_moves < 50u
    if x_moves < 50u and shunt < shunt_limit
      set settled = 1
    end
  end
end
if $pulled = 0
  echo "the 100 ms start-up had not settled, so the pull target is wrong"
  set settled = 0
end

* voltage injection
ac dec 20 1 100meg
set voltage_run = $curplot
set ran = 0
if length(frequency) > 160
  set ran = 1
end

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 100meg
set current_run = $curplot
strcmp same_run "$voltage_run" "$current_run"
if $same_run = 0
  set ran = 0
end

* loop gain from both runs
let vx = {$voltage_run}.v(fb)
let ix = {$voltage_run}.i(vinj)
let vy = v(fb)
let iy = i(vinj)
let loop_gain = -1 / (1 - 1 / (2 * (ix * vy - vx * iy) + vx + iy))
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
wrdata loop.txt gain_db phase_deg
let crossover = -1
let phase_at_crossover = -1e9
let gain_10hz_db = -1e9
meas ac crossover when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg at=crossover
meas ac gain_10hz_db find gain_db at=10

* figures only from measures that succeeded and a settled point
if $settled = 0
  echo "the operating point had not settled, so there are no figures"
end
if $ran = 0
  echo "an injection run failed, so there are no figures"
end
if $settled = 1
  if $ran = 1
    if phase_at_crossover > -1e9
      let pm_deg = 180 + phase_at_crossover
      let crossover_khz = crossover / 1000
      echo "crossover_khz = $&crossover_khz"
      echo "pm_deg = $&pm_deg"
    else
      echo "no phase at a 0 dB crossing of the loop gain"
    end
    if gain_10hz_db > -1e9
      echo "loop_gain_10hz_db = $&gain_10hz_db"
    end
  end
end
.endc
.end
