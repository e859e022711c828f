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
* x2 into the PMOS diode
XMB2 bx nb VSSA VSSA sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMS2 pbias en bx VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the tail bias against kicks from the tail node at each swap
XCB pbias VDDA cap_cmim w=25u l=25u
XMB3 pbias pbias VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3 pbias en VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* floating nodes pinned while disabled, so the supply current settles at once
XMS5 tail enb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 gtail enb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 m13 en VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8 g1 enb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS9 g2 enb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PREAMPLIFIER
* tail: 14 units of the bias diode
XM1 tail pbias VDDA VDDA sg13_lv_pmos w=112u l=0.5u ng=14 as=21.76p ad=19.04p ps=133.4u pd=116.8u
* pair bulk at VDDA: body effect lifts the sources at low common mode, which
* keeps the pair saturated with 0.02 V inputs at fast_hot
XM3 ap CP tail VDDA sg13_lv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u
XM4 an CN tail VDDA sg13_lv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u
XR3 ap VSSA VSSA rppd w=1u l=16u b=0
XR4 an VSSA VSSA rppd w=1u l=16u b=0
* pole caps
XC3 ap VSSA cap_cmim w=25u l=25u
XC4 an VSSA cap_cmim w=25u l=25u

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

* GAIN/LATCH STAGE
XM5 gtail pbias VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XM7 g1 xb gtail VDDA sg13_lv_pmos w=8u l=0.25u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8 g2 xa gtail VDDA sg13_lv_pmos w=8u l=0.25u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM9 g1 g1 VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 DOUT g1 VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 g2 g2 VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM12 m13 g2 VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM13 m13 m13 VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM14 DOUT m13 VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* one-way feedback from DOUT into the mirror diode
XM17 m13 DOUT fb VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 fb rstb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* xb to 0 while disabled: the gain stage then leaves DIS already on the side
* of no crossing, so a swap just before release can't fire a false pulse
XM18 xb rst VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM15 DOUT rst VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
