* waimon log range light staircase for transient DC readings
*
* The light falls from 100 nA to 20 pA in steps of stair_step decades, each
* held for a time inversely proportional to its current: stair_t0 at 100 nA,
* 5000 stair_t0 at 20 pA. A falling step settles by slew and then by the
* loop's small-signal time constant, both inversely proportional to the
* current, so every level gets the same share of its own settling. The
* post script reads OUT at the end of each level and refuses a level still
* moving over the last fifth of its hold (design notes, "A DC method for the
* log range").
*
* Level k (0 to stair_levels) starts at stair_start + stair_t0 (r^k - 1) /
* (r - 1), r = 10^stair_step, and its light is 100 nA 10^(-k stair_step),
* clamped at 20 pA for the last. The light moves to each level in the first
* 5 % of its hold, in log current, so no step is a jump. Node decade is
* log10 of the light over 100 nA, so that Newton's first guess of 0 V there
* is 100 nA, not 1 A.
*
* A bench may set stair_step after this file: ngspice takes the last
* definition of a parameter, also in the expressions below.
.param stair_start=1m stair_t0=20u stair_step=0.1
.param stair_top=100n stair_bottom={log10(20p / 100n)}
.param stair_levels={ceil(-stair_bottom / stair_step - 1e-6)}
.param stair_ratio={pow(10, stair_step)}
* run length: the start of the last level and one more hold of 5000 stair_t0
.param stair_stop={stair_start + stair_t0 * (pow(stair_ratio, stair_levels) - 1) / (stair_ratio - 1) + 5000 * stair_t0}
.csparam stair_stop={stair_stop}

* breakpoints where the staircase starts and its first level ends
* Without them the step before the start grew towards the 1 ms step limit,
* and 7 of 60 mismatch runs of the log calibration bench stopped there with
* "timestep too small" at VREF; the same run with these breakpoints ran.
vstair_mark stair_mark 0 pwl(0 0 {stair_start} 0 {stair_start + stair_t0} 1)

* level index as a real number: integer part the level, fraction the share of its hold
bstair_u stair_u 0 v=ln(1 + max(0, time - {stair_start}) * ({stair_ratio} - 1) / {stair_t0}) / ln({stair_ratio})
bstair_k stair_k 0 v=min(floor(v(stair_u)), {stair_levels})
bstair_f stair_f 0 v=(v(stair_u) >= {stair_levels}) ? 1 : min(1, (v(stair_u) - floor(v(stair_u))) / 0.05)
bdecade decade 0 v=max({stair_bottom}, -max(0, v(stair_k) - 1 + v(stair_f)) * {stair_step})
blight PD 0 i={stair_top} * pow(10, v(decade))
