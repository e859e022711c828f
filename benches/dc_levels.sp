konslopeadc dc_levels: 3, 50 and 97 % of the span, one conversion each
.include whole.inc

* LEVELS
* PD falls at 100 ns; frames start 16 clocks later, every 10 us.
VPD pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
VEN en_src 0 {vddd}
VVIN vin_src 0 pwl(0 0.415 6.9u 0.415 6.901u 0.65 16.9u 0.65 16.901u 0.885)

.options method=gear reltol=1e-4
.save v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(xtop.xcore.c1) v(xtop.xcore.c2)
.tran 5n 26u
.control
set num_threads=1
run
wrdata codes.txt v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
meas tran node1_max_v max v(xtop.xcore.c1)
meas tran node2_max_v max v(xtop.xcore.c2)
let node_max_v = max(node1_max_v, node2_max_v)
print node_max_v
.endc
.end
