* waimon supply current, normal mode
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

bsupply supply_src 0 v={vdd} * v(soft)
vsupply vdd_src supply_src 0
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p
bphoto photocurrent 0 v={iph}

.control
save i(vsupply) v(photocurrent) v(OUT)
tran 0.5u 300u
meas tran supply_avg avg i(vsupply) from=200u to=300u
meas tran photo find v(photocurrent) at=300u

* no figure unless OUT moves less than 50 uV over the last 50 us
let out_high = 1e9
let out_low = -1e9
meas tran out_high max v(OUT) from=250u to=300u
meas tran out_low min v(OUT) from=250u to=300u
let out_moves = out_high - out_low
echo "OUT moves $&out_moves V over the last 50 us"
if out_moves < 50u
  let idd_ua = (-supply_avg - photo) * 1e6
  echo "idd_ua = $&idd_ua"
else
  echo "OUT had not settled, so there is no supply current figure"
end
.endc
.end
