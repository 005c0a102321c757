* waimon static mode pins

.param tm1=0 tm0=0

* mode pins through 1 kOhm
vtm1 tm1_src 0 {tm1*vdd}
rtm1 tm1_src TM1 1k
vtm0 tm0_src 0 {tm0*vdd}
rtm0 tm0_src TM0 1k
