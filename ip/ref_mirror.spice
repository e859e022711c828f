.subckt ref_mirror IREF IREF_SW IOFS VSET IB_OPA IB_CMP IB_PW VCASC EN_REF BYP PD VDDA VSSA
Xcore IREF IREF_SW IOFS VSET IB_OPA IB_CMP IB_PW VCASC EN_REF BYP PD VDDA VSSA x x ref_mirror_core
.ends ref_mirror

* The loop bench opens the follower loop between X, the input drain, and XF,
* the follower gate.
.subckt ref_mirror_core IREF IREF_SW IOFS VSET IB_OPA IB_CMP IB_PW VCASC EN_REF BYP PD VDDA VSSA X XF

* CONTROL
XMPDI1 PDB PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPDI2 PDB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBYI1 BYPB BYP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBYI2 BYPB BYP VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMENN1 ENB EN_REF VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN2 ENB PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN3 ENB EN_REF enn VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN4 enn PDB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOOST AND FILTER BYPASS: BYP, EN_REF EDGES
* The gate charge of the I_REF cells changes when EN_REF toggles, far
* more than XCGF can hold to 0.05 %. Each edge therefore closes the filter
* bypass until about 250 ns after the edge pulse, and the loop restores the
* gate line meanwhile. The boost runs with BYP alone, because its end moves
* the follower's Vgs, and the gate line with it, for some 200 ns.
XRED EN_REF end0 VSSA rppd w=0.5u l=500u b=0  ; EN_REF edge detector, about 150 ns
XCED end0 VSSA cap_cmim w=26u l=26u
XMED1P endb end0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMED1N endb end0 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMED2P end endb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMED2N end endb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMED3P enb1 EN_REF VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMED3N enb1 EN_REF VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMX1P1 t1 EN_REF VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1P2 t1 endb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1N1 t1 EN_REF nX1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1N2 nX1 endb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2P1 t2 enb1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2P2 t2 end VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2N1 t2 enb1 nX2 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2N2 nX2 end VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX3P1 edge t1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX3P2 edge t2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX3N1 edge t1 nX3 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX3N2 nX3 t2 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBS1P1 pBS1 BYP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS1P2 BSTB edge pBS1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS1N1 BSTB BYP VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBS1N2 BSTB edge VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBS2P BST BSTB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBS2N BST BSTB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBDU bstd BSTB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; hold: charged with BST, then run down
XRBD bstd bdr VSSA rppd w=0.5u l=640u b=0  ; TG opens about 250 ns after the request ends
XMBDD bdr BSTB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCBD bstd VSSA cap_cmim w=30u l=30u
XMBS3P1 pBS3 BST VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS3P2 bstlb bstd pBS3 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS3N1 bstlb BST VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBS3N2 bstlb bstd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBS4P BSTL bstlb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBS4N BSTL bstlb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT LEG
* An NMOS follower from the drain node x drives the gate line G, so the
* loop and not the 5 uA alone charges the gate capacitance at wake-up.
XRIN VDDA sIN VSSA rppd w=1u l=128u b=0
XMIN din G sIN VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; unit: 5 uA, 0.17 V across its rppd
XMINC x VCB din VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; input drain held like the I_OFS and VSET legs
XMINS x PDB IREF VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXPU x PDBD VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; also the pin's precharge; long, as its leakage is input current
XMFOL VDDA XF G VSSA sg13_lv_nmos w=80u l=0.5u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u  ; closes the diode loop; wide for a low Vgs
XRSN G sn VSSA rppd w=0.5u l=480u b=0  ; follower sink, 2 uA
XMSNS sn PDB VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSB G sb VSSA rppd w=1u l=45u b=0  ; boost sink, 50 uA while BYP
XMSBS sb BYP VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCX x VSSA cap_cmim w=10u l=10u  ; keeps the pin node the dominant pole
XMINK IREF PD VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pin clamp in power-down; long, as its leakage is input current
XMGPU G PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATE FILTER
* The input cell's noise reaches I_REF multiplied by 36 in power, so
* I_REF and I_OFS take their gates from GF.
XRGF G GF VSSA rppd w=0.5u l=630u b=0  ; 330 kohm: its drop from the cells' gate leakage stays below 0.3 mV
XCGF VDDA GF cap_cmim w=100u l=100u  ; 15 pF, 32 kHz with XRGF
XRGZ G gz VSSA rppd w=0.5u l=6.3u b=0  ; 3.3 kohm: a zero with XCGF while bypassed
XMGFN gz BSTL GF VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bypass, small for little charge
XMGFP gz bstlb GF VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGFU GF PDB VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* I_REF
XRR1 VDDA sR1 VSSA rppd w=1u l=128u b=0
XMR1 dref GF sR1 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRR2 VDDA sR2 VSSA rppd w=1u l=128u b=0
XMR2 dref GF sR2 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRR3 VDDA sR3 VSSA rppd w=1u l=128u b=0
XMR3 dref GF sR3 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRR4 VDDA sR4 VSSA rppd w=1u l=128u b=0
XMR4 dref GF sR4 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRR5 VDDA sR5 VSSA rppd w=1u l=128u b=0
XMR5 dref GF sR5 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRR6 VDDA sR6 VSSA rppd w=1u l=128u b=0
XMR6 dref GF sR6 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMREN IREF_SW ENB dref VDDA sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; drain gate; GF stays on its cap

