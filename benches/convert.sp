konslopeadc convert: five levels in the span
.include whole.inc

* LEVELS
* PD falls at 100 ns and the first conversion starts 16 clocks later. Each
* later one is started by a rising EN every 4.6 us, so the rate is not the
* product's; each level is set 0.5 us before its EN rises, after the
* previous conversion has ended.
Xclock clk_src 0 clock_burst
VPD pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
VEN en_src 0 pwl(0 {vddd}
+ 5.31u {vddd} 5.311u 0 5.51u 0 5.511u {vddd}
+ 9.91u {vddd} 9.911u 0 10.11u 0 10.111u {vddd}
+ 14.51u {vddd} 14.511u 0 14.71u 0 14.711u {vddd}
+ 19.11u {vddd} 19.111u 0 19.31u 0 19.311u {vddd})
VVIN vin_src 0 pwl(0 0.415
+ 5.01u 0.415 5.011u 0.525
+ 9.61u 0.525 9.611u 0.65
+ 14.21u 0.65 14.211u 0.775
+ 18.81u 0.775 18.811u 0.885)

* The powered-down operating point at slow_cold needs more operating-point
* iterations than the default and 10 Tohm from each node to ground, 0.1 pA at
* a volt (doc/failures.md).
.options method=gear reltol=1e-4 itl1=1000 itl6=200 rshunt=1e13
.save v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(xtop.xcore.c1) v(xtop.xcore.c2) i(VDDA)
.tran 5n 23.9u
.control
set num_threads=1
run
wrdata codes.txt v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
meas tran node_max_v max v(xtop.xcore.c1)
meas tran node2_max_v max v(xtop.xcore.c2)
.endc
.end
