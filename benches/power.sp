sairamp power: the forward ramp at half scale with the logic as kit cells
.param vdd=1.2 vdet=3.3
.param ract0=300k tcr=0.04

.include ../spice/sairamp_channel.spice
.include ../spice/sairamp_core.spice
.include ../build/logic/sairamp_logic_gates.spice
.include rig.spice

* LOGIC
* The synthesised netlist at transistor level, so its supply current is part of the measurement.
xlogic vdd 0 clk rst_n start tm tsel cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 done ovr
+ rst_ctia hold bias_en bridge_in test_en dis_in sairamp_logic_gates

* STIMULUS
* The supply current is averaged over 30 clocks of the forward ramp, with the followers, OTA,
* comparator and counter all running. The logic at transistor level costs about 1 s a clock to
* simulate, so a whole 20 us conversion would not fit in a CI run.
vtm tm_source 0 0
rtm tm_source tm 1k
vtsel tsel_source 0 0
rtsel tsel_source tsel 1k
vstart_plan start_plan 0 pwl(0 0 220n 0 221n {vdd} 260n {vdd} 261n 0)
vbalance balance 0 pwl(0 {vdd} 700n {vdd} 701n 0)
vdtscene dtscene 0 pwl(0 0 720n 0 820n 1.19048)

.tran 20n 2.6u
.save v(rst_ctia) v(bridge_in) i(vvdd) v(vdd)

.control
set num_threads=1
run
meas tran ramp_start when v(rst_ctia)=0.6 fall=1
meas tran supply_current avg i(vvdd) from=1.4u to=2.6u
meas tran supply_volts avg v(vdd) from=1.4u to=2.6u
let channel_uw = -supply_current * supply_volts * 1e6 + 0 * ramp_start
echo "channel_uw = $&channel_uw"
.endc
