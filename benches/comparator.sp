LAVRA comparator: delay at 1 mV through the mux, systematic offset and energy
.include ../circuits/lavra_comparator.sp
.include ../circuits/lavra_tgate.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vddd=1.2
.param trial=0

* Three copies share only the clock source. pos and neg decide +1 mV and -1 mV,
* trial is moved by the offset search below. Each copy has its own reference
* network, so kickback from one copy never reaches another.

* SUPPLIES
vsupply vdda vss {vdd}
vlogic vddd vss {vddd}
vground vss 0 0
vcomparator_pos vdda_pos vss {vdd}
vcomparator_neg vdda_neg vss {vdd}
vcomparator_trial vdda_trial vss {vdd}

* CLOCK
* 40 ps edges at the source, one decision at 0.5 ns and the reset that follows.
vclock clk_source vss pulse(0 {vddd} 0.5n 40p 40p 2.46n 5n)

* COPY POS
vref_pos ref_source_pos vss {vdd/2}
rref_pos ref_source_pos vref_pos 1k
xdecap_pos vref_pos vss cap_cmim w=36.5u l=36.5u
vcharge_pos charge_pos vss {vdd/2+1m}
rcharge_pos charge_pos top_a_pos 1meg  $ precharge source, 1.25 us against the 5 ns run
xarray_a_pos top_a_pos vss cap_cmim w=28.86u l=28.86u
rcharge_b_pos ref_source_pos top_b_pos 1meg
xarray_b_pos top_b_pos vss cap_cmim w=28.86u l=28.86u
xmux_a_pos top_a_pos comp_in_pos vdda vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xmux_b_pos top_b_pos comp_in_pos vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xreset_pos vref_pos comp_in_pos vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xref_a_pos top_a_pos comp_ref_pos vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xref_b_pos top_b_pos comp_ref_pos vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xcopy_pos vref_pos comp_ref_pos vdda vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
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
rcharge_neg charge_neg top_a_neg 1meg
xarray_a_neg top_a_neg vss cap_cmim w=28.86u l=28.86u
rcharge_b_neg ref_source_neg top_b_neg 1meg
xarray_b_neg top_b_neg vss cap_cmim w=28.86u l=28.86u
xmux_a_neg top_a_neg comp_in_neg vdda vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xmux_b_neg top_b_neg comp_in_neg vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xreset_neg vref_neg comp_in_neg vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xref_a_neg top_a_neg comp_ref_neg vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xref_b_neg top_b_neg comp_ref_neg vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xcopy_neg vref_neg comp_ref_neg vdda vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
cw_in_neg comp_in_neg vss 6f
cw_ref_neg comp_ref_neg vss 6f
xclock_neg clk_neg clk_source vdda vss sg13g2_buf_4
cw_clk_neg clk_neg vss 8f
xcmp_neg comp_in_neg comp_ref_neg clk_neg vss vss vss vss vss dout_neg vdda_neg vss lavra_comparator
xload_neg load_neg dout_neg vddd vss sg13g2_buf_1

* COPY TRIAL
vref_trial ref_source_trial vss {vdd/2}
rref_trial ref_source_trial vref_trial 1k
xdecap_trial vref_trial vss cap_cmim w=36.5u l=36.5u
vcharge_trial charge_trial vss {vdd/2+trial}
rcharge_trial charge_trial top_a_trial 1meg
xarray_a_trial top_a_trial vss cap_cmim w=28.86u l=28.86u
rcharge_b_trial ref_source_trial top_b_trial 1meg
xarray_b_trial top_b_trial vss cap_cmim w=28.86u l=28.86u
xmux_a_trial top_a_trial comp_in_trial vdda vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xmux_b_trial top_b_trial comp_in_trial vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xreset_trial vref_trial comp_in_trial vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xref_a_trial top_a_trial comp_ref_trial vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xref_b_trial top_b_trial comp_ref_trial vss vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
xcopy_trial vref_trial comp_ref_trial vdda vdda vss lavra_tgate wn=0.5u wp=1u l=0.13u
cw_in_trial comp_in_trial vss 6f
cw_ref_trial comp_ref_trial vss 6f
xclock_trial clk_trial clk_source vdda vss sg13g2_buf_4
cw_clk_trial clk_trial vss 8f
xcmp_trial comp_in_trial comp_ref_trial clk_trial vss vss vss vss vss dout_trial vdda_trial vss lavra_comparator
xload_trial load_trial dout_trial vddd vss sg13g2_buf_1

* Each output latch starts on the opposite answer, so every copy must flip.
.ic v(dout_pos)=0 v(xcmp_neg.doutb)=0 v(dout_trial)=0

.tran 2p 5.5n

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

* OFFSET SEARCH
* Bisection of the array's precharge over +-5 mV in 12 runs, 2.4 uV apart at the end.
* Every run opens a new plot, so the search keeps its state in shell variables.
* An end of the window that does not give its own answer stops the deck.
set half = $&half
set low = -5e-3
set high = 5e-3
alterparam trial = $low
reset
run
meas tran level find v(dout_trial) at=2.9n
if level > $half
  echo "Error: offset below -5 mV, outside the search window"
end
alterparam trial = $high
reset
run
meas tran level find v(dout_trial) at=2.9n
if level < $half
  echo "Error: offset above +5 mV, outside the search window"
end
set count = 0
while $count < 12
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam trial = $middle
  reset
  run
  meas tran level find v(dout_trial) at=2.9n
  if level > $half
    set high = $middle
  else
    set low = $middle
  end
  let count = $count + 1
  set count = $&count
end
let offset_mv = 1e3*($low + $high)/2
print offset_mv
.endc
.end
