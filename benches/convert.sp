konslopeadc convert: five levels in the span, then one below and one above the code range
.include whole.inc

* LEVELS
* PD falls at 100 ns; frames start 16 clocks later, every 10 us. Each level
* is set 6 us into the frame before its own, after that frame's conversion.
VPD pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
VEN en_src 0 {vddd}
VVIN vin_src 0 pwl(0 0.415 6.9u 0.415 6.901u 0.525 16.9u 0.525 16.901u 0.65 26.9u 0.65 26.901u 0.775
+ 36.9u 0.775 36.901u 0.885 46.9u 0.885 46.901u 0.20 56.9u 0.20 56.901u 1.15)

.options method=gear reltol=1e-4
.save v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(xtop.xcore.c1) v(xtop.xcore.c2) i(VDDA)
.tran 5n 66u
.control
set num_threads=1
run
wrdata codes.txt v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
meas tran node_max_v max v(xtop.xcore.c1)
meas tran node2_max_v max v(xtop.xcore.c2)
.endc
.end
