.include adc_core.spice
.subckt adc_top VIN IREF IN_ON REF_ON SEL RST1 RST2 RST_CMP EN_REF EN_CMP BYP PD CMP VDDA VSSA
Xreference IREF IREF_SW IOFS VSET IB_OPA IB_CMP IB_PW VCASC EN_REF BYP PD VDDA VSSA ref_mirror
Xinput VIN VSET IOFS IOUT IB_OPA PD VDDA VSSA vi_conv
Xcore IREF_SW IOUT VCASC IB_CMP IB_PW IN_ON REF_ON SEL RST1 RST2 RST_CMP EN_CMP PD CMP VDDA VSSA adc_core
* estimate: long bias and reference lines from the mirror to the core
CWREF IREF_SW VSSA 30f
CWOUT IOUT VSSA 30f
CWSET VSET VSSA 20f
.ends adc_top
