comparator and pulse_ctl on two 13 pF integrating capacitors

* SCHEDULE
* Every event: CN reset (the held capacitor in the converter), CN set to the
* level from ts - 10 ns, then the swap at ts: CP's capacitor set to its start
* level, both released 1.5 ns later, RST released at ts + 2 ns. Steady events
* cross 4T after release from a start below the level; the run-in event
* crosses T after release from 0 V. The measure windows in .control follow ts.
* Run-in and level figures are taken on the CMP falling edge, the event that
* the logic uses.
.param capf = {cap_carea/1.5e-15}
* 13 pF of area plus the MIM perimeter and the comparator input (estimate)
.param slope = {30u/(13.3p*capf)}
.param tper = 50n
.param ts1 = 100n ts2 = 362n ts3 = 474n ts4 = 736n ts5 = 998n ts6 = 1260n ts7 = 1898n
.param l1 = 0.25 l2 = {slope*(tper+0.5n)} l3 = {slope*(tper+0.5n)} l4 = 0.02 l5 = 0.47 l6 = 0.35 l7 = 0.25
.param v1 = {l1-slope*(4*tper+0.5n)} v2 = 0 v3 = {l3-slope*(4*tper+0.5n)} v4 = {l4-slope*(4*tper+0.5n)}
.param v5 = {l5-slope*(4*tper+0.5n)} v6 = {l6-slope*(4*tper+0.5n)} v7 = {l7-slope*(4*tper+0.5n)}
.param tc1 = {ts1+2n+4*tper} tc2 = {ts2+2n+tper} tc3 = {ts3+2n+4*tper} tc4 = {ts4+2n+4*tper}
.param tc5 = {ts5+2n+4*tper} tc6 = {ts6+2n+4*tper} tc7 = {ts7+2n+4*tper}
.param toff = 1520n ton = 1900n

* SUPPLIES
Vcmp vddc 0 {vdd}
Vpw vddp 0 {vdd}
Vbench vddb 0 {vdd}
Vneg vneg 0 -1

* DEVICES UNDER TEST
Xcmp cp cn 0 dout dis ib_cmp en_cmp pd vddc 0 comparator
Xpw dout cmp dis ib_pw rst vddp 0 pulse_ctl
* logic input and two reset-switch drivers (estimate)
Ccmp cmp 0 50f
* probe: a smooth copy of CMP, so ps differences between events don't depend
* on where the time steps fall on a 60 ps edge
Eprobe cmpbuf 0 cmp 0 1
Rprobe cmpbuf cmpslow 1k
Cprobe cmpslow 0 1p

* BIAS CURRENTS, stand-in for ref_mirror
XPB1 pbc pbc vddb vddb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB2 ib_cmp pbc vddb vddb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IPB pbc 0 2u
XPW1 pbw pbw vddb vddb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPW2 ib_pw pbw vddb vddb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IPW pbw 0 1u

* RAMP CURRENT, 30 uA steered to CP's capacitor or dumped
XPR1 pr pr vddb vddb sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPR2 src pr vddb vddb sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
IPR pr 0 30u
XSA cp ga src vddb sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSD 0 gd src vddb sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* INTEGRATING CAPACITORS
XCA1 cp 0 cap_cmim w=46.55u l=46.55u
XCA2 cp 0 cap_cmim w=46.55u l=46.55u
XCA3 cp 0 cap_cmim w=46.55u l=46.55u
XCA4 cp 0 cap_cmim w=46.55u l=46.55u
XCB1 cn 0 cap_cmim w=46.55u l=46.55u
XCB2 cn 0 cap_cmim w=46.55u l=46.55u
XCB3 cn 0 cap_cmim w=46.55u l=46.55u
XCB4 cn 0 cap_cmim w=46.55u l=46.55u

* SET SWITCHES
* CP's switch body and gate low sit at -1 V, so CP can start below 0 V and a
* 0.02 V crossing still comes 4T into its ramp (bench only)
XNA cp gr vst vneg sg13_lv_nmos w=50u l=0.13u ng=10 as=10.2p ad=8.5p ps=62.04u pd=51.72u
Rst vstart vst 5
XNB cn gb lv 0 sg13_lv_nmos w=50u l=0.13u ng=10 as=10.2p ad=8.5p ps=62.04u pd=51.72u
Rlev lev lv 10

