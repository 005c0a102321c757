* waimon loop gain, double injection between vo and fb
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD vo fb TM1 TM0 waimon_open
cload vo 0 10p

* probe: series voltage into fb, shunt current into fb
vinj fb vo dc 0 ac 1
iinj 0 fb dc 0 ac 0

.control
save v(fb) i(vinj)

* 10 ns steps for the operating-point transient: with 20 ns it stopped
* with "timestep too small" in test low at fast_hot
optran 0 0 0 10n 300u 0
alter iphoto acmag = 0

* voltage injection
ac dec 20 1 100meg
set voltage_run = $curplot

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 100meg

* loop gain from both runs
let vx = {$voltage_run}.v(fb)
let ix = {$voltage_run}.i(vinj)
let vy = v(fb)
let iy = i(vinj)
let loop_gain = -1 / (1 - 1 / (2 * (ix * vy - vx * iy) + vx + iy))
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
wrdata loop.txt gain_db phase_deg
meas ac crossover when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg at=crossover
meas ac gain_10hz_db find gain_db at=10
let pm_deg = 180 + phase_at_crossover
let crossover_khz = crossover / 1000
echo "crossover_khz = $&crossover_khz"
echo "loop_gain_10hz_db = $&gain_10hz_db"
echo "pm_deg = $&pm_deg"
.endc
.end
