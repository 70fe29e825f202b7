LAVRA capacitor arrays, switched weight of every group on a floating top plate

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* TOP-PLATE RESET
* Each plate is held at vdda/2 through an input gate of the core's size until 2 ns, then left floating.
vmid mid_src 0 {vdd/2}
rmid mid_src mid 1k  $ source impedance of the core's vref
vopen open_src 0 pwl(0 {vddd} 2n {vddd} 2.05n 0)
xopen_a en_a open_src vddd vss sg13g2_buf_2  $ the logic's output buffer, as on sample_a
xopen_b en_b open_src vddd vss sg13g2_buf_2  $ as on sample_b
xgate_a mid top_a en_a vdda vss lavra_tgate  $ the core's input gate, plate on pin b
xgate_b mid top_b en_b vdda vss lavra_tgate  $ as xgate_a
* The gates belong to the bench, not to the block under test, so their schematic is included here.
* Their capacitance scales every step alike and leaves the DNL as it is.
.include ../circuits/lavra_tgate.sp

* GROUP EDGES
* Group k's bottom plates rise at 5 + 10 k ns and fall 5 ns later, both arrays at once.
* Each group falls before the next one rises, so the plate stays near vdda/2 and no junction on it
* turns on. The mean of rise and fall also cancels a steady leak of the floating plate.
* The inputs are active low, so each source idles at vddd. Every input has its own
* sg13g2_buf_2, the driver of the core's logic.
vgroup0 group0 0 pulse({vddd} 0 5n 50p 50p 4.95n 1u)
vgroup1 group1 0 pulse({vddd} 0 15n 50p 50p 4.95n 1u)
vgroup2 group2 0 pulse({vddd} 0 25n 50p 50p 4.95n 1u)
vgroup3 group3 0 pulse({vddd} 0 35n 50p 50p 4.95n 1u)
vgroup4 group4 0 pulse({vddd} 0 45n 50p 50p 4.95n 1u)
vgroup5 group5 0 pulse({vddd} 0 55n 50p 50p 4.95n 1u)
vgroup6 group6 0 pulse({vddd} 0 65n 50p 50p 4.95n 1u)
vgroup7 group7 0 pulse({vddd} 0 75n 50p 50p 4.95n 1u)
vgroup8 group8 0 pulse({vddd} 0 85n 50p 50p 4.95n 1u)
vgroup9 group9 0 pulse({vddd} 0 95n 50p 50p 4.95n 1u)
vgroup10 group10 0 pulse({vddd} 0 105n 50p 50p 4.95n 1u)
vgroup11 group11 0 pulse({vddd} 0 115n 50p 50p 4.95n 1u)
vgroup12 group12 0 pulse({vddd} 0 125n 50p 50p 4.95n 1u)
vgroup13 group13 0 pulse({vddd} 0 135n 50p 50p 4.95n 1u)
xpa_n0 pa_n0 group0 vddd vss sg13g2_buf_2  $ the logic's driver of every plate input
xpa_n1 pa_n1 group1 vddd vss sg13g2_buf_2
xpa_n2 pa_n2 group2 vddd vss sg13g2_buf_2
xpa_n3 pa_n3 group3 vddd vss sg13g2_buf_2
xpa_n4 pa_n4 group4 vddd vss sg13g2_buf_2
xpa_n5 pa_n5 group5 vddd vss sg13g2_buf_2
xpa_n6 pa_n6 group6 vddd vss sg13g2_buf_2
xpa_n7 pa_n7 group7 vddd vss sg13g2_buf_2
xpa_n8 pa_n8 group8 vddd vss sg13g2_buf_2
xpa_n9 pa_n9 group9 vddd vss sg13g2_buf_2
xpa_n10 pa_n10 group10 vddd vss sg13g2_buf_2
xpa_n11 pa_n11 group11 vddd vss sg13g2_buf_2
xpa_n12 pa_n12 group12 vddd vss sg13g2_buf_2
xpa_n13 pa_n13 group13 vddd vss sg13g2_buf_2
xpb_n0 pb_n0 group0 vddd vss sg13g2_buf_2
xpb_n1 pb_n1 group1 vddd vss sg13g2_buf_2
xpb_n2 pb_n2 group2 vddd vss sg13g2_buf_2
xpb_n3 pb_n3 group3 vddd vss sg13g2_buf_2
xpb_n4 pb_n4 group4 vddd vss sg13g2_buf_2
xpb_n5 pb_n5 group5 vddd vss sg13g2_buf_2
xpb_n6 pb_n6 group6 vddd vss sg13g2_buf_2
xpb_n7 pb_n7 group7 vddd vss sg13g2_buf_2
xpb_n8 pb_n8 group8 vddd vss sg13g2_buf_2
xpb_n9 pb_n9 group9 vddd vss sg13g2_buf_2
xpb_n10 pb_n10 group10 vddd vss sg13g2_buf_2
xpb_n11 pb_n11 group11 vddd vss sg13g2_buf_2
xpb_n12 pb_n12 group12 vddd vss sg13g2_buf_2
xpb_n13 pb_n13 group13 vddd vss sg13g2_buf_2

