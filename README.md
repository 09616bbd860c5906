# sairamp

sairamp is a column-parallel readout channel for uncooled microbolometer focal-plane arrays in IHP
SG13G2. It turns the difference current of a bolometer bridge into a 9-bit count by two-step
integration and a counter TDC: 400 counts of full scale in a 16 us window at 25 MHz, for 120 uW.
A test mode, driven by a production tester, replaces the bridge with one of two on-chip currents.

The bridge current charges the CTIA input for exactly 150 clocks (6 us) while the CTIA output is
held at the comparator threshold, so the input node itself integrates (the forward ramp). The OTA
loop then closes through C_int (16 pF, two MIM blocks), a discharge current of 0.3 I_ref ramps the
output back, and the clocked comparator stops the counter at the crossing. The code depends on the
ratio of two currents and on time, not on C_int:

    code = ceil(150 * (1 + I_in / I_dis)),  I_dis = 0.3 * I_ref = 0.3 uA,  150 at zero, 400 at 0.5 uA

```
   vdet 3.3 V
     |
  [active bolometer]          sairamp_bias: I_ref -> rppd string -> vref, vref_f, vth, vhold, vhc, vdump, biases
     |
  bolo_act -[HV pMOS follower]-+                 +-[S_rst]- vref         +--------- cmp -> logic
                               |   steering      +-[fine S_rst]- vref_f |
                               +--[to ctiain]----+- ctiain -[OTA]-[S_ota]- ctiaout -[comparator]- vth
                               |   or vdump      |    |   (+ on vref_f) |      |
  bolo_blind -[HV nMOS follower]+                |   C_int 16 pF -------+   [S_hold]-+- vhold (hold_fine)
     |                          test source -----+   clamp                           +- vhc (coarse)
  [blind bolometer]             discharge mirror-+
     |                                                    logic (SystemVerilog): sequencer, 9-bit counter
   vss
```

The charge on ctiain is fixed when the fine reset switch opens, so the balance at the trip is
C_total (vref_f(trip) - vref_f(open)) - C_int (vth(trip) - ctiaout(open)). The OTA's input and the
end of reset therefore sit on vref_f, vref through a 100 us RC filter, and vth, vhold and vhc come
from one tap behind a 0.8 kHz filter through three followers, the first two identical. S_hold holds
ctiaout on vhc, the coarse hold line, except while hold_fine is high, for the last three clocks of
reset and count 0, when it holds it on vhold, after ctiain has settled on vref_f. The charge that a
far-off ctiaout brings at done and the current of the forward ramp thus go to vhc, not to vhold,
and a conversion started at once after an overrange or a reversed conversion of the recovery
bench reads within a count of the ideal transfer (below).

## Ports

| pin of sairamp_channel | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply and ground |
| vdet | supply | 3.3 V detector rail for the active bolometer and the bridge bias |
| iref | in | 1 uA reference current from the bench, sunk into the channel |
| clk | in | 25 MHz clock |
| bolo_act, bolo_blind | analog | lower terminal of the active bolometer, upper terminal of the blind one |
| rst_ctia, rst_fine, hold, hold_fine, bias_en, bridge_in, test_en, dis_in, cmp_en | in | controls from the logic, each through a kit buffer |
| tsel | in | test level from the logic's test_level: 0 for I_ref / 8, 1 for 3 I_ref / 8 |
| cmp | out | comparator decision to the logic |
| ctiain, ctiaout | probe | for benches only |

The vdet rail draws 87.3 uA at tt, 85.7 uA at slow and 87.9 uA at fast (`vdet_ua` of the noise bench
at its balanced operating point, extracted core, CI run of commit 9cc32a9), of which about 5 uA is
the active bolometer and the rest the bridge bias. The power row excludes it.

The logic (`rtl/sairamp_logic.sv`) is a sequencer and a 9-bit counter. It captures tm and tsel
when it accepts start, so a pin that changes during a conversion acts on the next one. The code and
its ovr flag sit in an output register from one done to the next, so the column readout can take a
result while the next conversion runs, and valid marks the clock on which a new result is loaded.
cmp_en is dis_in retimed to the falling clock edge, and the channel clocks the comparator only while
it is high.