* CASCODE BIAS
XRCB tcb sCB VSSA rppd w=1u l=256u b=0
XMCB VCB VCB sCB VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; narrow: VCB sits one overdrive below the cascode sources
XMCBS tcb PD VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBIAS VCB VSSA VSSA rppd w=0.5u l=240u b=0

* I_OFS
XRO1 VDDA sO1 VSSA rppd w=1u l=128u b=0
XMO1 dofs GF sO1 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRO2 VDDA sO2 VSSA rppd w=1u l=128u b=0
XMO2 dofs GF sO2 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRO3 VDDA sO3 VSSA rppd w=1u l=581.818u b=0
XMO3 dofs GF sO3 VDDA sg13_lv_pmos w=1.76u l=2u ng=1 as=0.5984p ad=0.5984p ps=4.2u pd=4.2u
XMOC IOFS VCB dofs VDDA sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; same current density as XMSC and XMINC

* BIAS OUTPUTS
XRBA VDDA sBA VSSA rppd w=1u l=320u b=0
XMBA IB_OPA G sBA VDDA sg13_lv_pmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XRBC VDDA sBC VSSA rppd w=1u l=320u b=0
XMBC IB_CMP G sBC VDDA sg13_lv_pmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XRBP VDDA sBP VSSA rppd w=1u l=640u b=0
XMBP IB_PW G sBP VDDA sg13_lv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* VCASC
XRVC VDDA sVC VSSA rppd w=1u l=256u b=0
XMVC VCASC G sVC VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCAS VCASC VSSA VSSA rppd w=1u l=210u b=0  ; VCASC near 0.14 V, switch sources near 0.65 V
XCVC VCASC VSSA cap_cmim w=50u l=50u  ; absorbs switch-driver kicks

