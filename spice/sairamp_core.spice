.subckt sairamp_core vdd vss vref vth vhold ctiain ctiaout clk rst hold cmp ibias_ota ibias_cmp

* INTEGRATOR
* 5 pF on vref, beside the OTA input: without it the tail swing at the loop closing couples
* through the input pair into the vref follower, and vref wandered by 30 mV during the back ramp.
xcref vref vss cap_cmim w=58u l=58u m=1
xota vdd vss vref ctiain otaout ibias_ota sairamp_ota
* C_int 8 pF, one MIM block of 73 um x 73 um at 1.5 fF/um2, top plate on ctiain
xcint ctiain ctiaout cap_cmim w=73u l=73u m=1
xswitch vdd vss ctiain vref ctiaout vhold otaout rst hold sairamp_reset_switch
* 2.2 pF on ctiaout sets the loop unity gain near 10 MHz. It sits behind S_ota, so the
* OTA output node stays small and does not pull ctiaout when S_ota closes.
xccomp ctiaout vss cap_cmim w=38u l=38u m=1

* COMPARATOR
xcmp vdd vss ctiaout vth clk cmp ibias_cmp sairamp_comparator

* ESTIMATED WIRE LOADS
xwire_in ctiain vss cparasitic c=15f
xwire_out ctiaout vss cparasitic c=20f
xwire_ota otaout vss cparasitic c=5f
* bottom plate of C_int to substrate, about 0.03 fF/um2 under the MIM block
xplate ctiaout vss cparasitic c=160f
.ends
