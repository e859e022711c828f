.subckt vi_conv VIN VSET S IOUT IB_OPA PD VDDA VSSA
Xstage VIN S G IOUT VSSA vi_stage
Xamp S VSET G IB_OPA PD VDDA VSSA vi_opamp
.ends vi_conv

* R_in and the output PMOS; the loop bench breaks the loop at G
.subckt vi_stage VIN S G IOUT VSSA
* INPUT RESISTOR, 8 UNITS
XR1 VIN r1 VSSA rppd w=1u l=16u b=0 $ the unit of R_set too
XR2 r1 r2 VSSA rppd w=1u l=16u b=0
XR3 r2 r3 VSSA rppd w=1u l=16u b=0
XR4 r3 r4 VSSA rppd w=1u l=16u b=0
XR5 r4 r5 VSSA rppd w=1u l=16u b=0
XR6 r5 r6 VSSA rppd w=1u l=16u b=0
XR7 r6 r7 VSSA rppd w=1u l=16u b=0
XR8 r7 S VSSA rppd w=1u l=16u b=0

* OUTPUT PMOS
* 5u fingers: the model gives a single 40u finger a V_SG 180 mV higher
XMP S G IOUT S sg13_lv_pmos w=40u l=0.5u ng=8 as=6.8p ad=8.5p ps=42.72u pd=53.4u $ V_SG 0.49 V at 20 uA, ss -40 C
.ends vi_stage

.subckt vi_opamp INM INP OUT IB_OPA PD VDDA VSSA
* BIAS
XMB IB_OPA IB_OPA VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ receives IB_OPA, 2 uA
XMT TAIL IB_OPA VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail 2 uA

* FIRST STAGE
* INM on the diode side: OUT falls as INM rises
XM1 Y INM TAIL VSSA sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, input down to 0.63 V
XM2 X INP TAIL VSSA sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, input down to 0.63 V
XM3 Y Y VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 X Y VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SECOND STAGE
XM6 OUT X VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u $ 4 x XM3 for 4 x its current
XM7A OUT IB_OPA VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second stage 4 uA, long L for gain
XM7B OUT IB_OPA VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* COMPENSATION
XRZ X Z VSSA rppd w=1u l=96u b=0 $ about 25 kohm, zero into the left half plane
XCC Z OUT cap_cmim w=32u l=32u $ 1.5 pF

* POWER-DOWN
* X and OUT both pulled to VDDA: pulling X low instead lets the input pair
* conduct backwards and turns XM4 fully on
XMI_N PDB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L for leakage
XMI_P PDB PD VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1 IB_OPA PD VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 X PDB VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 OUT PDB VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vi_opamp
