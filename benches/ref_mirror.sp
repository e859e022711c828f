ref_mirror: I_REF, I_OFS, VSET, wake-up, gating, power-down and noise
* Bench stand-ins: the reference is an ideal 5 uA sink with 10 Mohm in
* parallel. The steering switches, the op-amp node S and the bias
* receivers are modelled by kit devices and ideal voltage sources.

.options method=gear reltol=1e-4
.param wk=0 tpd=2u tbyp=0.8u ton=4u tframe=10u

* SUPPLY AND CONTROLS
VDD VDDA 0 {vdd}
VPD PD 0 pwl(0 {vddd*wk} {tpd} {vddd*wk} {tpd+100p} 0)
VBY BYP 0 pwl(0 0 {tpd} 0 {tpd+100p} {vddd} {tpd+tbyp} {vddd} {tpd+tbyp+100p} 0)
VEN EN_REF 0 pwl(0 {vddd*(1-wk)} {tpd+tbyp} {vddd*(1-wk)} {tpd+tbyp+100p} {vddd}
+ {tpd+tbyp+ton} {vddd} {tpd+tbyp+ton+100p} 0
+ {tpd+tbyp+tframe} 0 {tpd+tbyp+tframe+100p} {vddd}
+ {tpd+tbyp+tframe+ton} {vddd} {tpd+tbyp+tframe+ton+100p} 0)

* REFERENCE
IREF IREF 0 dc 5u ac 1
RREF IREF 0 10meg

XDUT IREF IREF_SW IOFS VSET IB_OPA IB_CMP IB_PW VCASC EN_REF BYP PD VDDA 0 ref_mirror

* STEERING SWITCHES
XSW1 d1 VCASC IREF_SW IREF_SW sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XSW2 0 VDDA IREF_SW IREF_SW sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XSW3 0 VDDA IREF_SW IREF_SW sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
VSW d1 0 0.3
HIR nref 0 VSW -1
Rnref nref 0 1g noisy=0

* LOADS
VS IOFS 0 0.7
XNA IB_OPA IB_OPA 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNC IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNP IB_PW IB_PW 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CVSET VSET 0 50f  ; op-amp input and wire, estimate

.control
set num_threads=1

* STEADY STATE
op
let iref_ua = i(VSW)*1e6
let iofs_ua = i(VS)*1e6
let vset_v = v(VSET)
echo "iref_ua = $&iref_ua"
echo "iofs_ua = $&iofs_ua"
echo "vset_v = $&vset_v"
echo "vcasc_v = $&v(VCASC)"
let ivdda_on_ua = -i(VDD)*1e6
echo "ivdda_on_ua = $&ivdda_on_ua"

dc VSW 0 0.55 0.005
let ir = i(VSW)
meas dc irmax max ir
meas dc irmin min ir
let iref_dev_pct = 100*(irmax-irmin)/(op1.iref_ua*1e-6)
echo "iref_dev_pct = $&iref_dev_pct"

dc VS 0.6 0.8 0.005
let io = i(VS)
meas dc iomax max io
meas dc iomin min io
let iofs_dev_pct = 100*(iomax-iomin)/(op1.iofs_ua*1e-6)
echo "iofs_dev_pct = $&iofs_dev_pct"

* NOISE
noise v(nref) IREF dec 10 1k 100meg
setplot previous
let iref_noise_100k_pa_rthz = onoise_spectrum[20]*1e12
let iref_noise_pa_rthz = onoise_spectrum[30]*1e12
echo "iref_noise_100k_pa_rthz = $&iref_noise_100k_pa_rthz"
echo "iref_noise_pa_rthz = $&iref_noise_pa_rthz"
noise v(VSET) IREF dec 10 1 100meg
let vset_noise_uv = onoise_total*1e6
echo "vset_noise_uv = $&vset_noise_uv"
setplot op1
let vset_v = v(VSET)
let iref_a = i(VSW)

* WAKE-UP AND GATING
alterparam wk=1
reset
tran 2n 16.8u 0 5n
let ir = i(VSW)
meas tran ivdda_pd avg i(VDD) from=1u to=1.9u
let ivdda_pd_na = -ivdda_pd*1e9
echo "ivdda_pd_na = $&ivdda_pd_na"
meas tran vset_w find v(VSET) at=3.2u
let vset_wake_mv = (vset_w-op1.vset_v)*1e3
echo "vset_wake_mv = $&vset_wake_mv"
meas tran iref_w find ir at=3.2u
let iref_wake_pct = 100*(iref_w/op1.iref_a-1)
echo "iref_wake_pct = $&iref_wake_pct"
meas tran iref_end find ir at=16.7u
let irel = abs(ir/iref_end-1)
meas tran iref_on when irel=5e-4 fall=last from=12.81u to=16.7u
let iref_on_ns = (iref_on-12.8u)*1e9
echo "iref_on_ns = $&iref_on_ns"
meas tran iref_2 find ir at=13u
let iref_gate_pct = 100*(iref_end/op1.iref_a-1)
let iref_200ns_pct = 100*(iref_2/iref_end-1)
echo "iref_gate_pct = $&iref_gate_pct"
echo "iref_200ns_pct = $&iref_200ns_pct"
.endc
.end
