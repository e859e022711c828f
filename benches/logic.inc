* Supplies, clock, pins and the logic through d_cosim, for the decks that run conversions
* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCK: 20 MHz, 1 ns edges through 50 ohm into the logic's clock pin
* Each edge has a corner at mid-swing, just above the bridge threshold, so
* ngspice takes a time point there and the logic sees every edge at the same
* place; between corners the bridge fires wherever a step lands, up to 0.5 ns
* late, which moved codes by several LSB.
* The deck puts bursts of np clocks (0: without end) from td on in series
* into clk_src. A stopped clock leaves no breakpoints, so a deck can wait for
* the analog to settle at few time points.
.subckt clock_burst OUT REF td=0 np=0
VLOW mid REF pulse(0 {vddd/2} {td} 0.5n 0.5n 25n 50n {np})
VHIGH OUT mid pulse(0 {vddd/2} {td+0.5n} 0.5n 0.5n 24n 50n {np})
.ends clock_burst
RCLK clk_src clk 50
* estimate: clock pin and its wire
CCLK clk 0 10f

* PINS FROM THE BENCH: 1 ns edges through 50 ohm
RPD pd_src pd 50
REN en_src en 50
CPD pd 0 20f
CEN en 0 5f

* LOGIC
* Bridges switch in 100 ps; their 1 ns default delays are set to 10 ps.
.model logic_in adc_bridge(in_low={0.49*vddd} in_high={0.49*vddd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p)
.model logic d_cosim(simulation="$ROOT/build/cosim/konslope_cosim.so" delay=10p)
Ain [pd en cmp clk] [d_pd d_en d_cmp d_clk] logic_in
Alogic [d_pd d_en d_cmp d_clk] [d_ovr d_valid d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_byp d_en_cmp d_en_ref d_rst_cmp d_rst2 d_rst1 d_sel d_ref_on d_in_on] logic
Aout [d_in_on d_ref_on d_sel d_rst1 d_rst2 d_rst_cmp d_en_ref d_en_cmp d_byp]
+ [in_on_l ref_on_l sel_l rst1_l rst2_l rst_cmp_l en_ref_l en_cmp_l byp_l] logic_out
* The logic's controls reach the analog blocks through 0 V sources, so the
* power bench can take the charge that the logic's output cells deliver.
Vl_in_on in_on_l in_on 0
Vl_ref_on ref_on_l ref_on 0
Vl_sel sel_l sel 0
Vl_rst1 rst1_l rst1 0
Vl_rst2 rst2_l rst2 0
Vl_rst_cmp rst_cmp_l rst_cmp 0
Vl_en_ref en_ref_l en_ref 0
Vl_en_cmp en_cmp_l en_cmp 0
Vl_byp byp_l byp 0
Acode [d_ovr d_valid d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [ovr valid q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] logic_out
