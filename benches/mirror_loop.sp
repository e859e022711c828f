ref_mirror: follower loop gain, normal and boosted, and start-up from power-down

* The loop (input cell, drain node X, follower, gate line G) is broken between
* X and the follower gate XF by double injection (Middlebrook): a series
* voltage source and a shunt current source, each driven alone. Both are zero
* at DC, so the operating point is that of the closed loop.

.options method=gear reltol=1e-4
.param byp=0 en=1 wk=0

* SUPPLY AND CONTROLS
VDD VDDA 0 {vdd}
VPD PD 0 0
VBY BYP 0 {vddd*byp}
VEN EN_REF 0 {vddd*en}

* BROKEN LOOP
IREF IREF 0 dc 5u
RREF IREF 0 10meg
XDUT IREF IREF_SW IOFS VSET IB_OPA IB_CMP IB_PW VCASC EN_REF BYP PD VDDA 0 X XF ref_mirror_core
vinj XF X dc 0 ac 0
iinj 0 XF dc 0 ac 0
XSW d1 VCASC IREF_SW IREF_SW sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
VSW d1 0 0.3
VS IOFS 0 0.7
XNA IB_OPA IB_OPA 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNC IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNP IB_PW IB_PW 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CVSET VSET 0 50f

* CLOSED LOOP FOR START-UP
* wk=0: settled, for the reference current. wk=1: PD falls at 1 us, BYP is
* high for the 16 wake clocks and EN_REF rises as BYP falls, as in the
* first frame, whose epsilon clock starts 1.4 us after PD falls.
VPDS PDS 0 pwl(0 {vddd*wk} 1u {vddd*wk} 1.0001u 0)
VBYS BYPS 0 pwl(0 0 1u 0 1.0001u {vddd*wk} 1.8u {vddd*wk} 1.8001u 0)
VENS ENS 0 pwl(0 {vddd*(1-wk)} 1.8u {vddd*(1-wk)} 1.8001u {vddd})
IREFS IREFS 0 dc 5u
RREFS IREFS 0 10meg
XREF IREFS IREF_SWS IOFSS VSETS IB_OPAS IB_CMPS IB_PWS VCASCS ENS BYPS PDS VDDA 0 ref_mirror
XSWS d1s VCASCS IREF_SWS IREF_SWS sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
VSWS d1s 0 0.3
VSS IOFSS 0 0.7
XNAS IB_OPAS IB_OPAS 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNCS IB_CMPS IB_CMPS 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNPS IB_PWS IB_PWS 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CVSETS VSETS 0 50f

.control
set num_threads=1
let big = 1e9

* LOOP GAIN: NORMAL (BYP low, EN_REF high), BOOSTED (BYP high, EN_REF low)
foreach state 0 1
  if $state eq 0
    alterparam byp = 0
    alterparam en = 1
  else
    alterparam byp = 1
    alterparam en = 0
  end
  reset
  op
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 50 1k 10g
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 50 1k 10g

  * LOOP GAIN FROM BOTH INJECTIONS
  let tv = -1*ac1.v(x)/ac1.v(xf)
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
  let c = ((ma ge 0) and (mb lt 0)) or ((ma lt 0) and (mb ge 0))
  let fr = ma/((ma - mb)*c + 1 - c)
  let pmv = 180 - abs(pa + fr*(pb - pa))
  let pm_pt = vecmin(c*pmv + (1 - c)*big)
  let k = vecmin((pmv gt pm_pt)*big + (1 - c)*big + idx)
  let ugf_pt = 0
  if k lt big
    let ugf_pt = f[k]*(f[k+1]/f[k])^fr[k]
  end
  if (pm_pt ge big) or (real(t[0]) le 0)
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
  let dc_db = m[0]
  let ugf_mhz = ugf_pt/1e6

  if $state eq 0
    echo "pm_normal_deg = $&pm_pt"
    echo "gm_normal_db = $&gm_pt"
    echo "ugf_normal_mhz = $&ugf_mhz"
    echo "dc_gain_normal_db = $&dc_db"
  else
    echo "pm_boost_deg = $&pm_pt"
    echo "gm_boost_db = $&gm_pt"
    echo "ugf_boost_mhz = $&ugf_mhz"
    echo "dc_gain_boost_db = $&dc_db"
  end
  destroy all
end
if $?gm_edge
  echo "note: no -180 deg crossing up to 10 GHz in one state; its gain margin is taken at 10 GHz"
end

* START-UP FROM POWER-DOWN
alterparam byp = 0
alterparam en = 1
reset
op
let iref_set = i(VSWS)
alterparam wk = 1
reset
tran 2n 9u 0 5n
let ir = i(VSWS)
let irel = abs(ir/op1.iref_set - 1)
meas tran iref_in when irel=5e-4 fall=last from=1.01u to=9u
let startup_ns = (iref_in - 1u)*1e9
meas tran iref_end avg ir from=8.5u to=9u
let started = (iref_end gt 0.9*op1.iref_set) and (iref_end lt 1.1*op1.iref_set)
echo "startup_ns = $&startup_ns"
echo "started = $&started"
.endc
.end
