sairamp comparator: clocked through a slow crossing, with its clock gate and output buffer
* The corner comes from the header. At ss, -20 C and 1.32 V, without the edge time points, this
* deck stopped with "timestep too small" 0.3 ns into the falling clock edge at 10.30 us.

.include $ROOT/build/xschem/sairamp_comparator.spice

* SUPPLY AND CLOCK
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
cvdd vdd 0 100p
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 19n 40n)
rclock clock_source clk 50
ven enable_source 0 pwl(0 0 60n 0 61n {vdd})
renable enable_source cmp_en 1k

* CLOCK GATE AS IN THE CHANNEL
xbuffer_enable cmp_en_buffered cmp_en vdd 0 sg13g2_buf_1
xgate clk_comparator clk cmp_en_buffered vdd 0 sg13g2_and2_2

* INPUTS
* ctiaout ramps by 25 mV a microsecond through the threshold, about 1.6 mV a clock as in a back
* ramp, from a source with the OTA output's order of impedance and the core's 2.4 pF.
ibias ibias 0 1u
vth threshold_source 0 0.55
rth threshold_source vth 10k
cth vth 0 20f
vin input_source 0 pwl(0 0.30 20u 0.80)
rin input_source ctiaout 10k
cin ctiaout 0 2.4p

xcmp vdd 0 ctiaout vth clk_comparator cmp_core ibias pre1 pre2 x1 x2 o1 o2 sairamp_comparator
xbuffer_cmp cmp cmp_core vdd 0 sg13g2_buf_2
ccmp cmp 0 5f

* TIME POINTS THROUGH THE CLOCK EDGES
.include $ROOT/benches/edges_comparator.spice

.tran 20n 12u
.control
set num_threads=1
run
meas tran trip when v(cmp)=0.66 rise=1
let trip_us = trip * 1e6
echo "trip_us = $&trip_us"
let end_us = time[length(time) - 1] * 1e6
echo "end_us = $&end_us"
.endc
.end
