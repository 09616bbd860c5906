sairamp test mode: two conversions back to back, I_ref / 8 then 3 I_ref / 8
.param ract0=300k tcr=0.04

.include ../spice/sairamp_channel.spice
.include ../spice/sairamp_core.spice
.include ../spice/sairamp_logic_cosim.spice
.include rig.spice
* time points through the comparator's clock edges in each back ramp
.include edges_test_mode.spice

* LOGIC
* test_level, the tsel captured at start, drives the channel's tsel pin (net tsel of the rig), and the
* bench drives the logic's own tsel pin on tsel_pin.
xlogic vdd 0 clk rst_n start tm tsel_pin cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 done ovr
+ rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en tsel dis_in cmp_en valid sairamp_logic_cosim

* STIMULUS
* Starts at edges 6 and 262. The second leaves room for the low level's code at 15 % above the
* typical gain plus 8 clocks. The logic takes tsel when it accepts start, so the pin rises 5 clocks
* before the second start. The bridge is balanced in the first reset and carries no scene.
vtm tm_source 0 {vdd}
rtm tm_source tm 1k
vtsel tsel_source 0 pwl(0 0 10280n 0 10281n {vdd})
rtsel tsel_source tsel_pin 1k
vbalance balance 0 pwl(0 {vdd} 700n {vdd} 701n 0)
vdtscene dtscene 0 0
vstart_plan start_plan 0 pwl(0 0 220n 0 221n {vdd} 260n {vdd} 261n 0 10460n 0 10461n {vdd} 10500n {vdd} 10501n 0)

* The run ends two clocks after the second done; 26.48 us (edge 662) is only its latest end.
.tran 20n 26.48u
.save v(done) v(ovr) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(ctiaout) v(xchannel.vth)

.control
set num_threads=1
stop when time gt 11480n when v(done) gt 0.6
run
delete all
let run_end = time[length(time) - 1] + 80n
stop when time gt $&run_end
resume

meas tran vhigh max v(done)

* HELD OUTPUT
* ctiaout against vth half a clock before the first count 0, while S_hold holds it on vhold
meas tran hold_out find v(ctiaout) at=1220n
meas tran hold_threshold find v(xchannel.vth) at=1220n
let hold_error = (hold_out - hold_threshold) * 1000
echo "hold_error_mv = $&hold_error"

* CODES
* Each code is read 20 ns after its done. The crossing of ctiaout through vth is timed from count 0,
* 25 clocks after the start edge, and is missing when a conversion never crosses. Every measure has
* a name of its own, because a failed one keeps the value of an earlier one.
let starts = vector(2)
let starts[0] = 240n
let starts[1] = 10480n
foreach index 0 1
  unlet crossing
  let start_edge = starts[$index]
  meas tran done_at$index when v(done)=0.5*vhigh rise=1 td=$&start_edge
  let ramp_start = start_edge + 175 * 40n + 20n
  meas tran crossing_at$index when v(ctiaout)=v(xchannel.vth) rise=1 td=$&ramp_start
  let crossing = (crossing_at$index - start_edge - 25 * 40n) * 1e9
  let read_at = done_at$index + 20n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8
    meas tran level$index$bit find v(code$bit) at=$&read_at
    let code = code + weight * (level$index$bit gt (0.5 * vhigh))
    let weight = weight * 2
  end
  meas tran overrange$index find v(ovr) at=$&read_at
  let flag = overrange$index gt (0.5 * vhigh)
  echo "code$index = $&code"
  echo "ovr$index = $&flag"
  echo "crossing$index = $&crossing"
end
.endc
