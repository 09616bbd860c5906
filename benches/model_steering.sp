sairamp model: charge that the fine reset switch and the steering switches put on ctiain
.param ract0=300k rblind0=28.5k
.csparam ract0={ract0}
.options rshunt=1e12

.include ../spice/sairamp_channel.spice
.include ../spice/sairamp_core.spice

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvdet vdet 0 {vdet}
iiref vdd iref 1u
riref vdd iref 10g

* CONTROLS
* The last clocks of reset at the operating point: ctiain on vref_f through the fine switch,
* ctiaout on vhold, the bridge in vdump. The fine switch opens at 200 ns, the bridge (tm = 0) or
* the test source (tm = 1) is steered into ctiain at 600 ns, as at count 0, and out again at
* 1000 ns, when the discharge is steered in, as at count 150. S_hold stays closed, because the
* loop's own switches do not touch ctiain. Every control passes the channel's kit buffers.
* ctiain is held at vref_f by vx, so that the charge of each event is the step in the integral of
* i(vx), whatever the capacitance on ctiain. That capacitance peaks at vref_f, where the OTA's input
* pair is balanced, and falls by 13 % within 50 mV, so a step of ctiain's voltage does not give
* the charge. The conversion also needs the charge at vref_f, because ctiain is back there at the
* trip.
.param tm=0 tsel=0
vclock clock_source 0 0
rclock clock_source clk 50
vrst rst_source 0 0
rrst rst_source rst_ctia 1k
vfine fine_source 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rfine fine_source rst_fine 1k
vhold hold_source 0 {vdd}
rhold hold_source hold 1k
vbias bias_source 0 {vdd}
rbias bias_source bias_en 1k
vbridge bridge_source 0 pwl(0 0 600n 0 601n {vdd * (1 - tm)} 1000n {vdd * (1 - tm)} 1001n 0)
rbridge bridge_source bridge_in 1k
vtest test_source 0 pwl(0 0 600n 0 601n {vdd * tm} 1000n {vdd * tm} 1001n 0)
rtest test_source test_en 1k
vtsel tsel_source 0 {vdd * tsel}
rtsel tsel_source tsel 1k
vdis dis_source 0 pwl(0 0 1000n 0 1001n {vdd})
rdis dis_source dis_in 1k
vcmpen cmpen_source 0 0
rcmpen cmpen_source cmp_en 1k

* BENCH BRIDGE
* Balanced below at zero scene, so the bridge's steps stand out of a flat line.
ract vdet bolo_act {ract0}
cact bolo_act 0 50f
rblind bolo_blind 0 {rblind0}
cblind bolo_blind 0 50f

* CTIAIN HELD
.param vx=0.4 held=0
vx x_source 0 {vx}
rx ctiain x_source {1m + (1 - held) * 1e15} noisy=0

xchannel vdd 0 vdet iref clk bolo_act bolo_blind rst_ctia rst_fine hold bias_en bridge_in test_en tsel dis_in cmp_en
+ cmp ctiain ctiaout sairamp_channel

.control
set num_threads=1
set filetype=ascii

* LEVEL
* The fine switch sets ctiain to vref_f at the operating point, and vx then holds it there.
op
let vref_f_level = v(xchannel.vref_f)
set vref_f_value = $&vref_f_level
alterparam vx=$vref_f_value
alterparam held=1
reset

* BRIDGE BALANCE
* Three passes at the operating point, with the bridge in vdump
foreach pass 1 2 3
  op
  let blind = v(bolo_blind) / ((v(vdet) - v(bolo_act)) / ract0)
  set blind_value = $&blind
  alterparam rblind0=$blind_value
  reset
end

* CURRENT INTO VX
* Against time, for a line fitted to its integral on either side of each event. i(vx) is the
* current from vx into ctiain's blocks, so the charge that they put on ctiain is its negative.
save i(vx)
tran 0.5n 1400n 0 2n
wrdata model_steering_bridge.txt i(vx)
alterparam tm=1
reset
tran 0.5n 1400n 0 2n
wrdata model_steering_test_low.txt i(vx)
alterparam tsel=1
reset
tran 0.5n 1400n 0 2n
wrdata model_steering_test_high.txt i(vx)
echo "steering_runs = 3"
.endc