* VSET
XMSTS tset PD VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; same density as XMFTS
XRS tset sS VSSA rppd w=1u l=128u b=0
XMS dset G sS VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC vraw VCB dset VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRS1 vraw rs1 VSSA rppd w=1u l=16u b=0
XRS2 rs1 rs2 VSSA rppd w=1u l=16u b=0
XRS3 rs2 rs3 VSSA rppd w=1u l=16u b=0
XRS4 rs3 rs4 VSSA rppd w=1u l=16u b=0
XRS5 rs4 rs5 VSSA rppd w=1u l=16u b=0
XRS6 rs5 rs6 VSSA rppd w=1u l=16u b=0
XRS7 rs6 rs7 VSSA rppd w=1u l=16u b=0
XRS8 rs7 rs8 VSSA rppd w=1u l=16u b=0
XRS9 rs8 rs9 VSSA rppd w=1u l=16u b=0
XRS10 rs9 rs10 VSSA rppd w=1u l=16u b=0
XRS11 rs10 rs11 VSSA rppd w=1u l=16u b=0
XRS12 rs11 rs12 VSSA rppd w=1u l=16u b=0
XRS13 rs12 rs13 VSSA rppd w=1u l=16u b=0
XRS14 rs13 rs14 VSSA rppd w=1u l=16u b=0
XRS15 rs14 rs15 VSSA rppd w=1u l=16u b=0
XRS16 rs15 rs16 VSSA rppd w=1u l=16u b=0
XRS17 rs16 rs17 VSSA rppd w=1u l=16u b=0
XRS18 rs17 rs18 VSSA rppd w=1u l=16u b=0
XRS19 rs18 rs19 VSSA rppd w=1u l=16u b=0
XRS20 rs19 rs20 VSSA rppd w=1u l=16u b=0
XRS21 rs20 rs21 VSSA rppd w=1u l=16u b=0
XRS22 rs21 rs22 VSSA rppd w=1u l=16u b=0
XRS23 rs22 rs23 VSSA rppd w=1u l=16u b=0
XRS24 rs23 rs24 VSSA rppd w=1u l=16u b=0
XRS25 rs24 rs25 VSSA rppd w=1u l=16u b=0
XRS26 rs25 rs26 VSSA rppd w=1u l=16u b=0
XRS27 rs26 rs27 VSSA rppd w=1u l=16u b=0
XRS28 rs27 rs28 VSSA rppd w=1u l=16u b=0
XRS29 rs28 rs29 VSSA rppd w=1u l=16u b=0
XRS30 rs29 rs30 VSSA rppd w=1u l=16u b=0
XRS31 rs30 rs31 VSSA rppd w=1u l=16u b=0
XRS32 rs31 rs32 VSSA rppd w=1u l=16u b=0
XRS33 rs32 rs33 VSSA rppd w=1u l=16u b=0
XRS34 rs33 VSSA VSSA rppd w=1u l=16u b=0
XRF vraw VSET VSSA rppd w=0.5u l=640u b=0  ; with XCF: pole near 21 kHz
XCF VSET VSSA cap_cmim w=103u l=103u  ; 16 pF, sets kT/C

