LAVRA input gate: on-resistance, injection, leakage and tracking

.param vdd=1.2
.param mux_wn=2u mux_wp=3.4u mux_l=0.2u

* PLATE AS IN THE CORE
* Gate A samples vin onto array A while array B holds vref through ref_b, as in precise mode. The comp_in
* reset gate and the vref copy gate are on. Gate B is off on the same vin node.
.subckt gate_case src drive vref vdda vss
rsource src vin 1k
xdriver en drive vdda vss sg13g2_buf_2
xgate_a vin top_a en vdda vss lavra_tgate
xgate_b vin top_b vss vdda vss lavra_tgate
xmux_a top_a comp_in vss vdda vss lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
xref_a top_a comp_ref vss vdda vss lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
xmux_b top_b comp_in vss vdda vss lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
xref_b top_b comp_ref vdda vdda vss lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
xreset comp_in vref vdda vdda vss lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
xcopy comp_ref vref vdda vdda vss lavra_tgate wn={mux_wn} wp={mux_wp} l={mux_l}
ccomp_in comp_in vss 20f $ comparator input and wiring
ccomp_ref comp_ref vss 20f
xdac top_a top_b
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vss vss vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vss vss vdda
+ vdda vss lavra_cdac
.ends gate_case

* SUPPLY AND REFERENCE
vsupply vdda 0 {vdd}
vref_source vref_in 0 {vdd/2}
rref vref_in vref 1k
xdecap vref 0 cap_cmim w=36u l=36u

* GATE DRIVE
* The gate tracks from 5 ns for 35 ns (seven cycles at 200 MHz) and opens at 40 ns.
vdrive drive_source 0 pwl(0 0 5n 0 5.05n {vdd} 40n {vdd} 40.05n 0)
rdrive drive_source drive_in 100
xdrive_buf drive drive_in vdda 0 sg13g2_buf_1

* CASES
* Sources step to the sampled value at 3 ns and the leak cases move to the other rail at 46 ns.
vin_0 src_0 0 pwl(0 0 46n 0 46.1n {vdd})
vin_mid src_mid 0 {vdd/2}
vin_top src_top 0 pwl(0 {vdd} 46n {vdd} 46.1n 0)
vin_up src_up 0 pwl(0 0 3n 0 3.1n {0.55*vdd})
vin_down src_down 0 pwl(0 {vdd} 3n {vdd} 3.1n {0.45*vdd})
vin_rise src_rise 0 pwl(0 {0.03*vdd} 3n {0.03*vdd} 3.1n {0.97*vdd})
vin_fall src_fall 0 pwl(0 {0.97*vdd} 3n {0.97*vdd} 3.1n {0.03*vdd})
xcase_0 src_0 drive vref vdda 0 gate_case
xcase_mid src_mid drive vref vdda 0 gate_case
xcase_top src_top drive vref vdda 0 gate_case
xcase_up src_up drive vref vdda 0 gate_case
xcase_down src_down drive vref vdda 0 gate_case
xcase_rise src_rise drive vref vdda 0 gate_case
xcase_fall src_fall drive vref vdda 0 gate_case

* ON-RESISTANCE
* A gate held on carries 10 mV at each of 25 steps of vin, 4 ns apart.
vfraction fraction 0 pwl(0n {0/24} 3.95n {0/24} 4n {1/24} 7.95n {1/24} 8n {2/24} 11.95n {2/24} 12n {3/24} 15.95n {3/24} 16n {4/24} 19.95n {4/24} 20n {5/24} 23.95n {5/24} 24n {6/24} 27.95n {6/24} 28n {7/24} 31.95n {7/24} 32n {8/24} 35.95n {8/24} 36n {9/24} 39.95n {9/24} 40n {10/24} 43.95n {10/24} 44n {11/24} 47.95n {11/24} 48n {12/24} 51.95n {12/24} 52n {13/24} 55.95n {13/24} 56n {14/24} 59.95n {14/24} 60n {15/24} 63.95n {15/24} 64n {16/24} 67.95n {16/24} 68n {17/24} 71.95n {17/24} 72n {18/24} 75.95n {18/24} 76n {19/24} 79.95n {19/24} 80n {20/24} 83.95n {20/24} 84n {21/24} 87.95n {21/24} 88n {22/24} 91.95n {22/24} 92n {23/24} 95.95n {23/24} 96n {24/24} 99.95n {24/24})
bron_in ron_a 0 v=v(fraction)*v(vdda)
bron_out ron_b 0 v=v(ron_a)-0.01
xgate_dc ron_a ron_b vdda vdda 0 lavra_tgate

