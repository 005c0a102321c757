* waimon leakage into inn
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

* Switch the sign-off rshunt off rather than subtract it: its 1 TOhm on each
* node along the copy's Rf takes about 40 pA between fb, where vfb reads, and
* inn. This option follows signoff's in the run deck and wins, which the shunt
* probe checks. reltol 1e-6 leaves about 0.01 pA of solver error.
.option rshunt=1e30 reltol=1e-6

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* copy the core at the channel's OUT and inn
* Only Rf passes vfb. The copy's inn hangs on einn, so what its unpowered MSU
* draws there (about 0.7 pA) stays out of the reading.
* The copy's rb follows the channel's, so vfb carries the current of Rf
* alone. Its MLG is held off with the gate at VDD and the well on its own
* source, which leaves no junction across it.
xcopy 0 copy_inn 0 copy_fb 0 0 0 0 0 0 0 0 0 copy_rb VDD copy_fb tia_core
efb fb_src 0 OUT 0 1
vfb fb_src copy_fb 0
einn copy_inn 0 xdut.xopen.inn 0 1
erb copy_rb 0 xdut.xopen.rb 0 1

* copy the injectors at the channel's bias, cascode and injector lines
xinjectors copy_nbias copy_ncas copy_ilo copy_ihi copy_itn VDD 0 testgen
enbias copy_nbias 0 xdut.xopen.nbias 0 1
encas copy_ncas 0 xdut.xopen.ncas 0 1
eilo ilo_src 0 xdut.xopen.ilo 0 1
vilo ilo_src copy_ilo 0
eihi ihi_src 0 xdut.xopen.ihi 0 1
vihi ihi_src copy_ihi 0

* flag the mode
bnormal normal 0 v={(1 - tm1) * (1 - tm0)}
blow low 0 v={(1 - tm1) * tm0}
bhigh high 0 v={tm1 * (1 - tm0)}

* probe for rshunt, 1 V on a capacitor
vprobe probe_src 0 1
vshunt probe_src probe 0
cprobe probe 0 1f

.control
save v(OUT) v(VREF) v(xdut.xopen.inn) v(xdut.xopen.xcore.x)
+ i(vfb) i(vilo) i(vihi) i(vshunt) v(normal) v(low) v(high)
set numdgt = 10

* run on from the operating point, photodiode dark
alter iphoto dc = 0
tran 1u 50u 0 1u
let last = length(time) - 1
let end_time = time[last]
let out_moves = vecmax(v(OUT)) - vecmin(v(OUT))
let x_moves = vecmax(v(xdut.xopen.xcore.x)) - vecmin(v(xdut.xopen.xcore.x))
let inn_error = abs(v(xdut.xopen.inn)[last] - v(VREF)[last])
let shunt = abs(i(vshunt)[last])
echo "leakage: OUT moves $&out_moves V, x moves $&x_moves V in 50 us"
echo "leakage: inn is $&inn_error V from VREF, shunt probe $&shunt A"

* sum the currents at inn
* Rf brings in what the rest of inn takes: the injector steered into inn
* and, in normal mode, the photodiode's leakage.
let rf = i(vfb)[last]
let injector = v(low)[last] * i(vilo)[last] + v(high)[last] * i(vihi)[last]
let photodiode = v(normal)[last] * @bleak[i]
let leak_pa = 1e12 * (injector + photodiode - rf)
echo "leakage: Rf $&rf A, injector $&injector A, photodiode $&photodiode A"
echo "leakage: into inn $&leak_pa pA"

* refuse a short run, a point still moving, an open loop or a shunt
* Each test must be evaluated and pass, since a test on a missing vector
* comes out false.
set figure = 0
if end_time > 49.999u
  if out_moves < 50u
    if x_moves < 50u
      if inn_error < 20m
        if shunt < 1e-15
          set figure = 1
        end
      end
    end
  end
end
if $figure = 1
  let leak_inn_pa = abs(leak_pa)
  echo "leak_inn_pa = $&leak_inn_pa"
else
  echo "leakage: the run stopped early, a point had not settled, inn was off VREF or rshunt was on, so there is no figure"
end
.endc
.end
