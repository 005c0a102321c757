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

.csparam logarithmic = {logarithmic}
.csparam photocurrent = {iph}
.csparam test_low = {(1 - tm1) * tm0}

.control
save v(fb) i(vinj) v(vo) v(xdut.xcore.x)
alter iphoto acmag = 0

* lengthen the start-up transient in the log range
* At picoamps the charge that Clog couples onto inn during the supply ramp
* leaves only through the photocurrent, about 130 ms at 20 pA and 3 ms at
* 1 nA, and through the 10 nA injector in log test low (0.3 ms), so the
* 300 us of the linear range leave OUT moving.
if logarithmic > 0.5
  if photocurrent < 0.1n
    optran 0 0 0 10u 200m 0
  else
    if photocurrent < 10n
      optran 0 0 0 1u 10m 0
    else
      if test_low > 0.5
        optran 0 0 0 1u 2m 0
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
echo "operating point: OUT moves $&vo_moves V, x moves $&x_moves V in 50 us"
set settled = 0
if time[last] > 49.9u
  if vo_moves < 50u
    if x_moves < 50u
      set settled = 1
    end
  end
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
