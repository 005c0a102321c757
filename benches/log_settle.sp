* waimon log range settling, 1 nA to 100 pA
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

.param logarithmic=1 iph=1n step_at=1m

* No sign-off shunt of 1 TOhm, as in the log transfer bench
.option rshunt=1e30 abstol=1e-15 reltol=1e-6

* tight = 1 runs at tenfold tighter abstol and reltol, for make
* tolerance-check; the sign-off runs with tight = 0
.param tight=0
.csparam tight={tight}

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* light steps from 1 nA down to 100 pA with a 1 us edge
istep PD 0 pwl(0 0 {step_at} 0 {step_at + 1u} {-0.9 * iph})

* thermal voltage at the run's temperature
bthermal thermal 0 v=8.617333e-5 * (temper + 273.15)

.control
save v(OUT) v(thermal)
set numdgt = 10

* make tolerance-check: abstol and reltol tenfold tighter
if tight > 0.5
  option abstol=1e-16 reltol=1e-7
end

* start up at 1 nA
* The start-up transient runs 10 ms, since the charge that Clog couples onto
* inn leaves through the photocurrent, about 3 ms at 1 nA.
optran 0 0 0 1u 10m 0
tran 10u 41m 0 10u
let last = length(time) - 1
let final = v(OUT)[last]
let thermal_voltage = v(thermal)[0]

* band of 1 % of current, OUT moves UT per e-fold of the current
let band = thermal_voltage * ln(1.01)
let start = 1m
let before = (time lt start)
let tail = (time gt 36m)
let before_moves = vecmax(v(OUT) * before - 1e9 * (1 - before)) - vecmin(v(OUT) * before + 1e9 * (1 - before))
let tail_moves = vecmax(v(OUT) * tail - 1e9 * (1 - tail)) - vecmin(v(OUT) * tail + 1e9 * (1 - tail))
let outside = (abs(v(OUT) - final) gt band) and (time gt start)
let last_outside = vecmax(time * outside)
let drop = v(OUT)[0] - final
echo "log_settle: OUT falls $&drop V, band $&band V"
echo "log_settle: OUT moves $&before_moves V before the step and $&tail_moves V over the last 5 ms"

* no figure unless the run ended, the start had settled and the end is flat
set figure = 0
if time[last] > 40.99m
  if before_moves < 20u
    if tail_moves < band / 5
      if drop > 0
        set figure = 1
      end
    end
  end
end
if $figure = 1
  let settle_ms = (last_outside - start) * 1000
  echo "settle_ms = $&settle_ms"
else
  echo "log_settle: the run ended early, the start or the end was still moving, so there is no figure"
end
.endc
.end
