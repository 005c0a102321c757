* waimon log range falling step, 100 nA to 20 pA
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

.param logarithmic=1 iph=100n light_low=20p step_at=1m run_stop=0.4

* No sign-off shunt, and abstol far below the light, as in the log benches
.option rshunt=1e30 abstol=1e-15 reltol=1e-6

* tight = 1 runs at tenfold tighter abstol and reltol; the record runs
* with tight = 0
.param tight=0
.csparam tight={tight}

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* light falls from iph to light_low with a 1 us edge
* The fixture's dark current adds to both, as in the other log benches.
istep PD 0 pwl(0 0 {step_at} 0 {step_at + 1u} {light_low - iph})

* thermal voltage at the run's temperature
bthermal thermal 0 v=8.617333e-5 * (temper + 273.15)

.csparam step_at={step_at}
.csparam run_stop={run_stop}
.csparam light_low={light_low}

.control
save v(OUT) v(thermal)
set numdgt = 10

if tight > 0.5
  option abstol=1e-16 reltol=1e-7
end

* start up at 100 nA, step the light down and run on
* Only the light discharges Clog, so the fall lasts about C dV / I, a tenth
* of a second at 20 pA. Steps of up to 100 us follow the slow tail, and the
* integrator shortens them wherever the loop moves.
tran 20u $&run_stop 0 100u
let last = length(time) - 1
let final = v(OUT)[last]
let thermal_voltage = v(thermal)[0]
let dark = @bleak[i]
let whole = light_low + dark

* band of 1 % of the whole current, OUT moves UT per e-fold of the current
let band = thermal_voltage * ln(1.01)
let before = (time gt step_at - 100u) and (time lt step_at)
let tail = (time gt run_stop - 50m)
let before_moves = vecmax(v(OUT) * before - 1e9 * (1 - before)) - vecmin(v(OUT) * before + 1e9 * (1 - before))
let tail_moves = vecmax(v(OUT) * tail - 1e9 * (1 - tail)) - vecmin(v(OUT) * tail + 1e9 * (1 - tail))
let drop = v(OUT)[0] - final
let outside = (abs(v(OUT) - final) gt band) and (time gt step_at)
let last_outside = vecmax(time * outside)
echo "log_falling_step: whole current $&whole A at the end, dark current $&dark A"
echo "log_falling_step: OUT falls $&drop V to $&final V, band $&band V"
echo "log_falling_step: OUT moves $&before_moves V before the step and $&tail_moves V over the last 50 ms"

* no figure unless the run ended, the start had settled and the end is flat
set figure = 0
if time[last] > run_stop - 1u
  if before_moves < band / 5
    if tail_moves < band / 5
      if drop > 0
        set figure = 1
      end
    end
  end
end
if $figure = 1
  let settle_ms = (last_outside - step_at) * 1000
  echo "settle_ms = $&settle_ms"
else
  echo "log_falling_step: the run ended early, the start or the end was still moving, so there is no figure"
end
.endc
.end
