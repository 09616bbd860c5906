sairamp channel: five bridge currents from 10 to 85 % of full scale
.param ract0=300k tcr=0.04

.include ../spice/sairamp_channel.spice
.include ../spice/sairamp_core.spice
.include ../spice/sairamp_logic_cosim.spice
.include rig.spice
* time points through the comparator's clock edges in each back ramp
.include edges_channel.spice

* LOGIC
* test_level, the tsel captured at start, drives the channel's tsel pin (net tsel of the rig), and the
* bench drives the logic's own tsel pin on tsel_pin.
xlogic vdd 0 clk rst_n start tm tsel_pin cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 done ovr
+ rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en tsel dis_in cmp_en valid sairamp_logic_cosim

* STIMULUS
* Conversions run back to back. Each start edge leaves room for the previous code at 15 % above the
* typical gain plus 8 clocks, so a code far off the plan makes the logic ignore the next start and
* the measures fail. The bridge is balanced at zero scene in the first reset, and each scene rise
* is set in the reset of its own conversion, while the bridge current flows into vdump.
vtm tm_source 0 0
rtm tm_source tm 1k
vtsel tsel_source 0 0
rtsel tsel_source tsel_pin 1k
vstart_plan start_plan 0 pwl(0 0 220n 0 221n {vdd} 260n {vdd} 261n 0 8700n 0 8701n {vdd} 8740n {vdd} 8741n 0
+ 19500n 0 19501n {vdd} 19540n {vdd} 19541n 0 32580n 0 32581n {vdd} 32620n {vdd} 32621n 0
+ 47980n 0 47981n {vdd} 48020n {vdd} 48021n 0)
vbalance balance 0 pwl(0 {vdd} 700n {vdd} 701n 0)
vdtscene dtscene 0 pwl(0 0 720n 0 820n 0.24752 8820n 0.24752 8920n 0.72816 19620n 0.72816 19720n 1.19048
+ 32700n 1.19048 32800n 1.63551 48100n 1.63551 48200n 1.95853)

.tran 20n 65.2u
.save v(done) v(ovr) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(ctiain) i(vsense_act) i(vsense_blind)

.control
set num_threads=1
run
meas tran vhigh max v(done)
let starts = vector(6)
let starts[1] = 240n
let starts[2] = 8720n
let starts[3] = 19520n
let starts[4] = 32600n
let starts[5] = 48000n
foreach index 1 2 3 4 5
  let start_edge = starts[$index]
  let from = start_edge + 750n
  let to = start_edge + 980n
  meas tran iact avg i(vsense_act) from=$&from to=$&to
  meas tran iblind avg i(vsense_blind) from=$&from to=$&to
  let current = (iact - iblind) * 1e9
  meas tran done_at when v(done)=0.5*vhigh rise=1 td=$&start_edge
  let read_at = done_at + 20n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8
    meas tran level find v(code$bit) at=$&read_at
    let code = code + weight * (level gt (0.5 * vhigh))
    let weight = weight * 2
  end
  let ramp_end = start_edge + 1000n + 150 * 40n - 40n
  meas tran ramp_low find v(ctiain) at=$&to
  meas tran ramp_high find v(ctiain) at=$&ramp_end
  let ramp_ratio = (ramp_high - ramp_low) * 16.7p / (current * 1e-9 * 6u)
  echo "current{$index}_na = $&current"
  echo "code$index = $&code"
  echo "ramp_ratio$index = $&ramp_ratio"
end
.endc
