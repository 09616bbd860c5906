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
* ctiaout on vhold, the bridge in vdump. The fine switch opens, the bridge (tm = 0) or the test
* source (tm = 1) is steered into ctiain, as at count 0, and out again when the discharge is
* steered in, as at count 150, 400 ns apart. S_hold stays closed until 400 ns later,
* because the loop's own switches do not touch ctiain. Then the loop closes, vx lets go of ctiain
* and the back ramp runs, which shows how far the closing kicks vref_f and where ctiain settles
* against vref_f while the discharge flows. Every control passes the channel's kit buffers.
* ctiain is held at vref_f by vx, so that the charge of each event is the step in the integral of
* i(vx), whatever the capacitance on ctiain. That capacitance peaks at vref_f, where the OTA's input
* pair is balanced, and falls by 13 % within 50 mV, so a step of ctiain's voltage does not give
* the charge. The conversion also needs the charge at vref_f, because ctiain is back there at the
* trip.
.param tm=0 tsel=0
.param fine_open=200n steer_in=600n steer_out=1000n loop_close=1400n
.csparam fine_open={fine_open}
.csparam steer_in={steer_in}
.csparam steer_out={steer_out}
.csparam loop_close={loop_close}
vclock clock_source 0 0
rclock clock_source clk 50
vrst rst_source 0 0
rrst rst_source rst_ctia 1k
vfine fine_source 0 pwl(0 {vdd} {fine_open} {vdd} {fine_open + 1n} 0)
rfine fine_source rst_fine 1k
vhold hold_source 0 pwl(0 {vdd} {loop_close} {vdd} {loop_close + 1n} 0)
rhold hold_source hold 1k
vhold_fine hold_fine_source 0 pwl(0 {vdd} {loop_close} {vdd} {loop_close + 1n} 0)
rhold_fine hold_fine_source hold_fine 1k
vbias bias_source 0 {vdd}
rbias bias_source bias_en 1k
vbridge bridge_source 0 pwl(0 0 {steer_in} 0 {steer_in + 1n} {vdd * (1 - tm)} {steer_out} {vdd * (1 - tm)}
+ {steer_out + 1n} 0)
rbridge bridge_source bridge_in 1k
vtest test_source 0 pwl(0 0 {steer_in} 0 {steer_in + 1n} {vdd * tm} {steer_out} {vdd * tm} {steer_out + 1n} 0)
rtest test_source test_en 1k
vtsel tsel_source 0 {vdd * tsel}
rtsel tsel_source tsel 1k
vdis dis_source 0 pwl(0 0 {steer_out} 0 {steer_out + 1n} {vdd})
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
vrelease release 0 pwl(0 {held} {loop_close} {held} {loop_close + 1n} 0)
sx ctiain x_source release 0 hold_switch
.model hold_switch sw(vt=0.5 ron=1m roff=1e15)

xchannel vdd 0 vdet iref clk bolo_act bolo_blind rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en tsel dis_in
+ cmp_en cmp ctiain ctiaout sairamp_channel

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
save i(vx) v(ctiain) v(xchannel.vref_f) v(ctiaout)
tran 0.5n 1800n 0 2n
wrdata model_steering_bridge.txt i(vx) v(ctiain) v(xchannel.vref_f) v(ctiaout)
alterparam tm=1
reset
tran 0.5n 1800n 0 2n
wrdata model_steering_test_low.txt i(vx) v(ctiain) v(xchannel.vref_f) v(ctiaout)
alterparam tsel=1
reset
tran 0.5n 1800n 0 2n
wrdata model_steering_test_high.txt i(vx) v(ctiain) v(xchannel.vref_f) v(ctiaout)
* The schedule, for the measures of the Python
foreach name fine_open steer_in steer_out loop_close
  let value = $name * 1e9
  echo "$name = $&value"
end
.endc
