.subckt lavra_cdac top_a top_b pa_n0 pa_n1 pa_n2 pa_n3 pa_n4 pa_n5 pa_n6 pa_n7 pa_n8 pa_n9 pa_n10 pa_n11 pa_n12 pa_n13 pb_n0 pb_n1 pb_n2 pb_n3 pb_n4 pb_n5 pb_n6 pb_n7 pb_n8 pb_n9 pb_n10 pb_n11 pb_n12 pb_n13 vdda vss
xarray_a top_a pa_n0 pa_n1 pa_n2 pa_n3 pa_n4 pa_n5 pa_n6 pa_n7 pa_n8 pa_n9 pa_n10 pa_n11 pa_n12 pa_n13 vdda vss lavra_cdac_array  $ array A
xarray_b top_b pb_n0 pb_n1 pb_n2 pb_n3 pb_n4 pb_n5 pb_n6 pb_n7 pb_n8 pb_n9 pb_n10 pb_n11 pb_n12 pb_n13 vdda vss lavra_cdac_array  $ array B, identical
.ends lavra_cdac

.subckt lavra_cdac_array top n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 vdda vss

* BOTTOM-PLATE DRIVERS
* Each NMOS is sized by its plate's settling to 0.1 fast LSB at slow_cold, given above each group.
* Each PMOS is 2.5 times its NMOS for equal rise and fall.
* 0.2 ns
xdrvn0 bot0 n0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvp0 bot0 n0 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdrvn1 bot1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvp1 bot1 n1 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdrvn2 bot2 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvp2 bot2 n2 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 0.44 ns
xdrvn3 bot3 n3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvp3 bot3 n3 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdrvn4 bot4 n4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvp4 bot4 n4 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 0.70 ns
xdrvn5 bot5 n5 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdrvp5 bot5 n5 vdda vdda sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvn6 bot6 n6 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdrvp6 bot6 n6 vdda vdda sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.92 ns
xdrvn7 bot7 n7 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvp7 bot7 n7 vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdrvn8 bot8 n8 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvp8 bot8 n8 vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 0.88 ns
xdrvn9 bot9 n9 vss vss sg13_lv_nmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u
xdrvp9 bot9 n9 vdda vdda sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u
xdrvn10 bot10 n10 vss vss sg13_lv_nmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u
xdrvp10 bot10 n10 vdda vdda sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u
* 1.08 ns into 280 fF; on the extracted arrays the plate settles in 1.11 ns and comp_in in 1.63 ns at slow_cold, inside the 2 ns budget at 200 MHz
xdrvn11 bot11 n11 vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrvp11 bot11 n11 vdda vdda sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdrvn12 bot12 n12 vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrvp12 bot12 n12 vdda vdda sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 0.12 ns
xdrvn13 bot13 n13 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvp13 bot13 n13 vdda vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Every unit is 2.5 um square, 0.4% sigma by the kit's 1% per um of side.

* CAPACITOR 0, 1 UNIT
xc0_0 top bot0 cap_cmim w=2.5u l=2.5u

* CAPACITOR 1, 1 UNIT
xc1_0 top bot1 cap_cmim w=2.5u l=2.5u

* CAPACITOR 2, 1 UNIT
xc2_0 top bot2 cap_cmim w=2.5u l=2.5u

* CAPACITOR 3, 2 UNITS
xc3_0 top bot3 cap_cmim w=2.5u l=2.5u
xc3_1 top bot3 cap_cmim w=2.5u l=2.5u

* CAPACITOR 4, 2 UNITS
xc4_0 top bot4 cap_cmim w=2.5u l=2.5u
xc4_1 top bot4 cap_cmim w=2.5u l=2.5u

* CAPACITOR 5, 4 UNITS
xc5_0 top bot5 cap_cmim w=2.5u l=2.5u
xc5_1 top bot5 cap_cmim w=2.5u l=2.5u
xc5_2 top bot5 cap_cmim w=2.5u l=2.5u
xc5_3 top bot5 cap_cmim w=2.5u l=2.5u

* CAPACITOR 6, 4 UNITS
xc6_0 top bot6 cap_cmim w=2.5u l=2.5u
xc6_1 top bot6 cap_cmim w=2.5u l=2.5u
xc6_2 top bot6 cap_cmim w=2.5u l=2.5u
xc6_3 top bot6 cap_cmim w=2.5u l=2.5u

