LAVRA array settling after the 32-unit half switches

.param vdd=1.2
.param mux_wn=2u mux_wp=3.4u mux_l=0.2u

* SUPPLY AND REFERENCE
vsupply vdda 0 {vdd}
vref_source vref_in 0 {vdd/2}
rref vref_in vref 1k
xdecap vref 0 cap_cmim w=36u l=36u

* DRIVE
* Driver input 11 falls at 2 ns and rises at 12 ns through a kit buffer, as from the logic.
vstep step_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rstep step_source step_in 100
xstep_buf pa_n11 step_in vdda 0 sg13g2_buf_2

* PLATE AS DURING A CONVERSION
* The input gate is off, mux_a is on to comp_in and the comp_in reset gate is off.
vin vin_source 0 {0.3*vdd}
rsource vin_source vin 1k
xgate_a vin top_a 0 vdda 0 lavra_tgate
xgate_b vin top_b 0 vdda 0 lavra_tgate
xmux_a top_a comp_in vdda vdda 0 lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
xref_a top_a comp_ref 0 vdda 0 lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
xmux_b top_b comp_in 0 vdda 0 lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
xref_b top_b comp_ref vdda vdda 0 lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
xreset comp_in vref 0 vdda 0 lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
xcopy comp_ref vref vdda vdda 0 lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
ccomp_in comp_in 0 20f $ comparator input and wiring
ccomp_ref comp_ref 0 20f
xdac top_a top_b
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda pa_n11 0 vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda 0 0 vdda
+ vdda 0 lavra_cdac

.control
save v(vdda) v(pa_n11) v(top_a) v(comp_in)
tran 10p 22n
let supply = v(vdda)[0]
let band = supply/1280
meas tran rise_start when v(pa_n11)=0.5*supply fall=1
meas tran fall_start when v(pa_n11)=0.5*supply rise=1

* PLATE
meas tran plate_high find v(top_a) at=11.9n
meas tran plate_low find v(top_a) at=21.9n
meas tran plate_rise_enter when v(top_a)=plate_high-band rise=last from=2n to=11.9n
meas tran plate_fall_enter when v(top_a)=plate_low+band fall=last from=12n to=21.9n
let plate_settle_ns = 1e9*max(plate_rise_enter - rise_start, plate_fall_enter - fall_start)
let step_mv = 1000*(plate_high - plate_low)
echo "step_mv = $&step_mv"
echo "plate_settle_ns = $&plate_settle_ns"

* COMPARATOR INPUT THROUGH MUX_A
meas tran input_high find v(comp_in) at=11.9n
meas tran input_low find v(comp_in) at=21.9n
meas tran input_rise_enter when v(comp_in)=input_high-band rise=last from=2n to=11.9n
meas tran input_fall_enter when v(comp_in)=input_low+band fall=last from=12n to=21.9n
let settle_rise_ns = 1e9*(input_rise_enter - rise_start)
let settle_fall_ns = 1e9*(input_fall_enter - fall_start)
let settle_ns = max(settle_rise_ns, settle_fall_ns)
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
