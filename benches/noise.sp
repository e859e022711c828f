konslopeadc noise: .noise estimate of the integrating currents and the comparator, referred to the input

* ngspice has no periodic noise analysis: each term is a .noise spectrum of
* the blocks at their converting operating point, weighted by the window over
* which the converter integrates it.

* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
IREFB iref 0 5u
RIREFB iref 0 100meg
VENR en_ref 0 {vddd}
VENC en_cmp 0 {vddd}
VBYP byp 0 0
VPD pd 0 0
VDIS dis 0 0

Xref iref iref_sw iofs vset ib_opa ib_cmp ib_pw vcasc en_ref byp pd vdda 0 ref_mirror
* pulse_ctl's bias input
XNPW ib_pw ib_pw 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* I_REF THROUGH AN ON STEERING SWITCH INTO A HELD NODE
XSW dref vcasc iref_sw iref_sw sg13_lv_pmos w=8u l=0.3u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VSREF dref nref 0
VNREF nref 0 0.25
HIREF out_iref 0 VSREF 1

* I_IN PATH: R_in, op-amp, output PMOS, I_OFS and VSET
VVIN vin_src 0 dc 0.65 ac 1
RVIN vin_src vin 100
Xvi vin vset iofs iout ib_opa pd vdda 0 vi_conv
VSIN iout nin 0
VNIN nin 0 0.25
HIIN out_iin 0 VSIN 1

* COMPARATOR AT A MID-SPAN CROSSING
VCP cp 0 dc 0.25 ac 1
VCN cn 0 0.25
Xcmp cp cn 0 dout dis ib_cmp en_cmp pd vdda 0 comparator
* estimate: pulse_ctl input
CDOUT dout 0 3f

* INTEGRATING CAPACITOR, FOR V_FS
Xcaps c1 c2 0 int_caps
VC1 c1 0 dc 0.25 ac 1
VC2 c2 0 0.25

* RPPD NOISE CHECK: ONE UNIT FED 1 UA
XRT rt 0 0 rppd w=1u l=16u b=0
IRT 0 rt 1u
BTEMP celsius 0 v=temper

.control
set num_threads=1
set period = 50n

* operating point, input gain, capacitance
op
set iref = $&i(VSREF)
set iin0 = $&i(VSIN)
set rtest = $&v(rt)
set celsius = $&v(celsius)
alter VVIN dc=0.66
op
let g = abs(abs(i(VSIN)) - abs($iin0))/0.01
set gain = $&g
alter VVIN dc=0.65
ac lin 1 1meg 1meg
let c = abs(i(VC1))/(2*pi*1e6)
let vfs = abs($iref)*$period/c
set vfs = $&vfs
set cfarad = $&c
let cg = abs(v(xcmp.g1) - v(xcmp.g2))
set cmpgain = $&cg
let lsbc = 2048*$gain/abs($iref)*0.5/1024
set lsbcodes = $&lsbc

* window weight: the charge of a current integrated over tw
* sigma_q^2 = integral S(f) tw^2 sinc^2(pi f tw) df
* I_IN: the 4-clock sample
noise v(out_iin) VVIN dec 20 1k 1g
setplot previous
let tw = 4*$period
let x = pi*frequency*tw
let y = onoise_spectrum^2*(sin(x)/x)^2*tw^2
let n = length(frequency)
let q2 = mean((y[1,n-1]+y[0,n-2])/2*(frequency[1,n-1]-frequency[0,n-2]))*(n-1)
let r = 2048*sqrt(q2)/(4*$period*abs($iref))
set iincodes = $&r

* VSET alone, through the input gain, over the same window
noise v(vset) VVIN dec 20 1k 1g
let r = onoise_total*1e6
set vsetuv = $&r
setplot previous
let tw = 4*$period
let x = pi*frequency*tw
let y = (onoise_spectrum*$gain)^2*(sin(x)/x)^2*tw^2
let n = length(frequency)
let q2 = mean((y[1,n-1]+y[0,n-2])/2*(frequency[1,n-1]-frequency[0,n-2]))*(n-1)
let r = 2048*sqrt(q2)/(4*$period*abs($iref))
set vsetcodes = $&r

* I_REF: its spectrum, which the post script weights by the conversion's
* windows (white part) and by the code (slow part)
noise v(out_iref) VVIN dec 20 1k 1g
setplot previous
wrdata iref_noise.txt onoise_spectrum

* comparator: noise above 1 MHz at the gain/latch stage's diode pair, the
* last linear node, over the gain to it at 1 MHz, so every stage counts;
* slower noise is common to the comparisons that cancel delay and offset.
* Each voltage-to-time error enters twice: weight 8/3 in power.
noise v(xcmp.g1, xcmp.g2) VCP dec 20 1meg 10g
let vn = onoise_total/$cmpgain
set cmpv = $&vn

* rppd must make noise: its density over sqrt(4kT R)
noise v(rt) VVIN dec 10 1meg 2meg
setplot previous
let r = onoise_spectrum[0]/sqrt(4*1.380649e-23*($celsius+273.15)*$rtest/1e-6)
set rppdratio = $&r

* referred to the input at this corner's gain; the codes of 3, 50 and 97 %
let iin_path_lsb = $iincodes/$lsbcodes
let vset_lsb = $vsetcodes/$lsbcodes
let cmp_lsb = 512*$cmpv*sqrt(8/3)/$vfs/$lsbcodes
let iref_a = $iref
let c_f = $cfarad
let celsius = $celsius
let code_03 = 2048*(abs($iin0) - 0.235*$gain)/abs($iref)
let code_50 = 2048*abs($iin0)/abs($iref)
let code_97 = 2048*(abs($iin0) + 0.235*$gain)/abs($iref)
let cmp_uv = $cmpv*1e6
let vset_uv = $vsetuv
let vfs_mv = $vfs*1e3
let codes_per_lsb = $lsbcodes
let rppd_noise_ratio = $rppdratio
print iin_path_lsb vset_lsb cmp_lsb cmp_uv vset_uv vfs_mv codes_per_lsb rppd_noise_ratio
print iref_a c_f celsius code_03 code_50 code_97
.endc
.end
