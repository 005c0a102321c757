* waimon leakage into inn
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc
.include benches/sweep.inc

* A few pA are read against up to 10 uA at 1.2 V, so the solver is held
* tight. The sign-off options put 1 TOhm (1.2 pA at inn) on every node; it is
* switched off here rather than subtracted. These options follow the
* sign-off options in the deck and win.
.option rshunt=1e30 reltol=1e-6 vntol=1e-10 abstol=1e-15

xdut VDD 0 IREF VREF PD OUT TM1 TM0 waimon
cload OUT 0 10p

* Copies of the core and of testgen, held at the channel's own node voltages,
* give the current through Rf and the injector's current without any element
* in the channel. They equal the channel's devices on nominal models only.

* core copy, fb and inn on the channel's fb (OUT) and inn
xcopy 0 copy_inn 0 copy_fb 0 0 0 0 tia_core
efb fb_src 0 OUT 0 1
vfb fb_src copy_fb 0
einn copy_inn 0 xdut.xopen.inn 0 1

* injector copy on the channel's reference, cascode and injector lines
xinjectors copy_nbias copy_ncas copy_ilo copy_ihi VDD 0 testgen
enbias copy_nbias 0 xdut.xopen.nbias 0 1
encas copy_ncas 0 xdut.xopen.ncas 0 1
eilo ilo_src 0 xdut.xopen.ilo 0 1
vilo ilo_src copy_ilo 0
eihi ihi_src 0 xdut.xopen.ihi 0 1
vihi ihi_src copy_ihi 0

* mode flags
bnormal normal 0 v={(1 - tm1) * (1 - tm0)}
blow low 0 v={(1 - tm1) * tm0}
bhigh high 0 v={tm1 * (1 - tm0)}

.control
save v(OUT) v(VREF) v(VDD) v(tri) v(xdut.xopen.inn) i(vfb) i(vilo) i(vihi)
+ v(normal) v(low) v(high)
set numdgt = 10

* Operating point at the end of a supply ramp in .dc, photodiode dark
alter iphoto dc = 0
optran 1 1 1 100n 10u 0
dc vtri -1 0 0.01
let last = length(v(tri)) - 1
let vdd_end = v(VDD)[last]
let ramp_end = v(tri)[last]
let inn = v(xdut.xopen.inn)[last]
let vref_end = v(VREF)[last]

* Sum the currents at inn
* Rf carries what the rest of inn takes: the injector steered into inn and,
* in normal mode, the photodiode's leakage through the closed T.
let rf_current = i(vfb)[last]
let injector = v(low)[last] * i(vilo)[last] + v(high)[last] * i(vihi)[last]
let photodiode = v(normal)[last] * @bleak[i]
let leak = injector + photodiode - rf_current
let leak_pa = 1e12 * leak
echo "leakage: VDD $&vdd_end V, inn $&inn V, VREF $&vref_end V"
echo "leakage: Rf $&rf_current A, injector $&injector A, photodiode $&photodiode A"
echo "leakage: into inn $&leak_pa pA"

* Print a figure only from a ramp that reached VDD with inn held at VREF
let inn_error = abs(inn - vref_end)
if abs(ramp_end) > 1u
  echo "leakage: the supply ramp did not reach VDD"
else
  if inn_error > 20m
    echo "leakage: inn is $&inn_error V away from VREF, so the loop is not closed"
  else
    let leak_inn_pa = abs(leak_pa)
    echo "leak_inn_pa = $&leak_inn_pa"
  end
end
.endc
.end
