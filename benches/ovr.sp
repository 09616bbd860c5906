sairamp overrange: zero, four times full scale, zero at once after it, and reversed current
.param ract0=300k tcr=0.04

.include ../spice/sairamp_channel.spice
.include ../spice/sairamp_core.spice
.include ../spice/sairamp_logic_cosim.spice
.include rig.spice
* time points through the comparator's clock edges in each back ramp
.include edges_ovr.spice

* LOGIC
* test_level, the tsel captured at start, drives the channel's tsel pin (net tsel of the rig), and the
* bench drives the logic's own tsel pin on tsel_pin.
xlogic vdd 0 clk rst_n start tm tsel_pin cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 done ovr
+ rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en tsel dis_in cmp_en valid sairamp_logic_cosim

* STIMULUS
* The third conversion's start is high from just before the overrange conversion's done to two edges
* after it, so it begins on the first edge that the logic accepts and its reset is the logic's own recovery
* time. It must read 150. The scene is changed in each reset, while the bridge current goes to vdump.
vtm tm_source 0 0
rtm tm_source tm 1k
vtsel tsel_source 0 0
rtsel tsel_source tsel_pin 1k
vbalance balance 0 pwl(0 {vdd} 1100n {vdd} 1101n 0)
vstart_plan start_plan 0 pwl(0 0 220n 0 221n {vdd} 260n {vdd} 261n 0 8020n 0 8021n {vdd} 8060n {vdd} 8061n 0
+ 25270n 0 25271n {vdd} 25410n {vdd} 25411n 0 36900n 0 36901n {vdd} 36940n {vdd} 36941n 0)
vdtscene dtscene 0 pwl(0 0 8140n 0 8240n 7.1429 25260n 7.1429 25360n 0 37020n 0 37120n -2.5)

.tran 20n 44.4u
.save v(done) v(ovr) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(ctiain) i(vsense_act) i(vsense_blind)

.control
set num_threads=1
run
meas tran vhigh max v(done)
meas tran ctiain_high max v(ctiain)
meas tran ctiain_low min v(ctiain)
echo "ctiain_max_v = $&ctiain_high"
echo "ctiain_min_v = $&ctiain_low"
let conversion = 0
foreach start 240n 8040n 25340n 36920n
  let start_edge = $start
  meas tran done_at when v(done)=0.5*vhigh rise=1 td=$&start_edge
  let read_at = done_at + 20n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8
    meas tran level find v(code$bit) at=$&read_at
    let code = code + weight * (level gt (0.5 * vhigh))
    let weight = weight * 2
  end
  meas tran overrange find v(ovr) at=$&read_at
  let flag = overrange gt (0.5 * vhigh)
  echo "code$&conversion = $&code"
  echo "ovr$&conversion = $&flag"
  let conversion = conversion + 1
end
.endc
