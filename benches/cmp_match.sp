comparator offset and delay between the two polarities, with mismatch

* The held input sits at mid level and the other input ramps through it at
* the converter's slope, from four clocks below. SEL low fires on CP rising
* through CN, SEL high on CN rising through CP. DIS resets the output stage
* before each ramp, as pulse_ctl does.
.param capf = {cap_carea/1.5e-15}
.param slope = {30u/(13.3p*capf)}
.param tper = 50n
.param level = 0.25
.param vlow = {level - slope*4*tper}
.param vhigh = {level + 0.05}
.param ta = 30n
.param tb = 330n
.param tramp = {(vhigh - vlow)/slope}

* SUPPLIES AND CONTROLS
Vcmp vddc 0 {vdd}
Vbench vddb 0 {vdd}
Ven en_cmp 0 {vddd}
Vpd pd 0 0
Vsel sel 0 pwl(0 0 {tb-25n} 0 {tb-24.9n} {vddd})
Vdis dis 0 pwl(0 0 1n 0 1.1n {vddd} {ta-5n} {vddd} {ta-4.9n} 0
+ {tb-30n} 0 {tb-29.9n} {vddd} {tb-5n} {vddd} {tb-4.9n} 0)

* INPUTS
Vcp cp 0 dc {level} pwl(0 {vlow} {ta} {vlow} {ta+tramp} {vhigh}
+ {tb-30n} {vhigh} {tb-29n} {level})
Vcn cn 0 dc {level} pwl(0 {level} {tb-30n} {level} {tb-29n} {vlow}
+ {tb} {vlow} {tb+tramp} {vhigh})

* DEVICE UNDER TEST
Xcmp cp cn sel dout dis ib_cmp en_cmp pd vddc 0 comparator
* pulse_ctl input (estimate)
Cdout dout 0 3f

* IB_CMP STAND-IN FOR REF_MIRROR
XPB1 pbc pbc vddb vddb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB2 ib_cmp pbc vddb vddb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IPB pbc 0 2u

.control
set num_threads=1

* preamplifier offset: the differential input that balances ap and an
op
let vcm = v(cn)
dc Vcp 0.23 0.27 0.0001
let vpre = v(xcmp.ap) - v(xcmp.an)
meas dc vbal when vpre=0
let offset_mv = (vbal - op1.vcm)*1e3
print offset_mv

* delay of each polarity, from the input crossing to DOUT at mid supply
tran 0.02n 600n 0 0.05n
let half = 0.5*v(vddc)[0]
let vd = v(cp) - v(cn)
meas tran xa when vd=0 rise=1 from=30n
meas tran da when v(dout)=half rise=1 from=30n
meas tran xb when vd=0 fall=1 from=330n
meas tran db when v(dout)=half rise=1 from=330n
let delay_sel0_ns = (da - xa)*1e9
let delay_sel1_ns = (db - xb)*1e9
let delay_diff_ps = (delay_sel0_ns - delay_sel1_ns)*1e3
print delay_sel0_ns delay_sel1_ns delay_diff_ps
.endc

.end
