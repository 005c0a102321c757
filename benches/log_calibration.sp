* waimon log range calibration readings
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.include benches/log_stair.inc

.param logarithmic=1

* The normal readings step the light by a quarter decade, 16 levels from
* 100 nA to 20 pA, which the log fit's error needs; the transfer bench
* takes tenths. Half decades with the same holds left one of 60 mismatch
* runs still moving 28 uV over the last fifth of the 10 nA level, and with
* holds 2.5 times as long seven of 60 stopped early in the staircase
* ("timestep too small" at VREF).
.param stair_step=0.25

* No sign-off shunt, as in the log transfer bench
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
save v(OUT) v(decade) v(xdut.xopen.xcore.x)
set numdgt = 10
alter iphoto dc = 0

* linear test zero and test high, each from its own start-up
* Their difference gives the transimpedance, and Rs follows from it by the
* segment ratio. Mode 3 is test zero (TM1 and TM0 high) and 2 test high. OUT
* and x must move less than 50 uV over the 50 us after the start-up, as in
* the calibration bench.
* These two run at the calibration bench's tolerances, abstol 1e-12 and
* reltol 1e-4, which gave the same readings to ten digits at typical in
* 7 s of analysis against 17 s at the log range's.
alterparam logarithmic = 0
foreach mode 3 2
  let tm1 = floor($mode / 2)
  let tm0 = $mode - 2 * tm1
  alterparam tm1 = $&tm1
  alterparam tm0 = $&tm0
  reset
  if tight > 0.5
    option abstol=1e-13 reltol=1e-5
  else
    option abstol=1e-12 reltol=1e-4
  end
  alter iphoto dc = 0
  tran 1u 50u 0 1u
  let last = length(time) - 1
  let out_moves = vecmax(v(OUT)) - vecmin(v(OUT))
  let x_moves = vecmax(v(xdut.xopen.xcore.x)) - vecmin(v(xdut.xopen.xcore.x))
  echo "log_calibration: linear test $mode, OUT moves $&out_moves V, x moves $&x_moves V in 50 us"
  set settled = 0
  if time[last] > 49.9u
    if out_moves < 50u
      if x_moves < 50u
        set settled = 1
      end
    end
  end
  if $settled = 1
    let reading = v(OUT)[last]
    echo "lincal: test $mode"
    print reading
  else
    echo "lincal: the start-up in test $mode stopped or had not settled"
  end
  destroy all
end
alterparam logarithmic = 1

* log test low and high, each from its own start-up at the corner's supply
* Mode 1 is log test low (TM0 high) and 2 log test high (TM1 high). The
* charge that Clog couples onto inn at start-up leaves through the injector,
* within 1 ms at 10 nA; OUT must then move less than 20 uV over the last
* 1 ms of 3 ms. The photodiode stays lit and parked, as in the field.
foreach mode 1 2
  let tm1 = floor($mode / 2)
  let tm0 = $mode - 2 * tm1
  alterparam tm1 = $&tm1
  alterparam tm0 = $&tm0
  reset
  * make tolerance-check: abstol and reltol tenfold tighter, after the
  * reset, which drops options set here
  if tight > 0.5
    option abstol=1e-16 reltol=1e-7
  end
  alter iphoto dc = 0
  tran 10u 3m 0 50u
  let last = length(time) - 1
  let tail = (time gt 2m)
  let tail_moves = vecmax(v(OUT) * tail - 1e9 * (1 - tail)) - vecmin(v(OUT) * tail + 1e9 * (1 - tail))
  echo "log_calibration: test $mode moves $&tail_moves V over its last 1 ms"
  set settled = 0
  if time[last] > 2.999m
    if tail_moves < 20u
      set settled = 1
    end
  end
  if $settled = 1
    let reading = v(OUT)[last]
    echo "logcal: test $mode"
    print reading
  else
    echo "logcal: the start-up in test $mode stopped or had not settled"
  end
  destroy all
end

* log normal, the light staircase after its own start-up
alterparam tm1 = 0
alterparam tm0 = 0
reset
* make tolerance-check: abstol and reltol tenfold tighter, after the
* reset, which drops options set here
if tight > 0.5
  option abstol=1e-16 reltol=1e-7
end
alter iphoto dc = 0
tran 10u $&stair_stop 0 1m
let last = length(time) - 1
let end_time = time[last]
let dark = @bleak[i]
echo "log_transfer: run ended at $&end_time s of $&stair_stop s"
echo "log_transfer: dark current $&dark A"
wrdata log_normal.txt v(decade) v(OUT)
.endc
.end
