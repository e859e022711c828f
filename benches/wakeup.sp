konslopeadc wakeup: first codes after power-down at 97 and 3 % of the span, against settled codes
.include whole.inc

* IREF SINK CAPACITANCE
* A sink's drain and its route to the macro
CIREFB iref 0 0.5p

* SEQUENCE
* 0.1 us: PD falls with EN high, the first code at 97 % follows (a wake from
* the powered-down operating point). The clock then stops for 60 us while
* VSET settles, and EN restarts a conversion of the same level (settled).
* The input moves to 3 % and EN starts one more conversion, which PD drops
* 1.2 us in; PD stays high for 60 us with the clock stopped, so the filters
* discharge, and falls again at 131.01 us with EN, for the first code at 3 %.
* A last conversion at 3 % after another 60 us wait is the settled one.
* PD then rises for 1 us and falls at 202.5 us, for a first code at 3 %
* after a short power-down. The clock runs in four bursts around the
* conversions.
Xclock1 clk_1 0 clock_burst np=111
Xclock2 clk_2 clk_1 clock_burst td=65u np=119
Xclock3 clk_3 clk_2 clock_burst td=131u np=110
Xclock4 clk_src clk_3 clock_burst td=196u
VPD pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0 70.91u 0 70.911u {vddd} 131.01u {vddd} 131.011u 0
+ 201.5u 0 201.501u {vddd} 202.5u {vddd} 202.501u 0)
VEN en_src 0 pwl(0 {vddd} 4.91u {vddd} 4.911u 0 65.11u 0 65.111u {vddd}
+ 69.51u {vddd} 69.511u 0 69.71u 0 69.711u {vddd}
+ 70.91u {vddd} 70.911u 0 131.01u 0 131.011u {vddd}
+ 135.91u {vddd} 135.911u 0 196.11u 0 196.111u {vddd})
VVIN vin_src 0 pwl(0 0.885 69.21u 0.885 69.211u 0.415)

* The powered-down operating point at slow_cold needs more operating-point
* iterations than the default and 10 Tohm from each node to ground, 0.1 pA at
* a volt (doc/failures.md).
.options method=gear reltol=1e-4 itl1=1000 itl6=200 rshunt=1e13
.save v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(pd) v(xtop.vset) v(in_on)
.tran 50n 208.5u
.control
set num_threads=1
run
wrdata codes.txt v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
wrdata pd.txt v(pd)

* VSET at each sample against its value at the end of each wait
let half = vecmax(v(en))/2
meas tran sample1 when v(in_on)=$&half fall=1
meas tran sample2 when v(in_on)=$&half fall=2
meas tran sample4 when v(in_on)=$&half fall=4
meas tran sample5 when v(in_on)=$&half fall=5
meas tran vset1 find v(xtop.vset) at=$&sample1
meas tran vset2 find v(xtop.vset) at=$&sample2
meas tran vset4 find v(xtop.vset) at=$&sample4
meas tran vset5 find v(xtop.vset) at=$&sample5
let vset_first_high_off_uv = (vset1 - vset2)*1e6
let vset_first_low_off_uv = (vset4 - vset5)*1e6
print vset_first_high_off_uv vset_first_low_off_uv
.endc
.end
