* waimon log range transfer, 20 pA to 100 nA
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.include benches/log_stair.inc

.param logarithmic=1

* No sign-off shunt: its 1 TOhm on every node alone draws 2.4 pA at inn and
* PD, 12 % of 20 pA. This option follows signoff's in the run deck and wins.
* abstol sits far below the smallest current; 1e-16 stopped the transient at
* slow_cold ("timestep too small" at VREF), so the tenfold tighter check of
* make tolerance-check is where it stands.
.option rshunt=1e30 abstol=1e-15 reltol=1e-6

* tight = 1 runs at tenfold tighter abstol and reltol, for make
* tolerance-check; the sign-off runs with tight = 0
.param tight=0
.csparam tight={tight}

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

.control
* OUT (fb) and MLG's source ls, so that the post script reads I Rs across Rs
* The extracted core keeps the schematic's net name ls.
save v(OUT) v(decade) v(xdut.xopen.xcore.ls)
set numdgt = 10
alter iphoto dc = 0
if tight > 0.5
  option abstol=1e-16 reltol=1e-7
end

* start up at the corner's supply with 100 nA of light, then step the light
* down to 20 pA (log_stair.inc)
* The start-up is the operating-point transient; at 100 nA Clog's charge
* leaves within the 1 ms before the first step. The post script reads each
* level's end.
tran 10u $&stair_stop 0 1m
let last = length(time) - 1
let end_time = time[last]
let dark = @bleak[i]
echo "log_transfer: run ended at $&end_time s of $&stair_stop s"
echo "log_transfer: dark current $&dark A"
wrdata log_transfer.txt v(decade) v(OUT) v(xdut.xopen.xcore.ls)
.endc
.end
