konslopeadc wakeup: PD and EN together, then EN alone long after PD
.include whole.inc

* ENABLES
* First PD falls and EN rises together at 100 ns; two frames follow. EN then
* falls, and rises again at 23.03 us, in the middle of a frame, with PD low.
VPD pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
VEN en_src 0 pwl(0 0 100n 0 101n {vddd} 16u {vddd} 16.001u 0 23.03u 0 23.031u {vddd})
VVIN vin_src 0 0.65

.options method=gear reltol=1e-4
.save v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.tran 5n 28u
.control
set num_threads=1
run
wrdata codes.txt v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
