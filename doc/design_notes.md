# Design notes

Each entry is a failure met while the channel was designed, with its cause and the fix. Figures
come from schematic simulations at the corner named.

## References and bias

- **Followers could not reach their levels from plain taps.** A follower's VGS moves by about
  100 mV over the corners, and an nMOS follower for vth would need its gate above 1.1 V at slow.
  The vth and vhold followers are pMOS and the vref and vdump followers nMOS, each with a level-
  shift
  replica whose source sits on the rppd tap, so the output equals the tap voltage.
- **The vref flipped-voltage follower's input device fell into triode.** The shunt device's VGS
  (0.45 V) was below vref. A 0.6u x 16u shunt puts its gate near 0.6 V and still sinks 3.5 uA
  within 10 mV.
- **vdump came out 51 mV below vref.** The vdump follower's current density was scaled the wrong
  way. It is now 2.5 times wider than the vref follower, with the same finger width, and sits
  27 to 37 mV above vref over the corners.
- **vref read 17 mV above its tap.** The replica and the follower had different finger widths, so
  the narrow-width threshold shift did not cancel. Every follower now uses the replica's finger
  width, with L = 4u against DIBL.
- **vth against vhold was 175 uV rms at tt** (references bench, first cut with vref_f added),
  against 40 uV. Each class-AB follower put its own thermal noise, about 4kT gamma / gm over a
  loop band of 0.5 to 1.2 MHz set by a 1 pF Miller capacitor, on a node of about 2 pF, and the
  S_hold switch's noise reached vhold up to hundreds of MHz. Split by device, the noise of each
  stage is close to kT / C_Miller times 1.7 in the loop band plus the output devices' noise above
  it on the load capacitor. Both stages now have 28 pF of Miller capacitance and 28 pF on the
  output, 1 uA in the follower (40u x 6u) and half the idle current in the source device: 32 uV at
  tt, 36 uV at fast.
- **An RC filter on vth alone made the difference noisier (94 uV at tt).** Noise that both stages
  share (the vbpl diode MPL0 and its sink, the string source MPL1) no longer cancels once one of
  the two outputs is filtered and the other is not. The stages are kept identical, caps included.
- **The follower loops lost their gain at the fast corner (22 dB).** The class-AB pair set the sink
  device's gate at 0.095 V, which put the 50u-long current sinks MN9 and MNT in triode. The sink
  devices are now 1u x 4u and the pair's nMOS 32u x 1u, so the translinear product and the idle
  current are unchanged while the sink gate sits about 100 mV higher: 42 to 55 dB over the corners.
- **With 20 pF of Miller capacitance the margin fell to 48 to 55 degrees.** The right-half-plane
  zero gm_out / C_Miller lay near 80 kHz, next to the 150 kHz unity gain. A 35 kOhm rppd resistor in
  series with each Miller capacitor moves it into the left half plane (69 to 86 degrees). A larger
  resistor widens the noise band: 200 kOhm gave 69 uV.
- **The vref loop had 16 degrees of margin unloaded and 40 degrees with ctiain on it at tt**, at 4
  and 10 MHz, which is the 4 MHz ringing seen in test-mode conversions. vref's own noise no longer
  reaches the charge balance, because the OTA and the last clocks of reset use vref_f, so the loop
  is compensated for margin alone: 2.4 pF of Miller capacitance with 200 kOhm in series and 1 pF
  on vref give 67 to 76 degrees.
- **vref_f needs about 1 ms after power-up.** Its 100 us time constant is what filters the vref
  follower's noise, and no bench sees it because every bench starts from an operating point.
- **A conversion started at once after an overrange or a reversed conversion read 6 to 8 counts
  low** (recovery bench at tt with the extracted core, as are the attempts below: 260, 261 and 261
  against 268, 268 and 267). At done, S_hold joined a far-off ctiaout (508 mV below vth after an
  overrange, 164 mV above it after -470 nA) to vhold, and the charge of C_int and C_L kicked vhold
  by up to 140 mV. The 28 pF Miller loop then took well over 5 us, so vhold was still 5.7 mV
  (125-clock reset) or 4.7 mV (25-clock reset) above vth when the fine switch opened. The
  reference_reset bench had shown the slow recovery, but the ovr bench ran its recovery at zero
  current, where a low code clips at 150.
  - A third follower of the tap now drives a coarse hold line vhc, and `sairamp_hold_select` puts
    ctiaout on vhold only while the new logic output hold_fine is high.
  - Attempt 1: hold_fine for the last 3 clocks of reset until count 150, with vhc at half the
    vhold stage's currents (0.84 uA): +1, -5 and -2 counts. A block-level trial with the switch to
    vhold at S_rst's opening had failed first, because the charge of ctiain settling from vref onto
    vref_f then went through C_int into vhold, and vref is still several mV off after a 17-clock
    reversed reset.
  - Attempt 2: hold_fine low again from count 1, so vhold no longer carries the forward ramp's
    current through C_int: +1, -3 and -1. A fixed source through 100 Ohm in place of vhc read 0, 0
    and 0, through 5 kOhm 0, -2 and -1, and through 20 kOhm 0, -13 and -5, so vhc's weak sinking
    after a reversed conversion was the rest.
  - Attempt 3: vhc at three quarters of the vhold stage's currents (1.26 uA), with the vth and vhold
    sink devices lengthened from 4u to 12u so that the block stays at 11.7 uA: +1, -1 and 0. vhold
    no longer sinks much (42 mV under 5 uA at tt, against 2.5 mV), which it does not need, and its
    loop margin fell to 60 to 73 degrees. Twice the first cut's vhc read 0, 0 and 0 at 12.5 uA.
  - vhc's input device gate sits on the shared tap. Moving it to the unfiltered diode node, against
    the kick that vhc's swing puts on the tap, read +2, +3 and -1, and a smaller input device -1,
    -4 and -2.
  - The recovery deck first stepped its scenes at fixed times. The codes move the later
    conversions by up to 1 us between corners, so at the 1.32 V crossings the deck ended before
    the sixth done, and at every corner the steps back to mid scale fell in the last two clocks of
    the reversed conversions' forward ramps. The steps now follow a count of done's clocks, and the
    run lasts 75 us.
  - Not held by a row: after a reversed conversion of about twice full scale the next one still
    reads low, 263 against 268 at tt after -1.07 uA and 265 against 267 after -0.95 uA (the
    recovery deck with the active bolometer at 1 MOhm and 500 kOhm against its 300 kOhm balance,
    outside CI). With the deck's earlier fixed-time steps, about 1.4 us before the next forward
    ramp instead of 1 us, the first read 265, so part of the shift depends on when the bolometer
    changes. Such currents need the active bolometer at 1.7 to 3.3 times its balance resistance,
    beyond any scene.
