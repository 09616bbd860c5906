sairamp references: return ratio of the vref, vhold, vth and coarse hold follower loops
.param state=2 couple=0.5u coarse_on=0 coarse_off=720n

.include reference_rig.spice

* LOOP PROBE
* Each follower loop closes inside sairamp_bias, through its output and the gate of its source device
* (ar, ah, at, ac), so it cannot be broken at a port. A current is injected at the inner node and then
* at the output, and the post script forms the two-port admittance of the pair from the four node
* voltages. Every path of the loop runs from one node to the other and back, so the return ratio is
* T = -y12 * y21 / (y11 * y22), the loop with each node loaded by the other held at AC ground.
* y11 and y22 alone are passive loads, so 1 + T = det(Y) / (y11 * y22) carries every pole of the
* closed loop and T can be read as an open loop.
iprobe_ref_inner 0 xbias.ar dc 0 ac 0
iprobe_ref_out 0 vref dc 0 ac 0
iprobe_hold_inner 0 xbias.ah dc 0 ac 0
iprobe_hold_out 0 vhold dc 0 ac 0
iprobe_th_inner 0 xbias.at dc 0 ac 0
iprobe_th_out 0 vth dc 0 ac 0
iprobe_coarse_inner 0 xbias.ac dc 0 ac 0
iprobe_coarse_out 0 vhc dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every state of reference_rig.spice in turn, because each loads the followers differently. vhc
* carries ctiaout in state 0 and nothing but the selector in states 1 and 2.
foreach state 0 1 2
  alterparam state=$state
  reset
  op

  foreach probe ref_inner ref_out
    alter iprobe_$probe acmag=1
    ac dec 40 10 10g
    wrdata loop_vref_{$state}_{$probe}.txt v(xbias.ar) v(vref)
    alter iprobe_$probe acmag=0
  end
  foreach probe hold_inner hold_out
    alter iprobe_$probe acmag=1
    ac dec 40 10 10g
    wrdata loop_vhold_{$state}_{$probe}.txt v(xbias.ah) v(vhold)
    alter iprobe_$probe acmag=0
  end
  foreach probe th_inner th_out
    alter iprobe_$probe acmag=1
    ac dec 40 10 10g
    wrdata loop_vth_{$state}_{$probe}.txt v(xbias.at) v(vth)
    alter iprobe_$probe acmag=0
  end
  foreach probe coarse_inner coarse_out
    alter iprobe_$probe acmag=1
    ac dec 40 10 10g
    wrdata loop_vhc_{$state}_{$probe}.txt v(xbias.ac) v(vhc)
    alter iprobe_$probe acmag=0
  end
end
.endc
.end