* CAPACITOR 7, 8 UNITS
xc7_0 top bot7 cap_cmim w=2.5u l=2.5u
xc7_1 top bot7 cap_cmim w=2.5u l=2.5u
xc7_2 top bot7 cap_cmim w=2.5u l=2.5u
xc7_3 top bot7 cap_cmim w=2.5u l=2.5u
xc7_4 top bot7 cap_cmim w=2.5u l=2.5u
xc7_5 top bot7 cap_cmim w=2.5u l=2.5u
xc7_6 top bot7 cap_cmim w=2.5u l=2.5u
xc7_7 top bot7 cap_cmim w=2.5u l=2.5u

* CAPACITOR 8, 8 UNITS
xc8_0 top bot8 cap_cmim w=2.5u l=2.5u
xc8_1 top bot8 cap_cmim w=2.5u l=2.5u
xc8_2 top bot8 cap_cmim w=2.5u l=2.5u
xc8_3 top bot8 cap_cmim w=2.5u l=2.5u
xc8_4 top bot8 cap_cmim w=2.5u l=2.5u
xc8_5 top bot8 cap_cmim w=2.5u l=2.5u
xc8_6 top bot8 cap_cmim w=2.5u l=2.5u
xc8_7 top bot8 cap_cmim w=2.5u l=2.5u

* CAPACITOR 9, 16 UNITS
xc9_0 top bot9 cap_cmim w=2.5u l=2.5u
xc9_1 top bot9 cap_cmim w=2.5u l=2.5u
xc9_2 top bot9 cap_cmim w=2.5u l=2.5u
xc9_3 top bot9 cap_cmim w=2.5u l=2.5u
xc9_4 top bot9 cap_cmim w=2.5u l=2.5u
xc9_5 top bot9 cap_cmim w=2.5u l=2.5u
xc9_6 top bot9 cap_cmim w=2.5u l=2.5u
xc9_7 top bot9 cap_cmim w=2.5u l=2.5u
xc9_8 top bot9 cap_cmim w=2.5u l=2.5u
xc9_9 top bot9 cap_cmim w=2.5u l=2.5u
xc9_10 top bot9 cap_cmim w=2.5u l=2.5u
xc9_11 top bot9 cap_cmim w=2.5u l=2.5u
xc9_12 top bot9 cap_cmim w=2.5u l=2.5u
xc9_13 top bot9 cap_cmim w=2.5u l=2.5u
xc9_14 top bot9 cap_cmim w=2.5u l=2.5u
xc9_15 top bot9 cap_cmim w=2.5u l=2.5u

* CAPACITOR 10, 16 UNITS
xc10_0 top bot10 cap_cmim w=2.5u l=2.5u
xc10_1 top bot10 cap_cmim w=2.5u l=2.5u
xc10_2 top bot10 cap_cmim w=2.5u l=2.5u
xc10_3 top bot10 cap_cmim w=2.5u l=2.5u
xc10_4 top bot10 cap_cmim w=2.5u l=2.5u
xc10_5 top bot10 cap_cmim w=2.5u l=2.5u
xc10_6 top bot10 cap_cmim w=2.5u l=2.5u
xc10_7 top bot10 cap_cmim w=2.5u l=2.5u
xc10_8 top bot10 cap_cmim w=2.5u l=2.5u
xc10_9 top bot10 cap_cmim w=2.5u l=2.5u
xc10_10 top bot10 cap_cmim w=2.5u l=2.5u
xc10_11 top bot10 cap_cmim w=2.5u l=2.5u
xc10_12 top bot10 cap_cmim w=2.5u l=2.5u
xc10_13 top bot10 cap_cmim w=2.5u l=2.5u
xc10_14 top bot10 cap_cmim w=2.5u l=2.5u
xc10_15 top bot10 cap_cmim w=2.5u l=2.5u

