# sairamp

sairamp is a column-parallel readout channel for uncooled microbolometer focal-plane arrays in IHP
SG13G2. It turns the difference current of a bolometer bridge into a 9-bit count by two-step
integration and a counter TDC: 400 counts of full scale in a 16 us window at 25 MHz, for 120 uW.
A test mode, driven by a production tester, replaces the bridge with one of two on-chip currents.

The bridge current charges the CTIA input for exactly 150 clocks (6 us) while the CTIA output is
held at the comparator threshold, so the input node itself integrates (the forward ramp). The OTA
loop then closes through the 8 pF MIM capacitor, a discharge current of 0.3 I_ref ramps the output
back, and the clocked comparator stops the counter at the crossing. The code depends on the ratio
of two currents and on time, not on C_int:

    code = ceil(150 * (1 + I_in / I_dis)),  I_dis = 0.3 * I_ref = 0.3 uA,  150 at zero, 400 at 0.5 uA

```
   vdet 3.3 V
     |
  [active bolometer]          sairamp_bias: I_ref -> rppd string -> vref, vth, vhold, vdump, mirror biases
     |
  bolo_act -[HV pMOS follower]-+                 +-[S_rst]- vref         +--------- cmp -> logic
                               |   steering      |                      |
                               +--[to ctiain]----+- ctiain -[OTA]-[S_ota]- ctiaout -[comparator]
                               |   or vdump      |    |                 |      |
  bolo_blind -[HV nMOS follower]+                |   C_int 8 pF --------+   [S_hold]- vhold
     |                          test source -----+   clamp
  [blind bolometer]             discharge mirror-+
     |                                                    logic (SystemVerilog): sequencer, 9-bit counter
   vss
```

## Ports

| pin of sairamp_channel | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply and ground |
| vdet | supply | 3.3 V detector rail for the active bolometer and the bridge followers |
| iref | in | 1 uA reference current from the bench, sunk into the channel |
| clk | in | 25 MHz clock |
| bolo_act, bolo_blind | analog | lower terminal of the active bolometer, upper terminal of the blind one |
| rst_ctia, hold, bias_en, bridge_in, test_en, dis_in, cmp_en | in | controls from the logic, each through a kit buffer |
| tsel | in | test level: 0 for I_ref / 8, 1 for 3 I_ref / 8 |
| cmp | out | comparator decision to the logic |
| ctiain, ctiaout | probe | for benches only |

The logic (`rtl/sairamp_logic.sv`) takes `clk`, `rst_n` (asynchronous, active low), `start`, `tm`,
`tsel` and `cmp`, and gives `code[8:0]`, `done`, `ovr` and the controls above. cmp_en is dis_in
retimed to the falling clock edge, and the channel clocks the comparator only while it is high.

| phase | clocks | rst_ctia | hold | into ctiain |
|---|---|---|---|---|
| reset | 25 after start (125 after an overrange) | 1 | 1 | nothing, followers on into vdump |
| forward ramp | count 0 to 150 | 0 | 1 | bridge, or test source when tm = 1 |
| back ramp | count 150 to the trip | 0 | 0 | discharge current |
| done | trip to the next start | 1 | 1 | nothing, followers off from count 163 |

The decision at edge 150 is ignored, and the code is the first deciding edge from 151 on, less one.
No trip by edge 400 gives code 400 and raises ovr.

The references need 4 us (100 clocks) after the supply and I_ref come up: a conversion started
sooner reads low, by 11 counts at the fast corner when started 0.24 us after power-up. Every bench
waits those 100 clocks before its first start.

## Results