| pin of sairamp_logic | direction | function |
|---|---|---|
| clk | in | 25 MHz clock |
| rst_n | in | asynchronous reset, active low, which also clears the held result |
| start | in | starts a conversion at a rising edge when none is running, and is ignored during one |
| tm, tsel | in | test mode and test level, captured at start |
| cmp | in | comparator decision, sampled on the falling edge |
| code[8:0] | out | last result, held until the next conversion ends |
| ovr | out | 1 when the last result is an overrange (code 400) |
| done | out | 1 from the trip to the next accepted start |
| valid | out | 1 for exactly one clock from the edge that loads a new code (the edge on which done rises) |
| test_level | out | tsel captured at start, to the channel's tsel |
| rst_ctia, rst_fine, hold, hold_fine, bias_en, bridge_in, test_en, dis_in, cmp_en | out | the channel's controls, by phase below |

| phase | clocks | rst_ctia | rst_fine | hold | hold_fine | into ctiain |
|---|---|---|---|---|---|---|
| reset | 25 after start (125 after an overrange) | 1 until 8 clocks before its end | 1 for its last 7 clocks | 1 | 1 for its last 3 clocks | nothing, bridge or test source on into vdump |
| forward ramp | count 0 to 150 | 0 | 0 | 1 | 1 for count 0 | bridge, or test source when tm = 1 |
| back ramp | count 150 to the trip | 0 | 0 | 0 | 0 | discharge current |
| done | trip to the next start | 1 | 0 | 1 | 0 | nothing, followers off from count 163 |

The comparator sees the crossing about seven counts late: 2.4 to 2.6 for the OTA term
(C_int + C_p)(1 + C_L / C_int) / (gm T_clk), 4.4 to 5.2 for its preamplifier's lag at the back
ramp's 0.75 mV a clock, less 0.3 to 1.2 for its offset (the model's block runs at the three
corners). The logic ignores decisions before edge 157 and takes the code as the first deciding edge
less seven, so a zero or reversed current reads 150. No trip by edge 406 gives 400 and raises ovr,
so a full-scale conversion takes 407 clocks after code 0. A start on the first edge
after done begins the next conversion at once, with the long reset after an overrange. A mid-scale
conversion started so reads within a count of the ideal transfer after an overrange at 3.5 to 4.0
times full scale and after reversed conversions at -415 to -503 nA and at -138 to -163 nA, the
recovery bench's cases (+1, -1 and 0 at tt, -1 to +1 at slow and fast; extracted core, CI run of
commit 9cc32a9). The rows cover no larger reversed current, and after one of about twice full
scale the next conversion reads more than 2 counts low at tt: 263 against 268 after -1.07 uA, which
needs the active bolometer at 3.3 times its balance resistance, and 265 against 267 after -0.95 uA
(the recovery deck with those two scenes, outside CI).

The logic bench of the sign-off (`python3 -m sairamp.logic`) runs two Icarus testbenches on the RTL.
`tb/sairamp_logic_tb.sv` drives cmp from a model of the channel, crossing = 150 (1 + I_in / 300 nA)
clocks after code 0 and decided seven counts later, with random decisions before edge 150. It runs
zero, reversed, mid-scale, full-scale and overrange currents, both test levels, starts during a
conversion, tm and tsel changed during one, back-to-back conversions and rst_n in each phase, and
checks every output after every edge against the ideal transfer and the table above.
`tb/sairamp_logic_reset_tb.sv` starts with every register unknown, applies rst_n with the clock
stopped and then runs four idle clocks, and counts the output pins that read X or Z at any point
after rst_n fell. Two planted faults (`tests/faults/decision_at_zero_code.patch`, decisions at edges
150 to 156 taken, and `tests/faults/valid_without_reset.patch`) must fail the two rows.

The filtered references settle in about 1 ms after the supply and I_ref come up (vref_f 100 us, the
vth and vhold tap 200 us). The benches start from the settled operating point in the reset state.

## Model

`sairamp/model.py` gives the code of a conversion from the charge balance on ctiain at the trip,
with ctiain back near vref_f and ctiaout at vth plus the comparator's offset, against the opening
of the fine reset switch:

    I_back T_back = Q_signal + Q_leak + Q_inj + C_int (vth - vhold) - C_total (V_os,ota - I_back Z)
    crossing      = 150 + T_back / T_clk + V_os,cmp / (I_back T_clk / C_int) + lag
    code          = max(ceil(crossing), 157) - 7, or 400 with ovr past edge 406

