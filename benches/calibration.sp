* waimon calibration readings
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT TM1 TM0 waimon
cload OUT 0 10p

.control
save v(OUT) v(VREF) v(xdut.xopen.xcore.x)
set numdgt = 10
set unsettled = 0

* Each reading is the last point of a transient that runs on for 50 us from
* the start-up transient of the [spice] init (optran). OUT and x must move
* less than 50 uV in those 50 us, or the bench prints no reading at all. The
* first point is not taken, because trapezoidal ringing at stiff nodes leaves
* a few uV on VREF in the last step of optran. The readings wait in the
* const plot until every point has been judged.

* test zero, low and high, photodiode parked and lit with iph
* Mode 3 is test zero (TM1 and TM0 high), 1 test low and 2 test high.
foreach mode 3 1 2
  let tm1 = floor($mode / 2)
  let tm0 = $mode - 2 * tm1
  alterparam tm1 = $&tm1
  alterparam tm0 = $&tm0
  reset
  tran 1u 50u
  let out_moves = vecmax(v(OUT)) - vecmin(v(OUT))
  let x_moves = vecmax(v(xdut.xopen.xcore.x)) - vecmin(v(xdut.xopen.xcore.x))
  echo "test $mode: OUT moves $&out_moves V, x moves $&x_moves V in 50 us"
  if out_moves > 50u
    set unsettled = 1
  end
  if x_moves > 50u
    set unsettled = 1
  end
  let last = length(v(OUT)) - 1
  let vref_last = v(VREF)[last]
  let out_last = v(OUT)[last]
  set run = $curplot
  setplot const
  let vref_{$mode} = {$run}.vref_last
  let out_{$mode} = {$run}.out_last
  setplot $run
end

* normal mode at 5 nA, 200 nA, 2 uA and 20 uA
alterparam tm1 = 0
alterparam tm0 = 0
reset
foreach nano 5 200 2000 20000
  alter iphoto dc = {$nano}n
  tran 1u 50u
  let out_moves = vecmax(v(OUT)) - vecmin(v(OUT))
  let x_moves = vecmax(v(xdut.xopen.xcore.x)) - vecmin(v(xdut.xopen.xcore.x))
  echo "normal $nano nA: OUT moves $&out_moves V, x moves $&x_moves V in 50 us"
  if out_moves > 50u
    set unsettled = 1
  end
  if x_moves > 50u
    set unsettled = 1
  end
  let last = length(v(OUT)) - 1
  let out_last = v(OUT)[last]
  set run = $curplot
  setplot const
  let out_{$nano} = {$run}.out_last
  setplot $run
end

* readings only if every operating point had settled
setplot const
if $unsettled = 1
  echo "an operating point had not settled, so there are no readings"
else
  let reading = vref_3
  echo "cal: vref 0"
  print reading
  let reading = out_3
  echo "cal: zero 0"
  print reading
  let reading = out_1
  echo "cal: low 0"
  print reading
  let reading = out_2
  echo "cal: high 0"
  print reading
  foreach nano 5 200 2000 20000
    let amps = $nano * 1e-9
    let reading = out_{$nano}
    echo "cal: normal $&amps"
    print reading
  end
end
.endc
.end
