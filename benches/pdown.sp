konslopeadc pdown: analog supply current in power-down, from a transient
.include whole.inc

* PD held high, EN low; the input at the top of the span
VPD pd_src 0 {vddd}
VEN en_src 0 0
VVIN vin_src 0 0.90

.options method=gear reltol=1e-4
.save i(VDDA) i(VDDD)
.tran 5n 3u
.control
set num_threads=1
run
meas tran ivdda avg i(VDDA) from=2u to=3u
let ivdda_ua = -ivdda * 1e6
print ivdda_ua
.endc
.end
