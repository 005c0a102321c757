* waimon log range transfer, 20 pA to 100 nA
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.include benches/sweep.inc

.param logarithmic=1

* Raise the sign-off rshunt from 1 TOhm, which alone draws 2.4 pA at inn and
* PD, 12 % of 20 pA, to 100 TOhm (0.02 pA). With no shunt at all the sweep
* finds floating nets of the unpowered core singular at zero supply. abstol
* sits far below the smallest current.
.option rshunt=1e14 abstol=1e-16 reltol=1e-6

xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* light from 20 pA to 100 nA, equal steps of log current
.param light_low=20p light_high=100n
* The light rises from half to 80 % of the supply ramp, since a current drawn
* from PD before the switches conduct has no path.
blight PD 0 i={light_low} * pow({light_high} / {light_low}, v(shape)) * max(0, min(1, (v(tri) + 0.5) / 0.3))

.control
save v(OUT) v(shape)
set numdgt = 10
alter iphoto dc = 0

* supply ramp, then 100 steps of light, at two tolerances
* Plain Newton starts the sweep at zero supply, as in the linear transfer
* bench. The second sweep has abstol and reltol ten times tighter. The post
* script takes the points with vtri from 0 to 1.
foreach tolerance 1 2
  if $tolerance = 2
    option abstol=1e-17 reltol=1e-7
  end
  option itl2=200
  optran 1 1 1 100n 10u 0
  dc vtri -1 1.005 0.01
  let total = length(v(OUT))
  let dark = @bleak[i]
  echo "log_transfer: sweep $tolerance ran $&total points"
  echo "log_transfer: dark current $&dark A"
  wrdata log_transfer_{$tolerance}.txt v(shape) v(OUT)
  destroy all
end
.endc
.end
