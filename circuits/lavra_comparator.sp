.subckt lavra_comparator inp inn clk trim0 trim1 trim2 trim3 trim4 dout vdda vss

* CLOCK
xclkb_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stage-two tail is on within 60 ps of the edge at slow_cold
xclkb_p clkb clk vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FIRST STAGE
xtail1 tail clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pulls tail below 0.1 V within 0.1 ns
xin_p fn inp tail vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ long for the lower threshold at 0.54 V common mode, 4 um2 for 2.8 mV pair sigma
xin_n fp inn tail vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ same as xin_p
xpre_p fn clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ recharges fn well within the 2.5 ns reset
xpre_n fp clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SECOND STAGE
xtail2 t2 clkb vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ strong tail so the latch pair sets the decision
xlatch_pp outp outn t2 vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_pn outn outp t2 vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_np outp outn vss vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 0.26 um for the lower threshold near mid-rail at 1.08 V
xlatch_nn outn outp vss vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_p outp fn vss vss sg13_lv_nmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ holds outp low until fn has integrated
xhold_n outn fp vss vss sg13_lv_nmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* OUTPUT LATCH
xset setb outp vdda vss sg13g2_inv_1
xreset resetb outn vdda vss sg13g2_inv_1
xq dout setb doutb vdda vss sg13g2_nand2_1
xqb doutb resetb dout vdda vss sg13g2_nand2_1

* TRIM DECODE
xtrim0_n trim0_n trim0 vdda vss sg13g2_inv_1
xtrim1_n trim1_n trim1 vdda vss sg13g2_inv_1
xtrim2_n trim2_n trim2 vdda vss sg13g2_inv_1
xtrim3_n trim3_n trim3 vdda vss sg13g2_inv_1
xtrim4_n trim4_n trim4 vdda vss sg13g2_inv_1
xdrive_p0 kick_p0 trim0_n trim4 clk vdda vss sg13g2_nor3_1
xdrive_n0 kick_n0 trim0_n trim4_n clk vdda vss sg13g2_nor3_1
xdrive_p1 kick_p1 trim1_n trim4 clk vdda vss sg13g2_nor3_1
xdrive_n1 kick_n1 trim1_n trim4_n clk vdda vss sg13g2_nor3_1
xdrive_p2 kick_p2 trim2_n trim4 clk vdda vss sg13g2_nor3_1
xdrive_n2 kick_n2 trim2_n trim4_n clk vdda vss sg13g2_nor3_1
xdrive_p3 kick_p3 trim3_n trim4 clk vdda vss sg13g2_nor3_1
xdrive_n3 kick_n3 trim3_n trim4_n clk vdda vss sg13g2_nor3_1

* TRIM INJECTORS
xkick_p0_0 fn kick_p0 kick_p0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p1_0 fn kick_p1 kick_p1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p1_1 fn kick_p1 kick_p1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p2_0 fn kick_p2 kick_p2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p2_1 fn kick_p2 kick_p2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p2_2 fn kick_p2 kick_p2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p2_3 fn kick_p2 kick_p2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p3_0 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p3_1 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p3_2 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p3_3 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p3_4 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p3_5 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p3_6 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_p3_7 fn kick_p3 kick_p3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n0_0 fp kick_n0 kick_n0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n1_0 fp kick_n1 kick_n1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n1_1 fp kick_n1 kick_n1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n2_0 fp kick_n2 kick_n2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n2_1 fp kick_n2 kick_n2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n2_2 fp kick_n2 kick_n2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n2_3 fp kick_n2 kick_n2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n3_0 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n3_1 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n3_2 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n3_3 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n3_4 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n3_5 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n3_6 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick_n3_7 fp kick_n3 kick_n3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
cw_fn fn vss 1.5f
cw_fp fp vss 1.5f
cw_outp outp vss 1f
cw_outn outn vss 1f
cw_tail tail vss 1f
cw_t2 t2 vss 1f
cw_clkb clkb vss 1f
cw_clk clk vss 3f
.ends lavra_comparator
