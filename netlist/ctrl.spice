* ctrl on the kit's sg13g2 cells as XSPICE gates, written by rtl/ctrl_gates.py from rtl/ctrl.sv
* delays and edges from sg13g2_stdcell_typ_1p20V_25C.lib at 0.1 ns input slew,
* fanout pins plus 5 fF of wire each net

.subckt ctrl clk rst_n en sel2 sel1 sel0 ch7 ch6 ch5 ch4 ch3 ch2 ch1 ch0 enable ready

* input bridges
* An input between in_low and in_high reaches the gates as x, and 0 to x to 1 makes two
* rising edges, so the bridges switch at one threshold.
.model ctrl_in adc_bridge in_low={0.5*vdd_core} in_high={0.5*vdd_core} rise_delay=100p fall_delay=100p
ainputs [clk rst_n en sel2 sel1 sel0] [clk_d rst_n_d en_d sel2_d sel1_d sel0_d] ctrl_in

* output bridges
* Each edge is the driving cell's transition into the core buffer and an estimated
* 100 fF of wiring to the shifters. Edges of 0.1 ns and less left ngspice
* unable to converge on the step after an output change.
.model ctrl_out_ch0 dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=718.3p t_fall=537.3p
aout_ch0 [ch0_d] [ch0] ctrl_out_ch0
.model ctrl_out_ch1 dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=719.4p t_fall=538.2p
aout_ch1 [ch1_d] [ch1] ctrl_out_ch1
.model ctrl_out_ch2 dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=719.4p t_fall=538.2p
aout_ch2 [ch2_d] [ch2] ctrl_out_ch2
.model ctrl_out_ch3 dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=719.4p t_fall=538.2p
aout_ch3 [ch3_d] [ch3] ctrl_out_ch3
.model ctrl_out_ch4 dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=718.3p t_fall=537.3p
aout_ch4 [ch4_d] [ch4] ctrl_out_ch4
.model ctrl_out_ch5 dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=719.4p t_fall=538.2p
aout_ch5 [ch5_d] [ch5] ctrl_out_ch5
.model ctrl_out_ch6 dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=719.4p t_fall=538.2p
aout_ch6 [ch6_d] [ch6] ctrl_out_ch6
.model ctrl_out_ch7 dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=719.4p t_fall=538.2p
aout_ch7 [ch7_d] [ch7] ctrl_out_ch7
.model ctrl_out_enable dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=719.3p t_fall=538.1p
aout_enable [enable_d] [enable] ctrl_out_enable
.model ctrl_out_ready dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=775.5p t_fall=580.1p
aout_ready [ready_d] [ready] ctrl_out_ready