* CONTROL WAVEFORMS
VEN en_cmp 0 PWL(0 0 1n 0 1.1n {vddd} {toff} {vddd} {toff+0.1n} 0 {ton} 0 {ton+0.1n} {vddd})
VPD pd 0 0
VGR gr 0 PWL(0 {vdd} 50n {vdd} 50.1n -1
+ {ts1} -1 {ts1+0.1n} {vdd} {ts1+1.5n} {vdd} {ts1+1.6n} -1
+ {ts2} -1 {ts2+0.1n} {vdd} {ts2+1.5n} {vdd} {ts2+1.6n} -1
+ {ts3} -1 {ts3+0.1n} {vdd} {ts3+1.5n} {vdd} {ts3+1.6n} -1
+ {ts4} -1 {ts4+0.1n} {vdd} {ts4+1.5n} {vdd} {ts4+1.6n} -1
+ {ts5} -1 {ts5+0.1n} {vdd} {ts5+1.5n} {vdd} {ts5+1.6n} -1
+ {ts6} -1 {ts6+0.1n} {vdd} {ts6+1.5n} {vdd} {ts6+1.6n} -1
+ {ts7} -1 {ts7+0.1n} {vdd} {ts7+1.5n} {vdd} {ts7+1.6n} -1)
VSTART vstart 0 PWL(0 0
+ {ts1-1n} 0 {ts1-0.9n} {v1} {ts1+10n} {v1} {ts1+10.1n} 0
+ {ts2-1n} 0 {ts2-0.9n} {v2} {ts2+10n} {v2} {ts2+10.1n} 0
+ {ts3-1n} 0 {ts3-0.9n} {v3} {ts3+10n} {v3} {ts3+10.1n} 0
+ {ts4-1n} 0 {ts4-0.9n} {v4} {ts4+10n} {v4} {ts4+10.1n} 0
+ {ts5-1n} 0 {ts5-0.9n} {v5} {ts5+10n} {v5} {ts5+10.1n} 0
+ {ts6-1n} 0 {ts6-0.9n} {v6} {ts6+10n} {v6} {ts6+10.1n} 0
+ {ts7-1n} 0 {ts7-0.9n} {v7} {ts7+10n} {v7} {ts7+10.1n} 0)
VGB gb 0 PWL(0 {vdd} 50n {vdd} 50.1n 0
+ {ts1-20n} 0 {ts1-19.9n} {vdd} {ts1+1.5n} {vdd} {ts1+1.6n} 0
+ {ts2-20n} 0 {ts2-19.9n} {vdd} {ts2+1.5n} {vdd} {ts2+1.6n} 0
+ {ts3-20n} 0 {ts3-19.9n} {vdd} {ts3+1.5n} {vdd} {ts3+1.6n} 0
+ {ts4-20n} 0 {ts4-19.9n} {vdd} {ts4+1.5n} {vdd} {ts4+1.6n} 0
+ {ts5-20n} 0 {ts5-19.9n} {vdd} {ts5+1.5n} {vdd} {ts5+1.6n} 0
+ {ts6-20n} 0 {ts6-19.9n} {vdd} {ts6+1.5n} {vdd} {ts6+1.6n} 0
+ {ts7-20n} 0 {ts7-19.9n} {vdd} {ts7+1.5n} {vdd} {ts7+1.6n} 0)
VLEV lev 0 PWL(0 0
+ {ts1-10n} 0 {ts1-9.9n} {l1} {ts1+10n} {l1} {ts1+10.1n} 0
+ {ts2-10n} 0 {ts2-9.9n} {l2} {ts2+10n} {l2} {ts2+10.1n} 0
+ {ts3-10n} 0 {ts3-9.9n} {l3} {ts3+10n} {l3} {ts3+10.1n} 0
+ {ts4-10n} 0 {ts4-9.9n} {l4} {ts4+10n} {l4} {ts4+10.1n} 0
+ {ts5-10n} 0 {ts5-9.9n} {l5} {ts5+10n} {l5} {ts5+10.1n} 0
+ {ts6-10n} 0 {ts6-9.9n} {l6} {ts6+10n} {l6} {ts6+10.1n} 0
+ {ts7-10n} 0 {ts7-9.9n} {l7} {ts7+10n} {l7} {ts7+10.1n} 0)
VGA ga 0 PWL(0 {vdd}
+ {ts1+1.5n} {vdd} {ts1+1.6n} 0 {tc1+40n} 0 {tc1+40.1n} {vdd}
+ {ts2+1.5n} {vdd} {ts2+1.6n} 0 {tc2+40n} 0 {tc2+40.1n} {vdd}
+ {ts3+1.5n} {vdd} {ts3+1.6n} 0 {tc3+40n} 0 {tc3+40.1n} {vdd}
+ {ts4+1.5n} {vdd} {ts4+1.6n} 0 {tc4+40n} 0 {tc4+40.1n} {vdd}
+ {ts5+1.5n} {vdd} {ts5+1.6n} 0 {tc5+40n} 0 {tc5+40.1n} {vdd}
+ {ts6+1.5n} {vdd} {ts6+1.6n} 0 {tc6+40n} 0 {tc6+40.1n} {vdd}
+ {ts7+1.5n} {vdd} {ts7+1.6n} 0 {tc7+40n} 0 {tc7+40.1n} {vdd})
VGD gd 0 PWL(0 0
+ {ts1+1.5n} 0 {ts1+1.6n} {vdd} {tc1+40n} {vdd} {tc1+40.1n} 0
+ {ts2+1.5n} 0 {ts2+1.6n} {vdd} {tc2+40n} {vdd} {tc2+40.1n} 0
+ {ts3+1.5n} 0 {ts3+1.6n} {vdd} {tc3+40n} {vdd} {tc3+40.1n} 0
+ {ts4+1.5n} 0 {ts4+1.6n} {vdd} {tc4+40n} {vdd} {tc4+40.1n} 0
+ {ts5+1.5n} 0 {ts5+1.6n} {vdd} {tc5+40n} {vdd} {tc5+40.1n} 0
+ {ts6+1.5n} 0 {ts6+1.6n} {vdd} {tc6+40n} {vdd} {tc6+40.1n} 0
+ {ts7+1.5n} 0 {ts7+1.6n} {vdd} {tc7+40n} {vdd} {tc7+40.1n} 0)
VRST rst 0 PWL(0 {vddd}
+ {ts1+2n} {vddd} {ts1+2.1n} 0 {tc1+40n} 0 {tc1+40.1n} {vddd}
+ {ts2+2n} {vddd} {ts2+2.1n} 0 {tc2+40n} 0 {tc2+40.1n} {vddd}
+ {ts3+2n} {vddd} {ts3+2.1n} 0 {tc3+40n} 0 {tc3+40.1n} {vddd}
+ {ts4+2n} {vddd} {ts4+2.1n} 0 {tc4+40n} 0 {tc4+40.1n} {vddd}
+ {ts5+2n} {vddd} {ts5+2.1n} 0 {tc5+40n} 0 {tc5+40.1n} {vddd}
+ {ts6+2n} {vddd} {ts6+2.1n} 0 {tc6+40n} 0 {tc6+40.1n} {vddd}
+ {ts7+2n} {vddd} {ts7+2.1n} 0 {tc7+40n} 0 {tc7+40.1n} {vddd})

