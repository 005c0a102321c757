* waimon closed-loop bandwidth, iph to OUT
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

.control
save v(OUT) v(xdut.xopen.xcore.x)

* run on from the operating point, which must have settled
* The .ac below starts from the same start-up transient (optran). OUT and x
* must move less than 50 uV over the next 50 us.
* A point counts as settled only where every test on it could be evaluated,
* since a test on a missing vector comes out false.
tran 1u 50u 0 1u
let last = length(time) - 1
let out_moves = vecmax(v(OUT)) - vecmin(v(OUT))
let x_moves = vecmax(v(xdut.xopen.xcore.x)) - vecmin(v(xdut.xopen.xcore.x))
echo "operating point: OUT moves $&out_moves V, x moves $&x_moves V in 50 us"
set settled = 0
if time[last] > 49.9u
  if out_moves < 50u
    if x_moves < 50u
      set settled = 1
    end
  end
end

ac dec 50 10 10meg
set ran = 0
if length(frequency) > 300
  set ran = 1
end

* -3 dB point against the 10 Hz transimpedance
let response_db = db(v(OUT))
let reference_db = response_db[0]
let corner_db = reference_db - 3
wrdata closed.txt response_db
let f3db = -1
meas ac f3db when response_db=corner_db fall=1

* figures only from a measure that succeeded and a settled point
if $settled = 0
  echo "the operating point had not settled, so there are no figures"
end
if $ran = 0
  echo "the .ac run failed, so there are no figures"
end
if $settled = 1
  if $ran = 1
    let dc_kohm = mag(v(OUT)[0]) / 1000
    echo "dc_kohm = $&dc_kohm"
    if f3db > 0
      let f3db_khz = f3db / 1000
      echo "f3db_khz = $&f3db_khz"
    else
      echo "the response does not fall 3 dB below its 10 Hz value"
    end
  end
end
.endc
.end
