.subckt lavra_comparator inp inn clk trim0 trim1 trim2 trim3 trim4 dout vdda vss

* CLOCK
xclkb_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stage-two tail is on within 60 ps of the edge at slow_cold
xclkb_p clkb clk vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the NMOS for equal edges

* FIRST STAGE
xtail1 tail clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pulls tail below 0.1 V within 0.1 ns
xin_p fn inp tail vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ long for the lower threshold at 0.54 V common mode, 4 um2 for 2.8 mV pair sigma
xin_n fp inn tail vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ same as xin_p
xpre_p fn clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ recharges fn well within the 2.5 ns reset
xpre_n fp clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as xpre_p
* The clock edge through these returns the charge that the falling tail and fn
* pull from each input. The kick is common, but it crosses the mux and its
* copy, whose on-resistances differ by their mismatch: without them the
* untrimmed offset was 7.5 mV rms, with them 4.2 mV (8 samples at tt). MIM, since
* MOS capacitors added their own threshold mismatch at 0.45 mV per mV.
xcancel_p clk inp cap_cmim w=2u l=2u  $ about 6 fF; 2.5 um overshoots the systematic offset to -0.7 mV and raises the offset's drift over temperature
xcancel_n clk inn cap_cmim w=2u l=2u  $ same as xcancel_p

* SECOND STAGE
xtail2 t2 clkb vdda vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ strong tail so the latch pair sets the decision
xlatch_pp outp outn t2 vdda sg13_lv_pmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ at 0.13 um a 2 nm length draw moved the offset 4.6 mV; 0.25 um keeps 0.94 ns at slow_cold
xlatch_pn outn outp t2 vdda sg13_lv_pmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ same as xlatch_pp
xlatch_np outp outn vss vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 0.26 um for the lower threshold near mid-rail at 1.08 V
xlatch_nn outn outp vss vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as xlatch_np
xhold_p outp fn vss vss sg13_lv_nmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ holds outp low until fn has integrated; 0.4 mV per mV of its threshold
xhold_n outn fp vss vss sg13_lv_nmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ same as xhold_p

* OUTPUT LATCH
* outp high raises dout, outn high lowers it, and while both are low in reset
* the keeper holds the last answer for the logic's sampling edge.
xset setb outp vdda vss sg13g2_inv_1  $ kit cell, one unit load on outp
xreset resetb outn vdda vss sg13g2_inv_1  $ matches xset's load on outn
xraise dout setb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overrides the keeper in under 50 ps
xlower dout outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ half xraise's width for the same strength
xlower_match vss outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ dummy: the same gate load on outp as xlower puts on outn
xhold doutb dout vdda vss sg13g2_inv_1  $ keeper's inverter, also the output's unit load
xkeep_p dout doutb vdda vdda sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper, a tenth of xraise
xkeep_n dout doutb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper, a fifth of xlower

* TRIM DECODE
* Each enabled bit drives its injectors low when clk rises, on fn when trim4 is
* low (the threshold moves down) and on fp when it is high. Driven from the
* kit's NOR3, so the step is a fixed fraction of vdda.
xtrim0_n trim0_n trim0 vdda vss sg13g2_inv_1  $ kit cell, inverts trim0 for the NOR3 enables
xtrim1_n trim1_n trim1 vdda vss sg13g2_inv_1  $ kit cell, inverts trim1 for the NOR3 enables
xtrim2_n trim2_n trim2 vdda vss sg13g2_inv_1  $ kit cell, inverts trim2 for the NOR3 enables
xtrim3_n trim3_n trim3 vdda vss sg13g2_inv_1  $ kit cell, inverts trim3 for the NOR3 enables
xtrim4_n trim4_n trim4 vdda vss sg13g2_inv_1  $ kit cell, inverts trim4 for the NOR3 enables
xdrive_p0 kick_p0 trim0_n trim4 clk vdda vss sg13g2_nor3_1  $ kit cell, falls with clk when trim0 is set and trim4 is low
xdrive_n0 kick_n0 trim0_n trim4_n clk vdda vss sg13g2_nor3_1  $ kit cell, falls with clk when trim0 is set and trim4 is high
xdrive_p1 kick_p1 trim1_n trim4 clk vdda vss sg13g2_nor3_1  $ kit cell, falls with clk when trim1 is set and trim4 is low
xdrive_n1 kick_n1 trim1_n trim4_n clk vdda vss sg13g2_nor3_1  $ kit cell, falls with clk when trim1 is set and trim4 is high
xdrive_p2 kick_p2 trim2_n trim4 clk vdda vss sg13g2_nor3_1  $ kit cell, falls with clk when trim2 is set and trim4 is low
xdrive_n2 kick_n2 trim2_n trim4_n clk vdda vss sg13g2_nor3_1  $ kit cell, falls with clk when trim2 is set and trim4 is high
xdrive_p3 kick_p3 trim3_n trim4 clk vdda vss sg13g2_nor3_1  $ kit cell, falls with clk when trim3 is set and trim4 is low
xdrive_n3 kick_n3 trim3_n trim4_n clk vdda vss sg13g2_nor3_1  $ kit cell, falls with clk when trim3 is set and trim4 is high

* TRIM INJECTORS
* One unit is a 0.28/0.13 um NMOS held off (gate and source on the drive): its
* overlap and drain junction couple the drive's fall onto fn or fp. A unit
* moves the threshold by 1.31 to 1.61 mV at slow_cold, the smallest corner,
* so 15 units cover 4.2 sigma of the untrimmed offset there; half of
* fast_hot's largest step (2.12 mV) stays within the 1.5 mV trimmed limit
* (make trim-corners, 24 samples a corner, 2026-12-25). Equal
* units on both sides: larger ones on fn alone loaded it more than fp and
* moved the offset with temperature. Repeated instances, never m=, so each
* draws its own mismatch. Bit k has 2^k units on fn and as many on fp.
xkick_p0_0 fn kick_p0 kick_p0 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p1_0 fn kick_p1 kick_p1 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p1_1 fn kick_p1 kick_p1 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p2_0 fn kick_p2 kick_p2 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p2_1 fn kick_p2 kick_p2 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p2_2 fn kick_p2 kick_p2 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p2_3 fn kick_p2 kick_p2 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p3_0 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p3_1 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p3_2 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p3_3 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p3_4 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p3_5 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p3_6 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_p3_7 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n0_0 fp kick_n0 kick_n0 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n1_0 fp kick_n1 kick_n1 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n1_1 fp kick_n1 kick_n1 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n2_0 fp kick_n2 kick_n2 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n2_1 fp kick_n2 kick_n2 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n2_2 fp kick_n2 kick_n2 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n2_3 fp kick_n2 kick_n2 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n3_0 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n3_1 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n3_2 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n3_3 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n3_4 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n3_5 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n3_6 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u
xkick_n3_7 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.28u l=0.13u as=0.0952p ad=0.0952p ps=1.24u pd=1.24u

* WIRE LOADS
cw_fn fn vss 1.5f  $ fn route to the hold gate and the trim injectors
cw_fp fp vss 1.5f  $ fp route, mirrored
cw_outp outp vss 1f  $ latch node, short local route
cw_outn outn vss 1f  $ latch node, mirrored
cw_tail tail vss 1f  $ first-stage tail, local
cw_t2 t2 vss 1f  $ second-stage tail, local
cw_clkb clkb vss 1f  $ inverted clock to the second-stage tail
cw_clk clk vss 3f  $ clock to both tails, the precharge, the decode and the cancelling capacitors
.ends lavra_comparator
