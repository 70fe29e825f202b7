.subckt lavra_core vin vref clk trim0 trim1 trim2 trim3 trim4
+ pa_n0 pa_n1 pa_n2 pa_n3 pa_n4 pa_n5 pa_n6 pa_n7 pa_n8 pa_n9 pa_n10 pa_n11 pa_n12 pa_n13
+ pb_n0 pb_n1 pb_n2 pb_n3 pb_n4 pb_n5 pb_n6 pb_n7 pb_n8 pb_n9 pb_n10 pb_n11 pb_n12 pb_n13
+ sample_a sample_b mux_a mux_b ref_b vref_on dout vdda vddd vss

* INPUT GATES
xgate_a vin top_a sample_a vdda vss lavra_tgate wn=2u wp=4u l=0.13u
xgate_b vin top_b sample_b vdda vss lavra_tgate wn=2u wp=4u l=0.13u

* ARRAYS
xdac top_a top_b
+ pa_n0 pa_n1 pa_n2 pa_n3 pa_n4 pa_n5 pa_n6 pa_n7 pa_n8 pa_n9 pa_n10 pa_n11 pa_n12 pa_n13
+ pb_n0 pb_n1 pb_n2 pb_n3 pb_n4 pb_n5 pb_n6 pb_n7 pb_n8 pb_n9 pb_n10 pb_n11 pb_n12 pb_n13
+ vdda vss lavra_cdac

* COMPARATOR INPUT SWITCHES
* comp_in and comp_ref carry the same three switches each, so kickback and
* injection reach both comparator inputs alike.
xmux_a top_a comp_in mux_a_on vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xmux_b top_b comp_in mux_b_on vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xreset vref comp_in reset_on vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xref_a top_a comp_ref vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u  $ held off, matches mux_a on top_a
xref_b top_b comp_ref ref_b vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xvref_copy vref comp_ref vref_on vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u

* RESET INTERLOCK
* A mux closes only once the reset gate's enable has fallen, and the reset
* gate turns on only once both mux enables have fallen. Routed skew between
* the logic's outputs can then no longer bleed the held sample into vref.
xmux_a_n mux_a_n mux_a vddd vss sg13g2_inv_1
xmux_b_n mux_b_n mux_b vddd vss sg13g2_inv_1
xreset_on reset_on mux_a mux_b mux_a_on mux_b_on vddd vss sg13g2_nor4_1
xmux_a_on mux_a_on mux_a_n reset_on vddd vss sg13g2_nor2_1
xmux_b_on mux_b_on mux_b_n reset_on vddd vss sg13g2_nor2_1

* COMPARATOR AND CLOCK
xclk_buf clk_cmp clk vdda vss sg13g2_buf_4  $ drives the comparator's clock tree
xcmp comp_in comp_ref clk_cmp trim0 trim1 trim2 trim3 trim4 dout vdda vss lavra_comparator

* VREF DECOUPLING
* 36.4 x 36.4 um of cap_cmim at 1.5 fF/um2 gives 2.0 pF at tt.
xdecap vref vss cap_cmim w=36.4u l=36.4u

* WIRE LOADS
cw_comp_in comp_in vss 6f  $ three switches and 40 um of Metal2
cw_comp_ref comp_ref vss 6f  $ same route, mirrored
cw_vref vref vss 15f  $ vref spine to the copy gate, reset gate and decap
cw_clk clk_cmp vss 8f  $ clock spine to the comparator
cw_mux_a mux_a_on vss 2f
cw_mux_b mux_b_on vss 2f
cw_reset reset_on vss 2f
.ends lavra_core