Every figure below comes from the schematic (transistor level, no layout yet), simulated in
ngspice. Run: `bash .ci/run` on a clean clone of commit 63a8070 on 2026-12-21, that is
`signoff run signoff/sairamp.toml` whole (report in `build/signoff/sairamp/report.json`), which
ended SIGNOFF OPEN; the bench of each row is named in the last column. The plain decks gave the
same figures as the earlier run of commit 4cecd5a. Of the command benches' decks, the tester deck
at fast, 8 of the 30 mismatch samples and the gate-level power deck were stopped by ngspice with
the fast step control and ran through with the careful one (below); the tester codes are those of
the earlier run.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| code_error (counts) | at most 2 at tt | 1 | 2 | 0 | channel |
| monotonic | 1 | 1 | 1 | 1 | channel |
| gain (counts/nA) | stretch | 0.4965 | 0.4962 | 0.4987 | channel |
| goal gain_spread_pct | at most 12 | 0.44 | | | channel |
| forward_ramp (own row) | 0.8 to 1.25 | 1.055 | 0.922 | 1.179 | channel |
| tm_gain (%) | at most 10 | 0.8 (213, 339) | 0.8 (213, 339) | 0.8 (214, 340) | tester |
| ctiain_max (V) | at most 1.65 | 1.262 | 1.328 | 1.146 | ovr |
| ctiain_min (V) | at least -0.3 | 0.031 | 0.139 | 0.198 | ovr |
| zero_current (own row, counts) | 150 to 152 | 150 | 151 | 152 | ovr |
| ovr_recovery (own row, counts) | 150 to 152 | 151 | 150 | 152 | ovr |
| overrange code and flag | 400 and 1 | 400, 1 | 400, 1 | 400, 1 | ovr |
| loop_gain (dB) | at least 60 | 87.4 | 86.4 | 71.9 | loop |
| phase_margin (deg) | at least 55 | 70.0 | 71.3 | 59.5 | loop |
| noise (uV) | at most 200 | **576, missed** | **608, missed** | **638, missed** | noise |
| hold_level (own row, mV) | -2 to 2 at tt | 0.00003 | | | noise |
| power (uW) | at most 120 at tt | 68.8 (analog 47.9, logic 20.9) | | | power |
| mc_crossed, mc_gain (%), mc_offset (counts) | 1, at most 3, at most 15 | | 1, 1.59, 6.5 (worst of 30 samples) | | mc |

