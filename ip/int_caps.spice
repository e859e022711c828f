.subckt int_caps C1 C2 VSSA
* 46.55 um square units: 3.25 pF each, 13 pF a capacitor, so V_FS = I_REF T / C = 0.115 V
XC1A C1 VSSA cap_cmim w=46.55u l=46.55u
XC1B C1 VSSA cap_cmim w=46.55u l=46.55u
XC1C C1 VSSA cap_cmim w=46.55u l=46.55u
XC1D C1 VSSA cap_cmim w=46.55u l=46.55u
XC2A C2 VSSA cap_cmim w=46.55u l=46.55u
XC2B C2 VSSA cap_cmim w=46.55u l=46.55u
XC2C C2 VSSA cap_cmim w=46.55u l=46.55u
XC2D C2 VSSA cap_cmim w=46.55u l=46.55u
.ends int_caps
