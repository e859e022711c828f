konslopeadc model: held-node leakage, reset injection, C1, coupling and CMP timing of the drawn core

* ibench and iin_bench, the converter's I_REF and mid-span I_IN, are set by
* the script from the reference deck. Both nodes start held at 0.28 V and are
* reset together. C1 then ramps to 0.45 V over C2, and C2 over C1 after C1's
* reset: at four times I_REF up to 0.12 V, through the comparator pair's
* switch-over, then at I_REF, so the held node has settled when the ramp is
* 0.3 V above it. Last, C1 ramps up through C2 with the comparator released:
* I_REF for 90 ns well below C2, four times I_REF, then I_REF again for the
* 45 ns before the crossing. The crossings deck times its controls from this
* crossing. RST_CMP rises 40.5 ns after the predicted crossing: after the CMP
* pulse at every corner, even a crossing some ns late at slow_cold (delay and
* pulse 35.5 ns there), and before the comparator can fire again (44 ns at
* fast_hot). cnode1 and cnode2, from the caps deck, only set the levels.
.param hold = 0.28 fast = 0.12 high = 0.45
.param boost = 4 tedge = 3n tslow = 90n tapproach = 45n
.param s1 = {ibench/cnode1} s2 = {ibench/cnode2}
.param thold = 320n trelease = 335n
.param ta = {trelease + 20n}
.param tb1 = {ta + tedge + (fast/s1 - tedge)/boost}
.param ts1 = {tb1 + (high - fast)/s1}
.param tb2 = {ts1 + tedge + (fast/s2 - tedge)/boost}
.param ts2 = {tb2 + (high - fast)/s2}
.param dcal = {ts2 + tslow + (high/s1 - tslow - tapproach)/boost}
.param ccal = {dcal + tapproach}
.param tstop = {ccal + 46n}

* SUPPLY
VDDA vdda 0 {vdd}

* BENCH CURRENTS
* I_REF with 20 Mohm, I_IN with 1 Gohm, about the output resistance of the
* reference mirror and of the V-to-I converter. VIREF takes the current that
* reaches IREF_SW.
IREFSW vdda nsrc pwl(0 {ibench} {ta+tedge} {ibench} {ta+tedge+0.1n} {boost*ibench} {tb1} {boost*ibench}
+ {tb1+0.1n} {ibench} {ts1+tedge} {ibench} {ts1+tedge+0.1n} {boost*ibench} {tb2} {boost*ibench}
+ {tb2+0.1n} {ibench} {ts2+tslow} {ibench} {ts2+tslow+0.1n} {boost*ibench} {dcal} {boost*ibench}
+ {dcal+0.1n} {ibench})
RREFSW vdda nsrc 20meg
VIREF nsrc iref_sw 0
IIN vdda iout {iin_bench}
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

Xcore iref_sw iout vcasc ib_cmp ib_pw in_on ref_on sel rst1 rst2 rst_cmp en_cmp pd cmp vdda 0 adc_core
.ic v(xcore.c1)={hold} v(xcore.c2)={hold}

* CONTROLS
VIN in_on 0 0
VPD pd 0 0
VEN en_cmp 0 {vddd}
VR1 rst1 0 pwl(0 0 {thold} 0 {thold+0.1n} {vddd} {trelease} {vddd} {trelease+0.1n} 0
+ {ts1} 0 {ts1+0.1n} {vddd} {ts1+10n} {vddd} {ts1+10.1n} 0)
VR2 rst2 0 pwl(0 0 {thold} 0 {thold+0.1n} {vddd} {trelease} {vddd} {trelease+0.1n} 0)
VREF ref_on 0 pwl(0 0 {ta} 0 {ta+0.1n} {vddd})
VSEL sel 0 pwl(0 0 {ts1} 0 {ts1+0.1n} {vddd} {ts2} {vddd} {ts2+0.1n} 0)
VRC rst_cmp 0 pwl(0 {vddd} {ts2} {vddd} {ts2+0.1n} 0 {ccal+40.5n} 0 {ccal+40.6n} {vddd})

.options method=gear reltol=1e-4
.tran 10n {tstop}
* the predicted crossing, for the crossings deck's timing
.meas tran crossing_s param='ccal'
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata core_ramps.txt v(xcore.c1) v(xcore.c2) v(cmp) i(VIREF) v(sel) v(ref_on) v(rst_cmp) v(rst1) v(rst2)
.endc
.end
