konslopeadc cmp_pulse: the first CMP pulses of a conversion, with the drawn core
.include whole.inc

* PD falls at 100 ns and the first conversion starts 16 clocks later, at 3 %
* of the span; its MSB crossing and the next stage's come near 1.6 and 1.8 us.
Xclock clk_src 0 clock_burst
VPD pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
VEN en_src 0 {vddd}
VVIN vin_src 0 0.415

* The powered-down operating point at slow_cold needs more operating-point
* iterations than the default and 10 Tohm from each node to ground, 0.1 pA at
* a volt (doc/failures.md).
.options method=gear reltol=1e-4 itl1=1000 itl6=200 rshunt=1e13
.save v(cmp)
.tran 5n 2.0u
.control
set num_threads=1
run
let half = vecmax(v(cmp))/2
meas tran up1 when v(cmp)=$&half rise=1
meas tran down1 when v(cmp)=$&half fall=1
meas tran up2 when v(cmp)=$&half rise=2
meas tran down2 when v(cmp)=$&half fall=2
let pulse1_ns = (down1 - up1)*1e9
let pulse2_ns = (down2 - up2)*1e9
print pulse1_ns pulse2_ns
.endc
.end