* VSET FAST CHARGE
* While BYP is high, 30 unit cells drive R_set/30 and charge XCF through
* a transmission gate. Their mismatch to the VSET cell sets VSET's error
* at the first sample, because XRF and XCF then take over at 7.5 us.
* The gate's leakage at fast_hot flows through XRF once BYP falls, so its
* NMOS is narrow and its PMOS long.
* With fewer cells XCF is still short of its level when BYP falls, and with
* more it takes on the offset that the boost leaves on G. The cells' gates
* join G only while BYP is high: otherwise their capacitance on the
* follower's output would take the loop's phase margin at slow_cold.
XMGBN G BYP GB VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGBP G BYPB GB VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGBU GB BYP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cells off
XMFTS tfast BYPB VDDA VDDA sg13_lv_pmos w=300u l=0.13u ng=30 as=102p ad=102p ps=600.7u pd=600.7u  ; top switch; XMSTS matches its drop
XRF1 tfast sF1 VSSA rppd w=1u l=128u b=0
XMF1 dfast GB sF1 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF2 tfast sF2 VSSA rppd w=1u l=128u b=0
XMF2 dfast GB sF2 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF3 tfast sF3 VSSA rppd w=1u l=128u b=0
XMF3 dfast GB sF3 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF4 tfast sF4 VSSA rppd w=1u l=128u b=0
XMF4 dfast GB sF4 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF5 tfast sF5 VSSA rppd w=1u l=128u b=0
XMF5 dfast GB sF5 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF6 tfast sF6 VSSA rppd w=1u l=128u b=0
XMF6 dfast GB sF6 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF7 tfast sF7 VSSA rppd w=1u l=128u b=0
XMF7 dfast GB sF7 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF8 tfast sF8 VSSA rppd w=1u l=128u b=0
XMF8 dfast GB sF8 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF9 tfast sF9 VSSA rppd w=1u l=128u b=0
XMF9 dfast GB sF9 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF10 tfast sF10 VSSA rppd w=1u l=128u b=0
XMF10 dfast GB sF10 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF11 tfast sF11 VSSA rppd w=1u l=128u b=0
XMF11 dfast GB sF11 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF12 tfast sF12 VSSA rppd w=1u l=128u b=0
XMF12 dfast GB sF12 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF13 tfast sF13 VSSA rppd w=1u l=128u b=0
XMF13 dfast GB sF13 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF14 tfast sF14 VSSA rppd w=1u l=128u b=0
XMF14 dfast GB sF14 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF15 tfast sF15 VSSA rppd w=1u l=128u b=0
XMF15 dfast GB sF15 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF16 tfast sF16 VSSA rppd w=1u l=128u b=0
XMF16 dfast GB sF16 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF17 tfast sF17 VSSA rppd w=1u l=128u b=0
XMF17 dfast GB sF17 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF18 tfast sF18 VSSA rppd w=1u l=128u b=0
XMF18 dfast GB sF18 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF19 tfast sF19 VSSA rppd w=1u l=128u b=0
XMF19 dfast GB sF19 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF20 tfast sF20 VSSA rppd w=1u l=128u b=0
XMF20 dfast GB sF20 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF21 tfast sF21 VSSA rppd w=1u l=128u b=0
XMF21 dfast GB sF21 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF22 tfast sF22 VSSA rppd w=1u l=128u b=0
XMF22 dfast GB sF22 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF23 tfast sF23 VSSA rppd w=1u l=128u b=0
XMF23 dfast GB sF23 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF24 tfast sF24 VSSA rppd w=1u l=128u b=0
XMF24 dfast GB sF24 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF25 tfast sF25 VSSA rppd w=1u l=128u b=0
XMF25 dfast GB sF25 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF26 tfast sF26 VSSA rppd w=1u l=128u b=0
XMF26 dfast GB sF26 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF27 tfast sF27 VSSA rppd w=1u l=128u b=0
XMF27 dfast GB sF27 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF28 tfast sF28 VSSA rppd w=1u l=128u b=0
XMF28 dfast GB sF28 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF29 tfast sF29 VSSA rppd w=1u l=128u b=0
XMF29 dfast GB sF29 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF30 tfast sF30 VSSA rppd w=1u l=128u b=0
XMF30 dfast GB sF30 VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMFC vfast VCB dfast VDDA sg13_lv_pmos w=240u l=0.5u ng=30 as=81.6p ad=81.6p ps=480.7u pd=480.7u  ; 30 fingers of XMSC
XRFA1 vfast rfa1 VSSA rppd w=1u l=18.133u b=0  ; R_set/30 from 4 x 4 units, each 34/30 of a chain unit, for matching
XRFA2 vfast rfa1 VSSA rppd w=1u l=18.133u b=0
XRFA3 vfast rfa1 VSSA rppd w=1u l=18.133u b=0
XRFA4 vfast rfa1 VSSA rppd w=1u l=18.133u b=0
XRFA5 rfa1 rfa2 VSSA rppd w=1u l=18.133u b=0
XRFA6 rfa1 rfa2 VSSA rppd w=1u l=18.133u b=0
XRFA7 rfa1 rfa2 VSSA rppd w=1u l=18.133u b=0
XRFA8 rfa1 rfa2 VSSA rppd w=1u l=18.133u b=0
XRFA9 rfa2 rfa3 VSSA rppd w=1u l=18.133u b=0
XRFA10 rfa2 rfa3 VSSA rppd w=1u l=18.133u b=0
XRFA11 rfa2 rfa3 VSSA rppd w=1u l=18.133u b=0
XRFA12 rfa2 rfa3 VSSA rppd w=1u l=18.133u b=0
XRFA13 rfa3 VSSA VSSA rppd w=1u l=18.133u b=0
XRFA14 rfa3 VSSA VSSA rppd w=1u l=18.133u b=0
XRFA15 rfa3 VSSA VSSA rppd w=1u l=18.133u b=0
XRFA16 rfa3 VSSA VSSA rppd w=1u l=18.133u b=0
XMFTN vfast BYP VSET VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFTP vfast BYPB VSET VDDA sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; carries the charge at slow_cold

* PIN PRECHARGE
* XMXPU holds x, and through XMINS the pin, at VDDA for about 20 ns after
* PD falls. The loop then wakes from above whatever the pin's capacitance,
* instead of taking the pin's charge from x while G runs low.
XRPD PDB pdr VSSA rppd w=0.5u l=190u b=0  ; 100 kohm
XCPD pdr VSSA cap_cmim w=14u l=14u  ; 0.3 pF
XMPR1P pdrb pdr VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR1N pdrb pdr VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPR2P PDBD pdrb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2N PDBD pdrb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ref_mirror_core
