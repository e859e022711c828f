konslopeadc model: comparator input-referred noise a comparison

* Both inputs sit at the crossing level with the comparator enabled and
* released, as in the comparator's own noise deck.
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let rppd_ohm = v(rt)/1e-6
print rppd_ohm

* gain to the gain/latch diode pair at 1 MHz
ac lin 1 1meg 1meg
let cmp_gain = abs(v(xcmp.g1) - v(xcmp.g2))
print cmp_gain

* differential density at the diode pair, V/rtHz
noise v(xcmp.g1, xcmp.g2) Vcp dec 40 1meg 10g
setplot previous
wrdata cmp_noise.txt onoise_spectrum

* rppd must make noise
noise v(rt) Vcp dec 10 1meg 2meg
setplot previous
let rppd_v2_hz = onoise_spectrum[0]^2
print rppd_v2_hz
.endc
.end
