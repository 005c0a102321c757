* waimon log range OUT against VDD at 1 nA
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

.param logarithmic=1

* No sign-off shunt of 1 TOhm, as in the log transfer bench
.option rshunt=1e30 abstol=1e-15 reltol=1e-6

* tight = 1 runs at tenfold tighter abstol and reltol, for make
* tolerance-check; the sign-off runs with tight = 0
.param tight=0
.csparam tight={tight}

* light: 100 nA through the start-up, then down to 1 nA in log current over
* 0.5 ms from 1 ms
* At 100 nA the charge that Clog couples onto inn at start-up leaves within
* the first millisecond; a start-up at 1 nA itself had not settled after
* 10 ms at slow_cold. Falling to 1 nA then takes about 3 ms.
blight PD 0 i=1n * pow(100, max(0, min(1, 1 - (time - 1m) / 0.5m)))

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

.control
save v(OUT)
set numdgt = 10

* start up at 3.0, 3.3 and 3.6 V in turn, whatever the corner's own
* The run lasts 10 ms; over its last 1 ms OUT must move by less than 20 uV,
* 0.1 % of current.
set readings = 0
foreach supply 3.0 3.3 3.6
  alterparam vdd = $supply
  reset
  * make tolerance-check: abstol and reltol tenfold tighter, after the
  * reset, which drops options set here
  if tight > 0.5
    option abstol=1e-16 reltol=1e-7
  end
  alter iphoto dc = 0
  tran 10u 10m 9m 10u
  let last = length(time) - 1
  let out_moves = vecmax(v(OUT)) - vecmin(v(OUT))
  let out_last = v(OUT)[last]
  echo "log_supply: OUT $&out_last V at $supply V, moving $&out_moves V in 1 ms"
  set settled = 0
  if time[last] > 9.999m
    if out_moves < 20u
      set settled = 1
    end
  end
  if $settled = 1
    set run = $curplot
    setplot const
    let out_{$readings} = {$run}.out_last
    setplot $run
    let readings = $readings + 1
    set readings = "$&readings"
  else
    echo "log_supply: OUT had not settled at $supply V"
  end
  destroy all
end

* no figure unless all three start-ups settled
if $readings = 3
  let high = max(max(out_0, out_1), out_2)
  let low = min(min(out_0, out_1), out_2)
  let out_shift_mv = (high - low) * 1000
  echo "out_shift_mv = $&out_shift_mv"
else
  echo "log_supply: $readings of 3 start-ups settled, so there is no figure"
end
.endc
.end
