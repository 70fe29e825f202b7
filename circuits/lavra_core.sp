.subckt lavra_core vin vref clk trim0 trim1 trim2 trim3 trim4
+ pa_n0 pa_n1 pa_n2 pa_n3 pa_n4 pa_n5 pa_n6 pa_n7 pa_n8 pa_n9 pa_n10 pa_n11 pa_n12 pa_n13
+ pb_n0 pb_n1 pb_n2 pb_n3 pb_n4 pb_n5 pb_n6 pb_n7 pb_n8 pb_n9 pb_n10 pb_n11 pb_n12 pb_n13
+ sample_a sample_b mux_a mux_b ref_b vref_on dout vdda vddd vss

* INPUT GATES
* The cell's default size is the input gate's (plate on pin b).
xgate_a vin top_a sample_a vdda vss lavra_tgate  $ input gate of A: at most 3.9 kOhm at slow_cold from 0 to vdda (gate bench)
xgate_b vin top_b sample_b vdda vss lavra_tgate  $ input gate of B, same as xgate_a

* GAIN COMPENSATION
* The input gate's diffusion, the off muxes, the top-plate wiring and the
* linear part of the gate's injection give the plate capacitance that samples
* vin but never switches, which shrinks the transfer around vref. Each plate
* therefore gets a capacitor sampled the other way round: while tracking its
* plate side sits at a rail and its far side follows vin, and after the
* sampling instant the plate side joins the plate and the far side goes to the
* other rail. The two rails sum to twice vref, so this takes the capacitor's
* value off the sampling capacitance. The capacitor is split in two halves of
* opposite rails, so the charge of the plate-side wiring cancels instead of
* adding an offset. The hold switches close only after the tracking switches
* have opened (two buffer delays, then the NOR).
* Each plate has its own size, since plate B carries about 0.2 unit more
* sampled charge than plate A, and both are centred on the spread of the
* precise and fast transfers over tt, slow_cold and fast_hot with 50 Ohm and
* 1 kOhm sources (design notes, Precise offset and the source's share).
xcomp_a vin top_a sample_a vdda vddd vss lavra_core_comp side=3.44u  $ gain compensation of plate A, about 3.6 units in two halves
xcomp_b vin top_b sample_b vdda vddd vss lavra_core_comp side=3.535u  $ gain compensation of plate B, about 3.8 units

* INPUT DECOUPLING
* The input gate's channel charge splits between the plate and vin as the gate
* opens. Behind a 1 kOhm source more of it stays on the plate than behind
* 50 Ohm, most at fast_hot, where it makes the precise transfer 0.7% too steep.
* A local capacitor takes the vin side's share whatever the source; 1 and 2 pF
* give the same transfer as 0.5 pF.
xvin_decap vin vss cap_cmim w=18.2u l=18.2u  $ 0.5 pF

* ARRAYS
* Both arrays and their 28 drivers.
xdac top_a top_b
+ pa_n0 pa_n1 pa_n2 pa_n3 pa_n4 pa_n5 pa_n6 pa_n7 pa_n8 pa_n9 pa_n10 pa_n11 pa_n12 pa_n13
+ pb_n0 pb_n1 pb_n2 pb_n3 pb_n4 pb_n5 pb_n6 pb_n7 pb_n8 pb_n9 pb_n10 pb_n11 pb_n12 pb_n13
+ vdda vss lavra_cdac

* COMPARATOR INPUT SWITCHES
* comp_in and comp_ref carry the same three switches each, so kickback and
* injection reach both comparator inputs alike.
* 2/3.4 um at 0.2 um settles comp_in near vref at slow_cold in about 2 ns,
* with the smaller diffusion (pin b) on the plate.
xmux_a comp_in top_a mux_a_on vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u  $ joins plate A to comp_in; size from the block comment
xmux_b comp_in top_b mux_b_on vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u  $ joins plate B to comp_in, same as xmux_a
xreset vref comp_in reset_on vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u  $ holds comp_in at vref while no mux is closed, same size so the kick matches
xref_a comp_ref top_a vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u  $ held off, matches mux_a on top_a
xref_b comp_ref top_b ref_b vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u  $ joins plate B to comp_ref in precise mode, matches mux_b on top_b
xvref_copy vref comp_ref vref_on_late vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u  $ always-on copy of the mux, so comp_ref sees the mux resistance that comp_in sees

* RESET INTERLOCK
* A mux closes only once the reset gate's enable has fallen, and the reset
* gate turns on only once both mux enables have fallen. Routed skew between
* the logic's outputs can then no longer bleed the held sample into vref.
* The comparator's input pair gives its channel charge back to comp_in and
* comp_ref at every falling clock edge, the edge on which the logic moves the
* muxes and the vref copy gate. A plate that joined comp_in at that moment took
* the charge in, 3 mV at tt. Two delay cells on each request keep the reset
* and the copy gate closed until the charge has drained to vref, about 1 ns.
* By the kit's Liberty a mux then closes about 0.7 ns before the next rising
* edge at slow_cold.
xmux_a_delay_1 mux_a_d1 mux_a vddd vss sg13g2_dlygate4sd3_1  $ kit cell, 0.4 ns at tt, 0.7 ns at slow_cold
xmux_a_delay_2 mux_a_late mux_a_d1 vddd vss sg13g2_dlygate4sd3_1
xmux_b_delay_1 mux_b_d1 mux_b vddd vss sg13g2_dlygate4sd3_1
xmux_b_delay_2 mux_b_late mux_b_d1 vddd vss sg13g2_dlygate4sd3_1
xvref_on_delay_1 vref_on_d1 vref_on vddd vss sg13g2_dlygate4sd3_1
xvref_on_delay_2 vref_on_late vref_on_d1 vddd vss sg13g2_dlygate4sd3_1
xmux_a_n mux_a_n mux_a_late vddd vss sg13g2_inv_1  $ kit cell, drives one NOR2 input
xmux_b_n mux_b_n mux_b_late vddd vss sg13g2_inv_1  $ kit cell, same as xmux_a_n
xreset_on reset_on mux_a_late mux_b_late mux_a_on mux_b_on vddd vss sg13g2_nor4_1  $ kit cell, reset only while no request and no enable is high
xmux_a_on mux_a_on mux_a_n reset_on vddd vss sg13g2_nor2_1  $ kit cell, mux A enable only once reset_on has fallen
xmux_b_on mux_b_on mux_b_n reset_on vddd vss sg13g2_nor2_1  $ kit cell, same as xmux_a_on

* COMPARATOR AND CLOCK
* In precise mode the comparator is clocked only while mux A is closed, for its
* eight decisions. Each clock edge moves up to 18 fC of the input pair's
* channel charge onto the nodes that hold its inputs. A clock running through
* the tracking phase leaves vref and plate B settling when the copy gate opens
* (B held 5 mV high at fast_hot), and comp_in carrying the charge into plate A
* when mux A closes. The enable moves just after a falling edge, while clk is
* low, so the gated clock has no runt pulse.
xclk_enable clk_enable mux_a ref_b vddd vss sg13g2_nand2b_1  $ kit cell, low in precise mode while mux A is open
xclk_gate clk_gated clk clk_enable vdda vss sg13g2_and2_1  $ kit cell
xclk_buf clk_cmp clk_gated vdda vss sg13g2_buf_4  $ drives the comparator's clock tree
xcmp comp_in comp_ref clk_cmp trim0 trim1 trim2 trim3 trim4 dout vdda vss lavra_comparator  $ the comparator, trim pins straight from the core pins

* VREF DECOUPLING
* 36.4 x 36.4 um of cap_cmim at 1.5 fF/um2 gives 2.0 pF at tt.
xdecap vref vss cap_cmim w=36.4u l=36.4u  $ 2 pF, the plan's vref decoupling

* REFERENCE BALANCE
* A's sampling switches leave plate A about 0.4 precise LSB high against B at
* mid-scale. As the copy gate opens, this capacitor lifts comp_ref and plate B
* by vdda times its share of B's capacitance, the same fraction of an LSB at
* every corner since both are MIM. In fast mode the copy gate stays closed and
* the step never comes.
xbalance_n balance vref_on_late vdda vss sg13g2_inv_1  $ kit cell
xbalance balance comp_ref cap_cmim w=1.14u l=1.14u  $ smallest MIM the rules allow, 2.1 fF

* WIRE LOADS
cw_comp_in comp_in vss 6f  $ three switches and 40 um of Metal2
cw_comp_ref comp_ref vss 6f  $ same route, mirrored
cw_vref vref vss 15f  $ vref spine to the copy gate, reset gate and decap
cw_clk clk_cmp vss 8f  $ clock spine to the comparator
cw_clk_gated clk_gated vss 2f  $ gate to buffer, local
cw_balance balance vss 1f  $ inverter to capacitor, local
cw_mux_a mux_a_on vss 2f  $ enable route to the mux gate
cw_mux_b mux_b_on vss 2f  $ enable route to the mux gate
cw_reset reset_on vss 2f  $ enable route to the reset gate
.ends lavra_core

.subckt lavra_core_comp vin top sample vdda vddd vss side=3.44u
xlow vin top sample sample_n hold hold_n vdda vss vss vdda lavra_core_comp_half side={side}  $ half on the low rail while tracking
xhigh vin top sample sample_n hold hold_n vdda vss vdda vss lavra_core_comp_half side={side}  $ half on the high rail while tracking, cancels xlow's wiring charge
xdelay_1 sample_d1 sample vddd vss sg13g2_buf_1  $ kit cell, first of two delays: hold waits for tracking to open
xdelay_2 sample_d2 sample_d1 vddd vss sg13g2_buf_1  $ kit cell, second delay
xhold hold sample sample_d2 vddd vss sg13g2_nor2_1  $ kit cell, hold is high only when sample and its delayed copy are both low
xhold_n hold_n hold vddd vss sg13g2_inv_1  $ kit cell, inverted hold for the PMOS
xsample_n sample_n sample vddd vss sg13g2_inv_1  $ kit cell, inverted sample for the PMOS
.ends lavra_core_comp

.subckt lavra_core_comp_half vin top sample sample_n hold hold_n vdda vss near_rail far_rail side=3.44u
xtrack_near_n near sample near_rail vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 17 fF to its rail well within a cycle
xtrack_near_p near sample_n near_rail vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the NMOS for equal edges
xtrack_far far vin sample vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u  $ follows vin within the 35 ns of tracking
xhold_near near top hold vdda vss lavra_tgate wn=1u wp=1u l=0.2u  $ equal widths, so the channel charge it takes from the plate at mid-rail nearly cancels; 0.2 um conducts at mid-rail at slow_cold (25 kOhm)
xhold_far_n far hold far_rail vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ takes the far side to its rail, sized as xtrack_near_n
xhold_far_p far hold_n far_rail vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the NMOS for equal edges
xcomp near far cap_cmim w={side} l={side}  $ side from the plate
cw_near near vss 1f  $ local route to the hold switch
cw_far far vss 1f  $ local route to the tracking switch
.ends lavra_core_comp_half
