* waimon transfer, 20 nA to 20 uA
.include channel/waimon.spice
.include benches/fixture.inc

vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT TM1 TM0 waimon
cload OUT 0 10p

.control
save v(OUT)
dc iphoto 20n 20u 99.9n

* endpoint line and largest deviation from it
let ip = {"i-sweep"}
let n = length(ip)
let vout = v(OUT)
let rt = (vout[n-1] - vout[0]) / (ip[n-1] - ip[0])
let deviation = abs(vout - vout[0] - rt * (ip - ip[0]))
let rt_kohm = rt / 1000
let nonlin_mv = vecmax(deviation) * 1000
echo "rt_kohm = $&rt_kohm"
echo "nonlin_mv = $&nonlin_mv"
.endc
.end
