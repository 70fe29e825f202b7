LAVRA power-up and first conversion from any first input, whole circuit
.param first=0.5
.param precise=0
.param fclk={precise ? 100e6 : 200e6}
.param tck={1/fclk}

* SUPPLIES
* Everything ramps up from 0 with rst_n low, so the operating point at t = 0
* is all zeros whatever the first input.
.param t_ramp=1n
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddd vddd 0 pwl(0 0 {t_ramp} {vddd})
vvss vss 0 0

* INPUT, REFERENCE, CLOCK AND PINS
vvin vin_src 0 pwl(0 0 {t_ramp} {first*vdd})
.param rsource=1k
rvin vin_src vin {rsource}
vvref vref_src 0 pwl(0 0 {t_ramp} {vdd/2})
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vddd} {tck/2} 30p 30p {tck/2-30p} {tck})
rclk clk_src clk 50
* A precise start holds rst_n for 300 ns while array B's plate charges to vref.
.param reset_edge={precise ? 31 : 6}
vrst rst_src 0 pwl(0 0 {(reset_edge-0.75)*tck} 0 {(reset_edge-0.75)*tck+30p} {vddd})
rrst rst_src rst_n 100
vmode mode_src 0 pwl(0 0 {t_ramp} {precise*vddd})
rmode mode_src mode 100
vtrim trim_src 0 0
rtrim0 trim_src trim0 100
rtrim1 trim_src trim1 100
rtrim2 trim_src trim2 100
rtrim3 trim_src trim3 100
rtrim4 trim_src trim4 100

* CONVERTER AND LOGIC
xcore vin vref clk trim0 trim1 trim2 trim3 trim4
+ pa_n0 pa_n1 pa_n2 pa_n3 pa_n4 pa_n5 pa_n6 pa_n7 pa_n8 pa_n9 pa_n10 pa_n11 pa_n12 pa_n13
+ pb_n0 pb_n1 pb_n2 pb_n3 pb_n4 pb_n5 pb_n6 pb_n7 pb_n8 pb_n9 pb_n10 pb_n11 pb_n12 pb_n13
+ sample_a sample_b mux_a mux_b ref_b vref_on dout vdda vddd vss lavra_core
.include lavra_logic.inc
.include ../circuits/lavra_core.sp

* RUN AND MEASURES
* Half A samples 8 falling edges after the reset edge and its code comes out
* 8 (fast) or 9 (precise) edges later, so the run stops half a period after
* that edge. The comparator input is read just before the last decision.
eprobe cmp_diff 0 xcore.comp_in xcore.comp_ref 1
.save v(cmp_diff) v(xcore.top_a) v(xcore.top_b) v(clk) v(dout)
* reltol 1e-3 halves the run time against the configuration's 1e-4, with the
* same codes at tt (design notes). The fourth value lets the step grow to
* 500 ps where the circuit is quiet, which ngspice otherwise caps at the
* 100 ps print step: the same codes at tt, in a tenth to a quarter less time.
.option reltol=1e-3
.tran 100p {(reset_edge+8+(precise ? 9 : 8)+0.5)*tck} 0 500p
.meas tran first_fraction param='first'
.meas tran precise_mode param='precise'
.meas tran residue_0 find v(cmp_diff) at={(reset_edge+8+(precise ? 8.45 : 7.48))*tck}
.end
