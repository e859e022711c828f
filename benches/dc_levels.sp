konslopeadc dc_levels: 3, 50 and 97 % of the span, one conversion each, with VSET settled
.include whole.inc

* SEQUENCE
* PD falls at 100 ns with EN low, so the logic is reset and the analog wakes
* without converting. The clock stops after 1.0 us and starts again at 61 us
* while VSET settles through its filter (seven time constants). EN then rises
* at 61.11 us and twice more 4.6 us apart, one conversion a level; each level
* is set 0.5 us before its EN rises.
Xclock1 clk_on 0 clock_burst np=21
Xclock2 clk_src clk_on clock_burst td=61u
VPD pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
VEN en_src 0 pwl(0 0 61.11u 0 61.111u {vddd}
+ 65.51u {vddd} 65.511u 0 65.71u 0 65.711u {vddd}
+ 70.11u {vddd} 70.111u 0 70.31u 0 70.311u {vddd})
VVIN vin_src 0 pwl(0 0.415 65.21u 0.415 65.211u 0.65 69.81u 0.65 69.811u 0.885)

* The powered-down operating point at slow_cold needs more operating-point
* iterations than the default and 10 Tohm from each node to ground, 0.1 pA at
* a volt (doc/failures.md).
.options method=gear reltol=1e-4 itl1=1000 itl6=200 rshunt=1e13
.save v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(xtop.xcore.c1) v(xtop.xcore.c2) v(xtop.vset) v(in_on) v(sel) v(cmp)
.tran 50n 74.9u
.control
set num_threads=1
run
wrdata codes.txt v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
meas tran node1_max_v max v(xtop.xcore.c1)
meas tran node2_max_v max v(xtop.xcore.c2)
let node_max_v = max(node1_max_v, node2_max_v)
print node_max_v

* VSET at each sample and at the end. C1's rise over the last 45 ns of each
* epsilon clock is I_REF x 45 ns / C1; the first 5 ns still carry the tail of
* I_IN's switch-off.
let half = vecmax(v(en))/2
meas tran vset_end find v(xtop.vset) at=74u
meas tran sample1 when v(in_on)=$&half fall=1
meas tran vset1 find v(xtop.vset) at=$&sample1
let from1 = sample1 + 5e-9
meas tran c1_from1 find v(xtop.xcore.c1) at=$&from1
meas tran eps_end1 when v(sel)=$&half rise=1 td=$&sample1
meas tran c1_to1 find v(xtop.xcore.c1) at=$&eps_end1
let vset1_off_uv = (vset1 - vset_end)*1e6
let ref1_step_mv = (c1_to1 - c1_from1)*1e3
meas tran sample2 when v(in_on)=$&half fall=2
meas tran vset2 find v(xtop.vset) at=$&sample2
let from2 = sample2 + 5e-9
meas tran c1_from2 find v(xtop.xcore.c1) at=$&from2
meas tran eps_end2 when v(sel)=$&half rise=1 td=$&sample2
meas tran c1_to2 find v(xtop.xcore.c1) at=$&eps_end2
let vset2_off_uv = (vset2 - vset_end)*1e6
let ref2_step_mv = (c1_to2 - c1_from2)*1e3
meas tran sample3 when v(in_on)=$&half fall=3
meas tran vset3 find v(xtop.vset) at=$&sample3
let from3 = sample3 + 5e-9
meas tran c1_from3 find v(xtop.xcore.c1) at=$&from3
meas tran eps_end3 when v(sel)=$&half rise=1 td=$&sample3
meas tran c1_to3 find v(xtop.xcore.c1) at=$&eps_end3
let vset3_off_uv = (vset3 - vset_end)*1e6
let ref3_step_mv = (c1_to3 - c1_from3)*1e3
print vset1_off_uv vset2_off_uv vset3_off_uv ref1_step_mv ref2_step_mv ref3_step_mv
let vset_end_v = vset_end
print vset_end_v

* The first CMP pulse after the first sample: the reset time of C1 and C2
meas tran cmp_up when v(cmp)=$&half rise=1 td=$&sample1
meas tran cmp_down when v(cmp)=$&half fall=1 td=$&cmp_up
let cmp_pulse_ns = (cmp_down - cmp_up)*1e9
print cmp_pulse_ns
.endc
.end
