* waimon closed-loop bandwidth, iph to OUT
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT TM1 TM0 waimon
cload OUT 0 10p

.control
save v(OUT)
ac dec 50 10 10meg

* -3 dB point against the 10 Hz transimpedance
let response_db = db(v(OUT))
let reference_db = response_db[0]
let corner_db = reference_db - 3
wrdata closed.txt response_db
meas ac f3db when response_db=corner_db fall=1
let f3db_khz = f3db / 1000
let dc_kohm = mag(v(OUT)[0]) / 1000
echo "dc_kohm = $&dc_kohm"
echo "f3db_khz = $&f3db_khz"
.endc
.end
