konslopeadc core_levels: the core alone at the input currents of 3, 50 and 97 % of the span
.include logic.inc

* BENCH CURRENTS
* I_REF 30 uA with 20 Mohm, I_IN with 1 Gohm, about the output resistance of
* the reference mirror and of the V-to-I converter. I_IN is code x I_REF / 2048
* at the nominal span codes 173.7, 655.0 and 1136.3 (143 + 1024 x level).
IREFSW vdda iref_sw 30u
RREFSW vdda iref_sw 20meg
IIN vdda iout pwl(0 2.5447u 5.41u 2.5447u 5.411u 9.5947u 10.21u 9.5947u 10.211u 16.6447u)
RIN vdda iout 1g

* BIASES
* the mirror's VCASC leg, IB_CMP and IB_PW, each from a bench current
IVC vdda vcasc 2.5u
XRVC vcasc 0 0 rppd w=1u l=210u b=0
XCVC vcasc 0 cap_cmim w=50u l=50u
IBC vdda ib_cmp 2u
RBC vdda ib_cmp 20meg
IBP vdda ib_pw 1u
RBP vdda ib_pw 20meg

* LEVEL LABEL
* The span voltage that each current stands for, read by the codes script.
VLABEL vin 0 pwl(0 0.415 5.41u 0.415 5.411u 0.65 10.21u 0.65 10.211u 0.885)

Xcore iref_sw iout vcasc ib_cmp ib_pw in_on ref_on sel rst1 rst2 rst_cmp en_cmp pd cmp vdda 0 adc_core

* SEQUENCE
* PD falls at 100 ns and the first conversion starts 16 clocks later. The
* next two are started by a rising EN at 5.51 and 10.31 us, after the previous
* one has ended; each level is set while EN is low.
Xclock clk_src 0 clock_burst
VPD pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
VEN en_src 0 pwl(0 {vddd}
+ 5.31u {vddd} 5.311u 0 5.51u 0 5.511u {vddd}
+ 10.11u {vddd} 10.111u 0 10.31u 0 10.311u {vddd})

.options method=gear reltol=1e-4
.save v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.tran 5n 15.2u
.control
set num_threads=1
run
wrdata codes.txt v(valid) v(ovr) v(vin) v(en) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
