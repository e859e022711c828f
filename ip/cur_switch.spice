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
* minimum length: the lv NMOS leaks least there (reverse short-channel effect)
XMI1 C1 GI IOUT VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMID VSSA GIB IOUT VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET DRIVE
* reset = RSTn or (CMP and the capacitor is the held one)
XR1A CMP SEL X1 VDDA VSSA VSSA cs_nand2
XR1B RST1 R1B VDDA VSSA cs_inv
XR1C R1B X1 R1N VDDA VSSA VSSA cs_nand2
XR1D R1N R1M VDDA VSSA cs_inv wn=1u wp=2u
XR1E R1M R1G VDDA VSSA cs_inv wn=4u wp=8u
XR1F R1G R1D VDDA VSSA cs_inv wn=2u wp=4u
XR2A CMP SELB X2 VDDA VSSA VSSA cs_nand2
XR2B RST2 R2B VDDA VSSA cs_inv
XR2C R2B X2 R2N VDDA VSSA VSSA cs_nand2
XR2D R2N R2M VDDA VSSA cs_inv wn=1u wp=2u
XR2E R2M R2G VDDA VSSA cs_inv wn=4u wp=8u
XR2F R2G R2D VDDA VSSA cs_inv wn=2u wp=4u

* RESET SWITCHES
* Thick-oxide NMOS, because an lv switch of this on-resistance leaks more than
* a held node allows when hot, at any length. 100u/0.45u still settles 13 pF
* from 0.25 V within the shortest pulse at ss, 1.08 V and -40 C.
XMR1 C1 R1G VSSA VSSA sg13_hv_nmos w=100u l=0.45u ng=10 as=17p ad=17p ps=134u pd=134u
XMR2 C2 R2G VSSA VSSA sg13_hv_nmos w=100u l=0.45u ng=10 as=17p ad=17p ps=134u pd=134u
* half-size dummies, gates one inverter after the switch's, take back the
* channel charge that the switch leaves on the capacitor
XMR1D C1 R1D C1 VSSA sg13_hv_nmos w=50u l=0.45u ng=5 as=8.5p ad=8.5p ps=67u pd=67u
XMR2D C2 R2D C2 VSSA sg13_hv_nmos w=50u l=0.45u ng=5 as=8.5p ad=8.5p ps=67u pd=67u

.ends cur_switch
