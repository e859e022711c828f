konslopeadc agree: the three DC levels on transistors, for the model's agreement
.include whole.inc

* LEVELS
* PD falls at 100 ns and the first conversion starts 16 clocks later; EN
* starts the next two at 5.51 and 10.11 us, each level set 0.5 us before.
Xclock clk_src 0 clock_burst
VPD pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
VEN en_src 0 pwl(0 {vddd}
+ 5.31u {vddd} 5.311u 0 5.51u 0 5.511u {vddd}
+ 9.91u {vddd} 9.911u 0 10.11u 0 10.111u {vddd})
VVIN vin_src 0 pwl(0 0.415
+ 5.01u 0.415 5.011u 0.65
+ 9.61u 0.65 9.611u 0.885)

* The powered-down operating point at slow_cold needs more operating-point
* iterations than the default and 10 Tohm from each node to ground, 0.1 pA at
* a volt (doc/failures.md).
.options method=gear reltol=1e-4 itl1=1000 itl6=200 rshunt=1e13
.save v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.tran 5n 14.4u
.control
set num_threads=1
run
wrdata codes.txt v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
