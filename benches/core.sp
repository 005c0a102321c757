* tia_core transimpedance, core alone in closed loop
.include channel/waimon.spice

.param iph=20n

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1

* inp from a 1.2 V reference with 1 kOhm output resistance
vref_src vref_src 0 1.2
rvref vref_src inp 1k

* photodiode at inn: 2 pF and the photocurrent drawn from it
cpd inn 0 2p
iphoto inn 0 dc {iph}

* bias diodes, each fed 1 uA with 1 GOhm output resistance
xmn nbias nbias 0 0 sg13_hv_nmos w=5u l=30u ng=5 m=1
inb VDD nbias 1u
rnb VDD nbias 1G
xmp pbias pbias VDD VDD sg13_hv_pmos w=4u l=12u ng=1 m=1
ipb pbias 0 1u
rpb pbias 0 1G

* core with fb on vo, the ADC's 10 pF and the well junctions
* rb on inn as the closed T joins them, the log element and its replica off with gate, well and source at VDD
xcore inp inn vo vo nbias pbias VDD 0 s1 s2 tail inp_s inn_s inn VDD VDD VDD VDD tia_core
xwells s1 s2 tail inp_s inn_s VDD VDD 0 core_junctions
cload vo 0 10p

.control
save v(vo)

* operating points at both ends of the range
* Each op makes a plot of its own, so the levels are kept in variables.
alter iphoto dc = 20n
op
let level = v(vo)
set out_low = "$&level"
alter iphoto dc = 20u
op
let level = v(vo)
set out_high = "$&level"
let rt_kohm = ($out_high - $out_low) / (20u - 20n) / 1000
echo "vo from $out_low V to $out_high V"
echo "core_rt_kohm = $&rt_kohm"
.endc
.end
