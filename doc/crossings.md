# Crossings

The sign-off's three corners pair slow transistors with the low supply, cold and worst-case
passives, and fast ones with the high supply, heat and best-case passives. The specification's
ranges also allow the crossings below, which are run outside CI with `make crossings` (it writes
`build/crossings.toml`, which includes the sign-off configuration and adds these corners, and runs
each block's shortest bench, the channel bench and the recovery bench at each). vdet is 3.3 V
throughout.

| crossing | process | vdd (V) | temp (C) | res, cap, hbt |
|---|---|---|---|---|
| cold_high | ss | 1.32 | -20 | wcs |
| hot_low | ff | 1.08 | 85 | bcs |
| slow_passives_fast | ss | 1.08 | -20 | bcs |
| fast_passives_slow | ff | 1.32 | 85 | wcs |

## Results

`signoff sim build/crossings.toml BENCH --corner CROSSING --samples 0`, the commands of `make
crossings`, run side by side in a clean clone of commit d226bf2 after its CI run. The recovery
bench's rows come from its deck of commit 9cc32a9 (copied into that clone), whose scene steps
follow done and whose run lasts 75 us: the deck of d226bf2 ended at 73.6 us, before the sixth conversion's done at cold_high and
fast_passives_slow, and it stepped the scene in the last two clocks of each reversed conversion's
forward ramp. The loop, noise, channel and recovery benches ran with `sairamp_core` extracted from
its layout (Magic's capacitance extraction, fingers merged) and every other block from its
schematic. The references, reference_loops and comparator benches hold no part of the core, so
they ran on schematics, as in the sign-off.

| row | limit | cold_high | hot_low | slow_passives_fast | fast_passives_slow | view |
|---|---|---|---|---|---|---|
| loop_gain (dB) | at least 60 | 88.0 | 72.1 | 86.2 | 71.7 | extracted |
| phase_margin (deg) | at least 55 | 77.2 | 64.7 | 75.7 | 67.0 | extracted |
| noise (uV) | at most 200 | 140 | 181 | 154 | 163 | extracted |
| hold_level (mV) | -2 to 2, judged at tt | -0.00002 | -0.00007 | -0.00004 | -0.00017 | extracted |
| vref_phase_margin (deg) | at least 55 | 84.4 | 64.5 | 67.2 | 71.9 | schematic |
| vhold_phase_margin (deg) | at least 55 | 73.5 | 60.4 | 66.4 | 64.7 | schematic |
| vth_phase_margin (deg) | at least 55 | 79.1 | 64.1 | 71.0 | 69.0 | schematic |
| vhc_phase_margin (deg) | at least 55 | 72.3 | 91.3 | 91.7 | 98.8 | schematic |
| vref_f_noise (uV) | at most 40 | 12.3 | 16.7 | 15.6 | 12.9 | schematic |
| vth_hold_noise (uV) | at most 40 | 28.7 | 34.9 | 30.5 | 32.3 | schematic |
| bias_current (uA) | at most 12, judged at tt | 11.8 | 11.6 | 11.6 | 11.8 | schematic |
| comparator_noise (uV) | at most 60 | 41.7 | 53.2 | 42.0 | 52.4 | schematic |
| comparator_decisions | exactly 1 | 1 | 1 | 1 | 1 | schematic |
| comparator_current (uA) | at most 8, judged at tt | 7.3 | 8.5 | 6.8 | 9.2 | schematic |
| channel: codes | | 177, 229, 281, 333, 372 | 173, 216, 259, 301, 333 | 173, 215, 257, 298, 329 | 178, 230, 283, 336, 375 | extracted |
| channel: ideal codes | | 176, 229, 281, 333, 371 | 172, 215, 258, 300, 332 | 172, 214, 256, 298, 329 | 177, 229, 282, 334, 373 | extracted |
| channel: bridge currents (nA) | | 52.0, 156.3, 260.3, 364.1, 441.7 | 42.9, 128.6, 214.0, 299.3, 363.0 | 42.3, 126.5, 210.6, 294.5, 357.2 | 52.2, 157.6, 262.7, 367.6, 446.0 | extracted |
| monotonic | 1 | 1 | 1 | 1 | 1 | extracted |
| gain (counts/nA) | within 12 % of tt | 0.5004 | 0.4994 | 0.4952 | 0.5013 | extracted |
| code_error (counts) | at most 2, judged at tt | 1 | 1 | 1 | 2 | extracted |
| forward_ramp | 0.8 to 1.25 | 0.879 | 1.181 | 1.127 | 0.925 | extracted |
| recovery after an overrange (counts, code against ideal) | -2 to 2, judged at tt | +1 (280, 279) | +1 (258, 257) | 0 (255, 255) | +1 (282, 281) | extracted |
| recovery after a reversed conversion, about -470 nA at tt | -2 to 2, judged at tt | 0 (279, 279) | 0 (256, 256) | 0 (254, 254) | 0 (280, 280) | extracted |
| recovery after a reversed conversion, about -150 nA at tt | -2 to 2, judged at tt | 0 (279, 279) | 0 (256, 256) | +1 (255, 254) | 0 (280, 280) | extracted |

Every block works at every crossing, and the channel and recovery benches ran through their
conversions at each, at the first try under the fast step control. The channel's codes sit at most 2
counts above the ideal transfer (fast_passives_slow) and 1 elsewhere, and a mid-scale conversion
started at once after an overrange or a reversed conversion reads within a count of the ideal. The
reversed currents of the recovery bench scale with the bridge: -519 and -168 nA at cold_high, -521
and -169 nA at fast_passives_slow, -400 and -134 nA at hot_low and -411 and -135 nA at
slow_passives_fast. At hot_low, ff with 1.08 V at 85 C, the forward ramp's ratio is 1.181 against
the 1.25 of our own row, because the OTA's gm is lowest there. The comparator's current exceeds the
8 uA of its tt budget at 85 C (8.5 and 9.2 uA, as at the fast corner), and the bias block draws up
to 11.8 uA against the 12 uA of its tt budget at 1.32 V. Both rows are judged at tt alone, so no row
of our own was added for them.

## Schematic core, for comparison

Commit 3a6e0c3, before the core was drawn, with the logic that took six counts off. The
references and comparator benches ran without their mismatch samples (`--samples 0`), except
references at cold_high.

| row | limit | cold_high | hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| loop_gain (dB) | at least 60 | 88.0 | 72.0 | 86.2 | 71.5 |
| phase_margin (deg) | at least 55 | 79.8 | 73.1 | 78.5 | 74.8 |
| noise (uV) | at most 200 | 128 | 168 | 144 | 152 |
| vth_hold_offset (mV, sigma of 30) | at most 0.5 | 0.263 | | | |
| channel: codes | | 177, 229, 281, 333, 372 | 175, 216, 260, 303, 335 | 172, 215, 257, 298, 329 | 179, 231, 284, 337, 376 |
| gain (counts/nA) | within 12 % of tt (0.5023) | 0.5003 | 0.5014 | 0.4977 | 0.5008 |
| code_error (counts) | at most 2, judged at tt | 1 | 3 | 1 | 3 |
| forward_ramp | 0.8 to 1.25 | 0.908 | 1.223 | 1.140 | 0.939 |

The references, reference_loops and comparator rows of that run are the same as those above to
the digits shown, since those benches hold no part of the core.

## The stop that this table replaces

On the first cut, the channel bench at cold_high stopped with "timestep too small" at 31.36 us, 21
clocks into its third back ramp. The cause was Newton's first step into a clock edge of the
comparator's latch, which the kit's PSP model, with no voltage limiting, let diverge to NaN. Every
conversion deck now takes time points through each clock edge of its back ramps
(`doc/design_notes.md`, Channel).
