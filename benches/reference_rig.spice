* A bench sets state, coarse_on, coarse_off and couple, the current that C_int carries into ctiaout while ctiain ramps.
* state 0: reset on the coarse switch, S_hold closed
* state 1: last clocks of reset, ctiain on vref_f through the fine switch, S_hold closed
* state 2: forward ramp, every reset switch open, the coupling current on ctiaout

* SUPPLIES
* The block has a supply of its own, so that its current is read apart from the bench loads.
vvdd vdd 0 dc {vdd} ac 1
vvdd_bias vdd_bias 0 dc {vdd} ac 1
iiref vdd_bias iref 1u
riref vdd_bias iref 10g
ciref iref 0 1p

xbias vdd_bias 0 iref vref vref_f vth vhold vhc vdump ib_ota ib_cmp vbnc vbp vbpc sairamp_bias

* MIRROR OUTPUTS
* The OTA and comparator masters are replaced by kit diodes on the bench supply.
xota_master ib_ota ib_ota vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xcmp_master ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xwire_vbnc vbnc 0 cparasitic c=30f
xwire_vbp vbp vdd cparasitic c=30f
xwire_vbpc vbpc vdd cparasitic c=30f

* VDUMP
* In the forward ramp the discharge mirror is steered into vdump.
idischarge vdump 0 0.3u
xwire_vdump vdump 0 cparasitic c=30f

* SWITCH CONTROLS
* The operating points take the state's levels. A transient closes the coarse switch from coarse_on
* to coarse_off and the fine switch for 7 clocks from a clock after that, with 1 ns edges.
vrst rst_source 0 dc {vdd * (state == 0)} pwl(0 0 {coarse_on} 0 {coarse_on + 1n} {vdd} {coarse_off} {vdd}
+ {coarse_off + 1n} 0)
rrst rst_source rst 1k
vhold_control hold_source 0 {vdd}
rhold_control hold_source hold 1k
vhold_bar hold_bar_source 0 0
rhold_bar hold_bar_source hold_bar 1k
vfine fine_source 0 dc {vdd * (state == 1)} pwl(0 0 {coarse_off + 40n} 0 {coarse_off + 41n} {vdd}
+ {coarse_off + 320n} {vdd} {coarse_off + 321n} 0)
rfine fine_source fine 1k
* ctiaout moves from vhc to vhold 3 clocks before the fine switch opens and back a clock after it,
* as hold_fine does.
vhold_fine hold_fine_source 0 dc {vdd * (state == 1)} pwl(0 0 {coarse_off + 200n} 0 {coarse_off + 201n} {vdd}
+ {coarse_off + 360n} {vdd} {coarse_off + 361n} 0)
rhold_fine hold_fine_source hold_fine 1k

* CTIAIN
* coarse reset switch, as S_rst of the reset switch cell
xcoarse ctiain rst vref 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
* fine switch to vref_f, about 1 kOhm
xfine ctiain fine vref_f 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* C_int 16 pF
xcint ctiain ctiaout cap_cmim w=103.3u l=103.3u m=1
* OTA inverting input, clamp, steering switches and drains
xota_minus ota_drain_minus ctiain ota_tail vdd sg13_lv_pmos w=120u l=0.4u ng=24 m=1
xclamp 0 vth ctiain vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xwire_ctiain ctiain 0 cparasitic c=0.3p
* ctiain floats in the forward ramp. 1 TOhm to vref_f sets its level and is open above 0.01 Hz.
rfloat ctiain vref_f 1e12 noisy=0

* OTA INPUT PAIR ON VREF_F
iota_tail vdd ota_tail 2u
xota_plus ota_drain_plus vref_f ota_tail vdd sg13_lv_pmos w=120u l=0.4u ng=24 m=1
rota_plus ota_drain_plus 0 100k
rota_minus ota_drain_minus 0 100k

* CTIAOUT AND S_HOLD
* The OTA is off ctiaout while S_hold is closed. The selector puts S_hold on vhold in state 1 and on
* vhc in states 0 and 2. While ctiain ramps, C_int carries up to 0.5 uA into ctiaout, which vhc
* sinks.
xccomp ctiaout 0 cap_cmim w=38u l=38u m=1
xplate ctiaout 0 cparasitic c=180f
xhold_n ctiaout hold hold_line 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xhold_p ctiaout hold_bar hold_line vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xselect vdd 0 hold_line vhold vhc hold_fine sairamp_hold_select
xwire_vhc vhc 0 cparasitic c=20f
icouple vdd ctiaout {couple * (state == 2)}

* COMPARATOR INPUT ON VTH
xcmp_ref cmp_drain vth cmp_tail 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xcmp_in cmp_drain_in ctiaout cmp_tail 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
icmp_tail cmp_tail 0 1u
rcmp_drain vdd cmp_drain 200k
rcmp_drain_in vdd cmp_drain_in 200k
xwire_vth vth 0 cparasitic c=20f
xwire_vref vref 0 cparasitic c=20f