Q_signal integrates the bridge's or the test source's current over the 150 clocks of the forward
ramp while ctiain rises, so the followers' output conductance enters through the current's
dependence on ctiain's level. Z is the real part of ctiain's impedance in the closed loop,
(1 + C_L / C_int) / gm, which the back ramp's current turns into the OTA term. The ideal code is
ceil(150 (1 + I_in / I_dis)) with I_dis = 0.3 I_ref. The model prints each term in counts:

| term | what it holds | block run |
|---|---|---|
| discharge | I_back against 0.3 I_ref | currents into ctiain, back-ramp state with the loop closed |
| test_ratio | the test source at vref_f against I_ref / 8 and 3 I_ref / 8 | currents, forward-ramp state |
| conductance | the source's current as ctiain rises | currents, DC sweeps of ctiain at zero scene and near full scale |
| leakage | current into ctiain with nothing steered in | currents, DC sweep |
| injection | fine switch, steering at counts 0 and 150, the loop's closing | steering: ctiain held on vref_f, steps in the charge |
| hold | ctiaout less vth while S_hold holds it on vhold | currents, forward-ramp state with hold_fine high |
| ota | C_total (I_back Z - V_os,ota) over a count | currents: Z at 10 kHz in the loop, V_os,ota with the discharge in vdump |
| comparator_offset, comparator_lag | decision on slow and back-ramp-slope ramps of ctiaout driven by the OTA's loop | comparator: the drawn core with bench references |

Its noise is the variance of each block at the comparator input from the noise bench, over a count
of 0.75 mV. Every parameter comes from the block runs that the model and linearity benches make
at their own corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (`benches/model.py`, decks
`benches/model_currents.sp`, `model_steering.sp`, `model_comparator.sp` and `noise.sp`), written to
`model_parameters.json` in the run folder. The model bench then runs `benches/channel.sp` with the
same header and compares the five codes (`agreement_counts`). The linearity bench finds the model's
transition level of every code from 151 to 400 by bisection, takes the INL against the line through
the first and the last, and the temporal noise as the rms over 40 inputs of the code's spread over
200 seeded conversions each. `make model` runs the model bench at one corner, and `make linearity`
runs the linearity bench at the three corners and writes `doc/linearity.md`, `doc/linearity.png`
and `doc/noise_contributors.png`.

The model bench costs about 3 CPU-minutes of block runs and 5 of channel deck at tt (CI run of
commit 9cc32a9), the linearity bench the block runs alone. A discharge mirror
with one finger left out (`tests/faults/discharge_finger.patch`) raises the model's gain by half
through its block run, and the row model_gain (the linearity bench at tt, at most 0.8 %) must catch
it.

## Layout

![sairamp_core as drawn](doc/core_layout.png)

(`make core-png` writes the picture from the GDS.)

`make core` draws `sairamp_core` (OTA, reset switches, comparator, C_int and C_L) with one Magic Tcl
script, `layout/sairamp_core.tcl`, and signs it off with `signoff run signoff/sairamp_core.toml`:
the kit's KLayout DRC deck, LVS with Magic and netgen, extraction, the two loop rows of the locked
core limits on the extracted netlist at every corner, and a planted layout fault. The cell is
240 um x 270 um (65,900 um2), most of it the three MIMs.

- Rows of transistor strips from the bottom up: the comparator's output latch and latch, its
  preamplifier, the reset switches, the OTA, and the MIMs on top. Each device is drawn in the
  fingers of its schematic (ng).
- The OTA's input pair is a common-centroid quad over two rows (A B B A ... over B A A B ..., 24
  fingers of 5 um a side) in its own n-well on the tail; the fold sinks interleave over two rows
  (22 fingers of 1 um a side); the top mirror is drain, A, vdd, B, drain. The comparator's
  preamplifier pair is A B B A over B A A B (8 fingers of 5 um a side). Every matched strip has a
  dummy finger at each end, its gate and both sides on the shared source.
