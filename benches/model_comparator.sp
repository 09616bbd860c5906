sairamp model: the comparator's offset and its lag on ramps of ctiaout driven by the OTA loop, in the drawn core
.include ../spice/sairamp_core.spice
* time points through every clock edge
.include edges_comparator.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iota ibias_ota 0 2u
icmp ibias_cmp 0 1u

* REFERENCES THROUGH FOLLOWER OUTPUT IMPEDANCE
* The levels are those of the bias block at tt; the model's bench sets the corner's own from its
* currents deck. vth and vhold carry the 28 pF of their followers, which take the comparator's
* kickback as in the channel. vhold sits under vth, 6 mV for the offset's ramps and 20 mV for the
* lag's, so that each ramp starts well below the threshold and the preamplifier follows it as in a
* back ramp.
.param vref_level=0.42 vth_level=0.72
vrefsrc vref_src 0 {vref_level}
rref vref_src vref 2k
rref_f vref vref_f 5meg
cref_f vref_f 0 20p
vthsrc vth_src 0 {vth_level}
rth vth_src vth 2k
cth vth 0 28p
vholdsrc vhold_src 0 pwl(0 {vth_level - 6m} {down_end} {vth_level - 6m} {down_end + 1n} {vth_level - 20m})
rhold vhold_src vhold 500
chold vhold 0 28p

* CONTROLS
* Reset holds ctiain on vref and ctiaout on vhold. Each release opens S_rst and S_hold, so the OTA
* closes its loop through C_int, and a bench current then ramps ctiaout through the threshold:
* first 120 nA out of ctiain for 40 clocks and then into it for 40, 0.3 mV a clock up and down, for
* the offset. Then four ramps at the back ramp's 0.75 mV a clock (300 nA), each released a quarter
* of a clock later against the clock, for the lag. The comparator is clocked through a kit AND gate
* from 12 and 18 clocks after each release for 24 and 22 clocks, and the enable changes while the
* clock is low, as cmp_en does in the channel.
.param up=400n turn=2000n down_end=3600n lag0=4400n lag1=6410n lag2=8420n lag3=10430n run=1600n
.param up_clock=870n down_clock=2470n lag0_clock=5110n lag1_clock=7110n lag2_clock=9110n lag3_clock=11150n
.csparam up={up}
.csparam turn={turn}
.csparam down_end={down_end}
.csparam lag0={lag0}
.csparam lag1={lag1}
.csparam lag2={lag2}
.csparam lag3={lag3}
.csparam up_clock={up_clock}
.csparam down_clock={down_clock}
.csparam lag0_clock={lag0_clock}
.csparam lag1_clock={lag1_clock}
.csparam lag2_clock={lag2_clock}
.csparam lag3_clock={lag3_clock}
vrst rst_source 0 pwl(0 {vdd} {up} {vdd} {up + 1n} 0 {down_end} 0 {down_end + 1n} {vdd}
+ {lag0} {vdd} {lag0 + 1n} 0 {lag0 + run} 0 {lag0 + run + 1n} {vdd}
+ {lag1} {vdd} {lag1 + 1n} 0 {lag1 + run} 0 {lag1 + run + 1n} {vdd}
+ {lag2} {vdd} {lag2 + 1n} 0 {lag2 + run} 0 {lag2 + run + 1n} {vdd}
+ {lag3} {vdd} {lag3 + 1n} 0)
xbufrst rst rst_source vdd 0 sg13g2_buf_2
xbufhold hold rst_source vdd 0 sg13g2_buf_2
vlow low 0 0
xbuffine rst_fine low vdd 0 sg13g2_buf_2
idis ctiain 0 pwl(0 0 {up} 0 {up + 1n} 120n {turn} 120n {turn + 1n} -120n {down_end} -120n {down_end + 1n} 0
+ {lag0} 0 {lag0 + 1n} 300n {lag0 + run} 300n {lag0 + run + 1n} 0
+ {lag1} 0 {lag1 + 1n} 300n {lag1 + run} 300n {lag1 + run + 1n} 0
+ {lag2} 0 {lag2 + 1n} 300n {lag2 + run} 300n {lag2 + run + 1n} 0
+ {lag3} 0 {lag3 + 1n} 300n)
venable enable_source 0 pwl(0 0 {up_clock} 0 {up_clock + 1n} {vdd} {turn - 170n} {vdd} {turn - 169n} 0
+ {down_clock} 0 {down_clock + 1n} {vdd} {down_end - 170n} {vdd} {down_end - 169n} 0
+ {lag0_clock} 0 {lag0_clock + 1n} {vdd} {lag0_clock + 880n} {vdd} {lag0_clock + 881n} 0
+ {lag1_clock} 0 {lag1_clock + 1n} {vdd} {lag1_clock + 880n} {vdd} {lag1_clock + 881n} 0
+ {lag2_clock} 0 {lag2_clock + 1n} {vdd} {lag2_clock + 880n} {vdd} {lag2_clock + 881n} 0
+ {lag3_clock} 0 {lag3_clock + 1n} {vdd})
xbufenable enable enable_source vdd 0 sg13g2_buf_1
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 19n 40n)
rclock clock_source clock 50
xgate clk clock enable vdd 0 sg13g2_and2_2

xcore vdd 0 vref vref_f vth vhold ctiain ctiaout clk rst rst_fine hold cmp ibias_ota ibias_cmp sairamp_core
xbuffer cmp_out cmp vdd 0 sg13g2_buf_2
cout cmp_out 0 10f

.tran 20n 12000n
.save v(ctiaout) v(vth) v(cmp_out)

.control
set num_threads=1
set filetype=ascii
run
wrdata model_comparator.txt v(ctiaout) v(vth) v(cmp_out)
* The schedule, for the measures of the Python
foreach name up turn down_end lag0 lag1 lag2 lag3 up_clock down_clock lag0_clock lag1_clock lag2_clock lag3_clock
  let value = $name * 1e9
  echo "$name = $&value"
end
.endc
