.subckt pulse_ctl DOUT CMP DIS IB_PW RST VDDA VSSA

* INPUT
XMA1p d1 DOUT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA1n d1 DOUT VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2p d2 d1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2n d2 d1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SET: s = DOUT and arm
XMS1p s1 d1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2p s armb s1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1n s d1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2n s armb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET: r = done or RST
XMR1p r1 done VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2p rn RST r1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR1n rn done VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2n rn RST VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3p r rn VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3n r rn VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PULSE LATCH: q = nor(r, qb), qb = nor(s, q)
XMQ1p q1 r VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ2p q qb q1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ1n q r VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; ends the pulse into q's 74 fF of drawn wire
XMQ2n q qb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ3p q3 s VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ4p qb q q3 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ3n qb s VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQ4n qb q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ARM LATCH: cleared by the pulse, set again only once DOUT is low
XMT1p t1 d2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2p seta q t1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT1n seta d2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT2n seta q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT3p t3 q VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4p arm armb t3 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3n arm q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT4n arm armb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT5p t5 seta VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT6p armb arm t5 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT5n armb seta VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT6n armb arm VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT
XMO1p qi q VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO1n qi q VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2p CMP qi VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMO2n CMP qi VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u

* TIMER
* a threshold timer and an RC delay in series: the PMOS threshold is long at
* ss and short at ff, the RC the other way round, so their sum holds the width
XMB1 IB_PW IB_PW VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 ti IB_PW VSSA VSSA sg13_lv_nmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XMB3 vt q ti VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB4 vt q VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCT vt VSSA cap_cmim w=4.3u l=4.3u
* detector against 1 x IB_PW
XMD1 x vt VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2 x q xd VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 xd IB_PW VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4 x qi VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* RC stage, recharged at once through the PMOS
XMZ1 z x VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRZ z zr VSSA rppd w=0.5u l=125u b=0  ; with XCZ and the drawn core's 50 fF on z
XMZ2 zr x VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCZ z VSSA cap_cmim w=6.45u l=6.45u
XMD6p done z VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives done's 42 fF of drawn wire
XMD6n done z VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DIS HOLD
* The hold also follows RST falling: the logic swaps the comparator inputs on
* the same edge that releases RST, and the swap must settle first.
XMN1p n1 q VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2p nqr RST n1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1n nqr q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2n nqr RST VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* RC from rppd and cap_cmim, so the hold tracks the reset time, not the MOS
XRD nqr y VSSA rppd w=0.5u l=128u b=0
XCD y VSSA cap_cmim w=6.3u l=6.3u
XMH1p qd y VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH1n qd y VSSA VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* DIS = RST or q or qd
XMH2p h1 RST VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMH3p h2 q h1 VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMH4p disb qd h2 VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMH2n disb RST VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH3n disb q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH4n disb qd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH5p DIS disb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH5n DIS disb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends pulse_ctl
