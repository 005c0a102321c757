* waimon replica reference, V-to-I converter
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

.param tramp=10u ramped=0

* Tighten reltol to 1e-6, since the supply rows hold VX to 0.2 mV in 1.6 V
* and the fixture's 1e-4 allows 160 uV.
.option reltol=1e-6

* ramp the supply on the fixture's soft start, or from 0 after 10 us
vramp ramp 0 pwl(0 {1 - ramped} 10u {1 - ramped} {10u + tramp} 1)
bsupply vdd_src 0 v={vdd} * v(soft) * v(ramp)
rsupply vdd_src VDD 1
bramp ramp_end 0 v={10u + tramp}

* close the channel on OUT and meter its VREF pin
vpin VREF vref_pin 0
xdut VDD 0 IREF vref_pin PD OUT OUT LOG TM1 TM0 waimon_open
cload OUT 0 10p

* stand in for the replica MLGR, which tia_core will hold
vreplica xdut.VX replica_source 0
xmlgr xdut.VGR xdut.VGR replica_source xdut.VW sg13_hv_pmos w=48u l=0.5u ng=6

* inject current at the converter's input
* The voltage injection is the probe VLOOP inside the bias cell, from force
* to the amplifier's input sense.
iinj 0 xdut.xbias.sense dc 0 ac 0

.control
set numdgt = 10
save v(xdut.VX) v(VREF) v(xdut.xbias.sense) i(v.xdut.xbias.vloop) i(vreplica) i(vpin) v(ramp_end)

* run on from the operating point, which must have settled
tran 0.2u 50u
let last = length(time) - 1
let vx_moves = vecmax(v(xdut.VX)) - vecmin(v(xdut.VX))
let iref_moves = vecmax(i(vreplica)) - vecmin(i(vreplica))
let tstop = v(ramp_end)[0] + 400u
set tstop = "$&tstop"
echo "vtoi: VX moves $&vx_moves V and Iref $&iref_moves A in 50 us"
set settled = 0
set vx_dc = 0
if time[last] > 49.9u
  if vx_moves < 10u and iref_moves < 10p
    set settled = 1
  end
end

* print the DC figures
if $settled = 1
  let vx_v = v(xdut.VX)[last]
  let v0_v = vx_v - v(VREF)[last]
  let iref_na = i(vreplica)[last] * 1e9
  let vref_pin_na = i(vpin)[last] * 1e9
  set vx_dc = "$&vx_v"
  echo "vx_v = $&vx_v"
  echo "v0_v = $&v0_v"
  echo "iref_na = $&iref_na"
  echo "vref_pin_na = $&vref_pin_na"
else
  echo "vtoi: the operating point had not settled, so there are no figures from it"
end
destroy all

* inject a voltage at the probe
alter iphoto acmag = 0
alter v.xdut.xbias.vloop acmag = 1
ac dec 20 1 100meg
set voltage_run = $curplot
set ran = 0
if length(frequency) > 160
  set ran = 1
end

* inject a current at sense
alter v.xdut.xbias.vloop acmag = 0
alter iinj acmag = 1
ac dec 20 1 100meg
set current_run = $curplot
strcmp same_run "$voltage_run" "$current_run"
if $same_run = 0
  set ran = 0
end

* combine both runs into the loop gain
let vx = {$voltage_run}.v(xdut.xbias.sense)
let ix = {$voltage_run}.i(v.xdut.xbias.vloop)
let vy = v(xdut.xbias.sense)
let iy = i(v.xdut.xbias.vloop)
let loop_gain = -1 / (1 - 1 / (2 * (ix * vy - vx * iy) + vx + iy))
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
wrdata vtoi_loop.txt gain_db phase_deg
let crossover = -1
let phase_at_crossover = -1e9
let gain_10hz_db = -1e9
meas ac crossover when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg at=crossover
meas ac gain_10hz_db find gain_db at=10
if $ran = 0
  echo "vtoi: an injection run failed, so there are no loop figures"
end
if $settled = 1 and $ran = 1
  if phase_at_crossover > -1e9
    let pm_deg = 180 + phase_at_crossover
    let ugf_khz = crossover / 1000
    echo "ugf_khz = $&ugf_khz"
    echo "pm_deg = $&pm_deg"
  else
    echo "vtoi: no phase at a 0 dB crossing of the loop gain"
  end
  if gain_10hz_db > -1e9
    echo "loop_gain_10hz_db = $&gain_10hz_db"
  end
end
destroy all

* start up from a VDD ramp to the corner's supply
* The band is 0.1 % of VX, and the last 50 us must stay within a fifth of
* it. VX must end within the band of the operating point above, and on a
* slow ramp it can settle before VDD is fully up, which reads as 0.
alterparam ramped = 1
reset
tran 0.1u $tstop 0 0.5u
let last = length(time) - 1
let final = v(xdut.VX)[last]
let t0 = v(ramp_end)[0]
let band = 1e-3 * final
let tail = (time gt (time[last] - 50u))
let tail_moves = vecmax(v(xdut.VX) * tail - 1e9 * (1 - tail)) - vecmin(v(xdut.VX) * tail + 1e9 * (1 - tail))
let outside = (abs(v(xdut.VX) - final) gt band) and (time gt t0)
let last_outside = vecmax(time * outside)
let from_op = abs(final - $vx_dc)
echo "vtoi: VX $&final V after the ramp, $&from_op V from the operating point, moving $&tail_moves V over the last 50 us"
set figure = 0
if time[last] > $tstop - 0.1u
  if tail_moves < band / 5 and from_op < band
    set figure = 1
  end
end
if $figure = 1
  let startup_us = max(0, last_outside - t0) * 1e6
  echo "startup_us = $&startup_us"
else
  echo "vtoi: the ramp run ended early, VX was still moving or away from the operating point, so there is no start-up figure"
end
destroy all
alterparam ramped = 0

* read VX and Iref at 3.0, 3.3 and 3.6 V, each after its own start-up
set readings = 0
foreach supply 3.0 3.3 3.6
  alterparam vdd = $supply
  reset
  tran 0.2u 50u
  let last = length(time) - 1
  let vx_moves = vecmax(v(xdut.VX)) - vecmin(v(xdut.VX))
  let iref_moves = vecmax(i(vreplica)) - vecmin(i(vreplica))
  let vx_last = v(xdut.VX)[last]
  let iref_last = i(vreplica)[last]
  echo "vtoi: VX $&vx_last V and Iref $&iref_last A at $supply V"
  set settled = 0
  if time[last] > 49.9u
    if vx_moves < 10u and iref_moves < 10p
      set settled = 1
    end
  end
  if $settled = 1
    set run = $curplot
    setplot const
    let vx_{$readings} = {$run}.vx_last
    let iref_{$readings} = {$run}.iref_last
    setplot $run
    let readings = $readings + 1
    set readings = "$&readings"
  else
    echo "vtoi: VX or Iref had not settled at $supply V"
  end
  destroy all
end

* print no figure unless all three settled
if $readings = 3
  let vx_shift_mv = (max(max(vx_0, vx_1), vx_2) - min(min(vx_0, vx_1), vx_2)) * 1000
  let iref_shift_pct = (max(max(iref_0, iref_1), iref_2) - min(min(iref_0, iref_1), iref_2)) / iref_1 * 100
  echo "vx_shift_mv = $&vx_shift_mv"
  echo "iref_shift_pct = $&iref_shift_pct"
else
  echo "vtoi: $readings of 3 supplies settled, so there are no supply figures"
end
.endc
.end