* CAPACITOR 11, 32 UNITS
xc11_0 top bot11 cap_cmim w=2.5u l=2.5u
xc11_1 top bot11 cap_cmim w=2.5u l=2.5u
xc11_2 top bot11 cap_cmim w=2.5u l=2.5u
xc11_3 top bot11 cap_cmim w=2.5u l=2.5u
xc11_4 top bot11 cap_cmim w=2.5u l=2.5u
xc11_5 top bot11 cap_cmim w=2.5u l=2.5u
xc11_6 top bot11 cap_cmim w=2.5u l=2.5u
xc11_7 top bot11 cap_cmim w=2.5u l=2.5u
xc11_8 top bot11 cap_cmim w=2.5u l=2.5u
xc11_9 top bot11 cap_cmim w=2.5u l=2.5u
xc11_10 top bot11 cap_cmim w=2.5u l=2.5u
xc11_11 top bot11 cap_cmim w=2.5u l=2.5u
xc11_12 top bot11 cap_cmim w=2.5u l=2.5u
xc11_13 top bot11 cap_cmim w=2.5u l=2.5u
xc11_14 top bot11 cap_cmim w=2.5u l=2.5u
xc11_15 top bot11 cap_cmim w=2.5u l=2.5u
xc11_16 top bot11 cap_cmim w=2.5u l=2.5u
xc11_17 top bot11 cap_cmim w=2.5u l=2.5u
xc11_18 top bot11 cap_cmim w=2.5u l=2.5u
xc11_19 top bot11 cap_cmim w=2.5u l=2.5u
xc11_20 top bot11 cap_cmim w=2.5u l=2.5u
xc11_21 top bot11 cap_cmim w=2.5u l=2.5u
xc11_22 top bot11 cap_cmim w=2.5u l=2.5u
xc11_23 top bot11 cap_cmim w=2.5u l=2.5u
xc11_24 top bot11 cap_cmim w=2.5u l=2.5u
xc11_25 top bot11 cap_cmim w=2.5u l=2.5u
xc11_26 top bot11 cap_cmim w=2.5u l=2.5u
xc11_27 top bot11 cap_cmim w=2.5u l=2.5u
xc11_28 top bot11 cap_cmim w=2.5u l=2.5u
xc11_29 top bot11 cap_cmim w=2.5u l=2.5u
xc11_30 top bot11 cap_cmim w=2.5u l=2.5u
xc11_31 top bot11 cap_cmim w=2.5u l=2.5u

* CAPACITOR 12, 32 UNITS
xc12_0 top bot12 cap_cmim w=2.5u l=2.5u
xc12_1 top bot12 cap_cmim w=2.5u l=2.5u
xc12_2 top bot12 cap_cmim w=2.5u l=2.5u
xc12_3 top bot12 cap_cmim w=2.5u l=2.5u
xc12_4 top bot12 cap_cmim w=2.5u l=2.5u
xc12_5 top bot12 cap_cmim w=2.5u l=2.5u
xc12_6 top bot12 cap_cmim w=2.5u l=2.5u
xc12_7 top bot12 cap_cmim w=2.5u l=2.5u
xc12_8 top bot12 cap_cmim w=2.5u l=2.5u
xc12_9 top bot12 cap_cmim w=2.5u l=2.5u
xc12_10 top bot12 cap_cmim w=2.5u l=2.5u
xc12_11 top bot12 cap_cmim w=2.5u l=2.5u
xc12_12 top bot12 cap_cmim w=2.5u l=2.5u
xc12_13 top bot12 cap_cmim w=2.5u l=2.5u
xc12_14 top bot12 cap_cmim w=2.5u l=2.5u
xc12_15 top bot12 cap_cmim w=2.5u l=2.5u
xc12_16 top bot12 cap_cmim w=2.5u l=2.5u
xc12_17 top bot12 cap_cmim w=2.5u l=2.5u
xc12_18 top bot12 cap_cmim w=2.5u l=2.5u
xc12_19 top bot12 cap_cmim w=2.5u l=2.5u
xc12_20 top bot12 cap_cmim w=2.5u l=2.5u
xc12_21 top bot12 cap_cmim w=2.5u l=2.5u
xc12_22 top bot12 cap_cmim w=2.5u l=2.5u
xc12_23 top bot12 cap_cmim w=2.5u l=2.5u
xc12_24 top bot12 cap_cmim w=2.5u l=2.5u
xc12_25 top bot12 cap_cmim w=2.5u l=2.5u
xc12_26 top bot12 cap_cmim w=2.5u l=2.5u
xc12_27 top bot12 cap_cmim w=2.5u l=2.5u
xc12_28 top bot12 cap_cmim w=2.5u l=2.5u
xc12_29 top bot12 cap_cmim w=2.5u l=2.5u
xc12_30 top bot12 cap_cmim w=2.5u l=2.5u
xc12_31 top bot12 cap_cmim w=2.5u l=2.5u

* HALF UNIT
* Two units in series make the half unit.
xc13_0 top half cap_cmim w=2.5u l=2.5u
xc13_1 half bot13 cap_cmim w=2.5u l=2.5u

* The node between the series caps has no DC path of its own. A minimum NMOS junction holds it near vss, as a tie diode would in the layout, and clamps it above -0.5 V.
xtie half vss vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum junction, a tie diode, see the line above

* TERMINATION
* No fixed termination is placed, because the plate already carries more than the 0.5 unit left beside
* the 127.5 switched units: the input gate's diffusion, the two off muxes and the top-plate wiring
* (about 1.8 units to vss in each drawn array, from signoff's extraction). The gain compensation in
* lavra_core takes the excess off.
.ends lavra_cdac_array