.control
save v(vdda) v(ron_a) i(bron_in) v(xcase_0.en) v(xcase_0.xgate_a.enb)
+ v(xcase_0.top_a) v(xcase_mid.top_a) v(xcase_top.top_a) v(xcase_up.top_a) v(xcase_down.top_a)
+ v(xcase_rise.top_a) v(xcase_fall.top_a)
tran 20p 150n
let supply = v(vdda)[0]

* ON-RESISTANCE OVER VIN
let k = 0
let ron_max = 0
let ron_max_at = 0
while k < 25
  let t = 4e-9*k + 3.5e-9
  meas tran step_current find i(bron_in) at=$&t
  meas tran step_vin find v(ron_a) at=$&t
  let r = 0.01/abs(step_current)
  let v = step_vin
  echo "ron_ohm_$&k = $&r"
  echo "ron_vin_v_$&k = $&v"
  if k = 0
    let ron_0 = r
  end
  if k = 12
    let ron_mid = r
  end
  if k = 24
    let ron_top = r
  end
  if r > ron_max
    let ron_max = r
    let ron_max_at = v
  end
  let k = k + 1
end
echo "ron_max_ohm = $&ron_max"
echo "ron_max_at_v = $&ron_max_at"
echo "ron_0_ohm = $&ron_0"
echo "ron_mid_ohm = $&ron_mid"
echo "ron_top_ohm = $&ron_top"

* TRACKING
meas tran up_sample find v(xcase_up.top_a) at=39.9n
meas tran down_sample find v(xcase_down.top_a) at=39.9n
meas tran rise_sample find v(xcase_rise.top_a) at=39.9n
meas tran fall_sample find v(xcase_fall.top_a) at=39.9n
let track_up_mv = 1000*(up_sample - 0.55*supply)
let track_down_mv = 1000*(down_sample - 0.45*supply)
let track_rise_mv = 1000*(rise_sample - 0.97*supply)
let track_fall_mv = 1000*(fall_sample - 0.03*supply)
let track_mv = max(max(abs(track_up_mv), abs(track_down_mv)), max(abs(track_rise_mv), abs(track_fall_mv)))
echo "track_up_mv = $&track_up_mv"
echo "track_down_mv = $&track_down_mv"
echo "track_rise_mv = $&track_rise_mv"
echo "track_fall_mv = $&track_fall_mv"
echo "track_mv = $&track_mv"

* INJECTION
meas tran gate_open when v(xcase_0.en)=0.5*supply fall=1
meas tran pmos_off when v(xcase_0.xgate_a.enb)=0.9*supply rise=1 from=30n
let gate_off_ns = 1e9*(pmos_off - gate_open)
echo "gate_off_ns = $&gate_off_ns"
meas tran held_0 find v(xcase_0.top_a) at=45.9n
meas tran held_mid find v(xcase_mid.top_a) at=45.9n
meas tran held_top find v(xcase_top.top_a) at=45.9n
let inj_0_mv = 1000*held_0
let inj_mid_mv = 1000*(held_mid - supply/2)
let inj_top_mv = 1000*(held_top - supply)
let inj_slope_units = 128*(inj_top_mv - inj_0_mv)/(1000*supply)
let inj_bow_mv = inj_mid_mv - (inj_0_mv + inj_top_mv)/2
* The termination can take out one straight line only, the one seen at tt.
let line_0_mv = -5.54
let line_top_mv = 8.39
let inj_residue_0_mv = inj_0_mv - line_0_mv
let inj_residue_top_mv = inj_top_mv - line_top_mv
echo "inj_0_mv = $&inj_0_mv"
echo "inj_mid_mv = $&inj_mid_mv"
echo "inj_top_mv = $&inj_top_mv"
echo "inj_slope_units = $&inj_slope_units"
echo "inj_bow_mv = $&inj_bow_mv"
echo "inj_residue_0_mv = $&inj_residue_0_mv"
echo "inj_residue_top_mv = $&inj_residue_top_mv"

* LEAKAGE
meas tran after_0 find v(xcase_0.top_a) at=145.9n
meas tran after_top find v(xcase_top.top_a) at=145.9n
meas tran step_0 find v(xcase_0.top_a) at=47n
meas tran step_top find v(xcase_top.top_a) at=47n
let leak_0_mv = 1000*(after_0 - held_0)
let leak_top_mv = 1000*(after_top - held_top)
let leak_mv = max(abs(leak_0_mv), abs(leak_top_mv))
let feedthrough_mv = max(abs(1000*(step_0 - held_0)), abs(1000*(step_top - held_top)))
echo "leak_0_mv = $&leak_0_mv"
echo "leak_top_mv = $&leak_top_mv"
echo "leak_mv = $&leak_mv"
echo "feedthrough_mv = $&feedthrough_mv"
.endc
.end
