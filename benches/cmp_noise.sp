comparator input-referred noise per comparison

* The comparison is taken at the preamplifier output (ap - an) with both inputs
* at the crossing level. Its noise is integrated from 1 MHz to 10 GHz, which
* covers the preamplifier pole many times over, and divided by the gain at
* 1 MHz. Below 1 MHz, flicker noise stays put over the few clocks between the
* two comparisons that cancel offset and delay, so it cancels with them.
.param level = 0.25

Vcmp vddc 0 {vdd}
Vbench vddb 0 {vdd}
Vcp cp 0 dc {level} ac 1
Vcn cn 0 dc {level}
Ven en_cmp 0 {vddd}
Vpd pd 0 0
Vdis dis 0 0
Xcmp cp cn 0 dout dis ib_cmp en_cmp pd vddc 0 comparator
* pulse_ctl input (estimate)
Cdout dout 0 3f

* IB_CMP stand-in for ref_mirror
XPB1 pbc pbc vddb vddb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB2 ib_cmp pbc vddb vddb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IPB pbc 0 2u

* rppd noise check: a lone unit fed 1 uA
XRT rt 0 0 rppd w=1u l=16u b=0
IRT 0 rt 1u
Btemp celsius 0 v=temper

.control
set num_threads=1
op
let rtest = v(rt)/1e-6
let kt4 = 4*1.380649e-23*(v(celsius)+273.15)
ac lin 1 1meg 1meg
let gain = abs(v(xcmp.ap) - v(xcmp.an))
let gthr = gain/sqrt(2)
noise v(xcmp.ap, xcmp.an) Vcp dec 50 1meg 10g
let vn_uv = noise2.onoise_total/ac1.gain*1e6
let vn_density_nv = noise1.onoise_spectrum[0]/ac1.gain*1e9
echo "vn_uv = $&vn_uv"
echo "vn_density_nv = $&vn_density_nv"
noise v(rt) Vcp lin 1 1meg 1meg
let rppd_noise_ratio = onoise_spectrum^2/(op1.kt4*op1.rtest)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "preamp_gain = $&ac1.gain"
ac dec 50 100k 1g
let gainf = abs(v(xcmp.ap) - v(xcmp.an))
meas ac fpole when gainf=$&ac1.gthr fall=1
let preamp_tau_ns = 1e9/(2*pi*fpole)
echo "preamp_tau_ns = $&preamp_tau_ns"
.endc

.end
