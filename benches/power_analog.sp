sairamp analog power: one conversion near full scale, supply current from start to done
.param ract0=300k tcr=0.04

.include ../spice/sairamp_channel.spice
.include ../spice/sairamp_core.spice
.include ../spice/sairamp_logic_cosim.spice
.include rig.spice
* time points through the comparator's clock edges in the back ramp
.include edges_power.spice

* LOGIC
xlogic vdd 0 clk rst_n start tm tsel_pin cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 done ovr
+ rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en tsel dis_in cmp_en valid sairamp_logic_cosim

* STIMULUS
* A scene rise of 2.27 K gives about 95 % of full scale, so the comparator is clocked through a back
* ramp of about 250 clocks. It is set in the reset, while the bridge current goes to vdump.
vtm tm_source 0 0
rtm tm_source tm 1k
vtsel tsel_source 0 0
rtsel tsel_source tsel_pin 1k
vbalance balance 0 pwl(0 {vdd} 700n {vdd} 701n 0)
vdtscene dtscene 0 pwl(0 0 720n 0 820n 2.27)
vstart_plan start_plan 0 pwl(0 0 220n 0 221n {vdd} 260n {vdd} 261n 0)

* The run ends two clocks after done; 18.84 us (edge 471) is only its latest end.
.tran 20n 18.84u
.save v(done) i(vvdd) v(vdd)

.control
set num_threads=1
stop when time gt 1240n when v(done) gt 0.6
run
delete all
let run_end = time[length(time) - 1] + 80n
stop when time gt $&run_end
resume

meas tran vhigh max v(done)
meas tran done_at when v(done)=0.5*vhigh rise=1 td=240n
meas tran supply_current avg i(vvdd) from=240n to=$&done_at
meas tran supply_volts avg v(vdd) from=240n to=$&done_at
let analog_uw = -supply_current * supply_volts * 1e6
echo "analog_uw = $&analog_uw"
let conversion_clocks = (done_at - 240n) / 40n
echo "conversion_clocks = $&conversion_clocks"
.endc