- **The block holds about 160 pF of MIM capacitance** (four 28 pF caps in the vth and vhold stages,
  5.1 pF in the vhc stage, 20 pF for vref_f, two 10 pF gate filters), roughly 0.1 mm2. Two
  independent nodes within 40 uV at 85 C need at least 6 pF each even for a noiseless amplifier, so
  the excess is the price of the follower loop's own noise band.

## Mirrors

- **Discharge ratio error of -0.6 % at tt.** The two cascodes had different widths, so the bottom
  devices sat 25 mV apart in VDS near the edge of saturation. Matched 4u x 2u cascode fingers and a
  bottom VDS of 0.25 V bring the error to -0.10 % at tt. It is -0.48 % at the fast corner.

## Bridge bias

- **A plain blind follower lost 21 nA as ctiain rose from 0.40 to 0.75 V.** The sg13_hv nMOS needs
  about 0.3 V across it for a low output conductance, and only vref minus the blind bias is
  available. An LV cascode on a tracking rppd replica was added and the blind bias lowered to
  0.13 V, which gives -1.0 nA at tt and -2.1 nA at fast. A wider and longer cascode was worse
  (-1.5 nA at tt and 106 nA of off-state leakage at fast).
- **bias_en could not switch the follower gates.** Switching or filtering those gates disturbs them
  for tens of microseconds. bias_en turns off the cascodes instead, through an sg13_hv level
  shifter,
  and the follower gates stay on their replicas.

- **The copies of the bridge bias source were the largest noise term of the forward ramp.** Split
  by device at the fast corner (16 pF), the 20 uA sink mirror of the active follower (MNX, MNY,
  HV nMOS 20u x 2u) gave 126 uV each and the pMOS copies MPX and MPB 52 to 54 uV each, all flicker
  noise that the integration passes from 10 Hz to 75 kHz and that does not cancel at balance. Each
  pMOS copy and the master now have 0.9 V of rppd in the source (gm R near 15), and MNX and MNY
  40u x 4u with 0.3 V, as much as MNY's drain allows at slow. The bridge bias fell from 206 to
  82 uV at fast, and what is left is mostly the degeneration resistors' own thermal noise
  (26 uV each for RNX and RNY) and the blind replica resistor RB.
- **With the degenerated master, the master nMOS fell into triode at slow.** The master's stack
  of 0.9 V, the mirror diode and the cascode-bias diode MPK needed 3.24 V of the 3.3 V rail at
  -20 C, where the HV pMOS threshold is highest, and left 58 mV across the LV master. The mirror
  cascodes and MPK are gone; the degenerated copies need no cascode, because their output
  resistance is already gm R times their own. The master now has 0.26 V across it at slow.
- **Four times the area in the blind follower and its replica slowed the bridge's turn-on.** The
  blind follower's VGS noise reaches the code about 13 times, because the blind bolometer has only
  0.15 V across it, and MFB and MRB at 200u x 8u and 800u x 8u halved their flicker term. But when
  bias_en connects MFB's gate to the replica node, that node gave up four times the charge and
  took about 1 us to recover, and the channel bench at tt, whose balance is taken 0.46 us after
  bias_en, read 86 nA low at every input. They are back at 100u x 4u and 400u x 4u.

## OTA

- **A plain folded cascode reached only 56 to 64 dB.** The sg13_lv nMOS keeps gm/gds near 40 at
  any length. One common-source booster on each nMOS cascode gives 72 to 88 dB.
- **Bias currents were off by up to three times.** Mirror devices of different widths saw
  different narrow-width thresholds, and the top mirror sat in triode. Every mirror is now built
  from identical 1u fingers.
- **The fold nodes sat at 0.08 V with a single-diode cascode bias**, which put the sinks in triode.
  The boosters now set the fold nodes at their own VGS.
- **Gain collapsed to 54 dB at the fast corner with an 8u booster**, because the fold node fell
  out of saturation at 85 C. The booster is 3u wide, a compromise between fast gain and slow swing.
- **Phase margin was 40 degrees at slow with no compensation**, at about 30 MHz unity gain. A
  2.2 pF MIM capacitor on ctiaout, behind S_ota, gives 59 to 71 degrees. Behind S_ota it adds to
  the OTA current at the trip (I_dis (1 + C_L / C_int)), about 0.08 count after the logic removes
  its count.
- **The OTA gave 117 uV at the trip at the fast corner** with 2.2 pF on ctiaout, its thermal noise
  over a 10 MHz loop band. 4.7 pF there (loop unity gain 5.7 to 7.2 MHz, 71 to 80 degrees) brings it
  to 82 uV. The OTA term grows to (C_int + C_p) (1 + C_L / C_int) / (gm T_clk), about 2.2 counts at
  tt, against the two counts that the logic takes off.

## Comparator

- **It repeated its last decision for inputs up to 2 mV.** The NAND SR latch loaded the two
  latch outputs differently depending on its state. Inverters on both outputs and a NOR latch fix
  it.
- **The preamplifier gain was 0.4.** Long pMOS diode loads pushed the input pair into triode.
  Wider diode loads, a cross-coupled pair at 0.6 of the load and 0.5 uA bleeds give a gain of
  about 3.
- **Offset near 5 mV and 315 uV of noise with a 16 pF C_int.** A gain of 5 referred the small latch
  devices' mismatch and the preamplifier's wideband noise on its tiny output nodes almost whole to
  the input. The preamplifier now has a 240 um2 pair in weak inversion on a 5 uA tail, cascodes,
  and diode loads with cross-coupled devices at 12/13 of them, for a gain of about 25. Its
  bandwidth is set by the load gates on pre1 and pre2 (no capacitor is needed), which also take the
  latch kickback.
- **The gain stopped at 16 with the cross-coupled loads.** The sg13_lv nMOS in weak inversion at
  0.3 V keeps gm/gds near 33 at any length, so the pair's drain conductance matched the loads' net
  conductance. Cascodes biased one long diode's VGS above the tail (MNCB, 0.125 uA) track the input
  common mode and bring the gain to 25.
- **The tail current was 32 times its reference, not 20.** The 5 um tail fingers and the 2 um
  reference differ in narrow-width threshold. Both are now 2 um fingers.
- **The preamplifier delays the decision by about 5 counts at 0.75 mV a clock.** The input-referred
  noise squared times the preamplifier's time constant is fixed by the pair's gm, so the 60 uV
  limit on a 5 uA tail asks for a time constant near 150 ns. The delay is constant at a corner and
  adds to the counts that the logic takes off; the channel's code rows must be judged again with
  this comparator.
