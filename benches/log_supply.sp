* waimon log range OUT against VDD at 1 nA
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

.param logarithmic=1 iph=1n

* No sign-off shunt of 1 TOhm, as in the log transfer bench
.option rshunt=1e14 abstol=1e-16 reltol=1e-6

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

.control
save v(OUT)
set numdgt = 10

* start up at 3.0, 3.3 and 3.6 V in turn, whatever the corner's own
* The start-up transient runs 10 ms, since the charge that Clog couples onto
* inn leaves through the photocurrent, about 3 ms at 1 nA. A further 1 ms
* must move OUT by less than 20 uV, 0.1 % of current.
set readings = 0
foreach supply 3.0 3.3 3.6
  alterparam vdd = $supply
  reset
  optran 0 0 0 1u 10m 0
  tran 10u 1m 0 10u
  let last = length(time) - 1
  let out_moves = vecmax(v(OUT)) - vecmin(v(OUT))
  let out_last = v(OUT)[last]
  echo "log_supply: OUT $&out_last V at $supply V, moving $&out_moves V in 1 ms"
  set settled = 0
  if time[last] > 0.999m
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
