.subckt adc_core IREF_SW IOUT VCASC IB_CMP IB_PW IN_ON REF_ON SEL RST1 RST2 RST_CMP EN_CMP PD CMP VDDA VSSA
Xswitch IREF_SW IOUT C1 C2 VCASC IN_ON REF_ON SEL RST1 RST2 CMP VDDA VSSA cur_switch
Xcaps C1 C2 VSSA int_caps
Xcomparator C1 C2 SEL DOUT DIS IB_CMP EN_CMP PD VDDA VSSA comparator
Xpulse DOUT CMP DIS IB_PW RST_CMP VDDA VSSA pulse_ctl
.ends adc_core
