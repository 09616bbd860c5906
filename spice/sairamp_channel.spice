* sairamp channel

.subckt sairamp_channel vdd vss vdet iref clk bolo_act bolo_blind rst_ctia rst_fine hold hold_fine bias_en bridge_in
+ test_en tsel dis_in cmp_en cmp ctiain ctiaout

* CONTROL BUFFERS
* Kit cells stand between the logic and every analog control, so each control has real edges.
* The comparator is clocked only in the back ramp, because no other decision is used. The logic
* changes cmp_en on falling edges, so the gate passes whole pulses from edge 151 to the trip edge.
xbuffer_cmp_en cmp_en_buffered cmp_en vdd vss sg13g2_buf_1
xgate_clk clk_comparator clk cmp_en_buffered vdd vss sg13g2_and2_2
xbuffer_rst rst_buffered rst_ctia vdd vss sg13g2_buf_2
xbuffer_fine fine_buffered rst_fine vdd vss sg13g2_buf_2
xbuffer_hold hold_buffered hold vdd vss sg13g2_buf_2
xbuffer_hold_fine hold_fine_buffered hold_fine vdd vss sg13g2_buf_2
xbuffer_bias bias_en_buffered bias_en vdd vss sg13g2_buf_1
xbuffer_bridge bridge_in_buffered bridge_in vdd vss sg13g2_buf_1
xbuffer_test test_en_buffered test_en vdd vss sg13g2_buf_1
xbuffer_tsel tsel_buffered tsel vdd vss sg13g2_buf_1
xbuffer_dis dis_in_buffered dis_in vdd vss sg13g2_buf_1
xbuffer_cmp cmp cmp_core vdd vss sg13g2_buf_2

* REFERENCES AND BIAS
* iref is the gate of the master nMOS mirror, shared by the discharge mirror and the bridge replicas.
xbias vdd vss iref vref vref_f vth vhold vhc vdump ib_ota ib_cmp vbnc vbp vbpc sairamp_bias

* HOLD LINE
* S_hold joins ctiaout to hold_line, which sits on the coarse line vhc but for the last 3 clocks of
* reset and count 0, when hold_fine puts it on vhold. The charge of a far-off ctiaout at done and
* the forward ramp's current so never reach the clean vhold.
xselect vdd vss hold_line vhold vhc hold_fine_buffered sairamp_hold_select

* CTIA CORE
xcore vdd vss vref vref_f vth hold_line ctiain ctiaout clk_comparator rst_buffered fine_buffered hold_buffered cmp_core
+ ib_ota ib_cmp sairamp_core

* CURRENTS INTO CTIAIN
xclamp vdd vss ctiain vth sairamp_input_clamp
xdischarge vdd vss iref vbnc ctiain vdump dis_in_buffered sairamp_discharge
xtest vdd vss vbp vbpc ctiain vdump test_en_buffered tsel_buffered sairamp_test_source
xbridge vdd vss vdet iref bias_en_buffered bridge_in_buffered ctiain vdump bolo_act bolo_blind sairamp_bridge_bias

* WIRE LOADS
* Estimated for a column 25 um wide, with the bias lines and vdump running about 300 um along it.
xwire_vdump vdump vss cparasitic c=30f
xwire_iref iref vss cparasitic c=30f
xwire_vbnc vbnc vss cparasitic c=30f
xwire_vbp vbp vdd cparasitic c=30f
xwire_vbpc vbpc vdd cparasitic c=30f
xwire_vref vref vss cparasitic c=20f
xwire_vref_f vref_f vss cparasitic c=20f
xwire_vth vth vss cparasitic c=20f
xwire_vhc vhc vss cparasitic c=20f
xwire_ctiain ctiain vss cparasitic c=15f

.ends sairamp_channel
