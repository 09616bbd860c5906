sairamp model: currents into ctiain, capacitances and the OTA term in the held states of the channel
.param ract0=300k rblind0=28.5k rscene=300k
.csparam ract0={ract0}
* The held operating points converge with a 1 TOhm shunt on every node, as in the noise bench.
.options rshunt=1e12

.include ../spice/sairamp_channel.spice
.include ../spice/sairamp_core.spice

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvdet vdet 0 {vdet}
iiref vdd iref 1u
riref vdd iref 10g

* CONTROLS
* back = 0 holds the forward-ramp state (S_hold closed, the OTA off ctiaout) and back = 1 the back
* ramp (loop closed, discharge steered in). bridge and test steer the bridge and the test source
* into ctiain; when low, their currents go to vdump. dis = 0 or 1 steers the discharge against the
* state. The comparator clock stays low.
.param back=0 bridge=0 test=0 tsel=0 dis=-1
vclock clock_source 0 0
rclock clock_source clk 50
vrst rst_source 0 0
rrst rst_source rst_ctia 1k
vfine fine_source 0 0
rfine fine_source rst_fine 1k
vhold hold_source 0 {vdd * (1 - back)}
rhold hold_source hold 1k
* In the forward-ramp state hold_fine keeps ctiaout on vhold, as at the opening of the fine switch,
* where the hold term counts.
vhold_fine hold_fine_source 0 {vdd * (1 - back)}
rhold_fine hold_fine_source hold_fine 1k
vbias bias_source 0 {vdd}
rbias bias_source bias_en 1k
vbridge bridge_source 0 {vdd * bridge}
rbridge bridge_source bridge_in 1k
vtest test_source 0 {vdd * test}
rtest test_source test_en 1k
vtsel tsel_source 0 {vdd * tsel}
rtsel tsel_source tsel 1k
vdis dis_source 0 {vdd * (dis < 0 ? back : dis)}
rdis dis_source dis_in 1k
vcmpen cmpen_source 0 0
rcmpen cmpen_source cmp_en 1k

* BENCH BRIDGE
* Resistor bolometers with 50 fF at each node. rscene is the active bolometer under a scene, and
* the blind one is set below so that the zero-scene current is zero. The 0 V sources measure the
* bolometer currents, whose difference the channel bench reports as its bridge current.
vsense_act vdet vdet_act 0
ract vdet_act bolo_act {rscene}
cact bolo_act 0 50f
vsense_blind bolo_blind blind_low 0
rblind blind_low 0 {rblind0}
cblind bolo_blind 0 50f

* CTIAIN AT DC
* held = 1: vx holds ctiain through 1 GH, which is open above a few hertz; i(lx) is the net
* current that the blocks drive into ctiain. loop = 1: in the back-ramp state a path through 1 GH
* sets ctiain to ctiaout less shift instead, so the OTA settles in its loop as at the trip.
.param vx=0.4 held=1 loop=0 shift=0.3
vx x_source 0 {vx}
rx ctiain x_mid {1m + (1 - held) * 1e15} noisy=0
lx x_mid x_source 1e9
vshift ctiaout shift_mid {shift}
rloop ctiain loop_mid {1m + (1 - loop) * 1e15} noisy=0
lloop loop_mid shift_mid 1e9

* PROBE
* 1 A into ctiain in the ac runs
iprobe 0 ctiain dc 0 ac 0

xchannel vdd 0 vdet iref clk bolo_act bolo_blind rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en tsel dis_in
+ cmp_en cmp ctiain ctiaout sairamp_channel

.control
set num_threads=1
set filetype=ascii

* LEVELS
* ctiain sits on vref_f when the fine reset switch opens, so every sweep starts there.
op
let vref_f_level = v(xchannel.vref_f)
set vref_f_value = $&vref_f_level
alterparam vx=$vref_f_value
reset

* BRIDGE BALANCE
* Three passes with the bridge in vdump, because the blind follower's current moves a little with
* its source voltage. The third leaves a few nA, and every current below is taken against the
* bridge current that the bolometers carry at the same setting.
foreach pass 1 2 3
  op
  let blind = v(bolo_blind) / i(vsense_act)
  set blind_value = $&blind
  alterparam rblind0=$blind_value
  reset
