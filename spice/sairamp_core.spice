.subckt sairamp_core vdd vss vref vref_f vth vhold ctiain ctiaout clk rst rst_fine hold cmp ibias_ota ibias_cmp

* INTEGRATOR
* The OTA's non-inverting input and the end of reset both sit on vref_f, whose 20 pF filter
* capacitor also takes the tail's kick when the loop closes at count 150.
xota vdd vss vref_f ctiain otaout ibias_ota sairamp_ota
* C_int 16 pF as two MIM blocks of 73 um x 73 um at 1.5 fF/um2, top plates on ctiain. The
* bench bolometers' own noise alone is about 150 uV on 8 pF at 85 C.
xcint1 ctiain ctiaout cap_cmim w=73u l=73u m=1
xcint2 ctiain ctiaout cap_cmim w=73u l=73u m=1
xswitch vdd vss ctiain vref vref_f ctiaout vhold otaout rst rst_fine hold sairamp_reset_switch
* 4.7 pF on ctiaout sets the loop unity gain near 6 MHz, which bounds the OTA's noise at the
* trip. It sits behind S_ota, so the OTA output node stays small and does not pull ctiaout when
* S_ota closes. At the trip the OTA also charges it, so the OTA term grows by C_L / C_int.
xccomp ctiaout vss cap_cmim w=56u l=56u m=1

* COMPARATOR
* The preamplifier's outputs and the latch's inner nodes (x1, x2 under the pair, o1, o2 at the
* cross-coupled outputs) are nets of the core, so that a bench reaches them by one name on the
* schematic and on the extracted netlist.
xcmp vdd vss ctiaout vth clk cmp ibias_cmp cmp_pre1 cmp_pre2 cmp_x1 cmp_x2 cmp_o1 cmp_o2 sairamp_comparator
.ends