* ARRAYS
xdut top_a top_b pa_n0 pa_n1 pa_n2 pa_n3 pa_n4 pa_n5 pa_n6 pa_n7 pa_n8 pa_n9 pa_n10 pa_n11 pa_n12 pa_n13
+ pb_n0 pb_n1 pb_n2 pb_n3 pb_n4 pb_n5 pb_n6 pb_n7 pb_n8 pb_n9 pb_n10 pb_n11 pb_n12 pb_n13 vdda vss lavra_cdac

* RUN AND MEASURES
* Level N is the plate just before edge N, so group k's rise is level 2k+1 less level 2k and
* its fall level 2k+1 less level 2k+2.
.save v(top_a) v(top_b) v(vdda)
.tran 100p 145n
.meas tran vdda_level find v(vdda) at=4.9n
.meas tran level_a_0 find v(top_a) at=4.9n
.meas tran level_a_1 find v(top_a) at=9.9n
.meas tran level_a_2 find v(top_a) at=14.9n
.meas tran level_a_3 find v(top_a) at=19.9n
.meas tran level_a_4 find v(top_a) at=24.9n
.meas tran level_a_5 find v(top_a) at=29.9n
.meas tran level_a_6 find v(top_a) at=34.9n
.meas tran level_a_7 find v(top_a) at=39.9n
.meas tran level_a_8 find v(top_a) at=44.9n
.meas tran level_a_9 find v(top_a) at=49.9n
.meas tran level_a_10 find v(top_a) at=54.9n
.meas tran level_a_11 find v(top_a) at=59.9n
.meas tran level_a_12 find v(top_a) at=64.9n
.meas tran level_a_13 find v(top_a) at=69.9n
.meas tran level_a_14 find v(top_a) at=74.9n
.meas tran level_a_15 find v(top_a) at=79.9n
.meas tran level_a_16 find v(top_a) at=84.9n
.meas tran level_a_17 find v(top_a) at=89.9n
.meas tran level_a_18 find v(top_a) at=94.9n
.meas tran level_a_19 find v(top_a) at=99.9n
.meas tran level_a_20 find v(top_a) at=104.9n
.meas tran level_a_21 find v(top_a) at=109.9n
.meas tran level_a_22 find v(top_a) at=114.9n
.meas tran level_a_23 find v(top_a) at=119.9n
.meas tran level_a_24 find v(top_a) at=124.9n
.meas tran level_a_25 find v(top_a) at=129.9n
.meas tran level_a_26 find v(top_a) at=134.9n
.meas tran level_a_27 find v(top_a) at=139.9n
.meas tran level_a_28 find v(top_a) at=144.9n
.meas tran level_b_0 find v(top_b) at=4.9n
.meas tran level_b_1 find v(top_b) at=9.9n
.meas tran level_b_2 find v(top_b) at=14.9n
.meas tran level_b_3 find v(top_b) at=19.9n
.meas tran level_b_4 find v(top_b) at=24.9n
.meas tran level_b_5 find v(top_b) at=29.9n
.meas tran level_b_6 find v(top_b) at=34.9n
.meas tran level_b_7 find v(top_b) at=39.9n
.meas tran level_b_8 find v(top_b) at=44.9n
.meas tran level_b_9 find v(top_b) at=49.9n
.meas tran level_b_10 find v(top_b) at=54.9n
.meas tran level_b_11 find v(top_b) at=59.9n
.meas tran level_b_12 find v(top_b) at=64.9n
.meas tran level_b_13 find v(top_b) at=69.9n
.meas tran level_b_14 find v(top_b) at=74.9n
.meas tran level_b_15 find v(top_b) at=79.9n
.meas tran level_b_16 find v(top_b) at=84.9n
.meas tran level_b_17 find v(top_b) at=89.9n
.meas tran level_b_18 find v(top_b) at=94.9n
.meas tran level_b_19 find v(top_b) at=99.9n
.meas tran level_b_20 find v(top_b) at=104.9n
.meas tran level_b_21 find v(top_b) at=109.9n
.meas tran level_b_22 find v(top_b) at=114.9n
.meas tran level_b_23 find v(top_b) at=119.9n
.meas tran level_b_24 find v(top_b) at=124.9n
.meas tran level_b_25 find v(top_b) at=129.9n
.meas tran level_b_26 find v(top_b) at=134.9n
.meas tran level_b_27 find v(top_b) at=139.9n
.meas tran level_b_28 find v(top_b) at=144.9n
.end
