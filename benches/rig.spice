* A bench adds its own sources for tm, tsel and dtscene (scene temperature rise of the active bolometer, K),
* and sets the number of conversions through its .tran stop time.

* SUPPLIES
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
cvdd vdd 0 100p
vvdet vdet 0 {vdet}

* REFERENCE CURRENT
* 1 uA from a source with 10 GOhm and 1 pF of its own, so it adds under 0.1 nA to I_ref
iiref vdd iref 1u
riref vdd iref 10g
ciref iref 0 1p

* CLOCK AND LOGIC INPUTS
* Rising clock edges at k * 40 ns. A bench drives start_plan high across the rising edge of each start.
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 19n 40n)
rclock clock_source clk 50
vrstn rstn_source 0 pwl(0 0 100n 0 101n {vdd})
rrstn rstn_source rst_n 1k
rstart start_plan start 1k

* BENCH BRIDGE
* Bolometers as resistors with a TCR of -4 %/K whose R0 does not follow the corner temperature,
* with 50 fF at each node. The 0 V sources measure the bolometer currents.
vsense_act vdet vdet_act 0
bact vdet_act bolo_act i = v(vdet_act, bolo_act) / ({ract0} * (1 - {tcr} * v(dtscene)))
cact bolo_act 0 50f
vsense_blind bolo_blind blind_low 0
bblind blind_low 0 i = v(blind_low) / (1e5 * max(v(rblind_held), 0.01))
cblind bolo_blind 0 50f

* BRIDGE BALANCE
* The camera sets the blind bias at each substrate temperature: while balance is high the blind
* resistance tracks the value that makes the zero-scene bridge current zero, and it is held after.
brblind rblind_target 0 v = min(max(1e-5 * v(bolo_blind) / max(i(vsense_act), 1n), 0.05), 10)
sbalance rblind_target rblind_held balance 0 balance_switch
.model balance_switch sw(vt={vdd / 2} ron=1k roff=1e15)
crblind rblind_held 0 1p
.ic v(rblind_held)=0.4

* CHANNEL
* The co-simulated logic starts with every output low and resets on the first clock edge. The
* operating point is taken with S_rst and S_hold closed instead (their buffered controls forced
* high), the state that reset gives, so the references start settled; from the open state they took
* 4 us to recover. An .ic on rst_ctia or hold themselves does not hold against the logic's bridges,
* and one on ctiain would pull vref through S_rst. The 1.5 ns before the first edge opens both
* switches; at the fast corner vhold is back within 0.05 mV of vth by the first start at 240 ns.
.ic v(xchannel.rst_buffered)={vdd} v(xchannel.hold_buffered)={vdd}
xchannel vdd 0 vdet iref clk bolo_act bolo_blind rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en tsel dis_in
+ cmp_en cmp ctiain ctiaout sairamp_channel
