core_match: C1 to C2 capacitance ratio and reset injection difference under mismatch

* SUPPLY AND STAND-INS
VDDA vdda 0 {vdd}
VCAS vcasc 0 0.14
IREF vdda iref_sw 30u
IIN vdda iout 20u

* CONTROLS
* I_REF and I_IN dumped; both resets released together at 20 ns. The DC
* values hold the resets off for the AC run.
VREF ref_on 0 0
VSEL sel 0 0
VCMP cmp 0 0
VIN in_on 0 0
VR1 rst1 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
VR2 rst2 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

Xsw iref_sw iout c1 c2 vcasc in_on ref_on sel rst1 rst2 cmp vdda 0 cur_switch
Xcaps c1 c2 0 int_caps

* AC PROBES
* 1 Gohm to a mid level sets the held nodes' operating point. The capacitance
* comes from the imaginary part alone, so the resistors drop out.
VMID mid 0 0.25
RB1 c1 mid 1g
RB2 c2 mid 1g
IP1 0 c1 dc 0 ac 1
IP2 0 c2 dc 0 ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1

* RESET INJECTION
tran 0.05n 60n
meas tran v1 find v(c1) at=55n
meas tran v2 find v(c2) at=55n
let inject_uv = v1*1e6
let inject_diff_uv = (v1 - v2)*1e6
print inject_uv inject_diff_uv

* NODE CAPACITANCE AT 100 KHZ
ac lin 1 100k 100k
let c1_pf = imag(1/v(c1))/(2*pi*1e5)*1e12
let c2_pf = imag(1/v(c2))/(2*pi*1e5)*1e12
let dcc_pct = (c1_pf - c2_pf)/(c1_pf + c2_pf)*200
print c1_pf c2_pf dcc_pct
.endc
.end
