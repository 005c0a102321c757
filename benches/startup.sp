* waimon start-up from a VDD ramp
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.param tramp=10u

* The recovery from the upper rail during a slow ramp stops trapezoidal
* integration with "timestep too small"; gear with a tighter reltol runs.
* Steps of 0.5 us at most: with 2 us the start of the injectors' second
* mirror stage stopped the run at 136 us on two of twelve cases.
* trtol = 1 rather than the default 7 shortens the steps where the
* truncation error is large: once the log element's replica and its
* reference were in, the typical case stopped at 55 us and slow_cold at
* 20 uA at 57 us ("timestep too small" at VREF), and both ran with it.
.option method=gear reltol=1e-4 trtol=1

* VDD ramps from 0 after 10 us
vsupply vdd_src 0 pwl(0 0 10u 0 {10u + tramp} {vdd})
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p
bphoto photocurrent 0 v={iph}
bramp ramp_end 0 v={10u + tramp}

.control
save v(OUT) v(VREF) v(photocurrent) v(ramp_end)
op
let tstop = v(ramp_end) + 400u
set tstop = "$&tstop"
tran 0.1u $tstop 0 0.5u
wrdata startup.txt v(OUT)

* conditions for the post script
let last = length(v(OUT)) - 1
let photo = v(photocurrent)[last]
let reference = v(VREF)[last]
let t0 = v(ramp_end)[0]
echo "startup: iph $&photo"
echo "startup: vref $&reference"
echo "startup: t0 $&t0"
.endc
.end