end
op
* I_ref less what the source's own 10 GOhm takes
let iref_na = 1000 - (v(vdd) - v(iref)) / 10
echo "iref_na = $&iref_na"
let vref_v = v(xchannel.vref)
let vref_f_v = v(xchannel.vref_f)
let vdump_v = v(xchannel.vdump)
let vth_v = v(xchannel.vth)
let hold_error_mv = (v(ctiaout) - v(xchannel.vth)) * 1000
echo "vref_v = $&vref_v"
echo "vref_f_v = $&vref_f_v"
echo "vdump_v = $&vdump_v"
echo "vth_v = $&vth_v"
echo "hold_error_mv = $&hold_error_mv"
let bridge_zero_na = (i(vsense_act) - i(vsense_blind)) * 1e9
echo "bridge_zero_na = $&bridge_zero_na"
let blind_kohm = $blind_value / 1000
echo "blind_kohm = $&blind_kohm"

* CURRENTS AGAINST THE LEVEL OF CTIAIN
* From 50 mV under vref_f to 400 mV over it, the forward ramp's range up to 2.2 times full scale.
let sweep_start = $vref_f_value - 0.05
let sweep_stop = $vref_f_value + 0.4
set sweep = "$&sweep_start $&sweep_stop 0.025"
dc vx $sweep
wrdata model_leakage.txt i(lx)
alterparam bridge=1
reset
dc vx $sweep
wrdata model_bridge_zero.txt i(lx)

* The same bridge under a scene near full scale, the blind bolometer as balanced
let scene_ohm = ract0 * (1 - 0.04 * 2.3)
set scene_value = $&scene_ohm
alterparam rscene=$scene_value
alterparam bridge=0
reset
op
let bridge_scene_na = (i(vsense_act) - i(vsense_blind)) * 1e9
echo "bridge_scene_na = $&bridge_scene_na"
alterparam bridge=1
reset
dc vx $sweep
wrdata model_bridge_scene.txt i(lx)
alterparam rscene=$&ract0
alterparam bridge=0

alterparam test=1
reset
dc vx $sweep
wrdata model_test_low.txt i(lx)
alterparam tsel=1
reset
dc vx $sweep
wrdata model_test_high.txt i(lx)
alterparam test=0
alterparam tsel=0

* C_TOTAL
* 1 A into the floating ctiain at 10 kHz, with ctiaout held on vhold through S_hold, at levels of
* ctiain over the forward ramp's range. The OTA's input pair is balanced at vref_f and turns off
* on the ctiain side as ctiain rises, so the capacitance falls along the ramp.
reset
alter iprobe acmag=1
foreach rise 0 0.1
  let level = $vref_f_value + $rise
  alter vx dc=$&level
  op
  ac lin 1 10k 10k
  let ctotal_pf = 1e12 / (2 * pi * 1e4 * mag(v(ctiain)))
  echo "ctotal_$rise = $&ctotal_pf"
end
alter iprobe acmag=0
alter vx dc=$vref_f_value

* OTA IN ITS LOOP AT THE TRIP
* Back-ramp state. A path through 1 GH sets ctiain to ctiaout less shift, so the OTA settles in its
* loop as at the trip. The discharge current leaves ctiain through that path, and its value is the
* net current out of ctiain, leakage included. The OTA's own offset is taken with the discharge in
* vdump, because with it in ctiain the OTA sources I_dis and its input moves by I_dis / gm. The real
* part of ctiain's impedance below the loop's band, (1 + C_L / C_int) / gm, is what the ramp's
* current turns into the lag of ctiain at the trip. C_int is the current through it over its voltage.
alterparam back=1
alterparam held=0
alterparam loop=1
reset
op
let shift_value = v(xchannel.vth) - v(xchannel.vref_f)
set shift_set = $&shift_value
alterparam shift=$shift_set
reset
op
let discharge_na = -i(lloop) * 1e9
echo "discharge_na = $&discharge_na"
alter iprobe acmag=1
ac lin 1 10k 10k
let z_back_kohm = real(v(ctiain)) / 1000
echo "z_back_kohm = $&z_back_kohm"
let cint_pf = 1e12 / (2 * pi * 1e4 * mag(v(ctiaout) - v(ctiain)))
echo "cint_pf = $&cint_pf"
alter iprobe acmag=0
alterparam dis=0
reset
op
let ota_offset_mv = (v(ctiain) - v(xchannel.vref_f)) * 1000
echo "ota_offset_mv = $&ota_offset_mv"
.endc