* cells, each model at the largest load that the cell drives here
ag1 n87_d clk_d null ~release_sync1_d ch0_d null gate_dfrbpq_1
ag2 n85_d clk_d null ~release_sync1_d ch1_d null gate_dfrbpq_1
ag3 n83_d clk_d null ~release_sync1_d ch2_d null gate_dfrbpq_1
ag4 n80_d clk_d null ~release_sync1_d ch3_d null gate_dfrbpq_1
ag5 n77_d clk_d null ~release_sync1_d ch4_d null gate_dfrbpq_1
ag6 n75_d clk_d null ~release_sync1_d ch5_d null gate_dfrbpq_1
ag7 n89_d clk_d null ~release_sync1_d ch6_d null gate_dfrbpq_1
ag8 n57_d clk_d null ~release_sync1_d ch7_d null gate_dfrbpq_1
ag9 n72_d clk_d null ~release_sync1_d count0_d null gate_dfrbpq_1
ag10 n68_d clk_d null ~release_sync1_d count1_d null gate_dfrbpq_1
ag11 n66_d clk_d null ~release_sync1_d count2_d null gate_dfrbpq_1
ag12 n64_d clk_d null ~release_sync1_d count3_d null gate_dfrbpq_1
ag13 n62_d clk_d null ~release_sync1_d count4_d null gate_dfrbpq_1
ag14 n60_d clk_d null ~release_sync1_d count5_d null gate_dfrbpq_1
ag15 n50_d clk_d null ~release_sync1_d count6_d null gate_dfrbpq_1
ag16 tie1_d clk_d null ~release_sync1_d enable_d null gate_dfrbpq_1
ag17 n42_d clk_d null ~release_sync1_d ready_d null gate_dfrbpq_1
ag18 tie1_d clk_d null ~active_n_d release_sync0_d null gate_dfrbpq_1
ag19 release_sync0_d clk_d null ~active_n_d release_sync1_d null gate_dfrbpq_1
ag20 n92_d clk_d null ~release_sync1_d sel_held0_d null gate_dfrbpq_1
ag21 n91_d clk_d null ~release_sync1_d sel_held1_d null gate_dfrbpq_1
ag22 n90_d clk_d null ~release_sync1_d sel_held2_d null gate_dfrbpq_1
ag23 n70_d clk_d null ~release_sync1_d warm_d null gate_dfrbpq_1
ag24 [rst_n_d en_d] active_n_d gate_and2_1
ag25 [sel_held0_d] n19_d gate_inv_1
ag26 [sel_held2_d] n21_d gate_inv_1
ag27 [sel_held2_d sel2_d] n22_d gate_xnor2_1
ag28 [sel_held1_d sel1_d] n24_d gate_xnor2_1
ag29 [sel_held0_d sel0_d] n25_d gate_xnor2_1
ag30 [enable_d n22_d n24_d n25_d] n26_d gate_nand4_1
ag31 [count5_d warm_d] n29_d gate_nor2_1
ag32 [count3_d count6_d] n32_d gate_nor2_1
ag33 [n29_d n32_d] n33_d gate_nor2_1
ag34 [count3_d count6_d warm_d count5_d] n34_d gate_a22oi_1
ag35 [count1_d count0_d count2_d] n38_d gate_nand3_1
ag36 [count4_d n33_d n34_d n38_d] n40_d gate_nor4_1
ag37 [ready_d n40_d] n41_d gate_nor2_1
ag38 [n26_d n41_d] n42_d gate_nor2_1
ag39 [ready_d count0_d] n44_d gate_nor2b_1
ag40 [count1_d count2_d n44_d] n45_d gate_and3_1
ag41 [count1_d count2_d count3_d n44_d] n46_d gate_and4_1
ag42 [count4_d n46_d] n47_d gate_and2_1
ag43 [count4_d count5_d n46_d] n48_d gate_nand3_1
ag44 [count6_d n48_d] n49_d gate_xor2_1
ag45 [n26_d n49_d] n50_d gate_nor2_1
ag46 [count1_d count2_d count4_d count5_d] n51_d gate_nor4_1
ag47 [n32_d n44_d n51_d] n52_d gate_nand3_1
ag48 [n26_d n52_d] n53_d gate_nor2b_1
ag49 [ch7_d n53_d] n54_d gate_nand2_1
ag50 [n21_d n26_d] n55_d gate_or2_1
ag51 [n53_d sel_held0_d sel_held1_d] n56_d gate_nand3b_1
ag52 [n55_d n56_d n54_d] n57_d gate_o21ai_1
ag53 [count5_d n47_d] n58_d gate_nor2_1
ag54 [n26_d n48_d] n59_d gate_nor2b_1
ag55 [n58_d n59_d] n60_d gate_nor2b_1
ag56 [count4_d n46_d] n61_d gate_nor2_1
ag57 [n26_d n47_d n61_d] n62_d gate_nor3_1
ag58 [count3_d n45_d] n63_d gate_nor2_1
ag59 [n26_d n46_d n63_d] n64_d gate_nor3_1
ag60 [count1_d n44_d count2_d] n65_d gate_a21oi_1
ag61 [n26_d n45_d n65_d] n66_d gate_nor3_1
ag62 [count1_d n44_d] n67_d gate_xnor2_1
ag63 [n26_d n67_d] n68_d gate_nor2_1
ag64 [ready_d n26_d] n69_d gate_nor2_1
ag65 [n40_d n69_d warm_d] n70_d gate_a21o_1
ag66 [count0_d ready_d] n71_d gate_nor2b_1
ag67 [n26_d n44_d n71_d] n72_d gate_nor3_1
ag68 [ch5_d n53_d] n73_d gate_nand2_1
ag69 [sel_held1_d n19_d n53_d] n74_d gate_or3_1
ag70 [n55_d n74_d n73_d] n75_d gate_o21ai_1
ag71 [sel_held1_d sel_held0_d n53_d n55_d] n76_d gate_nor4_1
ag72 [ch4_d n53_d n76_d] n77_d gate_a21o_1
ag73 [ch3_d n53_d] n78_d gate_nand2_1
ag74 [n26_d n21_d] n79_d gate_nand2b_1
ag75 [n56_d n79_d n78_d] n80_d gate_o21ai_1
ag76 [ch2_d n53_d] n81_d gate_nand2_1
ag77 [n53_d sel_held1_d n19_d] n82_d gate_nand3b_1
ag78 [n79_d n82_d n81_d] n83_d gate_o21ai_1
ag79 [ch1_d n53_d] n84_d gate_nand2_1
ag80 [n74_d n79_d n84_d] n85_d gate_o21ai_1
ag81 [sel_held1_d sel_held0_d n53_d n79_d] n86_d gate_nor4_1
ag82 [ch0_d n53_d n86_d] n87_d gate_a21o_1
ag83 [ch6_d n53_d] n88_d gate_nand2_1
ag84 [n55_d n82_d n88_d] n89_d gate_o21ai_1
ag85 [sel2_d] n90_d gate_buf_1
ag86 [sel1_d] n91_d gate_buf_1
ag87 [sel0_d] n92_d gate_buf_1
atie1 tie1_d ctrl_tie1
.model ctrl_tie1 d_pullup

