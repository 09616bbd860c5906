sairamp CTIA loop gain in the back-ramp state
.include ../spice/sairamp_core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
iota ibias_ota 0 2u
icmp ibias_cmp 0 1u

* REFERENCES THROUGH FOLLOWER OUTPUT IMPEDANCE
vrefsrc vref_src 0 0.4
rref vref_src vref 2k
* vref_f is vref through the reference block's filter
rref_f vref vref_f 2meg
cref_f vref_f 0 10p
vthsrc vth_src 0 0.7
rth vth_src vth 2k
vholdsrc vhold_src 0 0.7
rhold vhold_src vhold 500

* CONTROLS FROM KIT BUFFERS, BACK-RAMP STATE
vlow low 0 0
xbufrst rst low vbuf 0 sg13g2_buf_1
xbuffine rst_fine low vbuf 0 sg13g2_buf_1
xbufhold hold low vbuf 0 sg13g2_buf_1
xbufclk clk low vbuf 0 sg13g2_buf_4

* REST OF THE CHANNEL ON CTIAIN
* steering switches, discharge and bridge drains and the clamp add about 0.5 pF
cchannel ctiain 0 0.5p

xcore vdd 0 vref vref_f vth vhold ctiain ctiaout clk rst rst_fine hold cmp ibias_ota ibias_cmp sairamp_core

* DC PATH
* ctiain has no DC path in this state. 100 MOhm from ctiaout to ctiain sets the operating point
* with a few mV of drop from junction leakage. Below 200 Hz it turns the feedback from C_int
* into a resistor, which keeps the feedback factor near 1, so the loop gain at 100 Hz is unchanged.
rdc ctiaout ctiain 100meg

* LOOP PROBE
* The loop closes inside sairamp_core, so it cannot be broken at a port. A current is injected at
* ctiain and then at ctiaout. The two-port admittance of the loop follows from the four node
* voltages, and the return ratio of the OTA is T = (y21 - y12) * y12 / (y12^2 - y11*y22), which
* assumes that everything but the OTA is reciprocal and the OTA has no reverse transmission.
iprobe_in 0 ctiain dc 0 ac 0
iprobe_out 0 ctiaout dc 0 ac 0

.options method=gear reltol=1e-4
.control
set num_threads=1
op
print v(ctiain) v(ctiaout) v(xcore.otaout)

alter iprobe_in acmag=1
alter iprobe_out acmag=0
ac dec 40 1 1g
alter iprobe_in acmag=0
alter iprobe_out acmag=1
ac dec 40 1 1g

let det = ac1.v(ctiain)*ac2.v(ctiaout) - ac2.v(ctiain)*ac1.v(ctiaout)
let y11 = ac2.v(ctiaout)/det
let y12 = -ac2.v(ctiain)/det
let y21 = -ac1.v(ctiaout)/det
let y22 = ac1.v(ctiain)/det
let tloop = (y21 - y12)*y12/(y12*y12 - y11*y22)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac loop_gain_db find tdb at=100
meas ac unity_hz when tdb=0
meas ac phase_unity find tph at=unity_hz
let phase_margin_deg = 180 + phase_unity
print loop_gain_db phase_margin_deg unity_hz
.endc
.end