- C_int is two 73 um x 73 um cap_cmim with their top plates (TopMetal1) on ctiain and one joined
  Metal5 bottom plate on ctiaout; C_L (56 um x 56 um) has its top plate on ctiaout. A p+ substrate
  ring on vss surrounds the three.
- Sources and drains climb on Metal2 columns to Metal3 trunks, and nets leave a row on Metal2 bus
  lines at the left edge, where the ports are labelled. The bus puts ctiain and ctiaout nearest the
  rows with vss beside them and the clock and controls farthest out. The two nets of every matched
  pair (fold nodes, booster outputs, preamplifier outputs and drains, latch nodes) run in mirror
  order with equal lengths (`doc/design_notes.md`, Layout).

The benches simulate Magic's extraction (capacitance only, 1.65 pF of wiring in all) with each
device's parallel fingers merged back into one multi-finger device by `sairamp/fingers.py`, which
runs 74 devices instead of 324 fingers at the same figures. The planted fault
(`tests/faults/pair_source_via.patch`) leaves out one via1 on a source column of the input pair,
and LVS catches it.

## Flow

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2) with `make flow`, which runs `flow/run.py` on the files of the Makefile's RTL list
with `flow/config.mk` and `flow/constraint.sdc`. Yosys reads the SystemVerilog with read_slang,
and the flow floorplans, places, builds the clock tree, routes and fills on two cores in
`build/flow` (in its run folder when the sign-off's flow bench runs it). The die is 150 um square
with a 110 um core, because the stock power ring needs a core of about 100 um, so the cells fill
30% of it. Routing tracks follow the cells' grid (0.48 um by 0.42 um on Metal1 to Metal5), and
only fill cells are placed, because decap cells break rule M1.b of the kit's DRC deck
(`signoff help closing`, ihp-sg13g2).

The flow repairs timing at two corners at once (CORNERS = slow fast), each with the kit's Liberty
of sg13g2_stdcell: slow at 1.08 V and 125 C, fast at 1.32 V and -40 C. The SDC sets a 40 ns clock on
clk with 0.2 ns of setup and 0.05 ns of hold uncertainty, and a 5% derate on cells and nets
(`set_timing_derate -early 0.95 -late 1.05`). The SDC has no timing exception. rst_n's release is
timed by recovery and removal checks like any other input.

| ports | delay from the rising edge of clk (max, min) | driver or load |
|---|---|---|
| clk | clock, 40 ns | sg13g2_buf_4 |
| start, tm, tsel, rst_n (from the array's sequencer) | input 12 ns, 1 ns | sg13g2_buf_2 |
| cmp (sampled on the falling edge) | input 8 ns, 0.5 ns | sg13g2_buf_2 |
| rst_ctia, rst_fine, hold, hold_fine, bias_en, bridge_in, test_en, test_level, dis_in | output 30 ns, 0 | 10 fF |
| cmp_en (launched on the falling edge) | output 5 ns, 0 | 10 fF |
| code, done, ovr and any output added later | output 10 ns, 0 | 50 fF |

After the flow, `flow/run.py` times the finished design (`6_final.odb` with the flow's OpenRCX
extraction) in one OpenROAD session for each corner, with that corner's Liberty alone and the
project's SDC, and prints the worst setup and hold slack of each. The violations are the detailed
router's last count. The script fails when the flow fails, when a report is missing or cannot be
read, and when check_setup finds an unconstrained endpoint or a port without a delay
(`sairamp/flow_reports.py`, tested in `tests/test_flow_reports.py`).

Figures of the flow bench in the CI run of commit 9cc32a9 (`signoff sim signoff/sairamp.toml flow
--corner tt` runs the same `flow/run.py` as `make flow`):

| figure | limit | value |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | at least 0 | 7.381 |
| hold_slack_slow_ns | at least 0 | 0.334 |
| setup_slack_fast_ns | at least 0 | 7.630 |
| hold_slack_fast_ns | at least 0 | 0.110 |
| standard cells (fill excluded) | | 234 |

The routed netlist holds 35 flip-flops and 50 buffers, which the flow adds for its port buffering,
repair and clock tree. The worst setup path at both corners is rst_n's release into the sequencer's
decision flip-flop, which is clocked on the falling edge, with cmp_en's flip-flop 2 ps behind. The
worst hold path is the captured test mode into bridge_in's flip-flop at the fast corner. The flow
took 109 s of CPU time in that run (its own figure).

## Results

Run: `bash .ci/run` on a clean clone of commit 9cc32a9 on 2026-12-23 with an empty HOME, that is
`signoff run` whole on `signoff/sairamp_core.toml` (SIGNOFF PASS) and on `signoff/sairamp.toml`
(SIGNOFF PASS, with an empty pending list). The view column says what was simulated: "extracted"
rows ran the channel with `sairamp_core` from its layout (Magic's capacitance extraction, fingers
merged) and every other block from its schematic, since no other block is drawn; "schematic" rows
are benches of blocks that are not drawn (the references, the comparator alone); "model" rows come
from `sairamp/model.py` with its parameters from the block runs of the same bench at the same
corner. signoff's own table says "on the schematic" for every simulated row, because it counts the
undrawn blocks.

| row | limit | tt | slow | fast | bench | view |
|---|---|---|---|---|---|---|
| code_error (counts) | at most 2 at tt | 1 (175, 222, 270, 317, 352 against 174, 222, 269, 317, 352) | | | channel | extracted |
| monotonic | 1 | 1 | 1 | 1 | channel | extracted |
| gain (counts/nA) | stretch | 0.4991 | 0.4990 | 0.5021 | channel | extracted |
| goal gain_spread_pct | at most 12 | 0.61 | | | channel | extracted |
| forward_ramp (own row) | 0.8 to 1.25 | 1.018 | 0.879 | 1.156 | channel | extracted |
| tm_gain (%) | at most 10 | 0.8 (214, 340) | 1.6 (214, 341) | 0.8 (214, 340) | tester | extracted |
| ctiain_max (V) | at most 1.65 | 1.114 | 1.115 | 1.076 | ovr | extracted |
| ctiain_min (V) | at least -0.3 | 0.278 | 0.296 | 0.255 | ovr | extracted |
| zero_current (own row, counts) | 150 to 152 | 150 | 150 | 150 | ovr | extracted |
| ovr_recovery (own row, counts) | 150 to 152 | 150 | 150 | 150 | ovr | extracted |
| overrange code and flag | 400 and 1 | 400, 1 | 400, 1 | 400, 1 | ovr | extracted |
| recovery_after_overrange (own row, counts; slow and fast printed) | -2 to 2 at tt | +1 (269 against 268) | 0 (276, 276) | 0 (259, 259) | recovery | extracted |
| recovery_after_reversed (own row, counts; slow and fast printed) | -2 to 2 at tt | -1 (267 against 268) | -1 (274, 275) | +1 (259, 258) | recovery | extracted |
| recovery_after_small_reversed (own row, counts; slow and fast printed) | -2 to 2 at tt | 0 (267, 267) | 0 (275, 275) | 0 (258, 258) | recovery | extracted |
| loop_gain, core_loop_gain (dB) | at least 60 | 87.0 | 86.2 | 71.5 | loop | extracted |
| phase_margin, core_phase_margin (deg) | at least 55 | 76.4 | 77.7 | 63.6 | loop | extracted |
| noise (uV) | at most 200 | 159.5 | 139.4 | 181.3 | noise | extracted |
| noise (uV), same bench with `--schematic` | at most 200 | 161.0 | 140.8 | 183.3 | noise | schematic |
| hold_level (own row, mV) | -2 to 2 at tt | -0.00006 | | | noise | extracted |
| mc_crossed, mc_gain (%), mc_offset (counts) | 1, at most 3, at most 15 | | 1, 1.57, 4 (worst of 30 samples, both sample 19) | | mc | extracted |
| model_agreement (counts) | at most 3 | 0 | 1 | 0 | model | model and extracted |
| model_gain (own row, %) | at most 0.8 at tt | 0.067 | | | linearity | model |
| inl (counts) | stretch, at most 2 | 0.042 | 0.028 | 0.222 | linearity | model |
| temporal_noise (counts) | stretch, at most 0.5 | 0.330 | 0.347 | 0.347 | linearity | model |
| vref_f_noise (own row, uV) | at most 40 | 14.2 | 11.8 | 17.0 | references | schematic |
| vth_hold_noise (own row, uV) | at most 40 | 31.4 | 28.5 | 35.0 | references | schematic |
| vth_hold_offset (own row, mV sigma of 30) | at most 0.5 at slow | | 0.263 | | references | schematic |
| vref, vhold, vth, vhc phase margins (own rows, deg) | at least 55 | 72.9, 65.0, 69.5, 97.3 | 66.6, 72.6, 78.0, 75.2 | 64.0, 60.4, 64.1, 90.0 | reference_loops | schematic |
| bias_current (own row, uA) | at most 12 at tt | 11.67 | | | references | schematic |
| comparator_noise (own row, uV) | at most 60 | 46.4 | 42.0 | 52.4 | comparator | schematic |
| comparator_offset (own row, mV sigma of 30) | at most 0.7 at slow | | 0.451 | | comparator | schematic |
| comparator_current (own row, uA) | at most 8 at tt | 7.76 | | | comparator | schematic |
| power (uW) | at most 120 at tt | 80.1 (analog 56.0 over a whole conversion near full scale, logic 24.1) | | | power | extracted |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic | RTL in Icarus |
| route_violations; setup and hold slack at slow, at fast (ns) | 0; at least 0 | 0; 7.38, 0.334; 7.63, 0.110 (234 cells) | | | flow | routed logic |

The schematic noise row is `signoff sim signoff/sairamp.toml noise --corner CORNER --schematic`
at commit d226bf2, outside CI. The layout adds 1.65 pF of wiring to the core; the OTA loop's phase
margin at fast is 63.6 degrees on the extracted core against 71.5 on the schematic core
(`signoff sim ... loop --corner fast --schematic` at commit d226bf2, outside CI;
`doc/design_notes.md`, Layout).

The extracted noise at the fast corner splits into the forward ramp 116 uV (bench bolometers 80,
bridge bias 83), the references as sampled 89, the back ramp 93 (OTA 83, discharge 34), the
comparator's preamplifier 49, its latch 13 and the reset's kT/C 19. The references' figure counts
the whole step of vhc less vhold that ctiaout takes when S_hold moves it onto vhold, though only
part of that step stays on vhold, so it is a bound (61 uV at fast in the CI run of commit 370e918,
before the coarse hold line). The latch's figure is an estimate from .noise at a held point of its integration
phase, timed by one clock edge (`doc/design_notes.md`, Comparator). Every channel, ovr, tester,
recovery, model and mismatch deck ran with the fast step control at the first try.

The channel bench's five bridge currents at tt are 47.6, 142.6, 237.4, 332.0 and 402.7 nA
(`doc/channel_transfer.png`, made by `python3 -m sairamp.plots transfer` from that run's log at
tt). The model reads the same five codes at tt and fast and is one count off at one of the five at
slow (176 against 177); the test levels it reads one and two counts low at tt (213 and 338 against
214 and 340; `doc/design_notes.md`, Model). At the four crossings of the specification's ranges the
channel reads at most 2 counts above the ideal transfer on the extracted core, and the recovery
bench's conversions within a count (`doc/crossings.md`). The datasheet (`doc/datasheet.md`) gives every figure with its limit, view and
run.

Rows not met and parts of the specification not built yet would be listed in
`signoff/pending`, which CI prints; it holds none now.

Every bench is a plain ngspice deck in `benches/` that can be run as it stands. The conversion decks
(channel, ovr, test mode, power and the model's block transients) are run by command benches
(`benches/conversions.py`, `benches/model.py`) with the corner's header, first with a faster step
control (`reltol=2e-4`, trtol 7 and a 100 fC charge tolerance), and where ngspice stops a run,
again at the header's 10 fC charge tolerance, then with the sign-off's own control (`method=gear
reltol=1e-4 rshunt=1e11`, and trtol 1 as ngspice sets it for co-simulation), then with 10 pS of
gmin. The model's steering and comparator block runs start at 10 fC, the gate-level power deck on
the sign-off's control. The other decks run under the sign-off's control as signoff runs them. Every conversion deck takes time points
at 0.5 ns steps through each clock edge of its back ramps (`benches/edges_*.spice`), because
Newton's first step into a clock edge of the comparator's latch could diverge in the kit's PSP
model, which has no voltage limiting, and end the run with "timestep too small"
(`doc/design_notes.md`, Channel).

## References

`sairamp_bias` takes I_ref through one rppd string and makes every reference and mirror bias of
the channel. vref_f is vref through 5 MOhm onto 20 pF. One tap, filtered by 5 MOhm and 40 pF,
feeds three class-AB flipped-voltage followers. Those of vth and vhold are identical, each with
28 pF of Miller capacitance and 28 pF on its output. The third, at three quarters of the vhold
stage's currents with 3.6 pF of Miller capacitance and 1.5 pF on its output, drives the coarse
hold line vhc. It is noisier and faster than vhold, and its input device runs at the current
density of vhold's, so vhc sits 0.87 mV below vth at tt, 0.94 at slow and 0.80 at fast (the
references bench's end-of-reset operating point with a print of vhc added, commit d226bf2, outside
CI). When hold_fine rises, ctiaout steps by that much onto vhold.

`sairamp_hold_select` joins S_hold's side of ctiaout to vhc, or to vhold while hold_fine is high,
through a transmission gate of S_hold's size each.

| pin of sairamp_bias | direction | function |
|---|---|---|
| vdd, vss | supply | core supply and ground |
| iref | in | I_ref, the gate of the nMOS master |
| vref | out | CTIA rest level (0.39 to 0.44 V), drives the coarse reset switch |
| vref_f | out | vref filtered, for the OTA's input and the fine reset switch only |
| vth | out | comparator threshold, for gates only |
| vhold | out | copy of vth that holds ctiaout through S_hold at the opening of the fine switch |
| vhc | out | coarse hold line at the level of vhold, takes ctiaout the rest of the time |
| vdump | out | steering node, 23 to 28 mV above vref |
| ib_ota, ib_cmp | out | 2 uA and 1 uA mirror sinks |
| vbnc, vbp, vbpc | out | cascode and mirror gate biases |

The references benches load the block as the channel does and hold it in three states: reset on
the coarse switch, the last clocks of reset on the fine switch, and the forward ramp with 0.5 uA
through C_int. ctiaout sits on vhold in the second and on vhc in the other two. The loop bench
injects a current at the output of each follower and then at its inner node (ar, ah, at, ac), and
the return ratio follows from the two-port admittance of that pair of nodes. vhold takes no
more than the step of vhc less vhold, and its sink devices are long and weak: it moves 42 mV at tt,
14 mV at slow and 103 mV at fast when it must sink 5 uA (references bench, CI run of commit
9cc32a9), a load that no state of the channel puts on it.

## Setting up and running

The project needs the machine's own EDA tools on PATH: ngspice with its vlnggen script, xschem,
Verilator, Yosys with read_slang, Icarus Verilog, Magic and netgen, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`, the sign-off command that judges
every bench against the locked limits. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Set up everything and run the whole check (tests, sign-off, pending list), as CI does:

    bash .ci/run

Wall time of the full run that these tables come from (commit 9cc32a9, clean clone, empty HOME,
8 cores): 37 minutes (2244 s), with SIGNOFF PASS on both configurations. The run of commit
1172f35, which changed only documents, took 2237 s with the same figures. The run of commit d226bf2 on the same machine
took 41 minutes (2440 s), CI's own run of d226bf2 55 minutes (3323 s), and the run of commit
370e918, before the recovery bench and the coarse hold line, 32 minutes (1901 s). Each run below is
timed from its first file to its last output in its run folder and summed, and every run is one
single-threaded ngspice or tool at a time, so this is close to its CPU time. "Before" is the run
of commit 370e918, "after" that of 9cc32a9:

| bench | runs | before (minutes) | after (minutes) |
|---|---|---|---|
| mc (30 samples, two decks each) | 30 | 125 | 127 |
| model (block runs and the channel's five conversions) | 3 | 22 | 27 |
| comparator (30 offset samples at slow) | 33 | 20 | 22 |
| recovery (six conversions) | 3 | | 20 |
| channel | 3 | 14 | 15 |
| power | 1 | 9 | 12 |
| linearity (block runs) | 3 | 8 | 11 |
| ovr | 3 | 8 | 9 |
| tester | 3 | 6 | 6.5 |
| planted faults (discharge finger, hold_level, two logic faults; the core's LVS) | 5 | 4 | 3.5 |
| noise | 3 | 2 | 2.5 |
| flow | 1 | 1 | 2 |
| references, reference_loops, loop, logic | 40 | 2 | 2 |
| the core's DRC, LVS, extraction and loop rows | | 1 | 1 |

The table sums to about 260 CPU-minutes, against 220 before. The recovery bench adds 20. The rest
is the cost of the selector and the vhc stage in every conversion deck, about 7 % (the channel
deck alone at tt, run one after the other on one machine outside CI, took 7.6 minutes at commit
cda304b and 8.1 with the coarse hold line), and the spread between runs: the same benches vary by
up to 30 % between CI runs on one machine, because eight runs side by side slow each other by a
varying amount (the run of d226bf2, whose benches differ from these only in the recovery deck,
summed to about 280, and that of 8b8f0bc, with the benches of 370e918, to about 262). At 260
CPU-minutes a machine half as fast as this one takes about 75 minutes, inside the 120-minute
limit but over the 60 minutes on 8 cores and the 250 CPU-minutes that the project keeps to, so
the table is over its budget by about 10. The mismatch bench is half of it, because every
mismatch sample still simulates its own mismatch-free pair (benches share no results), and the
power bench's gate-level logic deck takes 9 of its 12 minutes. The conversion decks take a 100 fC charge tolerance under the fast control and the
comparator bench a 1 ns maximum step (`doc/design_notes.md`, Channel).

The test command that it runs (the Python tests and `signoff run` whole, whose logic bench runs the
Icarus testbenches) can
be run on its own once the packages are installed; `.ci/run` then prints `signoff/pending`,
whatever the outcome:

    make check

Other targets:

| command | what it does |
|---|---|
| `make channel CORNER=tt` | the whole channel, five bridge currents in, a table of currents and codes out |
| `make mc VDD=1.08` | the 30 fixed-seed mismatch samples of test-mode conversions at the slow corner |
| `make tester` | `python -m sairamp.tester` on a sample codes file with `tester.toml`: gain, offset, the spread of each level's rows, PASS or FAIL (limits in `doc/datasheet.md`, Production test) |
| `make test` | the Python tests |
| `make logic-tb` | the logic bench's two Icarus testbenches on the RTL, outside the sign-off |
| `make gates-tb` | the same testbenches on the mapped netlist with the kit's cell models (functional, no timing) |
| `make crossings` | each block's shortest bench, the channel and the recovery bench at the four crossings of `doc/crossings.md` |
| `make build` | the netlists of the schematics, the co-simulation library and the gate-level logic |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow`, figures out (`flow/run.py`) |
| `make core` | draws the core (`build/core/sairamp_core.gds`), merges its extraction and runs `signoff run signoff/sairamp_core.toml` |
| `make model CORNER=tt` | the model's block runs and the channel's five conversions against it, at one corner |
| `make linearity` | the model over every code at the three corners, recorded in `doc/linearity.md` with its plots |

One Python test is a listed miss, marked xfail: the reduced comparator deck
(`benches/comparator_edge.sp`) stopped with "timestep too small" without its edge time points on
the first comparator, and no longer stops with the present one.

## Files

| folder | contents |
|---|---|
| `schematics/` | the xschem leaf cells, one block each |
| `layout/` | the Magic Tcl script that draws sairamp_core |
| `spice/` | the hand-written core, channel and co-simulated logic |
| `rtl/`, `tb/` | the sequencer and counter, the co-simulation wrapper, the Icarus testbench and reset test |
| `flow/` | the stock OpenROAD flow of the logic: its script, flow settings, SDC and STA script |
| `benches/` | the ngspice decks and the command benches of the sign-off; `edges_*.spice` are written by `python3 benches/conversions.py edges` |
| `sairamp/` | the error-and-noise model, the measurement code of the benches, the plots and the tester script |
| `signoff/` | the two sign-off configurations (the channel, kind models; the drawn core, kind analog), the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design notes, the crossings table, the linearity record (written by `make linearity`) and the plots |

The Python packages are numpy, scipy, matplotlib and pytest, installed from `requirements.txt`.