The channel bench's five bridge currents at tt are 48.4, 145.0, 241.4, 337.5 and 409.3 nA, which
give codes 175, 222, 270, 318 and 354 (`doc/channel_transfer.png`, made by
`python3 -m sairamp.plots` from that run's log). The model, linearity, logic bench, reset test and
flow rows are not built yet.

The rows not met, and every part of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

The plain decks (channel, ovr, loop, noise) run with the sign-off's step control
(`method=gear reltol=1e-4 rshunt=1e11`, and trtol 1 as ngspice sets it for co-simulation). The
command benches (tester, mc, power) first run each deck with a faster control (`reltol=2e-4`,
trtol 7), which gave the same codes at about half the CPU time. Where ngspice stops such a run
with "timestep too small" at a comparator clock edge, the deck is run again with the sign-off's
control, then with 10 pS of gmin. The tester and mismatch benches print the control that finished
(`step_control`: 1 fast, 2 careful, 3 with gmin), and a mismatch sample and its mismatch-free pair
always run under the same one (`doc/design_notes.md`).

### References

`sairamp_bias` takes I_ref through one rppd string and makes every reference and mirror bias of
the channel. vref_f is vref through 5 MOhm onto 20 pF (100 us), for the OTA's non-inverting
input and for the fine switch in the last 7 clocks of reset. vth and vhold come from one tap
through two identical class-AB flipped-voltage followers, each with 28 pF of Miller capacitance
and 28 pF on its output.

| pin of sairamp_bias | direction | function |
|---|---|---|
| vdd, vss | supply | core supply and ground |
| iref | in | I_ref, the gate of the nMOS master |
| vref | out | CTIA rest level (0.39 to 0.44 V), drives the coarse reset switch |
| vref_f | out | vref filtered, for gates and the fine reset switch only |
| vth | out | comparator threshold, for gates only |
| vhold | out | copy of vth that holds ctiaout through S_hold |
| vdump | out | steering node, 23 to 28 mV above vref |
| ib_ota, ib_cmp | out | 2 uA and 1 uA mirror sinks |
| vbnc, vbp, vbpc | out | cascode and mirror gate biases |

The references benches load the block as the channel does (vref with the coarse switch into
ctiain, vref_f with the OTA's input gate, vhold with ctiaout through S_hold and C_int, vth with
the comparator's and the clamp's gates) and hold it in three states: reset on the coarse switch,
the last clocks of reset on the fine switch, and the forward ramp with 0.5 uA through C_int. The
loop bench injects a current at the output of each follower and then at its inner node (ar, ah,
at), and the return ratio follows from the two-port admittance of that pair of nodes.

Figures from the schematic, `signoff sim` at commit 21d96b3 (offset: 30 fixed seeds):

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| vref_f_noise (uV) | at most 40 | 14.3 | 12.0 | 17.2 | references |
| vth_hold_noise (uV) | at most 40 | 32.4 | 29.2 | 35.8 | references |
| vth_hold_offset (mV, sigma) | at most 0.5 at slow | 0.265 | 0.262 | 0.278 | references |
| vref_phase_margin (degrees) | at least 55 | 75.9 | 66.3 | 66.9 | reference_loops |
| vhold_phase_margin (degrees) | at least 55 | 72.1 | 77.6 | 68.7 | reference_loops |
| vth_phase_margin (degrees) | at least 55 | 79.2 | 85.7 | 74.9 | reference_loops |
| bias_current (uA, with I_ref) | at most 12 at tt | 10.80 | 10.66 | 11.01 | references |

A 5 uA load moves the outputs from their unloaded levels by these amounts (references bench at
the end of reset, schematic of commit 21d96b3, drive sweep added to the deck after it):

| output | tt | slow | fast |
|---|---|---|---|
| vref, sinking / sourcing (mV) | +1.4 / -7.2 | +0.8 / -21.1 | +6.4 / -6.4 |
| vhold, sinking / sourcing (mV) | +2.5 / -0.1 | +2.1 / -0.1 | +4.0 / -0.4 |

vref_f settles in about 1 ms after power-up. The recovery from an overrange is still open
(`doc/design_notes.md`).

## Setting up and running

The project needs the machine's own EDA tools on PATH: ngspice with its vlnggen script, xschem,
Verilator, Yosys with read_slang, Icarus Verilog, and `signoff`, the sign-off command that judges
every bench against the locked limits. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Set up everything and run the whole check (tests, sign-off, pending list), as CI does:

    bash .ci/run

Wall time of the last full run (commit 63a8070, clean clone, 8 cores): 103 minutes, of which the
sign-off took 103 (6192 s). That is inside 120 but far over the aim of 30. The mismatch run is most
of the CPU time: 60 test-mode decks of about 7 CPU-minutes each with the fast step control, and 12
where a deck needs the careful one (`doc/design_notes.md`). The power bench ran last, and its
gate-level deck lost 8 minutes to a stopped fast run. That deck now starts with the careful control,
and the power bench alone (`signoff sim`, commit 0268dfb) gave the same 68.769 uW with it. Since
then, a mismatch sample whose deck needs the careful control also runs its mismatch-free pair under
it (in that run the pair ran under the fast control, and both controls gave the same mismatch-free
codes, 213 and 339), which adds about 6 CPU-minutes for each such sample. The whole run has not been
repeated since these two changes.

The test command that it runs (the Python tests, the logic testbench and `signoff run` whole) can
be run on its own once the packages are installed; `.ci/run` then prints `signoff/pending`,
whatever the outcome:

    make check

Other targets:

| command | what it does |
|---|---|
| `make channel CORNER=tt` | the whole channel, five bridge currents in, a table of currents and codes out |
| `make mc VDD=1.08` | the 30 fixed-seed mismatch samples of test-mode conversions at the slow corner |
| `make tester` | `python -m sairamp.tester` on a sample codes file with `tester.toml` |
| `make test` | the Python tests |
| `make logic-tb` | the self-checking Icarus testbench of the logic |
| `make build` | the netlists of the schematics, the co-simulation library and the gate-level logic |
| `make core`, `make model`, `make linearity` | not built yet: they exit with a message |

## Files

| folder | contents |
|---|---|
| `schematics/` | the xschem leaf cells, one block each |
| `spice/` | the hand-written core, channel and co-simulated logic |
| `rtl/`, `tb/` | the sequencer and counter, the co-simulation wrapper, the Icarus testbench |
| `benches/` | the ngspice decks and the command benches of the sign-off |
| `sairamp/` | the measurement code of the benches and the tester script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

The Python packages are numpy, scipy, matplotlib and pytest, installed from `requirements.txt`.
