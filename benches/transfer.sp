* waimon transfer, 20 nA to 20 uA
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.include benches/sweep.inc

xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon

* A 10 GOhm shunt on every node for the supply ramp, where the sign-off sets
* 1 TOhm, as in ota_dc: with the log element's source resistor and replica
* in the channel, the ramp stopped at slow_cold near zero supply with a
* singular Rf segment and "timestep too small" at VREF. The shunt's currents
* are linear in the node voltages, so the endpoint transimpedance moved by
* 1 Ohm in 54 kOhm there and the nonlinearity by under 1 uV (design notes,
* "Supply ramps with the replica").
.option rshunt=1e10
cload OUT 0 10p

.control
save v(OUT) v(shape)

* supply ramp, then 20 nA to 20 uA in 200 steps
* Plain Newton starts the sweep at zero supply, because ngspice 45 cannot
* start a .dc sweep from a transient. The stop lies a little past 1, so that
* the last point is not lost to rounding in the sum of the steps. A supply
* step that fails spends all of itl2 before gmin stepping takes over, and no
* step of this closed-loop sweep needs more than 200, so the sweep runs with
* itl2 = 200 (set after the reset, which restores the deck's options).
alterparam ramp_base = 20n
alterparam ramp_top = 20u
reset
option itl2=200
alter iphoto dc = 0
optran 1 1 1 100n 10u 0
dc vtri -1 1.0025 0.005
let total = length(v(OUT))

* no figure unless the sweep ran to its last point
if total > 400
  let ip = 20n + (20u - 20n) * v(shape)[200,400]
  let vout = v(OUT)[200,400]

* endpoint line and largest deviation from it
  let n = length(ip)
  let rt = (vout[n-1] - vout[0]) / (ip[n-1] - ip[0])
  let deviation = abs(vout - vout[0] - rt * (ip - ip[0]))
  let rt_kohm = rt / 1000
  let nonlin_mv = vecmax(deviation) * 1000
  let out_low = vout[0]
  let out_high = vout[n-1]
  echo "OUT from $&out_low V to $&out_high V"
  wrdata transfer.txt v(OUT) v(shape)
  echo "rt_kohm = $&rt_kohm"
  echo "nonlin_mv = $&nonlin_mv"
else
  echo "the sweep did not run to its 401st point, so there are no figures"
end
.endc
.end
