konslopeadc model: C1 and C2 of the drawn core, for the timing of the ramp and crossing decks

* Both nodes are reset, then I_REF ramps C1 and C2 in turn with the comparator
* held, so the timed decks place their levels with each node's own capacitance.

* SUPPLY
VDDA vdda 0 {vdd}

* BENCH CURRENTS
IREFSW vdda nsrc {ibench}
RREFSW vdda nsrc 20meg
VIREF nsrc iref_sw 0
IIN vdda iout {iin_bench}
RIN vdda iout 1g

* BIASES
IVC vdda vcasc 2.5u
XRVC vcasc 0 0 rppd w=1u l=210u b=0
XCVC vcasc 0 cap_cmim w=50u l=50u
IBC vdda ib_cmp 2u
RBC vdda ib_cmp 20meg
IBP vdda ib_pw 1u
RBP vdda ib_pw 20meg

Xcore iref_sw iout vcasc ib_cmp ib_pw in_on ref_on sel rst1 rst2 rst_cmp en_cmp pd cmp vdda 0 adc_core

* CONTROLS
VIN in_on 0 0
VPD pd 0 0
VEN en_cmp 0 {vddd}
VRC rst_cmp 0 {vddd}
VR1 rst1 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)
VR2 rst2 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)
VREF ref_on 0 pwl(0 0 20n 0 20.1n {vddd})
VSEL sel 0 pwl(0 0 120n 0 120.1n {vddd})

.options method=gear reltol=1e-4
.tran 5n 220n
.control
set num_threads=1
run
* each node read 30 and 90 ns into its 100 ns ramp
meas tran a1 find v(xcore.c1) at=50n
meas tran b1 find v(xcore.c1) at=110n
meas tran a2 find v(xcore.c2) at=150n
meas tran b2 find v(xcore.c2) at=210n
meas tran current1 avg i(VIREF) from=50n to=110n
meas tran current2 avg i(VIREF) from=150n to=210n
let cnode1 = current1*60e-9/(b1 - a1)
let cnode2 = current2*60e-9/(b2 - a2)
print cnode1 cnode2
.endc
.end
