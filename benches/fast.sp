LAVRA fast mode, 16 known inputs, whole circuit
.param fclk=200e6
.param tck={1/fclk}

* SUPPLIES
* Supplies, vref, vin and the mode pin ramp up from 0 with rst_n low, so the
* operating point at t = 0 is all zeros whatever the first input.
.param t_ramp=1n
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddd vddd 0 pwl(0 0 {t_ramp} {vddd})
vvss vss 0 0

* INPUT, REFERENCE, CLOCK AND PINS
.include ../build/stimulus/fast.inc
.param rsource=1k
rvin vin_src vin {rsource}
vvref vref_src 0 pwl(0 0 {t_ramp} {vdd/2})
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vddd} {tck/2} 30p 30p {tck/2-30p} {tck})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+30p} {vddd})
rrst rst_src rst_n 100
vmode mode_src 0 0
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
* A probe of the comparator's input difference for the decision measures; it
* drives only its own node.
eprobe cmp_diff 0 xcore.comp_in xcore.comp_ref 1
.save i(vvdda) v(vdda) v(xcore.top_a) v(xcore.top_b) v(xcore.comp_in) v(xcore.comp_ref) v(clk) v(dout) v(cmp_diff)
* reltol 1e-3 halves the run time against the configuration's 1e-4, with the
* same codes at tt (design notes). The fourth value lets the step grow to
* 500 ps where the circuit is quiet, which ngspice otherwise caps at the
* 100 ps print step: the same codes at tt, in a tenth to a quarter less time.
.option reltol=1e-3
.tran 100p {t_stop} 0 500p
.meas tran ivdda avg i(vvdda) from={t_first} to={t_frames}
.meas tran vvdda_avg avg v(vdda) from={t_first} to={t_frames}
.meas tran analog_power_uw param='-1e6*ivdda*vvdda_avg'
.meas tran top_a_min min v(xcore.top_a) from={t_first} to={t_stop}
.meas tran top_a_max max v(xcore.top_a) from={t_first} to={t_stop}
.meas tran top_b_min min v(xcore.top_b) from={t_first} to={t_stop}
.meas tran top_b_max max v(xcore.top_b) from={t_first} to={t_stop}
.meas tran plate_min_v param='min(top_a_min,top_b_min)'
.meas tran plate_max_v param='max(top_a_max,top_b_max)'
.end
