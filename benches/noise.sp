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
* the end of reset on the fine switch. ctiaout sits on the coarse hold line vhc but for the end of
* reset, where it is on vhold unless coarse = 1.
.param back=0 fine=0 coarse=0 shift=0.3
* latch = 1 holds the comparator clock high, for the latch's integration state below; the
* transient that times that state steps it from 0.
.param latch=0 xlevel=1
vclock clock_source 0 dc {vdd * latch} pulse({vdd * latch} {vdd} 1n 50p 50p 1 2)
rclock clock_source clk 50
vrst rst_source 0 0
rrst rst_source rst_ctia 1k
vfine fine_source 0 {vdd * fine}
rfine fine_source rst_fine 1k
vhold hold_source 0 {vdd * (1 - back)}
rhold hold_source hold 1k
vhold_fine hold_fine_source 0 {vdd * fine * (1 - coarse)}
rhold_fine hold_fine_source hold_fine 1k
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
* cmp_en high lets vclock through the channel's clock gate to the comparator.
vcmpen cmpen_source 0 {vdd}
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

* LATCH IN ITS INTEGRATION STATE
* With latch = 1 a noiseless path through 1 GH holds x1 and x2 at the level that they pass halfway
* through the integration and o1 and o2 at vdd, where the reset left them; it is open above a few
* hertz. iprobe_x and iprobe_x2 drive x1 and x2 in the ac runs of the latch.
rhx1 xchannel.xcore.cmp_x1 hx1 {1m + (1 - latch) * 1e15} noisy=0
lhx1 hx1 xlevel 1e9
rhx2 xchannel.xcore.cmp_x2 hx2 {1m + (1 - latch) * 1e15} noisy=0
lhx2 hx2 xlevel 1e9
rho1 xchannel.xcore.cmp_o1 ho1 {1m + (1 - latch) * 1e15} noisy=0
lho1 ho1 vdd 1e9
rho2 xchannel.xcore.cmp_o2 ho2 {1m + (1 - latch) * 1e15} noisy=0
lho2 ho2 vdd 1e9
vxlevel xlevel 0 {xlevel}
iprobe_x 0 xchannel.xcore.cmp_x1 dc 0 ac 0
iprobe_x2 0 xchannel.xcore.cmp_x2 dc 0 ac 0

* OBSERVERS
* Noiseless and loading nothing. charge_forward is the charge on ctiain over C_total, with what
* ctiaout moves through C_int taken out, because ctiaout only counts at the opening of the reset
* switch. charge_back is ctiaout less what vref_f moves through the closed loop, because vref_f is
* weighted on its own. The ratios are measured below.
.param ratio=0.96 gain_back=1.04
bforward charge_forward 0 v = v(ctiain) - ratio * v(ctiaout)
bback charge_back 0 v = v(ctiaout) - gain_back * v(xchannel.vref_f)

xchannel vdd 0 vdet iref clk bolo_act bolo_blind rst_ctia rst_fine hold hold_fine bias_en bridge_in test_en tsel dis_in
+ cmp_en cmp ctiain ctiaout sairamp_channel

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

* LATCH
* ngspice's devices are silent in transient, so this is an estimate from .noise at a held point.
* The latch decides on the charge that its pair's drain currents take from x1 and x2 between the
* clock edge and the moment the cross-coupled nMOS conduct, and its pair's drain noise is
* integrated over the same phase. One clock edge from the reset state at the trip gives the fall
* of x1 and x2 over that phase: from their highest level after the edge to their level when the
* outputs' common mode has fallen by a tenth of vdd. The holding paths are 1 mH in the transient:
* at 1 GH with 1e15 Ohm in series its first step does not converge, and 1 mH stays open over 4 ns.
foreach hold lrest lloop lhx1 lhx2 lho1 lho2
  alter $hold = 1m
end
tran 2p 4n
foreach hold lrest lloop lhx1 lhx2 lho1 lho2
  alter $hold = 1e9
