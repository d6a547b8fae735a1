* pfb_sequencer as its RTL in Icarus, through d_cosim
.subckt pfb_sequencer PHI1 PHI2 RST_N TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 TEST_SEL3
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 R P1 RO P2 F1 F2 VALID VDD VSS

Ainputs [PHI1 PHI2 RST_N TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 TEST_SEL3]
+ [phi1_d phi2_d rst_n_d test_en_d test_sel0_d test_sel1_d test_sel2_d test_sel3_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

Asequencer [phi1_d phi2_d rst_n_d test_en_d test_sel0_d test_sel1_d test_sel2_d test_sel3_d]
+ [s0_d s1_d s2_d s3_d s4_d s5_d s6_d s7_d s8_d s9_d s10_d s11_d s12_d r_d p1_d ro_d p2_d f1_d f2_d valid_d]
+ sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/pfb_sequencer_cosim.vvp"]

Aoutputs [s0_d s1_d s2_d s3_d s4_d s5_d s6_d s7_d s8_d s9_d s10_d s11_d s12_d r_d p1_d ro_d p2_d f1_d f2_d valid_d]
+ [S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 R P1 RO P2 F1 F2 VALID] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends
