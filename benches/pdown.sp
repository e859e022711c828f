konslopeadc pdown: analog supply current in power-down, from a transient
.include whole.inc

* PD held high, EN low, the clock running; the input at the top of the span
Xclock clk_src 0 clock_burst
VPD pd_src 0 {vddd}
VEN en_src 0 0
VVIN vin_src 0 0.90

* More operating-point iterations: at slow_cold the powered-down circuit's
* operating point needs more than the default 100 and its source stepping.
.options method=gear reltol=1e-4 itl1=1000 itl6=200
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
