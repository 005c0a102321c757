* waimon calibration readings
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* photocurrent steps for the normal-mode readings
isteps PD 0 pwl(0 0 1 0)

.control
save v(OUT) v(VREF) v(xdut.xopen.xcore.x)
set numdgt = 10
set unsettled = 0

* Each reading is the last point of a hold in a transient that runs on from
* the start-up transient of the [spice] init (optran). OUT and x must move
* less than 50 uV over the last 50 us of the hold, or the bench prints no
* reading at all. The first point is not taken, because trapezoidal ringing
* at stiff nodes leaves a few uV on VREF in the last step of optran. The
* readings wait in the const plot until every point has been judged.

* A failed transient leaves the previous plot current, so every plot is
* destroyed first. A point counts as settled only where every test below
* could be evaluated, since a test on a missing vector comes out false.

* test zero, low and high, photodiode parked and lit with iph
* Mode 3 is test zero (TM1 and TM0 high), 1 test low and 2 test high.
foreach mode 3 1 2
  let tm1 = floor($mode / 2)
  let tm0 = $mode - 2 * tm1
  alterparam tm1 = $&tm1
  alterparam tm0 = $&tm0
  reset
  destroy all
  tran 1u 50u 0 1u
  let last = length(time) - 1
  let out_moves = vecmax(v(OUT)) - vecmin(v(OUT))
  let x_moves = vecmax(v(xdut.xopen.xcore.x)) - vecmin(v(xdut.xopen.xcore.x))
  let vref_last = v(VREF)[last]
  let out_last = v(OUT)[last]
  echo "test $mode: OUT moves $&out_moves V, x moves $&x_moves V in 50 us"
  set settled = 0
  if time[last] > 49.9u
    if out_moves < 50u
      if x_moves < 50u
        set settled = 1
      end
    end
  end
  if $settled = 0
    set unsettled = 1
  end
  set run = $curplot
  setplot const
  let vref_{$mode} = {$run}.vref_last
  let out_{$mode} = {$run}.out_last
  setplot $run
end

* normal mode at 5 nA, 200 nA, 2 uA and 20 uA
* One start-up at 5 nA, then the photocurrent steps up every 150 us in the
* same transient, with 1 us edges. The run goes 1 us past the last reading,
* so that rounding cannot put it outside the run.
alterparam tm1 = 0
alterparam tm0 = 0
reset
destroy all
alter iphoto dc = 0
alter @isteps[pwl] = [ 0 5n 150u 5n 151u 200n 300u 200n 301u 2u 450u 2u 451u 20u 600u 20u ]
tran 1u 601u 0 1u
set step = 1
foreach nano 5 200 2000 20000
  let stop = 150u * $step
  let before = stop - 50u
  let window = (time ge before - 1p) and (time le stop + 1p)
  let last = vecmax(vector(length(time)) * (time le stop + 1p))
  let out_last = v(OUT)[last]
  let out_moves = vecmax(v(OUT) * window - 1e9 * (1 - window))
  let out_moves = out_moves - vecmin(v(OUT) * window + 1e9 * (1 - window))
  let x = v(xdut.xopen.xcore.x)
  let x_moves = vecmax(x * window - 1e9 * (1 - window))
  let x_moves = x_moves - vecmin(x * window + 1e9 * (1 - window))
  echo "normal $nano nA: OUT moves $&out_moves V, x moves $&x_moves V in 50 us"
  set settled = 0
  if time[last] > stop - 1p
    if out_moves < 50u
      if x_moves < 50u
        set settled = 1
      end
    end
  end
  if $settled = 0
    set unsettled = 1
  end
  set run = $curplot
  setplot const
  let out_{$nano} = {$run}.out_last
  setplot $run
  let step = $step + 1
  set step = "$&step"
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
