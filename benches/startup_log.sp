* waimon start-up in the log range
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

.param logarithmic=1 iph=100n tramp=10u

* No sign-off shunt of 1 TOhm, as in the log transfer bench
.option rshunt=1e30 abstol=1e-15 reltol=1e-6

* tight = 1 runs at tenfold tighter abstol and reltol, for make
* tolerance-check; the sign-off runs with tight = 0
.param tight=0
.csparam tight={tight}

* VDD ramps from 0 after 10 us
vsupply vdd_src 0 pwl(0 0 10u 0 {10u + tramp} {vdd})
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p
bramp ramp_end 0 v={10u + tramp}

* thermal voltage at the run's temperature
bthermal thermal 0 v=8.617333e-5 * (temper + 273.15)

.control
* make tolerance-check: abstol and reltol tenfold tighter
if tight > 0.5
  option abstol=1e-16 reltol=1e-7
end

save v(OUT) v(ramp_end) v(thermal)
op
tran 0.1u 2m 0 0.5u
let last = length(time) - 1
let final = v(OUT)[last]
let t0 = v(ramp_end)[0]

* band of 1 % of current, OUT moves UT per e-fold of the current
let band = v(thermal)[0] * ln(1.01)
let tail = (time gt 1.8m)
let tail_moves = vecmax(v(OUT) * tail - 1e9 * (1 - tail)) - vecmin(v(OUT) * tail + 1e9 * (1 - tail))
let outside = (abs(v(OUT) - final) gt band) and (time gt t0)
let last_outside = vecmax(time * outside)
let left = vecmax(outside)
echo "startup_log: OUT $&final V at the end, band $&band V, moving $&tail_moves V over the last 0.2 ms"

* no figure unless the run ended, OUT left the band after the ramp and the end is flat
set figure = 0
if time[last] > 1.999m
  if left > 0.5
    if tail_moves < band / 5
      set figure = 1
    end
  end
end
if $figure = 1
  let settle_us = (last_outside - t0) * 1e6
  echo "settle_us = $&settle_us"
else
  echo "startup_log: the run ended early, OUT never left the band or the end was still moving, so there is no figure"
end
.endc
.end