- **The output changed 13 times over the slow ramps at the fast corner** with an earlier version
  (a minimum-length latch clock device and a 1 um2 latch pair), so its offset read 0.16 mV with no
  mismatch. The kickback left on pre1 and pre2 decays over several clocks. The final sizes read no
  such offset at any corner (0.0004 mV at fast), and the bench now also checks that the ramp of
  0.75 mV a clock
  gives exactly one change.

The comparator bench runs its transient with a 0.2 ns maximum step. The slow-corner deck without
it ran through with the same figures, so the step is a precaution at the latch edges, not a fix.

The latch's own noise was first estimated by hand: MNL1 and MNL2 integrate their drain noise onto
x1 and x2 until the cross-coupled nMOS turn on, a threshold (about 0.45 V) below vdd, so the
variance at pre1 less pre2 is 4 kT gamma / ((gm/I) C_x dV). With gm/I = 23 /V, C_x near 5 fF and
gamma = 0.7 this was 0.48 mV at the latch, or 19 uV behind the gain of 25 (about 22 uV at 85 C).

The noise bench now computes it from .noise (benches/noise.sp, Latch; sairamp/noise.py). One clock
edge from the reset state at the trip gives the fall dV of x1 and x2 over the integration phase,
from their highest level after the edge to their level when the outputs' common mode has fallen by
a tenth of vdd. Then an operating point with the clock high, x1 and x2 held halfway down that fall
and o1 and o2 at vdd (noiseless 1 GH paths, open above a few hertz) gives the pair's current I,
the capacitance C_x of each side at 1 GHz, the pair's gm from pre1 less pre2 to a current into x1,
and the spectrum at x1 less x2 of each latch device, referred to a current into x1. Each device's
current noise is averaged over T = C_x dV / I (the sinc^2 window of a mean over T), divided by gm^2
and by the preamplifier's gain squared. This is the hand formula with the kit's noise models and
every latch device in it. It is an estimate: the latch is not at an operating point while it
decides. The variance goes as 1 / ((gm/I) C_x dV), whatever the current, and the pair's current at
the held point (13.4 uA at tt on the schematic) is above the mean current of the transient's fall
(about 7 uA), where gm/I is higher, so the figure errs high. The schematic at tt read gm/I = 13.6 /V, C_x = 4.4 fF, dV = 0.68 V, T = 0.23 ns and
22.5 uV at the input (commit def7cbe, `signoff sim signoff/sairamp.toml noise --corner tt
--schematic`); the extracted core at fast read C_x = 19.8 fF, T = 0.65 ns and 13.4 uV (CI run of
the same commit). The latch's nodes x1, x2, o1 and o2 became ports
of the comparator, as pre1 and pre2 had, so that the bench reaches them by one name in both views.

- **The transient of the latch's edge stopped at its first time point** ("timestep too small",
  node iref) in the channel with the bench's 1 GH holding paths, each behind 1e15 Ohm while it is
  open. With 1 mH in those paths it runs; the bench sets them to 1 mH for the 4 ns transient
  alone, where they stay open, and back to 1 GH for the ac and noise runs.
- **The extracted latch nodes carry 4.5 times the schematic's capacitance** (19.8 fF against
  4.4 fF on x1): the matched-length x1 and x2 trunks and the junctions of the devices and dummies
  on them. The latch integrates longer on it (0.65 ns against 0.23 ns to the outputs' fall), which
  lowers its noise and costs nothing at a 40 ns clock. Not changed.

## Logic

- **Registers start at 0 in Verilator, and no falling edge of rst_n is seen at time 0.** rst_ctia
  and hold read 0 until the first clock edge with rst_n low, so every bench holds rst_n low across
  at least one rising edge. The analog operating point is still taken with those outputs at 0,
  which is why the benches hold ctiain at 0.4 V there (`.ic`).
- **Yosys left the mapped flop outputs undriven** until the Liberty file was read with
  `read_liberty -lib` before synthesis.
- **vlnggen names its library after the first .v source**, so with .sv sources it writes a bare
  `.so`. The Makefile renames it.
- **A tester that changed tsel during a conversion changed the test current inside the forward
  ramp**, because tsel drove the test source straight from its pin, and tm was read at the end of
  reset. The logic now captures both when it accepts start, and its output test_level drives the
  channel's tsel pin. A pin that changes during a conversion acts on the next one.
- **One count taken off for the OTA term left 0.67 count at 16 pF.** With C_int = 16 pF the term
  (C_int + C_p) / (gm * T_clk) is 1.5 to 2.0 counts at tt, so the logic takes two counts off the
  deciding edge (code = k - 2 for a decision at edge k). A decision at edge 151, the first one that
  counts, would then read 149 for a negative input, so trip codes under 150 read 150.
- **With 4.7 pF on ctiaout two counts left the zero-current code at the 152 limit at tt.** At the
  trip the OTA also charges C_L, so its term is (C_int + C_p)(1 + C_L / C_int) / (gm T_clk), 2.25
  counts at tt (ctiain sat 1.67 mV below its value at the opening of the fine switch in the tt
  test-mode deck), and the held output, the fine switch's injection and the comparator add about
  0.75 count. The term rises at 85 C, where gm falls, so two counts would put the fast corner at
  153. The logic now takes three counts off, and the last decision moves to edge 402.
- **With the gain-of-25 comparator the overrange conversion read 150 at every corner.** In the
  forward ramp the coupling current through C_int and S_hold lifts ctiaout a few mV above vth
  (8 mV at four times full scale at tt), and the preamplifier, with a time constant of about
  150 ns, still held that input at edge 151, so the first decision tripped. Its lag also added
  about 3 counts to every code (zero current read 153 at tt and 155 at fast with three counts off).
  The logic now takes six counts off and ignores every decision before edge 156, the one that
  reads 150, and the last decision moves to edge 405: zero current reads 150, 150 and 152 at tt,
  slow and fast, and the overrange 400 with ovr (ovr bench, schematic).
- **Two counts off with the overrange judged at edge 400 would have lost code 399.** A crossing
  between 398 and 399 counts is decided at edge 401, so the last decision is now taken at edge 401
  and no trip by then gives 400 with ovr, as the ideal transfer does. An overrange conversion ends
  one clock later than before, so the ovr bench's recovery start and its measure moved by 40 ns.
- **On the 8 pF core the channel bench at tt misses code_error (3 counts).** The logic takes two
  counts off for a 16 pF core, while this core's OTA term is near 1 count, so every code reads
  about one count low. The codes are 174, 221, 269, 317 and 352 against 175, 222, 270, 318 and 354
  with one count off. The 85 % point reads two counts lower, not one, and the cause of the second
  count is not found yet. It must be run again on the 16 pF core with the fine reset switch wired.
- **The tester script passed codes 80 and 205 (offset 132 counts from nominal) and took 213.5 as a
  code.** It judged gain alone and read codes as real numbers. It now fails an offset more than the
  15 counts of the untrimmed offset limit from nominal (`offset_error_counts` in its limits file,
  which must be there) and refuses a code that is not a whole number as an input error.
- **The tester script averaged repeated rows of one level without a word,** so two rows of the
  high level 62 counts apart passed as their mean. Rows of one level that spread more than
  `spread_counts` in its limits file (3 counts) now fail with the spread and the two extreme
  codes. Repeats of one conversion differ by the temporal noise alone, 0.34 count rms at worst in
  the model, and a whole-count code spreads more than 3 counts only when the crossings spread more
  than 3 counts, 8.9 sigma.
- **The code and ovr were cleared when start was accepted**, so a column readout had to take them
  before the next start. They now stay in the output register until the next conversion ends, and
  valid is high for the one clock after the edge that loads them. ovr is the same register that
  selects the 125-clock reset at the next start, so the held flag costs nothing. The valid flop is
  the only register added, and the mapped netlist has 165 cells against 169 before. The analog
  benches read the code 20 ns after done rises, where the new
  code already stands, but they have not been run on this logic.
- **The low bit of Icarus's $random with seed 1 was 0 in each of the first four draws**, so a
  comparator model that decided from it would never have gone high before edge 150. The
  testbench's comparator takes bit 16 of each draw.
- **A reset test that looks only after idle clocks would miss a register left out of the reset
  branch**, because the register's own clocked assignment sets it at the first edge. The reset test
  samples the output pins with the clock stopped from the fall of rst_n, and again after four idle
  clocks, and counts a pin unknown at any sample. It also stops with an error unless every pin is
  unknown before reset, because an output declared as a two-state `bit` reads 0 there and would hide
  a missing reset (tried on a scratch copy with valid as `bit`). With valid left out of the reset
  branch, as the planted fault does, it counts 1 pin. With the code register left out it counts 9.
- **The kit's cell models draw "sorry" from Icarus even with -gno-specify** (ifnone with an
  edge-sensitive path), while a "sorry" about the testbench (an unpacked array parameter of pin
  names) also ended the compile. The logic bench's script fails a compile on any "sorry" about a
  file of the project and passes over those about the kit's models, so `make gates-tb` runs both
  testbenches on the mapped netlist. The pin names of the reset test now come from a function.
