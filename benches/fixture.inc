* waimon bench fixture
.param iph=2u tm1=0 tm0=0

* VREF from a 1.2 V reference with 1 kOhm output resistance
vref_src vref_src 0 1.2
rvref vref_src VREF 1k

* tester reference current into IREF, 1 GOhm output resistance
iiref 0 IREF 1u
riref IREF 0 1G

* photodiode: 2 pF, photocurrent and leakage drawn from PD
cpd PD 0 2p
iphoto PD 0 dc {iph} ac 1
bleak PD 0 i=5p*pow(2,(temper-25)/10)

* static mode pins through 1 kOhm
vtm1 tm1_src 0 {tm1*vdd}
rtm1 tm1_src TM1 1k
vtm0 tm0_src 0 {tm0*vdd}
rtm0 tm0_src TM0 1k
