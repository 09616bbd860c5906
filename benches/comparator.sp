sairamp comparator: preamplifier gain, input-referred noise, offset and supply current
.param vcm=0.72 span=4m
.param settle=1u slow=3u fast_span=30m fast=3.2u
.csparam settle={settle}
.csparam slow={slow}
.csparam fast={fast}
.csparam span={span}
.csparam vcm={vcm}
.csparam fast_span={fast_span}

* The comparator is drawn inside sairamp_core; this bench runs its schematic netlist alone.
.include ../build/xschem/sairamp_comparator.spice

* SUPPLIES
* The gates have their own supply, so that vvdd carries the comparator's current alone.
vvdd vdd 0 {vdd}
vlogic logic 0 {vdd}
iibias ibias 0 1u
ribias ibias 0 10g noisy=0

* INPUTS
* inp as ctiaout, the OTA's output with 4.7 pF and C_int on it, and inn as vth with its 28 pF.
* The differential input starts at zero for the operating point, then ramps slowly up and down
* through the threshold and once more at the back ramp's 0.75 mV a clock.
vinn inn_source 0 dc {vcm} ac 1
rinn inn_source inn 10k noisy=0
cinn inn 0 28p
vinp inp_source 0 pwl(0 {vcm} {settle / 2} {vcm - span} {settle} {vcm - span} {settle + slow} {vcm + span}
+ {settle + 2 * slow} {vcm - span} {settle + 2 * slow + 0.2u} {vcm - fast_span}
+ {settle + 2 * slow + 0.4u} {vcm - fast_span} {settle + 2 * slow + 0.4u + fast} {vcm + fast_span})
rinp inp_source inp 10k noisy=0
cinp inp 0 20.7p

* CLOCK
* 25 MHz through a kit AND gate, as the channel gates it.
vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
rclock clock_source clock 50
xgate clk clock logic logic 0 sg13g2_and2_2

* COMPARATOR AND ITS LOAD
xcmp vdd 0 inp inn clk out ibias pre1 pre2 x1 x2 o1 o2 sairamp_comparator
xbuffer out_buffered out logic 0 sg13g2_buf_2
cload out_buffered 0 10f

.control
set num_threads=1

* PREAMPLIFIER GAIN AND NOISE
* The clock is low at the operating point, so the latch is reset and the preamplifier amplifies.
op
ac lin 1 10k 10k
let preamp_gain = mag(v(pre1) - v(pre2)) / mag(v(inn))
echo "preamp_gain = $&preamp_gain"
set gain_value = $&preamp_gain
noise v(pre1, pre2) vinn dec 20 10 1g 1
* The integrated-noise plot is the current one after the analysis, whatever ngspice numbers it.
let noise_uv = onoise_total / $gain_value * 1e6
echo "noise_uv = $&noise_uv"

* DECISIONS
* Each decision is read at the rising clock edge before the output moved, 0.5 ns ahead of it. The
* offset is the mean of the rising and the falling crossing, so the preamplifier's lag drops out.
let stop = settle + 2 * slow + 0.4u + fast
save v(vdd) v(inp) v(inn) v(out_buffered) i(vvdd)
* The 1 ns maximum step keeps the first step into each clock edge under 0.1 ns.
tran 0.1n $&stop 0 1n
let half = 0.5 * v(vdd)[0]
let input = v(inp) - v(inn)
let peak = settle + slow
let fast_start = settle + 2 * slow + 0.4u
meas tran up_at when v(out_buffered)=$&half rise=1 from=$&settle
meas tran down_at when v(out_buffered)=$&half fall=1 from=$&peak
meas tran fast_at when v(out_buffered)=$&half rise=1 from=$&fast_start
let up_edge = 20.5n + 40n * floor((up_at - 20.5n) / 40n) - 0.5n
let down_edge = 20.5n + 40n * floor((down_at - 20.5n) / 40n) - 0.5n
let fast_edge = 20.5n + 40n * floor((fast_at - 20.5n) / 40n) - 0.5n
meas tran up_level find input at=$&up_edge
meas tran down_level find input at=$&down_edge
meas tran fast_level find input at=$&fast_edge
let offset_mv = 500 * (up_level + down_level)
echo "offset_mv = $&offset_mv"
let hysteresis_mv = 1000 * (up_level - down_level)
echo "hysteresis_mv = $&hysteresis_mv"
let lag_counts = (1000 * fast_level - offset_mv) / 0.75
echo "lag_counts = $&lag_counts"

* OUTPUT CHANGES
* One over the ramp of 0.75 mV a clock when every decision is right and held through the low half
* of the clock. Near the threshold the slow ramps may dither, which the channel never sees.
let high = v(out_buffered) gt half
let points = length(high)
let counted = time[1,$&points - 1] gt fast_start
let changes = mean(counted * abs(high[1,$&points - 1] - high[0,$&points - 2])) * (points - 1)
echo "output_changes = $&changes"

* CURRENT AND KICKBACK
* Both over the slow ramps, while the latch is clocked.
let from = settle
let to = settle + 2 * slow
meas tran supply avg i(vvdd) from=$&from to=$&to
let current_ua = -1e6 * supply
echo "current_ua = $&current_ua"
meas tran threshold avg v(inn) from=$&from to=$&to
let kickback_uv = 1e6 * (threshold - vcm)
echo "kickback_uv = $&kickback_uv"
.endc
