sairamp noise: comparator-input noise in the forward-ramp and back-ramp states
.param ract0=300k rblind0=40k
* No transient settles this bench's operating points: at the slow corner they diverge with the
* sign-off's 100 GOhm shunt on every node and converge with a 1 TOhm one.
.options rshunt=1e12

.include ../spice/sairamp_channel.spice
.include ../spice/sairamp_core.spice

* SUPPLIES AND REFERENCE
vvdd vdd 0 dc {vdd} ac 1
vvdet vdet 0 {vdet}
iiref vdd iref 1u
riref vdd iref 10g

* CONTROLS
* back = 0 holds the forward-ramp state, back = 1 the back-ramp state at the trip.
.param back=0 shift=0.3
vclock clock_source 0 0
rclock clock_source clk 50
vrst rst_source 0 0
rrst rst_source rst_ctia 1k
vhold hold_source 0 {vdd * (1 - back)}
rhold hold_source hold 1k
vbias bias_source 0 {vdd * (1 - back)}
rbias bias_source bias_en 1k
vbridge bridge_source 0 {vdd * (1 - back)}
rbridge bridge_source bridge_in 1k
vtest test_source 0 0
rtest test_source test_en 1k
vtsel tsel_source 0 0
rtsel tsel_source tsel 1k
vdis dis_source 0 {vdd * back}
rdis dis_source dis_in 1k
vcmpen cmpen_source 0 0
rcmpen cmpen_source cmp_en 1k

* BENCH BRIDGE
* Real resistors here, so the bolometers' own thermal noise is part of the total.
ract vdet bolo_act {ract0}
cact bolo_act 0 50f
rblind bolo_blind 0 {rblind0}
cblind bolo_blind 0 50f

* OPERATING POINT OF CTIAIN
* ctiain has no DC path in either state. A noiseless path through 1 GH sets its level and is open
* above a few hertz: to a bench 0.4 V in the forward ramp, and to ctiaout less vth - vref in the
* back ramp. The resistors pick one path for each state.
vrest rest 0 0.4
rrest ctiain rest_mid {1m + back * 1e15} noisy=0
lrest rest_mid rest 1e9
vshift ctiaout shift_mid {shift}
rloop ctiain loop_mid {1m + (1 - back) * 1e15} noisy=0
lloop loop_mid shift_mid 1e9

xchannel vdd 0 vdet iref clk bolo_act bolo_blind rst_ctia hold bias_en bridge_in test_en tsel dis_in cmp_en cmp ctiain
+ ctiaout
+ sairamp_channel

.control
set num_threads=1
set sqrnoise

* FORWARD RAMP
noise v(ctiain) vvdd dec 20 10 1g
setplot noise1
wrdata noise_forward.txt onoise_spectrum

* HELD OUTPUT IN THE FORWARD RAMP
* S_hold ties ctiaout to vhold, the copy of vth, while the OTA is off ctiaout.
op
let hold_error = (v(ctiaout) - v(xchannel.vth)) * 1000
echo "hold_error_mv = $&hold_error"

* BACK RAMP AT THE TRIP
alterparam back=1
reset
op
let shift_value = v(xchannel.vth) - v(xchannel.vref)
alterparam shift=$&shift_value
reset
noise v(ctiaout, xchannel.vth) vvdd dec 20 10 1g
setplot noise3
wrdata noise_back.txt onoise_spectrum
op
let ctiaout_level = (v(ctiaout) - v(xchannel.vth)) * 1000
echo "trip_offset_mv = $&ctiaout_level"
.endc
