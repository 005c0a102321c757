* waimon static mode pins

.param logarithmic=0 tm1=0 tm0=0

* mode pins through 1 kOhm, high pins following the supply
blog log_src 0 v={logarithmic} * v(vdd_src)
rlog log_src LOG 1k
btm1 tm1_src 0 v={tm1} * v(vdd_src)
rtm1 tm1_src TM1 1k
btm0 tm0_src 0 v={tm0} * v(vdd_src)
rtm0 tm0_src TM0 1k
