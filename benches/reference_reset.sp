sairamp references: a reset after an overrange, ctiain pulled from 1.2 V onto vref and vref_f
.param state=2 couple=0 coarse_on=100n clocks=125
* The coarse switch closes for all but the last 7 clocks of reset, and the fine switch for those.
.param reset_clocks={clocks}
.param coarse_off={coarse_on + (reset_clocks - 7) * 40n}
.csparam coarse_on={coarse_on}
.csparam coarse_off={coarse_off}
.csparam open_at={coarse_off + 321n}

.include reference_rig.spice

* An overrange leaves ctiain near the clamp while S_hold holds ctiaout.
.ic v(ctiain)=1.2

.tran 1n {coarse_off + 2.5u}
.save v(vref) v(vref_f) v(vhold) v(vth) v(ctiain) v(ctiaout)

.control
set num_threads=1
run
meas tran vref_start find v(vref) at=90n
meas tran vref_f_start find v(vref_f) at=90n
meas tran vhold_start find v(vhold) at=90n
let late = open_at + 2u
meas tran vref_low min v(vref) from=$&coarse_on to=$&coarse_off
meas tran vref_high max v(vref) from=$&coarse_on to=$&coarse_off
meas tran coarse_end find v(ctiain) at=$&coarse_off
meas tran vref_coarse_end find v(vref) at=$&coarse_off
meas tran ctiain_open find v(ctiain) at=$&open_at
meas tran vref_f_open find v(vref_f) at=$&open_at
meas tran vhold_open find v(vhold) at=$&open_at
meas tran vhold_low min v(vhold) from=$&coarse_on to=$&open_at
meas tran vref_f_late find v(vref_f) at=$&late
let vref_dip_mv = (vref_start - vref_low) * 1000
let vref_rise_mv = (vref_high - vref_start) * 1000
let coarse_error_mv = (coarse_end - vref_coarse_end) * 1000
let open_error_uv = (ctiain_open - vref_f_open) * 1e6
let vref_f_step_uv = (vref_f_open - vref_f_start) * 1e6
let vref_f_drift_uv = (vref_f_late - vref_f_open) * 1e6
let vhold_dip_mv = (vhold_start - vhold_low) * 1000
let vhold_error_uv = (vhold_open - vhold_start) * 1e6
echo "vref_dip_mv = $&vref_dip_mv"
echo "vref_rise_mv = $&vref_rise_mv"
echo "coarse_error_mv = $&coarse_error_mv"
echo "open_error_uv = $&open_error_uv"
echo "vref_f_step_uv = $&vref_f_step_uv"
echo "vref_f_drift_uv = $&vref_f_drift_uv"
echo "vhold_dip_mv = $&vhold_dip_mv"
echo "vhold_error_uv = $&vhold_error_uv"
.endc
.end
