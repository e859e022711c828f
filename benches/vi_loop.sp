vi_conv: loop gain of the V-to-I converter, broken at the op-amp output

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
XMOF3 S_REF ofs_d VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u

* IB_OPA STAND-IN: KIT PMOS MIRROR FROM A BENCH SINK
ibias ib_d 0 2u
XMB1 ib_d ib_d VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 IB_OPA ib_d VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3 IB_REF ib_d VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOOP BROKEN BETWEEN OP-AMP OUTPUT AND PMOS GATE
* series voltage and shunt current injection, one at a time (double injection)
Xamp S VSET OUT IB_OPA PD VDDA 0 vi_opamp
vinj G OUT dc 0 ac 1
iinj 0 G dc 0 ac 0
Xstage VIN S G IOUT 0 vi_stage

* DRAIN LOAD: 13 PF, HELD AT DC THROUGH 1 GH
XCL IOUT 0 cap_cmim w=93.1u l=93.1u
ldrain IOUT drain_src 1G
vdrain drain_src 0 0

* CLOSED-LOOP CONVERTER FOR THE DC GATE VOLTAGE
rvin_ref vin_src VIN_REF 100
Xref VIN_REF VSET S_REF drain_src IB_REF PD VDDA 0 vi_conv

.options method=gear reltol=1e-4
.control
set num_threads=1
let big = 1e9
let pm_worst = big
let gm_worst = big
let vg_min = big
let ugf_worst = 0

foreach vd 0 0.47
  alter @vdrain[dc] = $vd
  foreach vi 0.40 0.65 0.90
    alter @vvin[dc] = $vi
    op
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 50 10 10g
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 50 10 10g

    * LOOP GAIN FROM BOTH INJECTIONS
    let tv = -1*ac1.v(out)/ac1.v(g)
    let ti = ac2.i(vinj)/(1 - ac2.i(vinj))
    let t = (tv*ti - 1)/(tv + ti + 2)
    let m = db(t)
    let ph = cph(t)*180/pi
    let f = real(frequency)
    let last = length(m) - 1
    let ma = m[0,last-1]
    let mb = m[1,last]
    let pa = ph[0,last-1]
    let pb = ph[1,last]
    let idx = vector(last)

    * PHASE MARGIN, WORST 0 DB CROSSING
    * every crossing counts, either way
    let c = ((ma ge 0) and (mb lt 0)) or ((ma lt 0) and (mb ge 0))
    let fr = ma/((ma - mb)*c + 1 - c)
    let pmv = 180 - abs(pa + fr*(pb - pa))
    let pm_pt = vecmin(c*pmv + (1 - c)*big)
    let k = vecmin((pmv gt pm_pt)*big + (1 - c)*big + idx)
    let ugf_pt = 0
    if k lt big
      let ugf_pt = f[k]*(f[k+1]/f[k])^fr[k]
    end
    * positive feedback where the gain peaks also fails
    let km = vecmin((m lt vecmax(m))*big + vector(length(m)))
    if (pm_pt ge big) or (real(t[km]) le 0)
      let pm_pt = -999
    end

    * GAIN MARGIN, WORST CROSSING OF -180 OR +180 DEG
    let low_a = pa + 180
    let low_b = pb + 180
    let high_a = pa - 180
    let high_b = pb - 180
    let c2 = ((low_a gt 0) and (low_b le 0)) or ((low_a le 0) and (low_b gt 0))
    let c3 = ((high_a gt 0) and (high_b le 0)) or ((high_a le 0) and (high_b gt 0))
    let fr2 = low_a/((low_a - low_b)*c2 + 1 - c2)
    let fr3 = high_a/((high_a - high_b)*c3 + 1 - c3)
    let gmv2 = -(ma + fr2*(mb - ma))
    let gmv3 = -(ma + fr3*(mb - ma))
    let gm_pt = min(vecmin(c2*gmv2 + (1 - c2)*big), vecmin(c3*gmv3 + (1 - c3)*big))
    if gm_pt ge big
      let gm_pt = -m[last]
      set gm_edge = 1
    end

    echo "point vin $vi drain $vd: pm $&pm_pt deg, gm $&gm_pt dB, ugf $&ugf_pt Hz, gate $&op1.v(xref.g) V"
    setplot const
    if ac2.pm_pt lt pm_worst
      let pm_worst = ac2.pm_pt
      let ugf_worst = ac2.ugf_pt
    end
    let gm_worst = min(gm_worst, ac2.gm_pt)
    let vg_min = min(vg_min, op1.v(xref.g))
    destroy all
  end
end

let ugf_mhz = ugf_worst/1e6
echo "pm_deg = $&pm_worst"
echo "gm_db = $&gm_worst"
echo "vg_min_v = $&vg_min"
echo "ugf_mhz = $&ugf_mhz"
if $?gm_edge
  echo "note: no -180 deg crossing up to 10 GHz at one or more points, their gain margin is taken at 10 GHz"
end
.endc
.end
