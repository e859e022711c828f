konslopeadc model: comparator delay and offset, CMP pulse and C2 of the drawn core

* The script sets ibench and iin_bench as in the ramp deck, and from the ramp
* deck's run cnode1 and cnode2, the node capacitances for the levels, and tfall, the time
* from a predicted crossing to the end of its CMP pulse.
*
* Seven crossings, each with one node held and the other ramping up from its
* reset through the held level, as the converter's stages do. The ramp deck
* runs the eighth (C1 through C2 at 0.45 V).
*
*  crossing  ramps  held at  ramp at the crossing
*  1         C2     0.05     I_REF      both nodes reset
*  2         C1     0.25     I_REF
*  3         C2     0.45     I_REF
*  4         C1     0.25     I_REF/2    after C2 is reset
*  5         C2     0.25 and the ramp after 4, I_REF/2
*  6         C1     0.05     I_REF      after C2 is reset
*  7         C2     0.25     I_REF
*
* The CMP pulse resets the held node. RST_CMP rises trst after the predicted
* end of the pulse, so the comparator can't fire again on the ramp, and falls
* at the next swap; the run ends 6.5 ns after the last predicted pulse. The
* ramp deck's crossing sets the prediction. Crossings at I_REF/2 come later,
* because the kicks on the held node and the comparator's overdrive take
* twice as long: crossing 4 by tlate4, crossing 5 by tlate5 (its held node
* was crossing 4's ramp). Ramps run at four times I_REF except near the
* swaps, in the 45 ns before a crossing (60 ns at I_REF/2) and in the first
* 90 ns of crossing 3, well below C1 (C2's capacitance): the comparator keeps
* no memory of a ramp that far below the held level. Before a 0.05 V crossing
* the ramp waits 30 ns with the comparator released, as a converter's ramp
* takes at least a clock.
.param boost = 4
.param tedge = 3n tapproach = 45n thalf = 60n twait = 30n tslow = 90n trst = 4n tswap = 8n
.param tlate4 = 5n tlate5 = 1n
.param low = 0.05 mid = 0.25 high = 0.45
.param s1 = {ibench/cnode1} s2 = {ibench/cnode2}
.param tafter = {tfall + tswap}

* SCHEDULE
* tN: swap to crossing N, dN: its ramp leaves four times I_REF, cN:
* predicted crossing, bN: its ramp leaves I_REF after the pulse, uN: a set
* ramp starts
.param t0 = 5n
.param t1 = {t0 + 2*tedge + (low - 2*s1*tedge)/(boost*s1)}
.param c1 = {t1 + twait + low/s2}
.param b1 = {c1 + tafter}
.param t2 = {b1 + tedge + (mid - low - s2*(tafter + tedge))/(boost*s2)}
.param d2 = {t2 + tedge + (mid/s1 - tedge - tapproach)/boost}
.param c2 = {d2 + tapproach}
.param b2 = {c2 + tafter}
.param t3 = {b2 + tedge + (high - mid - s1*(tafter + tedge))/(boost*s1)}
.param d3 = {t3 + tslow + (high/s2 - tslow - tapproach)/boost}
.param c3 = {d3 + tapproach}
.param b3 = {c3 + tafter}
.param u3 = {b3 + 10n}
.param t4 = {u3 + 2*tedge + (mid - 2*s2*tedge)/(boost*s2)}
.param d4 = {t4 + tedge + (mid/s1 - tedge - thalf/2)/boost}
.param c4 = {d4 + thalf}
.param t5 = {c4 + tfall + tlate4 + tswap}
.param d5 = {t5 + tedge + ((mid + s1*(t5 - c4)/2)/s2 - tedge - thalf/2)/boost}
.param c5 = {d5 + thalf}
.param b5 = {c5 + tfall + tlate5 + tswap}
.param u5 = {b5 + 10n}
.param t6 = {u5 + 2*tedge + (low - 2*s2*tedge)/(boost*s2)}
.param c6 = {t6 + twait + low/s1}
.param b6 = {c6 + tafter}
.param t7 = {b6 + tedge + (mid - low - s1*(tafter + tedge))/(boost*s1)}
.param d7 = {t7 + tedge + (mid/s2 - tedge - tapproach)/boost}
.param c7 = {d7 + tapproach}
.param tstop = {c7 + tfall + 6.5n}

* SUPPLY
VDDA vdda 0 {vdd}

* BENCH CURRENTS
IREFSW vsrc nsw pwl(0 {ibench} {t0+tedge} {ibench} {t0+tedge+0.1n} {boost*ibench}
+ {t1-tedge} {boost*ibench} {t1-tedge+0.1n} {ibench}
+ {b1} {ibench} {b1+0.1n} {boost*ibench} {t2-tedge} {boost*ibench} {t2-tedge+0.1n} {ibench}
+ {t2+tedge} {ibench} {t2+tedge+0.1n} {boost*ibench} {d2} {boost*ibench} {d2+0.1n} {ibench}
+ {b2} {ibench} {b2+0.1n} {boost*ibench} {t3-tedge} {boost*ibench} {t3-tedge+0.1n} {ibench}
+ {t3+tslow} {ibench} {t3+tslow+0.1n} {boost*ibench} {d3} {boost*ibench} {d3+0.1n} {ibench}
+ {u3+tedge} {ibench} {u3+tedge+0.1n} {boost*ibench} {t4-tedge} {boost*ibench} {t4-tedge+0.1n} {ibench}
+ {t4+tedge} {ibench} {t4+tedge+0.1n} {boost*ibench} {d4} {boost*ibench} {d4+0.1n} {ibench/2}
+ {t5} {ibench/2} {t5+0.1n} {ibench}
+ {t5+tedge} {ibench} {t5+tedge+0.1n} {boost*ibench} {d5} {boost*ibench} {d5+0.1n} {ibench/2}
+ {b5} {ibench/2} {b5+0.1n} {ibench}
+ {u5+tedge} {ibench} {u5+tedge+0.1n} {boost*ibench} {t6-tedge} {boost*ibench} {t6-tedge+0.1n} {ibench}
+ {b6} {ibench} {b6+0.1n} {boost*ibench} {t7-tedge} {boost*ibench} {t7-tedge+0.1n} {ibench}
+ {t7+tedge} {ibench} {t7+tedge+0.1n} {boost*ibench} {d7} {boost*ibench} {d7+0.1n} {ibench})
RREFSW vsrc nsw 20meg
VIREF vdda vsrc 0
RWREF nsw iref_sw 1k  ; series resistance for the solver; the core takes the same current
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
VR1 rst1 0 pwl(0 {vddd} {t0} {vddd} {t0+0.1n} 0)
VR2 rst2 0 pwl(0 {vddd} {t0} {vddd} {t0+0.1n} 0 {b3} 0 {b3+0.1n} {vddd} {b3+10n} {vddd} {b3+10.1n} 0
+ {b5} 0 {b5+0.1n} {vddd} {b5+10n} {vddd} {b5+10.1n} 0)
VREF ref_on 0 pwl(0 0 {t0} 0 {t0+0.1n} {vddd} {t1} {vddd} {t1+0.1n} 0 {t1+twait} 0 {t1+twait+0.1n} {vddd}
+ {t6} {vddd} {t6+0.1n} 0 {t6+twait} 0 {t6+twait+0.1n} {vddd})
VSEL sel 0 pwl(0 0 {t1} 0 {t1+0.1n} {vddd} {t2} {vddd} {t2+0.1n} 0 {t3} 0 {t3+0.1n} {vddd}
+ {t4} {vddd} {t4+0.1n} 0 {t5} 0 {t5+0.1n} {vddd} {t6} {vddd} {t6+0.1n} 0 {t7} 0 {t7+0.1n} {vddd})
VRC rst_cmp 0 pwl(0 {vddd} {t1} {vddd} {t1+0.1n} 0
+ {c1+tfall+trst} 0 {c1+tfall+trst+0.1n} {vddd} {t2} {vddd} {t2+0.1n} 0
+ {c2+tfall+trst} 0 {c2+tfall+trst+0.1n} {vddd} {t3} {vddd} {t3+0.1n} 0
+ {c3+tfall+trst} 0 {c3+tfall+trst+0.1n} {vddd} {t4} {vddd} {t4+0.1n} 0
+ {c4+tfall+tlate4+trst} 0 {c4+tfall+tlate4+trst+0.1n} {vddd} {t5} {vddd} {t5+0.1n} 0
+ {c5+tfall+tlate5+trst} 0 {c5+tfall+tlate5+trst+0.1n} {vddd} {t6} {vddd} {t6+0.1n} 0
+ {c6+tfall+trst} 0 {c6+tfall+trst+0.1n} {vddd} {t7} {vddd} {t7+0.1n} 0)

* Without RWREF and 10 Tohm from each node to ground (0.1 pA at a volt), some
* mismatch samples stop on 'timestep too small' as the comparator fires, and
* with the ammeter between the source and the core they stopped at the node
* between them (doc/failures.md).
.options method=gear reltol=1e-4 rshunt=1e13
.tran 10n {tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata core_crossings.txt v(xcore.c1) v(xcore.c2) v(cmp) i(VIREF) v(sel) v(ref_on) v(rst_cmp) v(rst1) v(rst2)
.endc
.end
