LAVRA comparator: input-referred noise, a .noise estimate at a static integration bias
.include ../circuits/lavra_comparator.sp
.include ../circuits/lavra_tgate.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vddd=1.2

* ngspice's transistors are silent in a transient, so the noise is estimated
* in two steps:
* 1. a transient decision at +1 mV gives the integration time t_int, from the
*    clock edge until fn has fallen to half the supply, where the second
*    stage takes over;
* 2. .noise with the clock high, as while integrating, and fn and fp held at
*    half the supply through 1 H inductors (DC only; open above 100 kHz, so
*    the pair's noise current integrates on fn and fp as it does in a
*    decision). It refers the noise of fn - fp to a source in series with the
*    comparator's inp pin, so the mux's noise on comp_in counts as it arrives
*    there, and weights that density with sinc^2(pi f t_int), the response
*    of an integration that lasts t_int, from 100 kHz to 40/t_int.
*    The inductors' resistors are 1 TOhm in the transient, so they carry
*    nothing there.
* The plates are set through 10 MOhm, so the setting resistors' noise lies
* below 100 kHz: the figure is the comparator's with its mux and copy switch,
* not the sampled kT/C of the array or the reference source's.

* SUPPLIES
vsupply vdda vss {vdd}
vground vss 0 0

* CLOCK
* The transient pulse rises at 0.5 ns with a 40 ps edge, as the clock buffer
* gives; for .noise the clock is altered to a steady high.
vclock clk_source vss dc 0 pulse(0 {vdd} 0.5n 40p 40p 2.46n 5n)
rclock clk_source clk 100
cw_clk clk vss 8f

* INTEGRATION BIAS FOR .NOISE
vfn_bias fn_bias vss {vdd/2}
lhold_p xcmp.fn hold_p 1
rhold_p hold_p fn_bias 1e12
lhold_n xcmp.fp hold_n 1
rhold_n hold_n fn_bias 1e12

* INPUT SIDE: array, mux and the off switches of the core
vcharge charge vss {vdd/2+1m}
rcharge charge top_a 10meg
xarray_a top_a vss cap_cmim w=28.86u l=28.86u
rcharge_b charge_b top_b 10meg
vcharge_b charge_b vss {vdd/2}
xarray_b top_b vss cap_cmim w=28.86u l=28.86u
xmux_a top_a comp_in vdda vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xmux_b top_b comp_in vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xreset vref comp_in vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
cw_in comp_in vss 6f

* REFERENCE SIDE: decoupled vref through the always-on copy
vref ref_source vss {vdd/2}
rref ref_source vref 10meg
xdecap vref vss cap_cmim w=36.5u l=36.5u
xref_a top_a comp_ref vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xref_b top_b comp_ref vss vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
xcopy vref comp_ref vdda vdda vss lavra_tgate wn=2u wp=3.4u l=0.2u
cw_ref comp_ref vss 6f

* COMPARATOR AT TRIM 0
vinput pin_p comp_in dc 0 ac 1
xcmp pin_p comp_ref clk vss vss vss vss vss dout vdda vss lavra_comparator
xload load dout vdda vss sg13g2_buf_1

.tran 10p 1.5n

.control
run
meas tran supply find v(vdda) at=0.1n
let half = supply/2
meas tran clock_edge when v(clk)=$&half rise=1
meas tran integrated when v(xcmp.fn)=$&half fall=1
let t_int = integrated - clock_edge
print t_int
let f_high = 40/t_int
* Each analysis opens a new plot, so what the next one needs goes in shell variables.
set f_high = $&f_high
set t_int = $&t_int
set high = $&supply

alter vclock dc = $high
alter rhold_p = 1
alter rhold_n = 1
op
print v(xcmp.fn) v(xcmp.fp) v(xcmp.tail)

noise v(xcmp.fn, xcmp.fp) vinput dec 100 100k $f_high
setplot noise1
let x = pi*frequency*$t_int
let weighted = inoise_spectrum^2*(sin(x)/x)^2
let cumulative = integ(weighted)
let input_noise_uv = 1e6*sqrt(cumulative[length(cumulative)-1])
print input_noise_uv
.endc
.end
