* waimon supply current, normal mode
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT TM1 TM0 waimon
cload OUT 0 10p
bphoto photocurrent 0 v={iph}

.control
save i(vsupply) v(photocurrent) v(OUT)
tran 0.5u 300u
meas tran supply_avg avg i(vsupply) from=200u to=300u
meas tran photo find v(photocurrent) at=300u
let idd_ua = (-supply_avg - photo) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
