.subckt comparator CP CN SEL DOUT DIS IB_CMP EN_CMP PD VDDA VSSA

* ENABLE LOGIC
XMI1p pdb PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1n pdb PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2p enb EN_CMP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3p enb pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2n enb EN_CMP nand1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3n nand1 pdb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI4p en enb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI4n en enb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rstb = not (DIS or disabled)
XMI5p nor1 DIS VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI6p rstb enb nor1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI5n rstb DIS VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI6n rstb enb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI7p rst rstb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI7n rst rstb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS
* IB_CMP is opened when disabled, so the source behind it idles too
XMS1 IB_CMP en nb VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1 nb nb VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS4 nb enb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* x1.6 into the preamplifier's PMOS diode
XMB2 bx nb VSSA VSSA sg13_lv_nmos w=3.2u l=1u ng=2 as=1.088p ad=0.544p ps=7.76u pd=3.88u
XMS2 pbias en bx VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the tail bias against kicks from the tail node at each swap; kept
* small so that the bias settles well within the 200 ns after EN_CMP
XCB pbias VDDA cap_cmim w=12u l=12u
XMB3 pbias pbias VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3 pbias en VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* later stages on a bias line of their own, away from the preamplifier
* tail's kick at each swap
XMB6 bx2 nb VSSA VSSA sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMS12 pbias2 en bx2 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB2 pbias2 VDDA cap_cmim w=10u l=10u
XMB7 pbias2 pbias2 VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS13 pbias2 en VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* floating nodes pinned while disabled, so the supply current settles at once
XMS5 tail enb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS10 stail enb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 gtail enb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 m13 en VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8 g1 enb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS9 g2 enb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PREAMPLIFIER
* tail: 11 units of the bias diode
XM1 tail pbias VDDA VDDA sg13_lv_pmos w=88u l=0.5u ng=11 as=16.32p ad=16.32p ps=100.1u pd=100.1u
* pair bulk at VDDA: body effect lifts the sources at low common mode, which
* keeps the pair saturated with 0.02 V inputs at fast_hot
XM3 ap CP tail VDDA sg13_lv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u
XM4 an CN tail VDDA sg13_lv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u
* Loads set the gain. A longer rppd gains more but drops the pair out of
* saturation when a ramp starts far below 0.02 V at fast_hot, and the delay
* then depends on the crossing level.
XR3 ap VSSA VSSA rppd w=1u l=20u b=0
XR4 an VSSA VSSA rppd w=1u l=20u b=0
* pole caps: the preamplifier sets the noise bandwidth of the whole chain
XC3 ap VSSA cap_cmim w=20u l=20u
XC4 an VSSA cap_cmim w=20u l=20u

* POLARITY
* CP and CN stay on C1 and C2; SEL swaps the preamplifier outputs instead, so
* no comparator input capacitance is ever switched onto a held capacitor.
* SEL high fires on CN rising through CP.
XMP1p selb SEL VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1n selb SEL VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 xa selb ap VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 xb selb an VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 xa SEL an VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 xb SEL ap VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SECOND STAGE
* Gain ahead of the gain/latch stage, whose diode nodes are small and whose
* noise is wideband. Its pole stays short: this stage is linear over a few
* tens of mV at CP only, so a slow pole here would not settle on the ramp
* before the crossing and the run-in would suffer.
XM21 stail pbias2 VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XM22 sa xa stail VDDA sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
XM23 sb xb stail VDDA sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
* load drop kept below 0.4 V at fast_hot, so the pair stays saturated
XR21 sa VSSA VSSA rppd w=1u l=140u b=0
XR22 sb VSSA VSSA rppd w=1u l=140u b=0

* GAIN/LATCH STAGE
XM5 gtail pbias2 VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XM7 g1 sa gtail VDDA sg13_lv_pmos w=8u l=0.25u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8 g2 sb gtail VDDA sg13_lv_pmos w=8u l=0.25u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM9 g1 g1 VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 DOUT g1 VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 g2 g2 VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM12 m13 g2 VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM13 m13 m13 VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM14 DOUT m13 VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Standing current in both diodes, so that neither node (nor m13 behind g2)
* is left without current while the stage is steered. Without it the idle
* side decays for as long as the stage sits still, and the delay depends on
* how long the ramp ran before the crossing.
XMK1 g1 pbias2 VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK2 g2 pbias2 VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* small pull-down from the fast IB_CMP diode, so DOUT can't drift high while
* the PMOS bias lines are still coming down after EN_CMP
XMK3 DOUT nb VSSA VSSA sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one-way feedback from DOUT into the mirror diode
XM17 m13 DOUT fb VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 fb rstb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sa to 0 while disabled: the gain stage then leaves DIS already on the side
* of no crossing, so a swap just before release can't fire a false pulse
XM18 sa rst VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM15 DOUT rst VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
