* waimon static mode pins

.param tm1=0 tm0=0

* mode pins through 1 kOhm, high pins following the supply
btm1 tm1_src 0 v={tm1} * v(vdd_src)
rtm1 tm1_src TM1 1k
btm0 tm0_src 0 v={tm0} * v(vdd_src)
rtm0 tm0_src TM0 1k
