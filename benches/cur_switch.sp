cur_switch: reset residue, held-node leakage and complementary gate skew

* SUPPLY AND STAND-INS
* VCASC and the 30 uA reference are bench stand-ins for ref_mirror: a kit PMOS
* mirror from a bench sink, and a source at ref_mirror's VCASC level.
VDDA vdda 0 {vdd}
VCAS vcasc 0 0.14
XPM1 pg pg vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPM2 iref_sw pg vdda vdda sg13_lv_pmos w=48u l=2u ng=12 as=8.16p ad=8.16p ps=54u pd=54u
IPM pg 0 5u

* CONTROLS, 100 ps edges like the logic's bridges
* I_REF charges C1 to about 0.25 V, then moves to C2; an 8 ns CMP pulse resets
* C1 as the held capacitor, and a second one resets it again from near 0 V.
* C1 is then charged to about 0.46 V and held from 600 ns with I_REF dumped.
VREF ref_on 0 pwl(0 0 20n 0 20.1n {vdd} 600n {vdd} 600.1n 0)
VSEL sel 0 pwl(0 0 128n 0 128.1n {vdd} 400n {vdd} 400.1n 0)
VCMP cmp 0 pwl(0 0 200n 0 200.1n {vdd} 208n {vdd} 208.1n 0 300n 0 300.1n {vdd} 308n {vdd} 308.1n 0)
VR1 rst1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VR2 rst2 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 400n 0 400.1n {vdd})
VIN in_on 0 0

Xsw iref_sw iout c1 c2 vcasc in_on ref_on sel rst1 rst2 cmp vdda 0 cur_switch
Xcaps c1 c2 0 int_caps
* I_IN stand-in: a kit PMOS source into IOUT, dumped
XPI iout pg vdda vdda sg13_lv_pmos w=16u l=2u ng=4 as=2.72p ad=2.72p ps=18u pd=18u
* comparator input load estimate
CCP c1 0 20f
CCN c2 0 20f

.options method=gear reltol=1e-4
.tran 0.1n 1.3u
.control
set num_threads=1
run
meas tran v_before find v(c1) at=199n
meas tran after_high find v(c1) at=212n
meas tran after_low find v(c1) at=312n
* the reset switch injects a fixed charge; only its change with level matters
let residue_uv = abs(after_high - after_low)*1e6
let inject_mv = after_low*1e3
let start_mv = v_before*1e3
meas tran v_hold0 find v(c1) at=700n
meas tran v_hold1 find v(c1) at=1200n
let held_mv = v_hold0*1e3
let leak_na = abs(v_hold1 - v_hold0)*13e-12/500e-9*1e9
meas tran t_g1 when v(xsw.gc1)=0.67 rise=1 from=120n
meas tran t_g2 when v(xsw.gc2)=0.67 fall=1 from=120n
let skew_ps = abs(t_g1 - t_g2)*1e12
print residue_uv inject_mv start_mv held_mv leak_na skew_ps
.endc
.end
