* LIBERTY FIGURES FOR THE CORNER
* sg13g2_dfrbpq_1, the flip-flop that every register of lavra_ctrl maps to,
* from the kit's Liberty: typ 1p20V 25C, slow 1p08V 125C, fast 1p32V m40C.
* Clock to Q and the Q transitions come from the CLK to Q tables at a clock
* transition of 0.0966 ns and a load of 0.0234 pF (an sg13g2_buf_2 input of
* 2.6 fF with its wiring). d_cosim has one delay, so it takes the larger of
* cell_rise and cell_fall. The decision bridge waits for the D setup time
* (setup_rising, D and CLK transitions 0.0186 ns), so a decision that a real
* flip-flop would miss is missed here too.
.param lavra_slow = {vdd < 1.14}
.param lavra_fast = {vdd > 1.26}
.param lavra_clk_q = {lavra_slow ? 0.3879n : (lavra_fast ? 0.1775n : 0.2596n)}
.param lavra_q_rise = {lavra_slow ? 0.1594n : (lavra_fast ? 0.0664n : 0.1031n)}
.param lavra_q_fall = {lavra_slow ? 0.1297n : (lavra_fast ? 0.0540n : 0.0787n)}
.param lavra_setup_rise = {lavra_slow ? 0.1907n : (lavra_fast ? 0.0758n : 0.1125n)}
.param lavra_setup_fall = {lavra_slow ? 0.1785n : (lavra_fast ? 0.0685n : 0.1125n)}

* INPUTS
* The bench pins reach the flip-flops with no delay of their own.
alavra_pins [clk rst_n mode] [lavra_clk_d lavra_rst_n_d lavra_mode_d] lavra_pin_bridge
.model lavra_pin_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

xlavra_dout_load lavra_dout_buffered dout vddd vss sg13g2_buf_1 $ dout drives one cell input, as on chip
alavra_decision [lavra_dout_buffered] [lavra_decision_d] lavra_decision_bridge
.model lavra_decision_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay={lavra_setup_rise} fall_delay={lavra_setup_fall}

* RTL
* Output order: pa_n13 .. pa_n0, pb_n13 .. pb_n0, sample_a, sample_b, mux_a,
* mux_b, ref_b, vref_on (see benches/lavra_cosim.v).
alavra_logic [lavra_clk_d lavra_rst_n_d lavra_mode_d lavra_decision_d]
+ [lavra_pa_n13_d lavra_pa_n12_d lavra_pa_n11_d lavra_pa_n10_d lavra_pa_n9_d lavra_pa_n8_d
+ lavra_pa_n7_d lavra_pa_n6_d lavra_pa_n5_d lavra_pa_n4_d lavra_pa_n3_d lavra_pa_n2_d
+ lavra_pa_n1_d lavra_pa_n0_d lavra_pb_n13_d lavra_pb_n12_d lavra_pb_n11_d lavra_pb_n10_d
+ lavra_pb_n9_d lavra_pb_n8_d lavra_pb_n7_d lavra_pb_n6_d lavra_pb_n5_d lavra_pb_n4_d
+ lavra_pb_n3_d lavra_pb_n2_d lavra_pb_n1_d lavra_pb_n0_d lavra_sample_a_d lavra_sample_b_d
+ lavra_mux_a_d lavra_mux_b_d lavra_ref_b_d lavra_vref_on_d] lavra_logic_model
.model lavra_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lavra_cosim.vvp"]
+ delay={lavra_clk_q}

* OUTPUTS
alavra_out [lavra_pa_n13_d lavra_pa_n12_d lavra_pa_n11_d lavra_pa_n10_d lavra_pa_n9_d
+ lavra_pa_n8_d lavra_pa_n7_d lavra_pa_n6_d lavra_pa_n5_d lavra_pa_n4_d lavra_pa_n3_d
+ lavra_pa_n2_d lavra_pa_n1_d lavra_pa_n0_d lavra_pb_n13_d lavra_pb_n12_d lavra_pb_n11_d
+ lavra_pb_n10_d lavra_pb_n9_d lavra_pb_n8_d lavra_pb_n7_d lavra_pb_n6_d lavra_pb_n5_d
+ lavra_pb_n4_d lavra_pb_n3_d lavra_pb_n2_d lavra_pb_n1_d lavra_pb_n0_d lavra_sample_a_d
+ lavra_sample_b_d lavra_mux_a_d lavra_mux_b_d lavra_ref_b_d lavra_vref_on_d]
+ [lavra_pa_n13_q lavra_pa_n12_q lavra_pa_n11_q lavra_pa_n10_q lavra_pa_n9_q lavra_pa_n8_q
+ lavra_pa_n7_q lavra_pa_n6_q lavra_pa_n5_q lavra_pa_n4_q lavra_pa_n3_q lavra_pa_n2_q
+ lavra_pa_n1_q lavra_pa_n0_q lavra_pb_n13_q lavra_pb_n12_q lavra_pb_n11_q lavra_pb_n10_q
+ lavra_pb_n9_q lavra_pb_n8_q lavra_pb_n7_q lavra_pb_n6_q lavra_pb_n5_q lavra_pb_n4_q
+ lavra_pb_n3_q lavra_pb_n2_q lavra_pb_n1_q lavra_pb_n0_q lavra_sample_a_q lavra_sample_b_q
+ lavra_mux_a_q lavra_mux_b_q lavra_ref_b_q lavra_vref_on_q] lavra_out_bridge
.model lavra_out_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise={lavra_q_rise} t_fall={lavra_q_fall}

