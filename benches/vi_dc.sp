vi_conv: drain current against VIN and drain voltage

* SUPPLY AND CONTROLS
vdda VDDA 0 {vdd}
vpd PD 0 0

* INPUT THROUGH 100 OHM
vvin vin_src 0 0.65
rvin vin_src VIN 100

* VSET STAND-IN: 5 uA INTO R_SET (34 UNITS), FILTER CAPACITOR
ivset VDDA VSET 5u
XCSET VSET 0 cap_cmim w=58u l=58u
XRS1 VSET s1 0 rppd w=1u l=16u b=0
XRS2 s1 s2 0 rppd w=1u l=16u b=0
XRS3 s2 s3 0 rppd w=1u l=16u b=0
XRS4 s3 s4 0 rppd w=1u l=16u b=0
XRS5 s4 s5 0 rppd w=1u l=16u b=0
XRS6 s5 s6 0 rppd w=1u l=16u b=0
XRS7 s6 s7 0 rppd w=1u l=16u b=0
XRS8 s7 s8 0 rppd w=1u l=16u b=0
XRS9 s8 s9 0 rppd w=1u l=16u b=0
XRS10 s9 s10 0 rppd w=1u l=16u b=0
XRS11 s10 s11 0 rppd w=1u l=16u b=0
XRS12 s11 s12 0 rppd w=1u l=16u b=0
XRS13 s12 s13 0 rppd w=1u l=16u b=0
XRS14 s13 s14 0 rppd w=1u l=16u b=0
XRS15 s14 s15 0 rppd w=1u l=16u b=0
XRS16 s15 s16 0 rppd w=1u l=16u b=0
XRS17 s16 s17 0 rppd w=1u l=16u b=0
XRS18 s17 s18 0 rppd w=1u l=16u b=0
XRS19 s18 s19 0 rppd w=1u l=16u b=0
XRS20 s19 s20 0 rppd w=1u l=16u b=0
XRS21 s20 s21 0 rppd w=1u l=16u b=0
XRS22 s21 s22 0 rppd w=1u l=16u b=0
XRS23 s22 s23 0 rppd w=1u l=16u b=0
XRS24 s23 s24 0 rppd w=1u l=16u b=0
XRS25 s24 s25 0 rppd w=1u l=16u b=0
XRS26 s25 s26 0 rppd w=1u l=16u b=0
XRS27 s26 s27 0 rppd w=1u l=16u b=0
XRS28 s27 s28 0 rppd w=1u l=16u b=0
XRS29 s28 s29 0 rppd w=1u l=16u b=0
XRS30 s29 s30 0 rppd w=1u l=16u b=0
XRS31 s30 s31 0 rppd w=1u l=16u b=0
XRS32 s31 s32 0 rppd w=1u l=16u b=0
XRS33 s32 s33 0 rppd w=1u l=16u b=0
XRS34 s33 0 0 rppd w=1u l=16u b=0

* I_OFS STAND-IN: KIT PMOS MIRROR FROM A BENCH SINK
iofs ofs_d 0 11u
XMOF1 ofs_d ofs_d VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u
XMOF2 S ofs_d VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u

* IB_OPA STAND-IN: KIT PMOS MIRROR FROM A BENCH SINK
ibias ib_d 0 2u
XMB1 ib_d ib_d VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 IB_OPA ib_d VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DEVICE UNDER TEST, DRAIN HELD BY A SOURCE
Xdut VIN VSET S IOUT IB_OPA PD VDDA 0 vi_conv
vdrain IOUT 0 0

.options method=gear reltol=1e-4
.control
set num_threads=1

* SWEEP AT BOTH DRAIN LEVELS
dc vvin 0.40 0.90 0.01
alter @vdrain[dc] = 0.47
dc vvin 0.40 0.90 0.01

* END-POINT LINE, ONE LSB = 30 UA / 2048
let lsb = 30e-6/2048
let vin = dc1.v(vin_src)
let n = length(vin) - 1
let ilow = dc1.i(vdrain)
let ihigh = dc2.i(vdrain)
let line_low = ilow[0] + (ilow[n] - ilow[0])*(vin - vin[0])/(vin[n] - vin[0])
let line_high = ihigh[0] + (ihigh[n] - ihigh[0])*(vin - vin[0])/(vin[n] - vin[0])
let inl = max(vecmax(abs(ilow - line_low)), vecmax(abs(ihigh - line_high)))/lsb
let ppm = vecmax(abs(ihigh - ilow)/abs(ilow))*1e6

echo "inl_lsb = $&inl"
echo "drain_ppm = $&ppm"
let imin = vecmin(ilow)*1e6
let imax = vecmax(ilow)*1e6
echo "i_in_min_ua = $&imin"
echo "i_in_max_ua = $&imax"
let gain = (ilow[n] - ilow[0])/(vin[n] - vin[0])*1e6
echo "gain_us = $&gain"
.endc
.end
