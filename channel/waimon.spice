* waimon channel

* junctions of the core's wells
* Magic extracts no well junctions, so they are attached here, sized from
* the drawn wells with the kit's zero-bias junction figures. Isolated
* p-well to isolation at VDD (isolbox): 0.9672 fF/um2 and 0.436 fF/um.
* The two wells of M1 are 72.61 um2 and 37.16 um each, as are M2's, and
* the one of M3 and M4 is 279.92 um2 and 72.92 um. Shifter n-well to the
* substrate (ddnwpsub): 0.0701 fF/um2 and 0.4713 fF/um over 93.11 um2 and
* 40.08 um, and the six n-wells of MLG and MLGR on VW over 277.86 um2 and
* 180.48 um in all.
.subckt core_junctions s1 s2 tail inp_s inn_s VW VDD VSS
xs1 s1 VDD cparasitic C=172.9f
xs2 s2 VDD cparasitic C=172.9f
xtail tail VDD cparasitic C=302.5f
xinp_s inp_s VSS cparasitic C=25.4f
xinn_s inn_s VSS cparasitic C=25.4f
xvw VW VSS cparasitic C=104.5f
.ends core_junctions

* channel with the OTA output and the feedback top apart
.subckt waimon_open VDD VSS IREF VREF PD vo fb LOG TM1 TM0

* bias and test injectors
xbias IREF nbias ncas pbias VREF VW VX VGR VDD VSS bias
xtestgen nbias ncas ilo ihi itn VDD VSS testgen
xmodedec LOG TM1 TM0 nrm nrmb lo lob hi hib tn tnb lin linb VDD VSS modedec

* OTA and feedback network
xcore VREF inn vo fb nbias pbias VDD VSS s1 s2 tail inp_s inn_s rb VG VW VX VGR tia_core
xwells s1 s2 tail inp_s inn_s VW VDD VSS core_junctions

* Rf T: rb to inn in the linear range, midpoint at VREF in the log range
xfb rb inn VREF lin linb VDD VSS fbswitch

* log element's gate: the replica's VGR in the log range, VDD in the linear
* range
* VDD rather than VW holds MLG off, since OUT reaches 2.2 V in the linear
* range, above VW at fast_hot. The replica stays biased in both ranges.
* VGR passes through an NMOS alone and VDD through the tgate's PMOS alone,
* with its NMOS held off. With a tgate each the gate line had no DC path
* while a .dc sweep ramped VDD from zero, and the sweep stopped near 0.4 V.
xs_g1 VGR VG linb VSS nswitch
xs_g2 VG VDD VSS linb VDD VSS tgate

* photodiode T: PD to inn in normal mode, midpoint at VREF otherwise
xs_pd1 PD pd_mid nrm nrmb VDD VSS tgate
xs_pd2 pd_mid inn nrm VSS nswitch
xs_mid pd_mid VREF nrmb nrm VDD VSS tgate

* park T: PD to VSS in the test modes, midpoint at VREF in normal mode
xs_pk1 PD park_mid nrmb nrm VDD VSS tgate
xs_pk2 park_mid VSS nrmb nrm VDD VSS tgate
xs_km park_mid VREF nrm nrmb VDD VSS tgate

* The switches next to inn are NMOS only: a PMOS drain junction there sources
* tens of pA into inn from its well at VDD at fast_hot.

* 100 nA injector: T into inn in linear test low and log test high, else to VDD
* The injectors reach VDD through an NMOS alone, which leaves ilo and ihi
* about a threshold below VDD, well inside the cascodes' range. A tgate
* there leaked 40 pA into inn at fast_hot from its PMOS drain junction.
xs_l1 ilo lo_mid lo lob VDD VSS tgate
xs_l2 lo_mid inn lo VSS nswitch
xs_lm lo_mid VREF lob lo VDD VSS tgate
xs_lv ilo VDD lob VSS nswitch

* 10 uA injector: T into inn in test high, else to VDD
xs_h1 ihi hi_mid hi hib VDD VSS tgate
xs_h2 hi_mid inn hi VSS nswitch
xs_hm hi_mid VREF hib hi VDD VSS tgate
xs_hv ihi VDD hib VSS nswitch

* 10 nA injector: T into inn in log test low, else to VDD
* Its midpoint switch is an NMOS alone, which holds VREF well and leaves
* VREF one PMOS junction fewer to forward bias while VDD ramps.
xs_t1 itn tn_mid tn tnb VDD VSS tgate
xs_t2 tn_mid inn tn VSS nswitch
xs_tm tn_mid VREF tnb VSS nswitch
xs_tv itn VDD tnb VSS nswitch

* estimated wire loads
* inn runs to five T switches and the core
xw_inn inn VSS cparasitic C=60f
* rb from the core to the Rf T
xw_rb rb VSS cparasitic C=20f
* gate line from the two gate switches to the core
xw_vg VG VSS cparasitic C=20f
* replica lines VX and VGR from the bias to the core
xw_vx VX VSS cparasitic C=20f
xw_vgr VGR VSS cparasitic C=20f
* short stub between the two photodiode switches
xw_pd pd_mid VSS cparasitic C=10f
* reference line across the channel to testgen and the core
xw_nbias nbias VSS cparasitic C=100f
* PMOS bias line to the two shifter current sources
xw_pbias pbias VDD cparasitic C=50f
* VREF pin to the core, the bias and all six T midpoints
xw_vref VREF VSS cparasitic C=100f
.ends waimon_open

* channel as delivered, OUT joins vo and fb
.subckt waimon VDD VSS IREF VREF PD OUT LOG TM1 TM0
xopen VDD VSS IREF VREF PD OUT OUT LOG TM1 TM0 waimon_open
.ends waimon