* DRIVERS
xlavra_pa_n13 pa_n13 lavra_pa_n13_q vddd vss sg13g2_buf_2
xlavra_pa_n12 pa_n12 lavra_pa_n12_q vddd vss sg13g2_buf_2
xlavra_pa_n11 pa_n11 lavra_pa_n11_q vddd vss sg13g2_buf_2
xlavra_pa_n10 pa_n10 lavra_pa_n10_q vddd vss sg13g2_buf_2
xlavra_pa_n9 pa_n9 lavra_pa_n9_q vddd vss sg13g2_buf_2
xlavra_pa_n8 pa_n8 lavra_pa_n8_q vddd vss sg13g2_buf_2
xlavra_pa_n7 pa_n7 lavra_pa_n7_q vddd vss sg13g2_buf_2
xlavra_pa_n6 pa_n6 lavra_pa_n6_q vddd vss sg13g2_buf_2
xlavra_pa_n5 pa_n5 lavra_pa_n5_q vddd vss sg13g2_buf_2
xlavra_pa_n4 pa_n4 lavra_pa_n4_q vddd vss sg13g2_buf_2
xlavra_pa_n3 pa_n3 lavra_pa_n3_q vddd vss sg13g2_buf_2
xlavra_pa_n2 pa_n2 lavra_pa_n2_q vddd vss sg13g2_buf_2
xlavra_pa_n1 pa_n1 lavra_pa_n1_q vddd vss sg13g2_buf_2
xlavra_pa_n0 pa_n0 lavra_pa_n0_q vddd vss sg13g2_buf_2
xlavra_pb_n13 pb_n13 lavra_pb_n13_q vddd vss sg13g2_buf_2
xlavra_pb_n12 pb_n12 lavra_pb_n12_q vddd vss sg13g2_buf_2
xlavra_pb_n11 pb_n11 lavra_pb_n11_q vddd vss sg13g2_buf_2
xlavra_pb_n10 pb_n10 lavra_pb_n10_q vddd vss sg13g2_buf_2
xlavra_pb_n9 pb_n9 lavra_pb_n9_q vddd vss sg13g2_buf_2
xlavra_pb_n8 pb_n8 lavra_pb_n8_q vddd vss sg13g2_buf_2
xlavra_pb_n7 pb_n7 lavra_pb_n7_q vddd vss sg13g2_buf_2
xlavra_pb_n6 pb_n6 lavra_pb_n6_q vddd vss sg13g2_buf_2
xlavra_pb_n5 pb_n5 lavra_pb_n5_q vddd vss sg13g2_buf_2
xlavra_pb_n4 pb_n4 lavra_pb_n4_q vddd vss sg13g2_buf_2
xlavra_pb_n3 pb_n3 lavra_pb_n3_q vddd vss sg13g2_buf_2
xlavra_pb_n2 pb_n2 lavra_pb_n2_q vddd vss sg13g2_buf_2
xlavra_pb_n1 pb_n1 lavra_pb_n1_q vddd vss sg13g2_buf_2
xlavra_pb_n0 pb_n0 lavra_pb_n0_q vddd vss sg13g2_buf_2
xlavra_sample_a sample_a lavra_sample_a_q vddd vss sg13g2_buf_2
xlavra_sample_b sample_b lavra_sample_b_q vddd vss sg13g2_buf_2
xlavra_mux_a mux_a lavra_mux_a_q vddd vss sg13g2_buf_2
xlavra_mux_b mux_b lavra_mux_b_q vddd vss sg13g2_buf_2
xlavra_ref_b ref_b lavra_ref_b_q vddd vss sg13g2_buf_2
xlavra_vref_on vref_on lavra_vref_on_q vddd vss sg13g2_buf_2