- **With six counts off, the codes sat about 1.4 counts above the ideal transfer at tt** (+2, +1,
  +2, +1 and +1 at the channel bench's five currents on the extracted core). The model's block
  runs give the delay from the ideal crossing to the deciding edge term by term: the OTA term
  2.41, 2.46 and 2.56 counts at tt, slow and fast, the comparator's lag 5.03, 5.22 and 4.40, its
  offset -0.70, -0.34 and -1.24, and the switches' charge and the discharge term 0.1 to 2.7 more,
  which is 7.2 to 7.4 at tt. The logic now takes seven counts off, ignores decisions before edge
  157 (the one that reads 150) and takes its last decision at edge 406. Each of the fifteen
  transistor codes of the model bench at the three corners (`signoff sim` at commit 5c433e4) fell
  by exactly one, so the five at tt read +1, 0, +1, 0 and 0 against the ideal, slow 0, 0, 0, 0 and
  +1, and fast +1, 0, +1, +1 and +1. Zero current still reads 150 and four times full scale 400
  with ovr (ovr bench at tt). A trip ends the conversion on the same edge as before, so only the
  overrange conversion is one clock longer. The ovr bench's recovery start moved by 40 ns, and the
  edge time points reach one edge further.

## Channel

- **The bridge currents were still settling at code 0.** The follower gates hung on 1 uA replica
  diodes behind rppd resistors of 0.3 to 1.5 MOhm, and the 1.5 V step of the active bolometer node
  at turn-on pushed about 0.5 pC into the active follower's gate, so the current crept for about
  1 us. The follower and cascode gates now sit on 20 uA replicas on the 3.3 V rail with MIM hold
  capacitors, and the blind follower is switched at its HV gate, not at its LV cascode, which had
  also leaked 4 to 90 nA when off. The difference current is within 0.42 nA of its final value
  0.7 us after bias_en at every corner.
- **vref collapsed whenever S_rst closed with ctiain below it.** The vref follower was a
  flipped-voltage follower that sinks several uA but sources only 0.5 uA. At power-up it fell to
  0.085 V and took 3 us to return, and every conversion whose ctiain ends below vref (reversed
  current) would start the next one from a wrong vref. vref is now a class-AB flipped-voltage
  follower that sources and sinks 5 uA, and vhold (with vth as its exact copy) the mirror-image
  stage. Both stages are noisier than the old ones (see the noise row).
- **Test-mode codes read 20 counts low.** With the class-AB vref, the tail swing of the OTA input
  pair when the loop closes at count 150 coupled into vref, which wandered by up to 30 mV during the
  back ramp, and ctiain follows vref there. A 5 pF MIM capacitor on vref beside the OTA holds it
  within 6 mV of its code-0 value, and the low test level then reads 213 (ideal 213).
- **The first conversion after power-up read 11 counts low at the fast corner** (and 10 % of
  test-mode gain). The benches started it 240 ns after the supply and I_ref came up, while vhold
  was still 17 mV above vth; the charge on ctiain is fixed when S_rst opens, so that offset of the
  held output went straight into the code (8 pF x 17 mV against 12 fC a count). vhold settles to
  0.3 mV of vth about 2.5 us after power-up at fast. Every bench now lets the references settle
  for 100 clocks (4 us) before its first start, and the README states that wait.
- **The comparator clock cost most of the simulation time.** Its latch regenerates on every edge,
  about 100 time points a clock. The comparator is now clocked only while dis_in is high, through a
  kit clock gate, which also saves its dynamic current in the reset and forward ramp. The reset and
  forward ramp then simulate about three times faster.
- **Codes read from the logic came out as fractions.** In ngspice's control language a `>` inside
  `let` is an output redirection. The benches use `gt`.
- **"Timestep too small" stopped runs at switching events** whenever the options were loosened
  to save time: at 0.44 us with `chgtol=1e-13`, at the comparator's decision on the crossing with
  `reltol=1e-3` and a 1 TOhm shunt on every node (`rshunt=1e12`), and 34 clocks into the back ramp
  of a slow-corner mismatch sample with `reltol=1e-3` alone. With `reltol=1e-4` and the shunt,
  the runs at tt gave the same test-mode codes (213 and 339) as the looser runs that finished, at
  about one and a half times
  their CPU time. The slow-corner channel run still stopped, at 16.04 us, on the clock edge of
  count 158 of its second conversion. Run to 20 us from the same deck, it stopped there again with
  `trtol=1`, and ran through with `gmin=1e-11`, with `abstol=1e-13 vntol=1e-7`, and with a
  100 GOhm shunt. The sign-off runs with `method=gear reltol=1e-4 rshunt=1e11`: 10 pA a node at
  1 V, which puts 60 aC on ctiain over a forward ramp against 12 fC a count.
- **The test-mode decks merged the 1 ns edges of the second start and of tsel.** Times were
  written with four significant digits, so past 10 us the two points of an edge printed alike and
  ngspice warned of non-increasing PWL times. The command benches now write every time in ns to
  the picosecond, and a test checks that the start pulses rise in time.
- **The sign-off costs about 945 CPU-minutes, of which the mismatch run takes 730.** Profiled on a
  slow test-mode deck: about 11.5 ms a time point whatever the load (90 % of it device evaluation,
  3.7 Newton iterations a point), about 40 points a clock in reset and forward ramp (the clock
  source's breakpoints) and about 170 a clock while the comparator is clocked. Each of the 30
  mismatch runs simulates its sample and the mismatch-free pair, two 12-minute decks. A looser
  `reltol=2e-4` gave the same codes 15 % faster on one deck and `trtol=20` changed nothing; neither
  is used, since looser tolerances had stopped runs before. A sine clock squared by a kit buffer was
  not faster.
- **Mismatch sample 15 stopped with "timestep too small" in the full run of 2026-12-21**, at
  11.6 us, 9 clocks into its first back ramp. The slow-corner channel run had stopped 8 clocks into
  a back ramp before the shunt was lowered to 100 GOhm, so both stops sit a few clocks before the
  followers turn off at count 163; the cause is not found yet. Rerun alone from its deck, the
  sample stopped at the same time point again; with `gmin=1e-11` added, or with
  `abstol=1e-13 vntol=1e-7`, it ran through and read 213 and 339. Neither is adopted yet, since a
  changed option means running every bench again. The other 29 samples met every
  mismatch row, and the three rows are on the pending list until that sample runs through. The same
  run took 124 minutes on 8 cores, and signoff ran the power bench, with its 27-minute gate-level
  deck, after the mismatch run.
- **XSPICE set the truncation-error tolerance to 1, seven times tighter than ngspice's own.**
  Every run with the co-simulated logic printed "Reducing trtol to 1 for xspice 'A' devices", which
  is why `trtol=20` had changed nothing. `set xtrtol=7` overrides it. On the tt test-mode deck,
  `xtrtol=7` with `reltol=2e-4` took 136 s against 253 s for the sign-off's control and read the
  same code (213); the channel bench at tt gave the same codes, currents and rows in 16 minutes
  against 28. `reltol=1e-3` is too loose: the same deck read 202 with gear and 207 with trap
  integration against 213.
- **With the faster control, "timestep too small" came back in about one run in three.** Of seven
  slow-corner mismatch decks, two stopped, and so did the channel bench at slow and at fast and the
  tester deck at fast, while the ovr bench at slow and the channel and tester decks at tt ran
  through. Every stop is at a clock edge while the comparator is clocked (the first 0.8 ns of a
  rising edge, or of a falling one), in a back ramp or just after the trip, and Newton iterations
  then fail at every step down to 2.5e-20 s. It is not the co-simulation: the same deck with the
  logic replaced by piecewise-linear controls also stopped. It is not the bench's behavioural
  sources (replaced by plain elements), nor the kit's `rppd` model (replaced by plain resistors),
  nor the linear solver (KLU stopped at the same time point), nor the iteration limit (`itl4=50`). A
  smooth clock without breakpoints stopped all four mismatch decks sooner and read 161 against 213
  on the tt deck. A 3 ns maximum step, `xtrtol=3` and 1 fF on each latch node moved the stops but
  did not remove them. Without the bench's 100 pF supply capacitor, two of nine mismatch decks still
  stopped, and the channel bench at fast stopped at the same time point. The cause is not found. The
  command benches (tester, mc and power) now take the fast control first and run a deck again when
  ngspice stops it with a collapsed step: with the sign-off's own control, then with 10 pS of gmin.
  A second fast run with a 13 ns maximum step stopped at the same time point as the first on the
  tester deck at fast, so it is not tried. Each bench prints which control finished its decks, and a
  mismatch sample and its mismatch-free pair run under the same one, so that their difference is not
  one of step control. The plain decks (channel, ovr) keep the sign-off's control, under which the
  whole run of 2026-12-21 stopped only mismatch sample 15, so the faster control saves about a third
  of the mismatch run and nothing on them.
- **The whole run of commit 63a8070 took 103 minutes and ended SIGNOFF OPEN.** With the fast
  control first, 8 of the 30 mismatch sample decks, the tester deck at fast and the gate-level
  power deck were stopped and ran through with the careful control. Every mismatch-free deck, the
  other tester decks and the analog power deck ran through with the fast one. Mismatch sample 15
  ran through at the first try and read 213 and 339. The gate-level deck has no co-simulation, so
  its trtol is 7 under both controls and the fast run only loosened reltol; it stopped after
  8 minutes at the end of the run, and that deck now starts with the careful control.
- **An AND gate on the comparator clock gave a runt pulse at every trip.** dis_in falls about 1 ns
  after the trip edge, while the clock is high, so the latch received a 1 ns clock pulse. A kit
  latch-based clock gate (sg13g2_lgcp_1) removed the runt, but its latch stopped the simulation
  with "timestep too small" at clock edges in the forward ramp. The logic now gives a separate
  enable, cmp_en, which is dis_in retimed to the falling edge, so it only changes while the clock is
  low, and a kit AND gate passes whole pulses from edge 151 to the trip edge.
- **The logic as kit cells (1752 transistors) costs minutes of CPU a microsecond, and the channel
  with it did not converge past the first clock edges.** The power bench runs two decks over the
  same 30 clocks of the forward ramp, the phase with every block running: the channel with its
  co-simulated logic, and the synthesised logic alone at transistor level with the same clock and
  start and the channel's buffers as its loads. The channel power is the sum of the two.
  With the 1 TOhm shunt alone the gate-level deck still stopped with "timestep too small",
  reported on rst_n, at 1.08 us; it also stopped with 10 fF on rst_n and start (2.2 us), with a
  100 GOhm shunt (0.24 us), and with trap integration (1.68 us). With gmin raised to 10 pS it ran
  through the window in 22 minutes of CPU and gave 20.9 uW at tt.
- **"Timestep too small" came from Newton's first step into a comparator clock edge, made fatal by
  NaN.** The comparator deck (`benches/comparator_edge.sp`, the comparator with its clock gate and
  output buffer and a 25 mV/us input ramp, ss, -20 C, 1.32 V) stopped at 10.30 us, 0.3 ns into a
  falling clock edge, and a copy with the clock driven straight into the latch stopped at 4.76 us,
  the start of a rising edge. ngspice names node vdd because it is the first node it checks and
  every node is NaN. A PSP build with checks on its outputs showed the sequence. After the
  breakpoint at the start of a rising edge, ngspice takes a first step of a tenth of the step
  before it, 0.75 ns, since the clock pulse does not announce the end of its rise. That step holds
  the whole regeneration of the latch, and Newton's first iterates put the latch tail (lat, drain
  of MNC) at -5 to -8 V, where the sources of MNL1 and MNL2 carry 0.3 to 0.5 A of forward junction
  current. PSP has no voltage limiting, so a few iterates later the nodes sit at megavolts and
  PSP's drain junction current is NaN in the first device to see them (a preamplifier bleed, MNK1,
  or a kit buffer). ngspice then cuts the step, but OSDI devices start each retry from the failed
  solution, which is NaN, so every retry fails down to 2.5e-20 s. Most clock edges diverge like
  this and recover, and a run stops at the first one whose iterates overflow. That is why
  tolerances, gmin, a 3 ns maximum step and extra capacitance only moved the stops. In the
  comparator decks, circuit changes also only moved them: 50 fF on lat, x1 and x2, 30 fF on o1 and
  o2, a 2 uA current-limited latch tail, an SR latch without stacked pMOS (cross-coupled keepers
  overridden by nMOS pull-downs) and 5 ns clock edges. A 1 ns maximum step let both comparator
  decks run through, but the tt test-mode deck still stopped with it, at 22.3 us. The fix is in
  the benches: a source with corners at 0, 0.5, 1.0, 1.5 and 2.0 ns after each rising clock edge
  and 0, 0.5 and 1.0 ns after each falling one, placed over each back ramp, keeps every step
  through an edge short. It drives only its own resistor. With it, the comparator deck ran through
  at ss, -20 C, 1.32 V and 1.08 V and at tt, and so did the directly clocked copy. Without it, the
  1.08 V and tt copies had stopped at 4.4 and 9.1 us. The comparator deck took 46 s of CPU for 20
  us against 35 s for the 10.3 us it reached before. The channel bench at ss, -20 C, 1.32 V then
  ran through its five conversions (codes 177, 228, 280, 332 and 370, code error 2) in 14.6
  CPU-minutes, and the test-mode decks at tt and fast finished under the fast control at the first
  try, with the codes of the earlier runs (213 and 339, 214 and 340). While the comparator is
  clocked, the tt test-mode deck takes 89 time points a clock against 79 before, and about 26
  elsewhere as before.
