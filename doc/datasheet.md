# sairamp datasheet

sairamp is a column-parallel readout channel for uncooled microbolometer focal-plane arrays in IHP
SG13G2. It converts the difference current of a bolometer bridge into a 9-bit code by two-step
integration and a counter TDC. The bridge current charges the CTIA input for exactly 150 clocks
while the CTIA output is held at the comparator threshold, then a discharge current of 0.3 I_ref
ramps the output back through C_int and the clocked comparator stops the counter. The code depends
on a current ratio and on time, not on C_int: code = ceil(150 (1 + I_in / I_dis)) with
I_dis = 0.3 I_ref, so zero input reads 150 and 0.5 I_ref reads 400. A test mode replaces the
bridge with I_ref / 8 or 3 I_ref / 8 for a production tester. One channel draws 80 uW from the
1.2 V supply at 25 MHz, bridge and detector rail excluded.

## Block diagram

```
   vdet 3.3 V
     |
  [active bolometer]           sairamp_bias: I_ref -> rppd string -> vref, vref_f, vth, vhold, vhc, vdump
     |
  bolo_act -[HV pMOS follower]-+                  +-[S_rst]- vref        +-------- cmp --> logic
                               |   steering       +-[fine S_rst]- vref_f |          (sequencer,
                               +--[to ctiain]-----+- ctiain -[OTA]-[S_ota]- ctiaout -[comparator]- vth
                               |   or vdump       |     |              |      |      9-bit counter,
  bolo_blind -[HV nMOS follower]+                 |    C_int 16 pF ----+  [S_hold]-+- vhold  output register)
     |                           test source -----+    clamp                        +- vhc (coarse hold line)
  [blind bolometer]              discharge mirror-+
     |
   vss
```

sairamp_core (OTA, reset switches, comparator, C_int and the 4.7 pF C_L) is drawn and extracted;
every other block is simulated from its schematic with estimated wire loads.

![sairamp_core as drawn, 241.7 um x 272.5 um](core_layout.png)

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | core supply and ground |
| vdet | supply | 3.3 V | detector rail for the active bolometer and the bridge bias |
| iref | in | 1 uA sunk, from a source of 10 GOhm or more | reference current, sets I_dis, the test levels and every bias |
| clk | in | 0 to vdd, 25 MHz | clock of the logic and the comparator |
| bolo_act | analog | about vdet - 1.5 V | lower terminal of the active bolometer |
| bolo_blind | analog | about 0.15 V | upper terminal of the blind bolometer |
| rst_ctia, rst_fine, hold, hold_fine, bias_en, bridge_in, test_en, dis_in, cmp_en, tsel | in | 0 to vdd | controls from the logic, each through a kit buffer |
| cmp | out | 0 to vdd | comparator decision to the logic |
| ctiain, ctiaout | probe | ctiain 0.25 to 1.12 V in reset, overrange and reversed current | CTIA input and output, for benches |
| rst_n (logic) | in | 0 to vdd | asynchronous reset, active low |
| start, tm, tsel (logic) | in | 0 to vdd | start of a conversion, test mode and test level, taken at start |
| code[8:0], ovr (logic) | out | 150 to 400, 0 or 1 | last result, held until the next conversion ends |
| done, valid (logic) | out | 0 or 1 | done from the trip to the next start; valid one clock with each new code |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.2 | 1.32 | V |
| vdet | | 3.3 | | V |
| temperature | -20 | 27 | 85 | C |
| I_ref | | 1 | | uA |
| clock | | 25 | | MHz |
| bridge current for codes 150 to 400 | 0 | | 500 | nA |

The sign-off corners are tt (tt, 1.2 V, 27 C, typical passives), slow (ss, 1.08 V, -20 C, worst-case
passives) and fast (ff, 1.32 V, 85 C, best-case passives). The filtered references need about 1 ms
after the supply and I_ref come up.

## Characteristics

