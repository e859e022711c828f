konslopeadc wakeup_op: first code after a wake from the powered-down operating point, against the fourth
.include whole.inc

* CONDITIONS
* level: the input, 0.415 or 0.885 V (3 or 97 % of the span); other: the
* far end of the span, converted once at the end for the run's own LSB;
* ciref: the sink's capacitance on IREF (1 fF, the least a sink has, or
* 50 fF). VIN reaches the pin through 1 kohm: RVS and the bench's 100 ohm.
.param level=0.885 ciref=50f other={1.3-level}
CIREFB iref 0 {ciref}
VVIN vin_s0 0 pwl(0 {level} 35.01u {level} 35.011u {other})
RVS vin_s0 vin_src 900

* SEQUENCE
* The circuit starts from the powered-down operating point, and PD falls
* at 0.1 us with EN high: the first code. EN then starts a conversion every
* 10 us, the product's rate; the fourth is the settled code. The input moves
* to the other end of the span at 35 us for a fifth. The clock runs in a
* burst around each conversion.
Xclock1 clk_1 0 clock_burst np=111
Xclock2 clk_2 clk_1 clock_burst td=10u np=111
Xclock3 clk_3 clk_2 clock_burst td=20u np=111
Xclock4 clk_4 clk_3 clock_burst td=30u np=111
Xclock5 clk_src clk_4 clock_burst td=40u np=111
VPD pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
VEN en_src 0 pwl(0 {vddd} 4.91u {vddd} 4.911u 0 10.11u 0 10.111u {vddd}
+ 14.91u {vddd} 14.911u 0 20.11u 0 20.111u {vddd}
+ 24.91u {vddd} 24.911u 0 30.11u 0 30.111u {vddd}
+ 34.91u {vddd} 34.911u 0 40.11u 0 40.111u {vddd}
+ 44.91u {vddd} 44.911u 0)

* The powered-down operating point at slow_cold needs more operating-point
* iterations than the default and 10 Tohm from each node to ground, 0.1 pA at
* a volt (doc/failures.md).
.options method=gear reltol=1e-4 itl1=1000 itl6=200 rshunt=1e13
.save v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(pd) v(xtop.vset) v(in_on)
.tran 50n 45.5u
.control
set num_threads=1
run
wrdata codes.txt v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
wrdata pd.txt v(pd)

* VSET at the first sample against its value at the fourth
let half = vecmax(v(en))/2
meas tran sample1 when v(in_on)=$&half fall=1
meas tran sample4 when v(in_on)=$&half fall=4
meas tran vset1 find v(xtop.vset) at=$&sample1
meas tran vset4 find v(xtop.vset) at=$&sample4
let vset_first_off_uv = (vset1 - vset4)*1e6
print vset_first_off_uv
.endc
.end
