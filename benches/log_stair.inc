* waimon log range light staircase

* levels and their holds
* A falling step settles with the loop's time constant C (UT / I + Rs), so
* level k, at 100 nA / r^k with r = 10^stair_step, is held for
* stair_t0 r^k + stair_t1 r^(k/2). The first term follows UT / I, the second
* covers Rs near 100 nA and is under 2 % of the hold at 20 pA; r^(k/2) rather
* than a constant keeps the start of each level in closed form. The last
* level is clamped at 20 pA and held as 20 pA would be. The post script reads
* OUT at the end of each level and refuses a level still moving over the last
* fifth of its hold (design notes, "A DC method for the log range"). The
* holds were sized with C = 15 pF and serve Clog alone (9 pF) as well.
* A bench may set stair_step, stair_t0 and stair_t1 after this file, since
* ngspice takes the last definition of a parameter, also in the expressions
* below.
.param stair_start=1m stair_t0=30u stair_t1=40u stair_step=0.1
.param stair_top=100n stair_bottom={log10(20p / 100n)}
.param stair_levels={ceil(-stair_bottom / stair_step - 1e-6)}
.param stair_ratio={pow(10, stair_step)}
.param stair_root={sqrt(stair_ratio)}
.param stair_last={stair_t0 * pow(10, -stair_bottom) + stair_t1 * pow(10, -stair_bottom / 2)}

* run length: the start of the last level and its hold
.param stair_stop={stair_start + stair_t0 * (pow(stair_ratio, stair_levels) - 1) / (stair_ratio - 1) + stair_t1 * (pow(stair_root, stair_levels) - 1) / (stair_root - 1) + stair_last}
.csparam stair_stop={stair_stop}

* breakpoints where the staircase starts and its first level ends
* Without them the step before the start grew towards the 1 ms step limit,
* and 7 of 60 mismatch runs of the log calibration bench stopped there with
* "timestep too small" at VREF; the same run with these breakpoints ran.
vstair_mark stair_mark 0 pwl(0 0 {stair_start} 0 {stair_start + stair_t0 + stair_t1} 1)

* level index as a real number: integer part the level, fraction the share of its hold
* Level k starts at stair_start + stair_t0 (r^k - 1) / (r - 1) + stair_t1
* (q^k - 1) / (q - 1), q = sqrt(r), a quadratic in w = q^k solved here for w.
* ngspice sets an expression in braces into a B source without parentheses
* around it, so the source takes single parameters only, each in parentheses.
.param stair_a={stair_t0 / (stair_root + 1)}
.param stair_c0={stair_a + stair_t1}
bstair_w stair_w 0 v=(sqrt(({stair_t1}) * ({stair_t1}) + 4 * ({stair_a}) * (({stair_c0}) + max(0, time - ({stair_start})) * (({stair_root}) - 1))) - ({stair_t1})) / (2 * ({stair_a}))
bstair_u stair_u 0 v=ln(max(1, v(stair_w))) / ln({stair_root})
bstair_k stair_k 0 v=min(floor(v(stair_u)), {stair_levels})
bstair_f stair_f 0 v=(v(stair_u) >= {stair_levels}) ? 1 : min(1, (v(stair_u) - floor(v(stair_u))) / 0.05)

* light, moving to each level in the first 5 % of its hold, in log current
* Node decade is log10 of the light over 100 nA, so that Newton's first
* guess of 0 V there is 100 nA, not 1 A.
bdecade decade 0 v=max({stair_bottom}, -max(0, v(stair_k) - 1 + v(stair_f)) * {stair_step})
blight PD 0 i={stair_top} * pow(10, v(decade))