end
let clock_mid = 0.5 * {vdd}
let out_level = 0.9 * {vdd}
let out_cm = 0.5 * (v(xchannel.xcore.cmp_o1) + v(xchannel.xcore.cmp_o2))
let x_cm = 0.5 * (v(xchannel.xcore.cmp_x1) + v(xchannel.xcore.cmp_x2))
meas tran t_clock when v(xchannel.clk_comparator) = clock_mid rise=1
meas tran t_end when out_cm = out_level fall=1
meas tran x_top max x_cm from=t_clock to=t_end
meas tran x_end find x_cm at=t_end
let latch_dv = x_top - x_end
echo "latch_dv_v = $&latch_dv"
* The integration state: the clock high, x1 and x2 held halfway down their fall and o1 and o2 at
* vdd. The holding paths carry the pair's current, since the reset and cross-coupled pMOS are off.
let x_half = 0.5 * (x_top + x_end)
alterparam latch=1
alterparam xlevel=$&x_half
reset
op
* The pair draws its current out of the holding paths, so their branch currents are negative;
* a positive sum, which the Python refuses, would mean the latch is not in this state.
let latch_i_ua = -(i(lhx1) + i(lhx2) + i(lho1) + i(lho2)) / 2 * 1e6
echo "latch_i_ua = $&latch_i_ua"
alter vvdd acmag=0
* The capacitance on which each side integrates: a common current into x1 and x2 at 1 GHz.
alter iprobe_x acmag=1
alter iprobe_x2 acmag=1
ac lin 1 1g 1g
let latch_c_ff = 1e15 / (2 * pi * 1e9 * mag(0.5 * (v(xchannel.xcore.cmp_x1) + v(xchannel.xcore.cmp_x2))))
echo "latch_c_ff = $&latch_c_ff"
alter iprobe_x2 acmag=0
* The pair's transconductance from pre1 less pre2 to a current into x1, at 10 kHz.
ac lin 1 10k 10k
let x_per_amp = mag(v(xchannel.xcore.cmp_x1) - v(xchannel.xcore.cmp_x2))
set x_per_amp_value = $&x_per_amp
alter iprobe_x acmag=0
alter iprobe_th acmag=1
ac lin 1 10k 10k
let latch_gm_us = mag(v(xchannel.xcore.cmp_x1) - v(xchannel.xcore.cmp_x2)) / mag(v(xchannel.xcore.cmp_pre1) - v(xchannel.xcore.cmp_pre2)) / $x_per_amp_value * 1e6
echo "latch_gm_us = $&latch_gm_us"
alter iprobe_th acmag=0
* Its noise at x1 less x2, referred to a current into x1.
alter iprobe_x acmag=1
noise v(xchannel.xcore.cmp_x1, xchannel.xcore.cmp_x2) iprobe_x dec 10 10 100g 1
setplot previous
write noise_latch.raw
alter iprobe_x acmag=0
alter vvdd acmag=1
alterparam latch=0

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

* HELD OUTPUT AT THE OPENING
* S_hold ties ctiaout to vhold, the copy of vth, while the OTA is off ctiaout.
let hold_error = (v(ctiaout) - v(xchannel.vth)) * 1000
echo "hold_error_mv = $&hold_error"

noise v(ctiaout) vvdd dec 10 10 1g 1
setplot previous
write noise_hold.raw
noise v(xchannel.vth) vvdd dec 10 10 1g 1
setplot previous
write noise_threshold.raw
noise v(xchannel.vref_f) vvdd dec 10 10 1g 1
setplot previous
write noise_reference.raw
* ctiaout moves from vhc to vhold 3 clocks before the opening, a step of vhc less vhold that kicks
* vhold. The noise that the two stages share, from the tap and its bias, is no part of the step.
alterparam coarse=1
reset
op
noise v(ctiaout, xchannel.vhold) vvdd dec 10 10 1g 1
setplot previous
write noise_coarse.raw
.endc