- **Every deck simulated a 4 us wake-up because the operating point was not the reset state.**
  The co-simulated logic starts with every output low, so the operating point had S_rst and S_hold
  open, and the references needed 4 us to recover once the first clock edge closed them. The rig
  now takes the operating point with the buffered rst and hold controls forced high (`.ic`), and
  the decks start their first conversion at edge 6 with no wake-up. Two attempts failed first. An
  `.ic` on rst_ctia and hold did nothing, because the logic's output bridges drive those nodes. The
  old `.ic` of 0.4 V on ctiain then pulled vref up through the closed S_rst, and at the fast corner
  the first conversion read 212 against 214. Without it, the switches still open for the 1.5 ns
  before the logic's first clock edge, which moves vhold by 20 mV for a few ns, but vhold is within
  0.05 mV of vth and vref within 0.2 mV of its final value by the first start at 240 ns. Each deck
  also ends 2 clocks after its last done (ngspice's `stop when`), and `.tran` gives only the
  latest end.
- **The channel bench lost every figure under signoff after its early end.** At the stop condition
  ngspice printed "Too many iterations without convergence" and, run by signoff, the log ended
  after the operating point, while the same deck run by hand finished with the same codes. The two
  plain decks (channel, ovr) run to their .tran stop again; the early end saved 3 % of the channel
  deck and 1 % of the ovr deck. The command benches keep it, where each run is checked for its
  figures.
- **The channel and ovr benches cost 16 and 9 CPU-minutes a corner under the sign-off's step
  control** (CI run of commit 42e502d), as plain decks with no retry. The model bench ran the same
  channel deck under the fast control at the three corners in 9.2 minutes each, at the first try,
  with the channel bench's codes. Both now run through `benches/conversions.py` with the fast
  control
  first and the careful one where ngspice stops a run, as the tester and mc benches do.
- **The power bench averaged the analog supply over 30 clocks of the forward ramp,** where the
  comparator is not clocked. The analog deck now runs one conversion near full scale (a scene
  rise of 2.27 K) and averages from its start to done. The gate-level logic deck keeps its
  30 clocks, since the counter counts every clock from start to done.

- **The README's table of bench CPU-minutes summed to about 330** (CI run of commit 35629dc), while
  a machine half as fast must still finish inside 120 minutes. The test-mode deck of mismatch
  sample 1 at slow took 174 s of CPU with 41,328 accepted and 8,264 rejected time points, and 89 %
  of that in the devices' load. It takes 113 time points a clock while the comparator is clocked
  and 26 elsewhere. On that deck, with the fast control as the base, reltol 3e-4 took 156 s,
  xtrtol 10 158 s, trap integration 136 s, abstol 1e-11 178 s, edge time points at 0, 1, 2, 20 and
  21 ns only 189 s (more rejected points), chgtol 1e-13 122 s and chgtol 1e-12 86 s, every run with
  the same codes and the crossings within 0.4 ns. The fast control now takes chgtol 1e-13 (100 fC),
  with crossings within 0.1 ns and 67 time points a clock while the comparator is clocked. Run by
  `signoff sim` at commit 5c433e4, the tester bench at tt took 105 CPU-s, the ovr bench at tt 151
  and a mismatch sample with its pair 210 against 340 at commit 9eb9414, with every code one less
  than before through the new logic alone. The steering and comparator block runs of the model keep
  the header's charge tolerance, because they measure charges of a few fC.
- **The table still summed to about 258 CPU-minutes in the CI run of commit 8b8f0bc**, against 267
  for commit 334262d, and the same channel bench took 18.6 CPU-minutes there against 14.2, because
  the eight runs side by side slow each other by a varying amount. trtol 10 in place of 7 took the
  slow test-mode deck of mismatch sample 1 from 133 s to 120 s with the same codes, and the channel
  deck at tt and the analog power deck gave the same codes. In the CI run of commit b98a507 it
  moved 13 of the 60 mismatch codes by one count, with crossings mostly within 0.5 ns, and two of
  the channel's five codes at slow, so it is not used. The 10 fC and 100 fC controls gave the same
  codes on eight of those samples, run again by hand.
- **At 1 pC of charge tolerance the power deck's conversion ended one clock earlier** (420 against
  421 clocks at tt, 54.96 against 55.04 uW), while the test-mode deck ran 20 % faster than at 100 fC
  and the channel deck at tt 12 % faster with the same codes. A code moved, so 1 pC is not used.
