sairamp references: noise of vref_f and of vth against vhold, their offset and the block current
.param state=2 couple=0.5u coarse_on=0 coarse_off=720n

.include reference_rig.spice

* LOAD STEPS
* dc 0 except in the drive sweeps below; positive values draw current out of the reference
iload_vref vref 0 dc 0
iload_vhold vhold 0 dc 0

.control
set num_threads=1
set sqrnoise

* LAST CLOCKS OF RESET
* vhold counts at the opening of S_rst, so its offset and noise are taken in this state.
alterparam state=1
reset
op
let supply = -i(vvdd_bias) * 1e6
let hold_offset = (v(vth) - v(vhold)) * 1000
let dump_offset = (v(vdump) - v(vref)) * 1000
echo "vref_v = $&v(vref)"
echo "vref_f_v = $&v(vref_f)"
echo "vth_v = $&v(vth)"
echo "vhold_v = $&v(vhold)"
echo "vdump_offset_mv = $&dump_offset"
echo "hold_offset_mv = $&hold_offset"
echo "bias_current_ua = $&supply"
noise v(vth, vhold) vvdd_bias dec 20 10 1g
setplot noise1
wrdata references_hold_reset.txt onoise_spectrum

* DRIVE
* Each output sinks and then sources 5 uA; the figures are the moves from its unloaded level.
foreach node vref vhold
  dc iload_$node -5u 5u 5u
  let sink = (v($node)[0] - v($node)[1]) * 1000
  let source = (v($node)[2] - v($node)[1]) * 1000
  echo "{$node}_sink_5ua_mv = $&sink"
  echo "{$node}_source_5ua_mv = $&source"
end

* FORWARD RAMP
* ctiaout and its coupling current are on vhc here, and vhold carries no load.
alterparam state=2
reset
op
let hold_offset = (v(vth) - v(vhold)) * 1000
echo "hold_loaded_offset_mv = $&hold_offset"
noise v(vref_f) vvdd_bias dec 20 10 1g
setplot noise3
wrdata references_vref_f.txt onoise_spectrum
noise v(vth, vhold) vvdd_bias dec 20 10 1g
setplot noise5
wrdata references_hold_forward.txt onoise_spectrum
.endc
.end