* cell models
.model gate_a21o_1 d_lut table_values="00011111" rise_delay=136.2p fall_delay=148.5p
.model gate_a21oi_1 d_lut table_values="11100000" rise_delay=126.1p fall_delay=105.3p
.model gate_a22oi_1 d_lut table_values="1110111011100000" rise_delay=134.3p fall_delay=111.4p
.model gate_and2_1 d_lut table_values="0001" rise_delay=146.8p fall_delay=134.9p
.model gate_and3_1 d_lut table_values="00000001" rise_delay=166.7p fall_delay=135.1p
.model gate_and4_1 d_lut table_values="0000000000000001" rise_delay=226.0p fall_delay=158.3p
.model gate_buf_1 d_lut table_values="01" rise_delay=99.9p fall_delay=100.1p
.model gate_dfrbpq_1 d_dff clk_delay=1p set_delay=1p reset_delay=73.1p rise_delay=505.9p fall_delay=443.7p ic=0
.model gate_inv_1 d_lut table_values="10" rise_delay=77.9p fall_delay=73.8p
.model gate_nand2_1 d_lut table_values="1110" rise_delay=79.3p fall_delay=94.5p
.model gate_nand2b_1 d_lut table_values="1101" rise_delay=136.2p fall_delay=168.6p
.model gate_nand3_1 d_lut table_values="11111110" rise_delay=102.5p fall_delay=155.6p
.model gate_nand3b_1 d_lut table_values="11111101" rise_delay=120.5p fall_delay=174.5p
.model gate_nand4_1 d_lut table_values="1111111111111110" rise_delay=191.7p fall_delay=417.7p
.model gate_nor2_1 d_lut table_values="1000" rise_delay=127.0p fall_delay=83.9p
.model gate_nor2b_1 d_lut table_values="0010" rise_delay=341.1p fall_delay=188.6p
.model gate_nor3_1 d_lut table_values="10000000" rise_delay=151.6p fall_delay=76.1p
.model gate_nor4_1 d_lut table_values="1000000000000000" rise_delay=257.0p fall_delay=94.5p
.model gate_o21ai_1 d_lut table_values="11111000" rise_delay=135.1p fall_delay=99.1p
.model gate_or2_1 d_lut table_values="0111" rise_delay=144.9p fall_delay=172.6p
.model gate_or3_1 d_lut table_values="01111111" rise_delay=139.2p fall_delay=196.7p
.model gate_xnor2_1 d_lut table_values="1001" rise_delay=126.5p fall_delay=138.2p
.model gate_xor2_1 d_lut table_values="0110" rise_delay=150.9p fall_delay=136.8p

.ends ctrl
