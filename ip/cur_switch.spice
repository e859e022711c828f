.subckt cs_inv A Y VH VL wn=0.5u wp=1u
XMP Y A VH VH sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN Y A VL VL sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cs_inv

.subckt cs_nand2 A B Y VH VL VB wn=0.8u wp=1u
XMPA Y A VH VH sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB Y B VH VH sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMNA Y A M VB sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB M B VL VB sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cs_nand2

.subckt cs_nor2 A B Y VH VL wn=0.5u wp=2u
XMPA M A VH VH sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB Y B M VH sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMNA Y A VL VL sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB Y B VL VL sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cs_nor2

.subckt cur_switch IREF_SW IOUT C1 C2 VCASC IN_ON REF_ON SEL RST1 RST2 CMP VDDA VSSA

* REFERENCE STEERING DECODE
* SELT and REFT come one inverter after SELB and REFB, so one switch gate
* moves 20 to 44 ps after its complement and both are half on at the swap.
XSELB SEL SELB VDDA VSSA cs_inv
XSELT SELB SELT VDDA VSSA cs_inv
XREFB REF_ON REFB VDDA VSSA cs_inv
XREFT REFB REFT VDDA VSSA cs_inv
* switch gates swing VDDA (off) to VCASC (on): low rail of these gates is VCASC
XG1 REFT SELB GC1 VDDA VCASC VSSA cs_nand2 wn=1.6u wp=1u
XG2 REFT SELT GC2 VDDA VCASC VSSA cs_nand2 wn=1.6u wp=1u
XGD REFB VDDA GD VDDA VCASC VSSA cs_nand2 wn=1.6u wp=1u

* REFERENCE SWITCHES
* 8u/0.3u: saturated cascodes of the mirror at 30 uA with drain up to 0.55 V
XMS1 C1 GC1 IREF_SW IREF_SW sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS2 C2 GC2 IREF_SW IREF_SW sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSD VSSA GD IREF_SW IREF_SW sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT CURRENT SWITCHES
* cross-coupled NORs: the C1 and dump switches never conduct together, so C1
* never discharges into the dump at the end of the sample
XINB IN_ON INB VDDA VSSA cs_inv
XNI INB GIB GI VDDA VSSA cs_nor2
XNID IN_ON GI GIB VDDA VSSA cs_nor2
* long channel for low leakage off C1; 20 uA needs only a few kohm on
XMI1 C1 GI IOUT VSSA sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMID VSSA GIB IOUT VSSA sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET DRIVE
* reset = RSTn or (CMP and the capacitor is the held one)
XR1A CMP SEL X1 VDDA VSSA VSSA cs_nand2
XR1B RST1 R1B VDDA VSSA cs_inv
XR1C R1B X1 R1N VDDA VSSA VSSA cs_nand2
XR1D R1N R1M VDDA VSSA cs_inv wn=1u wp=2u
XR1E R1M R1G VDDA VSSA cs_inv wn=4u wp=8u
XR2A CMP SELB X2 VDDA VSSA VSSA cs_nand2
XR2B RST2 R2B VDDA VSSA cs_inv
XR2C R2B X2 R2N VDDA VSSA VSSA cs_nand2
XR2D R2N R2M VDDA VSSA cs_inv wn=1u wp=2u
XR2E R2M R2G VDDA VSSA cs_inv wn=4u wp=8u

* RESET SWITCHES
* 30u/0.13u: 13 pF from 0.25 V to well below 50 uV within an 8 ns pulse
XMR1 C1 R1G VSSA VSSA sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=41u pd=41u
XMR2 C2 R2G VSSA VSSA sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=41u pd=41u

* estimate: wiring of the switch node and the long gate lines
CWS IREF_SW VSSA 15f
CWG1 GC1 VSSA 5f
CWG2 GC2 VSSA 5f
CWGD GD VSSA 5f
CWR1 R1G VSSA 10f
CWR2 R2G VSSA 10f
.ends cur_switch
