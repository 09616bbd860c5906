sairamp noise: comparator-input noise of a conversion from .noise in the forward-ramp and back-ramp states
.param ract0=300k rblind0=28.5k
.csparam ract0={ract0}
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
* back = 0 holds the forward-ramp state, back = 1 the back-ramp state at the trip, and fine = 1
* the end of reset on the fine switch.
.param back=0 fine=0 shift=0.3
vclock clock_source 0 0
rclock clock_source clk 50
vrst rst_source 0 0
rrst rst_source rst_ctia 1k
vfine fine_source 0 {vdd * fine}
rfine fine_source rst_fine 1k
vhold hold_source 0 {vdd * (1 - back)}
rhold hold_source hold 1k
vbias bias_source 0 {vdd * (1 - back)}
rbias bias_source bias_en 1k
vbridge bridge_source 0 {vdd * (1 - back) * (1 - fine)}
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
* Real resistors, so the bolometers' own thermal noise is part of the total. The blind one is
* set below so that the zero-scene bridge current is zero, as the camera sets it at each corner.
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

* PROBES
* Zero at the operating point. In the ac runs, 1 A into ctiain gives the capacitance on it, and
* 1 A into vth the preamplifier's gain from its reference input.
iprobe_in 0 ctiain dc 0 ac 0
iprobe_th 0 xchannel.vth dc 0 ac 0

* OBSERVERS
* Noiseless and loading nothing. charge_forward is the charge on ctiain over C_total, with what
* ctiaout moves through C_int taken out, because ctiaout only counts at the opening of the reset
* switch. charge_back is ctiaout less what vref_f moves through the closed loop, because vref_f is
* weighted on its own. The ratios are measured below.
.param ratio=0.96 gain_back=1.04
bforward charge_forward 0 v = v(ctiain) - ratio * v(ctiaout)
bback charge_back 0 v = v(ctiaout) - gain_back * v(xchannel.vref_f)

xchannel vdd 0 vdet iref clk bolo_act bolo_blind rst_ctia rst_fine hold bias_en bridge_in test_en tsel dis_in cmp_en
+ cmp ctiain ctiaout sairamp_channel

.control
set num_threads=1
set sqrnoise
set filetype=ascii

* BRIDGE BALANCE
* Five passes, because the blind follower's current moves a little with its source voltage.
foreach pass 1 2 3 4 5
  op
  let active = (v(vdet) - v(bolo_act)) / ract0
  let blind = v(bolo_blind) / active
  set blind_value = $&blind
  alterparam rblind0=$blind_value
  reset
end
op
let active = (v(vdet) - v(bolo_act)) / ract0
let blind = $blind_value
let blind_kohm = blind / 1000
let imbalance_na = (active - v(bolo_blind) / blind) * 1e9
echo "blind_kohm = $&blind_kohm"
echo "imbalance_na = $&imbalance_na"
* The bridge bias and the active bolometer draw from vdet, which the power row excludes.
let vdet_ua = -i(vvdet) * 1e6
echo "vdet_ua = $&vdet_ua"

* HELD OUTPUT IN THE FORWARD RAMP
* S_hold ties ctiaout to vhold, the copy of vth, while the OTA is off ctiaout.
let hold_error = (v(ctiaout) - v(xchannel.vth)) * 1000
echo "hold_error_mv = $&hold_error"

* CAPACITANCES
* 1 A into ctiain gives C_total in the forward ramp, where ctiain floats, and C_int in the back
* ramp, where the loop holds ctiain and the current leaves through C_int.
alter iprobe_in acmag=1
ac lin 1 10k 10k
let ctotal_pf = 1e12 / (2 * pi * 1e4 * mag(v(ctiain)))
echo "ctotal_pf = $&ctotal_pf"
set ctotal_value = $&ctotal_pf
alter iprobe_in acmag=0

alterparam back=1
reset
op
let shift_value = v(xchannel.vth) - v(xchannel.vref)
alterparam shift=$&shift_value
reset
op
let ctiaout_level = (v(ctiaout) - v(xchannel.vth)) * 1000
echo "trip_offset_mv = $&ctiaout_level"
alter iprobe_in acmag=1
ac lin 1 10k 10k
let cint_pf = 1e12 / (2 * pi * 1e4 * mag(v(ctiaout)))
echo "cint_pf = $&cint_pf"
set cint_value = $&cint_pf
alter iprobe_in acmag=0

* PREAMPLIFIER GAIN
* The comparator clock is low here, so the latch is reset and the preamplifier amplifies.
alter iprobe_th acmag=1
ac lin 1 10k 10k
let preamp_gain = mag(v(xchannel.xcore.cmp_pre1) - v(xchannel.xcore.cmp_pre2)) / mag(v(xchannel.vth))
echo "preamp_gain = $&preamp_gain"
alter iprobe_th acmag=0

* BACK RAMP AT THE TRIP
let gain_value = $ctotal_value / $cint_value
let ratio_value = $cint_value / $ctotal_value
alterparam gain_back=$&gain_value
alterparam ratio=$&ratio_value
reset
op
noise v(charge_back) vvdd dec 10 10 1g 1
setplot previous
write noise_back.raw
noise v(xchannel.xcore.cmp_pre1, xchannel.xcore.cmp_pre2) vvdd dec 10 10 1g 1
setplot previous
write noise_preamp.raw

* FORWARD RAMP
alterparam back=0
reset
op
noise v(charge_forward) vvdd dec 10 10 1g 1
setplot previous
write noise_forward.raw

* REFERENCES AS SAMPLED
* ctiaout and vref_f count at the opening of the fine reset switch, so their spectra are taken at
* the end of reset, with the fine switch closed and the bridge current in vdump. vth counts at
* the trip and carries the same load in both states.
alterparam fine=1
reset
op
noise v(ctiaout) vvdd dec 10 10 1g 1
setplot previous
write noise_hold.raw
noise v(xchannel.vth) vvdd dec 10 10 1g 1
setplot previous
write noise_threshold.raw
noise v(xchannel.vref_f) vvdd dec 10 10 1g 1
setplot previous
write noise_reference.raw
.endc
