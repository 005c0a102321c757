* waimon leakage into inn
.include channel/waimon.spice
.include benches/fixture.inc
.include benches/pins.inc

* Switch the sign-off rshunt off rather than subtract it: its 1 TOhm on each
* node along the copy's Rf takes about 40 pA between fb, where vfb reads, and
* inn. This option follows signoff's in the run deck and wins, which the shunt
* probe checks. reltol 1e-6 leaves about 0.01 pA of solver error, and abstol
* sits far below the smallest current.
.option rshunt=1e30 reltol=1e-6 abstol=1e-15

* tight = 1 runs at tenfold tighter abstol and reltol, for make
* tolerance-check; the sign-off runs with tight = 0
.param tight=0
.csparam tight={tight}

bsupply vdd_src 0 v={vdd} * v(soft)
rsupply vdd_src VDD 1
xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon
cload OUT 0 10p

* copy the core at the channel's OUT, inn, rb, VG and VW
* The copy's rb follows the channel's, so vfb carries the current of Rf, and
* its MLG sees the channel's gate and well. Its inn hangs on einn, so what its
* unpowered MSU draws there (about 0.7 pA) stays out of the reading.
xcopy 0 copy_inn 0 copy_fb 0 0 0 0 0 0 0 0 0 copy_rb copy_vg copy_vw copy_vw copy_vw tia_core
efb fb_src 0 OUT 0 1
vfb fb_src copy_fb 0
einn copy_inn 0 xdut.xopen.inn 0 1
erb copy_rb 0 xdut.xopen.rb 0 1
evg copy_vg 0 xdut.xopen.VG 0 1
evw copy_vw 0 xdut.xopen.VW 0 1

* a second copy with its MLG off, gate at VW, and Rf shorted
* vfb_off carries only MLG's source junction, which vfb also carries, so
* their difference is the current of Rf and of MLG's channel.
xoff 0 off_inn 0 off_fb 0 0 0 0 0 0 0 0 0 off_fb copy_vw copy_vw copy_vw copy_vw tia_core
efb_off fb_off_src 0 OUT 0 1
vfb_off fb_off_src off_fb 0
einn_off off_inn 0 xdut.xopen.inn 0 1

* copy the injectors at the channel's bias, cascode and injector lines
xinjectors copy_nbias copy_ncas copy_ilo copy_ihi copy_itn VDD 0 testgen
enbias copy_nbias 0 xdut.xopen.nbias 0 1
encas copy_ncas 0 xdut.xopen.ncas 0 1
eilo ilo_src 0 xdut.xopen.ilo 0 1
vilo ilo_src copy_ilo 0
eihi ihi_src 0 xdut.xopen.ihi 0 1
vihi ihi_src copy_ihi 0
eitn itn_src 0 xdut.xopen.itn 0 1
vitn itn_src copy_itn 0

* flag the mode and the injector steered into inn
bnormal normal 0 v={(1 - tm1) * (1 - tm0)}
blow low 0 v={(1 - logarithmic) * (1 - tm1) * tm0 + logarithmic * tm1 * (1 - tm0)}
bhigh high 0 v={(1 - logarithmic) * tm1 * (1 - tm0)}
btiny tiny 0 v={logarithmic * (1 - tm1) * tm0}
.csparam logarithmic = {logarithmic}
.csparam test_low = {(1 - tm1) * tm0}
.csparam normal_mode = {(1 - tm1) * (1 - tm0)}

* probe for rshunt, 1 V on a capacitor
vprobe probe_src 0 1
vshunt probe_src probe 0
cprobe probe 0 1f

.control
save v(OUT) v(VREF) v(xdut.xopen.inn) v(xdut.xopen.xcore.x)
+ i(vfb) i(vfb_off) i(vilo) i(vihi) i(vitn) i(vshunt) v(normal) v(low) v(high) v(tiny)
set numdgt = 10

* make tolerance-check: abstol and reltol tenfold tighter
if tight > 0.5
  option abstol=1e-16 reltol=1e-7
end

* lengthen the start-up transient in the log range
* The charge that Clog couples onto inn during the supply ramp leaves only
* through the dark current in log normal, about 10 ms at fast_hot, and
* through the 10 nA injector in log test low, about 0.3 ms.
if logarithmic > 0.5
  if normal_mode > 0.5
    optran 0 0 0 10u 50m 0
  else
    if test_low > 0.5
      optran 0 0 0 10u 2m 0
    end
  end
end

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
* The feedback, Rf or MLG's channel, brings in what the rest of inn takes:
* the injector steered into inn and, in normal mode, the photodiode's
* leakage. MLG's drain junction counts as leakage.
let feedback = i(vfb)[last] - i(vfb_off)[last]
let injector = v(low)[last] * i(vilo)[last] + v(high)[last] * i(vihi)[last] + v(tiny)[last] * i(vitn)[last]
let photodiode = v(normal)[last] * @bleak[i]
let leak_pa = 1e12 * (injector + photodiode - feedback)
echo "leakage: feedback $&feedback A, injector $&injector A, photodiode $&photodiode A""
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
