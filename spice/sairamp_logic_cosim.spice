* sairamp logic as RTL, co-simulated through d_cosim with Verilator

.subckt sairamp_logic_cosim vdd vss clk rst_n start tm tsel cmp
+ code0 code1 code2 code3 code4 code5 code6 code7 code8
+ done ovr rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en test_level dis_in cmp_en valid

* INPUT BRIDGES
* The bridges take their voltages from ground, so vss must be at 0 V.
ain [clk rst_n start tm tsel cmp] [dclk drst_n dstart dtm dtsel dcmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* RTL
* The first node of each list is the most significant bit of din and dout.
alogic [dclk drst_n dstart dtm dtsel dcmp]
+ [dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+  ddone dovr drst_ctia drst_fine dhold dhold_fine dbias_en dbridge_in dtest_en dtest_level ddis_in dcmp_en dvalid] logic_rtl
.model logic_rtl d_cosim simulation="$ROOT/build/cosim/sairamp_cosim.so"

* OUTPUT BRIDGES
aout [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8
+     ddone dovr drst_ctia drst_fine dhold dhold_fine dbias_en dbridge_in dtest_en dtest_level ddis_in dcmp_en dvalid]
+    [code0 code1 code2 code3 code4 code5 code6 code7 code8
+     done ovr rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en test_level dis_in cmp_en valid] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends sairamp_logic_cosim
