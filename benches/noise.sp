* waimon output noise, 10 Hz to 100 kHz
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

* ngspice 45 runs no .noise analysis with KLU, so this bench keeps Sparse.
.option sparse

vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT TM1 TM0 waimon
cload OUT 0 10p

* lone 50 kOhm rppd, whose noise must be 4kTR
irtest 0 rtest dc 0 ac 1
xrtest rtest 0 0 rppd w=1u l=194.34u m=1 b=0
btemp temperature 0 v=temper

.control
op
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"

* channel output noise
noise v(OUT) iphoto dec 20 10 100k
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"

* rppd thermal noise, onoise times inoise is 4kT for a resistor
noise v(rtest) irtest lin 2 100k 200k
setplot noise3
let density_product = onoise_spectrum[0] * inoise_spectrum[0]
let rppd_noise_ratio = density_product / (4 * 1.380649e-23 * $kelvin)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
