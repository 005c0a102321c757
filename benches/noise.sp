* waimon output noise, 10 Hz to 100 kHz
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

* ngspice 45 runs no .noise analysis with KLU, so this bench keeps Sparse.
.option sparse

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* lone 50 kOhm rppd, whose noise must be 4kTR
irtest 0 rtest dc 0 ac 1
xrtest rtest 0 0 rppd w=1u l=194.34u m=1 b=0
btemp temperature 0 v=temper

.control
* run on from the operating point, which must have settled
* The .noise below starts from the same start-up transient (optran). OUT and
* x must move less than 50 uV over the next 50 us.
* A point counts as settled only where every test on it could be evaluated,
* since a test on a missing vector comes out false.
tran 1u 50u 0 1u
let last = length(time) - 1
let kelvin = v(temperature)[0] + 273.15
set kelvin = "$&kelvin"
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

* channel output noise
noise v(OUT) iphoto dec 20 10 100k
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
set ran = 0
if length(onoise_total) > 0
  set ran = 1
end
if $settled = 0
  set ran = 0
end
if $ran = 1
  let vn_uvrms = onoise_total * 1e6
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "the .noise run failed or its point had not settled, so there is no noise figure"
end

* rppd thermal noise, onoise times inoise is 4kT for a resistor
noise v(rtest) irtest lin 2 100k 200k
setplot noise3
set ran = 0
if length(inoise_spectrum) = 2
  set ran = 1
end
if $ran = 1
  let density_product = onoise_spectrum[0] * inoise_spectrum[0]
  let rppd_noise_ratio = density_product / (4 * 1.380649e-23 * $kelvin)
  echo "rppd_noise_ratio = $&rppd_noise_ratio"
else
  echo "the resistor's .noise run failed, so there is no noise ratio"
end
.endc
.end