Min and max are over the three corners; a single value is at the corner named. "Extracted" rows
ran the channel with sairamp_core from its layout (Magic's capacitance extraction, fingers merged)
and every other block from its schematic; "schematic" rows are benches of blocks that are not
drawn; "model" rows come from `sairamp/model.py` with its parameters from block runs at the same
corner. The run is `CI` for the sign-off run of `bash .ci/run` on a clean clone of commit 9cc32a9,
or the command named.

| parameter | min | tt | max | limit | view | run |
|---|---|---|---|---|---|---|
| resolution | | 9 bits, codes 150 to 400 | | | design | |
| conversion, start to done at full scale | | 432 clocks (17.3 us) | | | design | logic bench |
| gain (counts/nA) | 0.4990 | 0.4991 | 0.5021 | stretch; spread at most 12 % | extracted | CI, channel |
| gain spread against tt (%) | | 0.61 | | at most 12 | extracted | CI, channel |
| code error against the ideal transfer, 5 currents (counts) | | 1 | | at most 2 at tt | extracted | CI, channel |
| monotonic, 5 currents | 1 | 1 | 1 | 1 | extracted | CI, channel |
| forward-ramp rise against Q / 16.7 pF | 0.879 | 1.018 | 1.156 | 0.8 to 1.25 | extracted | CI, channel |
| zero-current code | 150 | 150 | 150 | 150 to 152 | extracted | CI, ovr |
| overrange (4 times full scale) | | 400 with ovr | | 400 with ovr | extracted | CI, ovr |
| code at the first start after an overrange, zero current | 150 | 150 | 150 | 150 to 152 | extracted | CI, ovr |
| mid-scale code at the first start after an overrange (3.5 to 4.0 times full scale), less the ideal (counts) | 0 | +1 | +1 | -2 to 2 at tt | extracted | CI, recovery |
| the same after a reversed conversion at -415 to -503 nA (counts) | -1 | -1 | +1 | -2 to 2 at tt | extracted | CI, recovery |
| the same after a reversed conversion at -138 to -163 nA (counts) | 0 | 0 | 0 | -2 to 2 at tt | extracted | CI, recovery |
| ctiain in reset, overrange and reversed current (V) | 0.255 | 0.278 to 1.114 | 1.115 | -0.3 to 1.65 | extracted | CI, ovr |
| test-mode codes, low and high level | 214, 340 | 214, 340 | 214, 341 | | extracted | CI, tester |
| test-mode gain error (%) | 0.8 | 0.8 | 1.6 | at most 10 | extracted | CI, tester |
| mismatch, 30 seeds at slow: gain against mismatch-free (%) | | | 1.57 (worst) | at most 3 | extracted | CI, mc |
| mismatch, 30 seeds at slow: offset against mismatch-free (counts) | | | 4 (worst) | at most 15 | extracted | CI, mc |
| comparator-input noise, estimate from .noise (uV rms) | 139.4 | 159.5 | 181.3 | at most 200 | extracted | CI, noise |
| the same on the schematic core (uV rms) | 140.8 | 161.0 | 183.3 | at most 200 | schematic | `signoff sim ... noise --schematic` at d226bf2 |
| temporal noise of the code (counts rms) | 0.330 | 0.330 | 0.347 | stretch, at most 0.5 | model | CI, linearity |
| INL over codes 150 to 400 (counts) | 0.028 | 0.042 | 0.222 | stretch, at most 2 | model | CI, linearity |
| model against transistors, 5 currents (counts) | 0 | 0 | 1 | at most 3 | model and extracted | CI, model |
| model's gain against 150 / I_dis (%) | | 0.067 | | at most 0.8 at tt | model | CI, linearity |
| OTA loop gain (dB) | 71.5 | 87.0 | 87.0 | at least 60 | extracted | CI, loop |
| OTA phase margin (deg) | 63.6 | 76.4 | 77.7 | at least 55 | extracted | CI, loop |
| channel power, 1.2 V supply (uW) | | 80.1 | | at most 120 at tt | extracted | CI, power |
| vdet current (uA) | 85.7 | 87.3 | 87.9 | excluded from power | extracted | CI, noise |
| bias block supply current (uA) | | 11.67 | | at most 12 at tt | schematic | CI, references |
| core area (um2) | | 65,860 (241.7 um x 272.5 um) | | | layout | `make core` |

The recovery rows are mid-scale conversions started on the first edge after done. A reversed
current beyond those rows leaves the next conversion further off: after about twice full scale
reversed (-1.07 uA, the active bolometer at 3.3 times its balance resistance) it reads 5 counts
low at tt, and 2 low after -0.95 uA (the recovery deck with those scenes, outside CI).

The power splits into 56.0 uW of analog supply averaged over a whole conversion near full scale
and 24.1 uW of logic from its kit-cell netlist over 30 clocks of counting. The vdet current is
about 5 uA of active bolometer and the rest the bridge bias's replicas and followers; a 32-column
block shares one bias source.

The logic and its layout, both judged without corners:

| parameter | value | limit | run |
|---|---|---|---|
| failures of the self-checking logic bench | 0 | 0 | CI, logic |
| outputs unknown after reset in Icarus | 0 | 0 | CI, logic |
| violations after routing, stock OpenROAD flow | 0 | 0 | CI, flow |
| setup and hold slack at slow, 5 % derate (ns) | 7.38, 0.334 | at least 0 | CI, flow |
| setup and hold slack at fast, 5 % derate (ns) | 7.63, 0.110 | at least 0 | CI, flow |
| standard cells of the routed logic | 234 | | CI, flow |

## Production test

The tester drives tm high and runs conversions at both test levels, I_ref / 8 and 3 I_ref / 8,
which read 212.5 and 337.5 on the ideal transfer. `python3 -m sairamp.tester codes.csv --limits
tester.toml` takes a level's code as the mean of its rows and fits gain and offset through the two
levels. It fails a channel on any of these limits, all in `tester.toml`:

| check | limit | reason |
|---|---|---|
| gain against 0.5 counts/nA | at most 10 % | the specification's test-mode gain limit |
| offset against 150 counts | at most 15 counts | the specification's untrimmed offset limit |
| spread of the rows of one level | at most 3 counts | 8.9 sigma of the model's worst temporal noise, 0.34 count rms |
| high level above low level | | levels swapped or dead |

An input error (a missing column or level, a code that is not a whole number in 0 to 511, an
unreadable limits file) ends the script with exit status 2 and no figures.

## Curves

![Codes of the channel bench against the ideal staircase](channel_transfer.png)

The channel bench's five bridge currents at tt on the extracted core (`python3 -m sairamp.plots
transfer` from the CI run's log at tt).

![INL of the model against code](linearity.png)

INL of the model at the three corners (`make linearity` at commit 9cc32a9, which runs
`python3 -m sairamp.plots linearity`; record in `linearity.md`, the same figures as CI's).

![Noise contributors at the comparator input](noise_contributors.png)

Noise at the comparator input by block, as the model takes it from the noise bench at each corner
(extracted core; the same `make linearity`). The comparator's bar holds its preamplifier and latch.

The core's picture is written by `make core-png` (`sairamp/layout_png.py`) from the GDS.
