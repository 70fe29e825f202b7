LAVRA comparator: delay at 1 mV through the mux, and energy per decision
.include ../circuits/lavra_comparator.sp
.include ../circuits/lavra_tgate.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vddd=1.2

* Two copies share only the clock source: pos decides +1 mV and neg -1 mV.
* Each has its own reference network, so kickback from one never reaches the
* other. The offset at trim 0 is the trim bench's offset_untrimmed_mv.
* Switches are the core's mux size. The plates are set through 10 kOhm: 12 ns
* against the 1.25 pF array, so the plate floats for the 1 ns decision, and
* the off switches' leakage (nA) moves it by under 0.1 mV, where 1 MOhm moved
* it by tens of mV.

* SUPPLIES
vsupply vdda vss {vdd}
vlogic vddd vss {vddd}
vground vss 0 0
vcomparator_pos vdda_pos vss {vdd}
vcomparator_neg vdda_neg vss {vdd}

* CLOCK
* 40 ps edges at the source, one decision at 0.5 ns and the reset that follows.
vclock clk_source vss pulse(0 {vddd} 0.5n 40p 40p 2.46n 5n)

* COPY POS
vref_pos ref_source_pos vss {vdd/2}
rref_pos ref_source_pos vref_pos 1k
xdecap_pos vref_pos vss cap_cmim w=36.5u l=36.5u
vcharge_pos charge_pos vss {vdd/2+1m}
rcharge_pos charge_pos top_a_pos 10k
xarray_a_pos top_a_pos vss cap_cmim w=28.86u l=28.86u
rcharge_b_pos ref_source_pos top_b_pos 10k
xarray_b_pos top_b_pos vss cap_cmim w=28.86u l=28.86u
xmux_a_pos top_a_pos comp_in_pos vdda vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xmux_b_pos top_b_pos comp_in_pos vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xreset_pos vref_pos comp_in_pos vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xref_a_pos top_a_pos comp_ref_pos vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xref_b_pos top_b_pos comp_ref_pos vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xcopy_pos vref_pos comp_ref_pos vdda vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
cw_in_pos comp_in_pos vss 6f
cw_ref_pos comp_ref_pos vss 6f
xclock_pos clk_pos clk_source vdda vss sg13g2_buf_4
cw_clk_pos clk_pos vss 8f
xcmp_pos comp_in_pos comp_ref_pos clk_pos vss vss vss vss vss dout_pos vdda_pos vss lavra_comparator
xload_pos load_pos dout_pos vddd vss sg13g2_buf_1

* COPY NEG
vref_neg ref_source_neg vss {vdd/2}
rref_neg ref_source_neg vref_neg 1k
xdecap_neg vref_neg vss cap_cmim w=36.5u l=36.5u
vcharge_neg charge_neg vss {vdd/2-1m}
rcharge_neg charge_neg top_a_neg 10k
xarray_a_neg top_a_neg vss cap_cmim w=28.86u l=28.86u
rcharge_b_neg ref_source_neg top_b_neg 10k
xarray_b_neg top_b_neg vss cap_cmim w=28.86u l=28.86u
xmux_a_neg top_a_neg comp_in_neg vdda vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xmux_b_neg top_b_neg comp_in_neg vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xreset_neg vref_neg comp_in_neg vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xref_a_neg top_a_neg comp_ref_neg vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xref_b_neg top_b_neg comp_ref_neg vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xcopy_neg vref_neg comp_ref_neg vdda vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
cw_in_neg comp_in_neg vss 6f
cw_ref_neg comp_ref_neg vss 6f
xclock_neg clk_neg clk_source vdda vss sg13g2_buf_4
cw_clk_neg clk_neg vss 8f
xcmp_neg comp_in_neg comp_ref_neg clk_neg vss vss vss vss vss dout_neg vdda_neg vss lavra_comparator
xload_neg load_neg dout_neg vddd vss sg13g2_buf_1

* Each output latch starts on the opposite answer, so every copy must flip.
.ic v(dout_pos)=0 v(xcmp_neg.doutb)=0

.tran 10p 5.5n

.control
run

* DELAY AND ENERGY
meas tran supply find v(vdda) at=0.1n
let half = supply/2
meas tran delay_pos trig v(clk_pos) val=$&half rise=1 targ v(dout_pos) val=$&half rise=1
meas tran delay_neg trig v(clk_neg) val=$&half rise=1 targ v(dout_neg) val=$&half fall=1
let delay_ns = 1e9*delay_pos
if delay_neg > delay_pos
  let delay_ns = 1e9*delay_neg
end
print delay_ns
meas tran charge_pos integ i(vcomparator_pos) from=0.45n to=5.45n
meas tran charge_neg integ i(vcomparator_neg) from=0.45n to=5.45n
let energy_fj = -0.5e15*(charge_pos + charge_neg)*supply
print energy_fj

.endc
.end