* Tight tolerance: at the default reltol the timestep alone moved the
* run-in and level figures by tens of ps from one event to the next.
.options reltol=1e-4

.control
set num_threads=1
tran 0.05n 2200n 0 0.1n
let half = 0.5*v(vddc)[0]
let vd = v(cp) - v(cn)
meas tran x1 when vd=0 rise=1 from=102n
meas tran r1 when v(cmp)=$&half rise=1 from=102n
meas tran f1 when v(cmp)=$&half fall=1 from=102n
meas tran x2 when vd=0 rise=1 from=364n
meas tran r2 when v(cmp)=$&half rise=1 from=364n
meas tran f2 when v(cmp)=$&half fall=1 from=364n
meas tran x3 when vd=0 rise=1 from=476n
meas tran r3 when v(cmp)=$&half rise=1 from=476n
meas tran f3 when v(cmp)=$&half fall=1 from=476n
meas tran x4 when vd=0 rise=1 from=738n
meas tran r4 when v(cmp)=$&half rise=1 from=738n
meas tran f4 when v(cmp)=$&half fall=1 from=738n
meas tran x5 when vd=0 rise=1 from=1000n
meas tran r5 when v(cmp)=$&half rise=1 from=1000n
meas tran f5 when v(cmp)=$&half fall=1 from=1000n
meas tran x6 when vd=0 rise=1 from=1262n
meas tran r6 when v(cmp)=$&half rise=1 from=1262n
meas tran f6 when v(cmp)=$&half fall=1 from=1262n
meas tran x7 when vd=0 rise=1 from=1900n
meas tran r7 when v(cmp)=$&half rise=1 from=1900n
meas tran f7 when v(cmp)=$&half fall=1 from=1900n
meas tran fs1 when v(cmpslow)=$&half fall=1 from=102n
meas tran rs1 when v(cmpslow)=$&half rise=1 from=102n
meas tran fs2 when v(cmpslow)=$&half fall=1 from=364n
meas tran rs2 when v(cmpslow)=$&half rise=1 from=364n
meas tran fs3 when v(cmpslow)=$&half fall=1 from=476n
meas tran rs3 when v(cmpslow)=$&half rise=1 from=476n
meas tran fs4 when v(cmpslow)=$&half fall=1 from=738n
meas tran rs4 when v(cmpslow)=$&half rise=1 from=738n
meas tran fs5 when v(cmpslow)=$&half fall=1 from=1000n
meas tran rs5 when v(cmpslow)=$&half rise=1 from=1000n
meas tran fs6 when v(cmpslow)=$&half fall=1 from=1262n
meas tran rs6 when v(cmpslow)=$&half rise=1 from=1262n
meas tran fs7 when v(cmpslow)=$&half fall=1 from=1900n
meas tran rs7 when v(cmpslow)=$&half rise=1 from=1900n
meas tran h1 when v(dis)=$&half fall=1 from=$&r1
meas tran rel2 when v(dis)=$&half fall=1 from=362n
meas tran s1 when v(cp)=0.05 rise=1 from=364n
meas tran s2 when v(cp)=0.1 rise=1 from=364n
meas tran ion avg i(Vcmp) from=120n to=280n
meas tran ioff avg i(Vcmp) from=1700n to=1850n
meas tran ipwidle avg i(Vpw) from=120n to=280n
meas tran qpw integ i(Vpw) from=282n to=338n
let d1 = fs1 - x1
let d2 = fs2 - x2
let d3 = fs3 - x3
let d4 = fs4 - x4
let d5 = fs5 - x5
let d6 = fs6 - x6
let d7 = fs7 - x7
let delay_ns = (r1 - x1)*1e9
let pulse_ns = (f1 - r1)*1e9
let d_ns = (f1 - x1)*1e9
let dis_hold_ns = (h1 - f1)*1e9
let runin_ps = (d2 - d3)*1e12
let runin_rise_ps = ((rs2 - x2) - (rs3 - x3))*1e12
let cross_after_release_ns = (x2 - rel2)*1e9
compose dl values d1 d3 d4 d5 d6
let dlevel_ps = (vecmax(dl) - vecmin(dl))*1e12
let dl020_ps = (d4 - d1)*1e12
let dl116_ps = (d3 - d1)*1e12
let dl350_ps = (d6 - d1)*1e12
let dl470_ps = (d5 - d1)*1e12
let don_ps = (d7 - d1)*1e12
let ion_ua = -ion*1e6
let ioff_na = -ioff*1e9
let ipw_idle_na = -ipwidle*1e9
let qpw_pc = -(qpw - ipwidle*56e-9)*1e12
let slope_mv_ns = 0.05/(s2 - s1)*1e-6
echo "delay_ns = $&delay_ns"
echo "pulse_ns = $&pulse_ns"
echo "d_ns = $&d_ns"
echo "dis_hold_ns = $&dis_hold_ns"
echo "runin_ps = $&runin_ps"
echo "runin_rise_ps = $&runin_rise_ps"
echo "cross_after_release_ns = $&cross_after_release_ns"
echo "dlevel_ps = $&dlevel_ps"
echo "dl020_ps = $&dl020_ps"
echo "dl116_ps = $&dl116_ps"
echo "dl350_ps = $&dl350_ps"
echo "dl470_ps = $&dl470_ps"
echo "don_ps = $&don_ps"
echo "ion_ua = $&ion_ua"
echo "ioff_na = $&ioff_na"
echo "ipw_idle_na = $&ipw_idle_na"
echo "qpw_pc = $&qpw_pc"
echo "slope_mv_ns = $&slope_mv_ns"
.endc

.end