- **The same tolerance put the gate-level logic's power at 26.7 uW against 23.0 uW** at tt (100 fC),
  because that figure is the charge of the gates' edges. The logic deck keeps the careful control.
  The analog power deck read 54.99 uW against 55.04 uW at 10 fC, after the same 421 clocks.
- **The fast control stopped mismatch sample 4 at 10.08 us, 0.5 ns after a clock edge** (CI run of
  commit 334262d), and the careful control then took 13 minutes for the sample and its pair. A run
  that stops under the fast control now runs again under the fast control at the header's charge
  tolerance before the careful one. That control finished the same deck with the same codes and
  crossings as the careful one.
- **The comparator bench took 58 s a run with a 0.2 ns maximum step, 33 runs in all.** A 1 ns step
  keeps the first step into each clock edge under 0.1 ns and took 37 s at tt, with the offset
  within 0.02 uV, the lag within 0.0001 count, one output change, and the supply current 7.760
  against 7.777 uA. Edge time points with a 2 ns step took 34 s, and adding chgtol 1e-13 21 s,
  but that read the supply current 0.7 % low, so neither is used.
- **The power and model benches ran their decks one after the other, so we ran each pair side by
  side.** The model bench at tt took 259 s of wall time against 517 s, but in the CI run of commit
  334262d the extra processes held more runs than cores and each run slowed, so the runs' times no
  longer gave their CPU. Each bench run is one ngspice at a time again.

