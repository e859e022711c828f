comparator input-referred noise per comparison

* ngspice has no periodic noise analysis, so this is a .noise estimate at the
* converting operating point, with both inputs at the crossing level. The
* decision is taken on the gain/latch stage's diode pair (g1, g2), the last
* linear node before the output mirror, so its noise over the whole band,
* divided by the gain at 1 MHz, is the comparison's input-referred noise.
* Each stage's share is the noise at its own output shaped by the response
* from there to the diode pair, less the share of the stages before it.
* Noise below 1 MHz stays put over the few clocks between the two
* comparisons that cancel offset and delay, so it cancels with them.
.param level = 0.25

* SUPPLIES AND INPUTS
Vcmp vddc 0 {vdd}
Vbench vddb 0 {vdd}
Vcp cp 0 dc {level} ac 1
Vcn cn 0 dc {level}
Ven en_cmp 0 {vddd}
Vpd pd 0 0
Vdis dis 0 0
Vsel sel 0 0

* DEVICE UNDER TEST
Xcmp cp cn sel dout dis ib_cmp en_cmp pd vddc 0 comparator
* pulse_ctl input (estimate)
Cdout dout 0 3f

* IB_CMP STAND-IN FOR REF_MIRROR
XPB1 pbc pbc vddb vddb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB2 ib_cmp pbc vddb vddb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IPB pbc 0 2u

* RPPD NOISE CHECK: ONE UNIT FED 1 UA
XRT rt 0 0 rppd w=1u l=16u b=0
IRT 0 rt 1u
Btemp celsius 0 v=temper

.control
set num_threads=1
op
let rtest = v(rt)/1e-6
let kt4 = 4*1.380649e-23*(v(celsius)+273.15)

* gains, and the responses to the diode pair on the noise grid
ac dec 20 1meg 10g
let hpre = v(xcmp.ap) - v(xcmp.an)
let hsecond = v(xcmp.sa) - v(xcmp.sb)
let hlatch = v(xcmp.g1) - v(xcmp.g2)
let wpre = abs(hlatch/hpre)^2
let wsecond = abs(hlatch/hsecond)^2
let preamp_gain = abs(hpre[0])
let total_gain = abs(hlatch[0])
set acplot = $curplot

* preamplifier output, shaped
noise v(xcmp.ap, xcmp.an) Vcp dec 20 1meg 10g
setplot previous
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let y = onoise_spectrum^2*{$acplot}.wpre
let q = mean((y[1,n-1] + y[0,n-2])/2*df)*(n-1)
set qpre = $&q

* second stage output, shaped
noise v(xcmp.sa, xcmp.sb) Vcp dec 20 1meg 10g
setplot previous
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let y = onoise_spectrum^2*{$acplot}.wsecond
let q = mean((y[1,n-1] + y[0,n-2])/2*df)*(n-1)
set qsecond = $&q

* everything at the diode pair
noise v(xcmp.g1, xcmp.g2) Vcp dec 20 1meg 10g
setplot previous
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let y = onoise_spectrum^2
let q = mean((y[1,n-1] + y[0,n-2])/2*df)*(n-1)
set qtotal = $&q

* referred to the input
let g = {$acplot}.total_gain
let vn_uv = sqrt($qtotal)/g*1e6
let vn_preamp_uv = sqrt($qpre)/g*1e6
let vn_second_uv = sqrt($qsecond - $qpre)/g*1e6
let vn_latch_uv = sqrt($qtotal - $qsecond)/g*1e6
let preamp_gain = {$acplot}.preamp_gain
let total_gain = g
print vn_uv vn_preamp_uv vn_second_uv vn_latch_uv preamp_gain total_gain

* rppd must make noise: its density over sqrt(4kT R)
noise v(rt) Vcp lin 1 1meg 1meg
let rppd_noise_ratio = onoise_spectrum^2/(op1.kt4*op1.rtest)
print rppd_noise_ratio

* preamplifier pole
ac dec 50 100k 1g
let gainf = abs(v(xcmp.ap) - v(xcmp.an))
let gthr = gainf[0]/sqrt(2)
meas ac fpole when gainf=gthr fall=1
let preamp_tau_ns = 1e9/(2*pi*fpole)
print preamp_tau_ns
.endc

.end
