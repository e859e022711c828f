konslopeadc model: I_REF against its node, I_IN against VIN and drain, and their noise

* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
IREFB iref 0 5u
RIREFB iref 0 100meg
VENR en_ref 0 {vddd}
VBYP byp 0 0
VPD pd 0 0

Xref iref iref_sw iofs vset ib_opa ib_cmp ib_pw vcasc en_ref byp pd vdda 0 ref_mirror
* comparator and pulse_ctl bias inputs
XNC ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNP ib_pw ib_pw 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* I_REF THROUGH AN ON STEERING SWITCH
* The other two switches of cur_switch hang on IREF_SW as well, off.
XSW dref vcasc iref_sw iref_sw sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSWO 0 vdda iref_sw iref_sw sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSWD 0 vdda iref_sw iref_sw sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VSREF dref nref 0
VNREF nref 0 0.25
* 1 V an ampere, the output of the noise runs
HIREF out_iref 0 VSREF 1

* I_IN INTO A NODE AT 0.20 V
* I_OFS and VSET come from ref_mirror, as in adc_top.
VVIN vin 0 dc 0.65 ac 1
Xvi vin vset iofs iout ib_opa pd vdda 0 vi_conv
VSIN iout nin 0
VNIN nin 0 0.20
HIIN out_iin 0 VSIN 1

* run temperature, for kT
BTEMP celsius 0 v=temper

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC SWEEPS
* I_REF against its node, each at IOUT 0 and 0.45 V for the drain slope
dc VNREF 0 0.6 0.05 VNIN 0 0.45 0.45
wrdata iref_level.txt i(VSREF) i(VSIN) v(nin)
let temperature_c = v(celsius)[0]
print temperature_c
dc VVIN 0.30 1.00 0.01
wrdata iin_vin.txt i(VSIN)

* NOISE
* one-sided densities of the short-circuit output currents, A/rtHz
noise v(out_iref) VVIN dec 40 1k 100meg
setplot previous
wrdata iref_noise.txt onoise_spectrum
noise v(out_iin) VVIN dec 40 1k 100meg
setplot previous
wrdata iin_noise.txt onoise_spectrum
.endc
.end
