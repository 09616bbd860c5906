sairamp recovery: mid-scale conversions started at once after an overrange and after reversed currents
.param ract0=300k tcr=0.04

.include ../spice/sairamp_channel.spice
.include ../spice/sairamp_core.spice
.include ../spice/sairamp_logic_cosim.spice
.include rig.spice
* time points through the comparator's clock edges in each back ramp
.include edges_recovery.spice

* LOGIC
xlogic vdd 0 clk rst_n start tm tsel_pin cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 done ovr
+ rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en tsel dis_in cmp_en valid sairamp_logic_cosim

* STIMULUS
* start is held high from the first conversion on, so every conversion begins on the first edge after
* the previous done, with the long reset after the overrange. The six conversions are four times full
* scale, mid-scale, -470 nA, mid-scale, -150 nA and mid-scale. The bridge is balanced at zero scene
* in the first reset, and the first scene is set after it.
vtm tm_source 0 0
rtm tm_source tm 1k
vtsel tsel_source 0 0
rtsel tsel_source tsel_pin 1k
vstart_plan start_plan 0 pwl(0 0 220n 0 221n {vdd})
vbalance balance 0 pwl(0 {vdd} 700n {vdd} 701n 0)
vfirst_scene first_scene 0 pwl(0 0 720n 0 820n 7.1429)

* SCENE STEPS
* done is high for one clock at the end of each conversion, since start is held high, so ndone counts
* the conversions that have ended, one per clock of done. Each later scene is set in that clock, as a
* column readout moves to its next pixel, and settles through 50 ns in the reset that follows, while
* the bridge current goes to vdump. The steps follow the logic, so they keep their place in the
* sequence at any corner.
bcount 0 ndone i = v(done) / ({vdd} * 40n)
ccount ndone 0 1
rcount ndone 0 1e15
bscene scene_target 0 v = v(ndone) < 0.5 ? v(first_scene) : v(ndone) < 1.5 ? 1.181 : v(ndone) < 2.5 ? -2.753 :
+ v(ndone) < 3.5 ? 1.181 : v(ndone) < 4.5 ? -0.817 : 1.181
rscene scene_target dtscene 100k
cscene dtscene 0 0.5p

.tran 20n 75u
.save v(done) v(ovr) v(bridge_in) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) i(vsense_act) i(vsense_blind)

.control
set num_threads=1
run
meas tran vhigh max v(done)
let from = 240n
foreach index 1 2 3 4 5 6
  let search_from = from
  meas tran ramp_from when v(bridge_in)=0.5*vhigh rise=1 td=$&search_from
  meas tran ramp_to when v(bridge_in)=0.5*vhigh fall=1 td=$&ramp_from
  meas tran iact avg i(vsense_act) from=$&ramp_from to=$&ramp_to
  meas tran iblind avg i(vsense_blind) from=$&ramp_from to=$&ramp_to
  let current = (iact - iblind) * 1e9
  meas tran done_at when v(done)=0.5*vhigh rise=1 td=$&ramp_to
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
  let gap = (ramp_from - from) * 1e9
  echo "current{$index}_na = $&current"
  echo "code$index = $&code"
  echo "ovr$index = $&flag"
  echo "gap{$index}_ns = $&gap"
  let from = done_at
end
.endc
