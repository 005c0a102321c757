* waimon start-up from a VDD ramp
.include channel/waimon.spice
.include benches/fixture.inc
.param tramp=10u

* VDD ramps from 0 after 10 us
vsupply vdd_src 0 pwl(0 0 10u 0 {10u + tramp} {vdd})
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT TM1 TM0 waimon
cload OUT 0 10p
bphoto photocurrent 0 v={iph}
bramp ramp_end 0 v={10u + tramp}

.control
save v(OUT) v(VREF) v(photocurrent) v(ramp_end)
op
let t0 = v(ramp_end)
let tstop = t0 + 400u
tran 0.1u $&tstop 0 2u
wrdata startup.txt v(OUT)

* conditions for the post script
let last = length(v(OUT)) - 1
let photo = v(photocurrent)[last]
let reference = v(VREF)[last]
echo "startup: iph $&photo"
echo "startup: vref $&reference"
echo "startup: t0 $&t0"
.endc
.end
