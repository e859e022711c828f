ref_mirror: VSET at the first sample and the I_OFS to I_REF ratio, one mismatch sample

* PD falls at 1 us; BYP is high for the 16 wake clocks and EN_REF rises as
* BYP falls, as in the first frame; the logic samples 1.2 us after PD falls.

.options method=gear reltol=1e-4
.param wk=0

* SUPPLY AND CONTROLS
VDD VDDA 0 {vdd}
VPD PD 0 pwl(0 {vddd*wk} 1u {vddd*wk} 1.0001u 0)
VBY BYP 0 pwl(0 0 1u 0 1.0001u {vddd*wk} 1.8u {vddd*wk} 1.8001u 0)
VEN EN_REF 0 pwl(0 {vddd*(1-wk)} 1.8u {vddd*(1-wk)} 1.8001u {vddd})

* REFERENCE AND LOADS
IREF IREF 0 dc 5u
RREF IREF 0 10meg
XDUT IREF IREF_SW IOFS VSET IB_OPA IB_CMP IB_PW VCASC EN_REF BYP PD VDDA 0 ref_mirror
XSW d1 VCASC IREF_SW IREF_SW sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
VSW d1 0 0.3
VS IOFS 0 0.7
XNA IB_OPA IB_OPA 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNC IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNP IB_PW IB_PW 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CVSET VSET 0 50f

.control
set num_threads=1

* SETTLED
op
let vset_set = v(VSET)
let ofs_ratio = i(VS)/i(VSW)
echo "vset_v = $&vset_set"
echo "ofs_ratio = $&ofs_ratio"

* FIRST SAMPLE AFTER WAKE-UP
alterparam wk = 1
reset
tran 2n 2.3u 0 5n
meas tran vset_s find v(VSET) at=2.2u
let vset_wake_mv = (vset_s - op1.vset_set)*1e3
let vset_wake_abs_mv = abs(vset_wake_mv)
echo "vset_wake_mv = $&vset_wake_mv"
echo "vset_wake_abs_mv = $&vset_wake_abs_mv"
.endc
.end