- **Test-mode gain reads 1.6 % high at tt with 16 pF (codes 214 and 341), against 0.8 % on the
  first cut.** The test currents (124.98 and 374.89 nA) and I_dis (299.51 nA) are right within
  0.16 % at the operating point, and ctiain sits 1.67 mV under its value at the opening of the
  fine switch at both trips. Extrapolated back from the ramp, ctiaout starts the back ramp 1.3 mV
  lower than the charge balance gives at the high level and 0.23 mV at the low one, so about
  17 fC more charge reaches the balance at the high level, somewhere around the closing of the
  loop at count 150. The cause is not found. The channel bench at tt gives 0.4979 counts/nA
  (-0.43 %) from integer codes, which cannot resolve 0.3 %.

- **The gate-level power deck stopped at 1.24 us with the logic that takes six counts off**, 0.3 ns
  after the clock edge that starts the forward ramp, under both the careful control and 10 pS of
  gmin (CI run of commit 3a6e0c3), as the comparator decks had stopped at their clock edges. With
  time points through every clock edge of its window it ran through: 22.80 uW under the careful
  control in 574 CPU-s, against 22 CPU-minutes for the old deck, and 22.67 uW under the fast one.

## Noise

- **The comparator-input noise was 576 to 638 uV on the first cut** (8 pF, forward ramp 440 uV and
  back ramp 370 uV at tt). The bench now balances the bridge at its corner, splits each spectrum by
  device and weights each device by the mechanism through which it reaches the charge balance:
  currents into ctiain over the forward ramp (the charge on ctiain with ctiaout's part taken out),
  vref_f as a difference over the whole conversion, vth at the trip against ctiaout at the opening
  of the fine switch, the discharge over the back ramp, the OTA once at the trip, and the
  comparator's preamplifier over its gain. The first split of the new bench at the fast corner,
  with C_int at 16 pF and the first cut's blocks, read 500 uV: comparator 323, references 278,
  bridge bias 206, OTA 117, bolometers 81.
- **Attempt 1, the bridge bias** (degenerated copies, see Bridge bias): bridge bias 206 to 82 uV.
- **Attempt 2, the references.** The vth and vhold stages were made quieter and identical, vref_f
  was added (References and bias), and the common tap filter of vth and vhold went from 8 kHz to
  0.8 kHz (5 MOhm and 40 pF), because vhold counts at the opening of the fine switch and vth at the
  trip up to 16 us later, so the tap's noise above about 1 kHz does not cancel between them. With
  the 8 kHz filter the references read 144 uV at fast, with 0.8 kHz 61 uV. 4.7 pF on ctiaout took
  the OTA from 117 to 82 uV.
- **Attempt 3, the comparator**, a preamplifier with a gain of 25 (Comparator): 315 to 53 uV.
- **Result** (noise bench, schematic, commit of this note): 147 uV at tt, 128 uV at slow and
  168 uV at fast against 200 uV. At fast: forward ramp 116 uV (bolometers 81, bridge bias 84),
  references 60, back ramp 90 (OTA 78, discharge 34), comparator 53, reset kT/C 19. The latch's
  own noise was not in the bench then; it is now (Comparator), and adds 13 uV on the extracted
  core at fast.
- **The bench's C_total reads 18.0 pF at tt** from a 10 kHz current into ctiain, against about
  16.2 pF from the forward ramp's rise in the channel bench. The ratio C_total / C_int weights the
  forward and vref_f terms, so those two read up to 8 % high at tt. The cause was found with the
  model's block runs (Model): ctiain carries 18.6 pF at vref_f, where the OTA's input pair is
  balanced, and 16.2 pF from 50 mV above it, where the ctiain side of the pair is off. The bench
  takes its spectra at vref_f, so the forward term stays weighted by the larger figure, which errs
  high. Not changed.

## Layout

The core is drawn by layout/sairamp_core.tcl (make core): rows of transistor strips, each source
and drain column on a Metal2 column up to a Metal3 trunk of its net, nets between rows on Metal2
bus lines at the left edge, and the MIMs above the rows in a p+ substrate ring on vss.

- **The first GDS was 6.9 GB.** The script gave `box values` coordinates in internal units of
  5 nm while Magic was set to `units microns`, so every rectangle was 200 times too large and each
  contact area became an array of millions of cuts. The script now sets `units internal`.
- **The input pair's and the mirrors' dummies did not drop out of LVS** while their gates sat on
  vdd or vss and their source and drain on the tail: netgen drops a dummy only when all its
  terminals meet. Each dummy's gate now sits on the net of its source and drain, so it is off with
  no terminal of its own.
- **Via stacks failed the Metal2 to Metal4 minimum area** (0.144 um2) with 0.3 um pads; stacks take
  0.4 um pads.
- **The extracted loop gain was 54.7 dB at slow against 86.2 dB on the schematic**, with ctiain
  0.73 mV off vref_f. The first layout drew the fold sinks in 5.5 um fingers, the tail source in
  2 um fingers and the top mirror in 1 um fingers, where the schematic has 1 um, 1 um and 4 um
  (its ng). PSP's narrow-width effect moved the fold currents enough to put the mirror-side
  cascode into triode (o_mirror at 0.29 V against 0.54 V). Every device is now drawn in the
  fingers of its schematic: 86.6 dB at slow.
- **The extracted phase margin was 57.7 degrees at fast against 71.5 on the schematic.** Dropping
  the extracted capacitors one kind at a time in the fast loop deck put the cause on the coupling
  capacitors, not on those to ground: the trunks of o_fold1 and o_fold2 ran side by side over the
  105 um sink rows and their bus lines were neighbours, 52 fF between the two fold nodes, and
  o_nbias ran beside o_fold2 only (35 fF). Each row now names the order of its trunks, with a
  shield or an empty track between the two nets of a pair, and the bus puts the fold nodes, the
  booster outputs and the comparator's two preamplifier outputs apart: 63.9 degrees at fast. What
  is left is spread over the booster outputs (about 6 degrees, mostly their capacitance to ground,
  which slows the boosters) and the fold nodes (about 3 degrees).
- **The extracted channel read 4 counts high at tt** (codes 179 to 357 against 175 to 353, code_error
  5, zero-current code 154; the test-mode codes 218 and 344 against 214 and 341), while ctiaout
  crossed vth at the same time as on the schematic: the comparator decided late. The latch's two
  regenerating nodes carried unequal wiring, 38.5 fF on o2 against 31.6 fF on o1 and 26.3 fF on
  x2 against 18.6 fF on x1, because the side-2 device of each row sat further from the bus and its
  trunks ran beside clk, vdd and cmp. An unbalanced latch has an offset of its own, which the
  preamplifier's gain of 25 divides but does not remove. The latch's and the preamplifier's trunks
  and bus lines now run in mirror order about their middle, and the two nets of each matched pair
  get trunks and bus lines of one length: o1 35.2 against o2 39.6 fF, x1 20.7 against x2 24.0 fF,
  and the zero-current code is 150 at tt again, test-mode codes 215 and 341.
- **The extracted netlist ran 2.5 times slower** (test-mode deck 403 s against 155 s at tt, noise
  bench 264 s against 110 s), because Magic extracts every gate finger as its own MOSFET: 324
  against the schematic's 71. sairamp/fingers.py merges each device's parallel fingers into one
  multi-finger device (ng, widths and junction areas added), which is the schematic's own form,
  and both configurations sign off on that netlist (`extracted`), with Magic's capacitors as
  they are.
- **Not mended: Magic gives a dummy whose source and drain are one net far more junction than it
  has.** In the extraction each such dummy's source carries the rest of its net's diffusion: the
  comparator's tail dummies hold 63.6 um2 of the tail's 91.2 um2 (about 39 um2 drawn, with 462 um
  of perimeter), and the top mirror's dummies 5.1 and 6.4 um2 on o_top1 and o_top2 (about 1.5 um2
  drawn each). The nets that no such dummy touches add up to their drawn areas (o_fold1 27.7 um2
  against 27.7). Dummies with all four terminals on one net (the input pair's, the sinks' and the
  loads') carry no current and hold no charge, and sairamp/fingers.py leaves them out; the others
  are simulated as Magic gives them, which puts roughly 100 fF too much on the comparator's tail,
  a common-mode node, and about 10 fF on each top-mirror source.

## Model

The model (`sairamp/model.py`) takes its parameters from four block runs at the corner
(`benches/model.py`): the currents into ctiain with ctiain held in the channel's states, the charge
of the fine switch, the steering switches and the loop's closing, the comparator on ramps of the
drawn core driven by the OTA's own loop, and the noise bench. Figures below are from the extracted
core at tt unless named.

- **The comparator's delay read 3.1 counts on ramps from an ideal source and 2.2 counts on ramps
  of the OTA's loop that started 3 mV under the threshold**, while the channel's test-mode deck
  showed 4.0 to 4.9 counts between the smooth crossing of ctiaout and the deciding edge. The
  preamplifier's time constant is about 4 clocks, and a ramp that starts a few clocks before the
  crossing reaches it before the preamplifier has built up its steady lag. The deck's ramps now
  start 20 mV under the threshold (28 clocks) and read 4.33 counts at tt, inside the channel's
  own bounds.
- **The comparator deck first ran at the tt levels of vref and vth at every corner**, while vth
  is 0.668 V at fast and 0.762 V at slow. It now takes the corner's vref and vth from the currents
  deck of the same run.
- **The OTA's offset read -1.14 mV in the back-ramp state.** That was I_dis / gm, because the
  discharge current left ctiain through the bench's DC path and the OTA sourced it. The offset is
  now taken with the discharge in vdump (0.6 uV), and the current's share is the OTA term, from the
  real part of ctiain's impedance in the loop at 10 kHz (5.19 kOhm). The back ramp of the steering
  deck holds ctiain 1.54 mV under vref_f, against 1.55 mV from I_back times that impedance.
- **A switch's charge did not follow from the step of the floating ctiain.** The slopes before and
  after each event gave capacitances from 12.8 to 18.6 pF, because ctiain's capacitance peaks at
  vref_f (see Noise). The steering deck now holds ctiain at vref_f with a bench source and takes
  each
  charge as the step in the integral of that source's current, which is what the charge balance
  needs, since ctiain is back at vref_f at the trip.
- **The model read the channel's codes 1.4 counts low at tt** after the first full run: the lag was
  taken as the delay plus the offset's share instead of less it. A test of the measure with a
  comparator of known offset and lag now pins the sign.
- **What the model leaves out.** At tt it gives the channel's five bridge codes exactly (176, 223,
  271, 318 and 353, `signoff sim signoff/sairamp.toml model --corner tt` at commit 1eeaf1b with the
  lag's sign mended), and the test levels one and two counts low (214 and 339 against the tester
  bench's 215 and 341). The waveforms of the tt test-mode deck (ctiaout, vth, ctiain and vref_f
  written out, run by hand) show three effects that no block run holds. ctiaout sits 0.23 and
  0.45 mV under vth when the fine switch opens, where the held operating point gives 0.00002 mV
  (a transient of reset, not looked into further). vref_f falls 0.16 and 0.21 mV between count 0
  and the trip, the tail's kick when the loop closes with ctiain far from vref_f. The forward
  charge is 0.47 and 0.49 % above the DC test current over 150 clocks, for a cause not found.
  Together they are about 0.8 and 1.9 counts at the two levels, which is the test levels' error.
  They stay out of the model.
