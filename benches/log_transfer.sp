* waimon log range transfer, 20 pA to 100 nA
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.include benches/log_stair.inc

.param logarithmic=1

* No sign-off shunt: its 1 TOhm on every node alone draws 2.4 pA at inn and
* PD, 12 % of 20 pA. This option follows signoff's in the run deck and wins.
* abstol sits far below the smallest current; 1e-16 stopped the transient at
* slow_cold ("timestep too small" at VREF), so the tenfold tighter second
* run is where it stands.
.option rshunt=1e30 abstol=1e-15 reltol=1e-6

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

.control
save v(OUT) v(decade)
set numdgt = 10
alter iphoto dc = 0

* start up at the corner's supply with 100 nA of light, then step the light
* down to 20 pA (log_stair.inc), at two tolerances
* The start-up is the operating-point transient; at 100 nA Clog's charge
* leaves within the 1 ms before the first step. The second run has abstol
* and reltol ten times tighter. The post script reads each level's end.
foreach tolerance 1 2
  if $tolerance = 2
    option abstol=1e-16 reltol=1e-7
  end
  tran 10u $&stair_stop 0 1m
  let last = length(time) - 1
  let end_time = time[last]
  let dark = @bleak[i]
  echo "log_transfer: run $tolerance ended at $&end_time s of $&stair_stop s"
  echo "log_transfer: dark current $&dark A"
  wrdata log_transfer_{$tolerance}.txt v(decade) v(OUT)
  destroy all
end
.endc
.end
