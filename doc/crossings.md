# Crossings

The sign-off's three corners pair slow transistors with the low supply, cold and worst-case
passives, and fast ones with the high supply, heat and best-case passives. The specification's
ranges also allow the crossings below, which we ran once outside CI with `make crossings` (it writes
`build/crossings.toml`, which includes the sign-off configuration and adds these corners, and runs
each block's shortest bench and the channel bench at each). vdet is 3.3 V throughout.

| crossing | process | vdd (V) | temp (C) | res, cap, hbt |
|---|---|---|---|---|
| cold_high | ss | 1.32 | -20 | wcs |
| hot_low | ff | 1.08 | 85 | bcs |
| slow_passives_fast | ss | 1.08 | -20 | bcs |
| fast_passives_slow | ff | 1.32 | 85 | wcs |

## Results

Commit 5c433e4, `make crossings` (`signoff sim` of each bench at each crossing, without the
mismatch samples). The loop, noise and channel benches ran with `sairamp_core` extracted from its
layout (Magic's capacitance extraction, fingers merged) and every other block from its schematic.
The references, reference_loops and comparator benches hold no part of the core, so they ran on
schematics, as in the sign-off.

| row | limit | cold_high | hot_low | slow_passives_fast | fast_passives_slow | view |
|---|---|---|---|---|---|---|
| loop_gain (dB) | at least 60 | 88.0 | 72.1 | 86.2 | 71.7 | extracted |
| phase_margin (deg) | at least 55 | 77.2 | 64.7 | 75.7 | 67.0 | extracted |
| noise (uV) | at most 200 | 130 | 169 | 145 | 152 | extracted |
| hold_level (mV) | -2 to 2, judged at tt | 0.00001 | 0.0004 | 0.00001 | 0.003 | extracted |
| vref_phase_margin (deg) | at least 55 | 84.4 | 67.2 | 66.8 | 75.0 | schematic |
| vhold_phase_margin (deg) | at least 55 | 79.6 | 68.4 | 72.1 | 73.2 | schematic |
| vth_phase_margin (deg) | at least 55 | 88.1 | 74.5 | 79.2 | 80.2 | schematic |
| vref_f_noise (uV) | at most 40 | 12.3 | 16.7 | 15.6 | 12.9 | schematic |
| vth_hold_noise (uV) | at most 40 | 29.7 | 35.6 | 31.2 | 33.3 | schematic |
| bias_current (uA) | at most 12, judged at tt | 10.9 | 10.8 | 10.7 | 11.0 | schematic |
| comparator_noise (uV) | at most 60 | 41.7 | 53.2 | 42.0 | 52.4 | schematic |
| comparator_decisions | exactly 1 | 1 | 1 | 1 | 1 | schematic |
| comparator_current (uA) | at most 8, judged at tt | 7.3 | 8.5 | 6.8 | 9.2 | schematic |
| channel: codes | | 177, 229, 281, 333, 371 | 173, 215, 259, 302, 334 | 172, 214, 257, 298, 329 | 177, 229, 283, 335, 375 | extracted |
| channel: ideal codes | | 176, 229, 281, 333, 371 | 172, 215, 258, 300, 332 | 172, 214, 256, 298, 329 | 177, 229, 282, 334, 374 | extracted |
| channel: bridge currents (nA) | | 52.0, 156.3, 260.3, 364.1, 441.7 | 42.9, 128.7, 214.2, 299.6, 363.3 | 42.3, 126.5, 210.6, 294.5, 357.2 | 52.3, 157.7, 262.9, 367.9, 446.3 | extracted |
| monotonic | 1 | 1 | 1 | 1 | 1 | extracted |
| gain (counts/nA) | within 12 % of tt | 0.4984 | 0.5039 | 0.4990 | 0.5028 | extracted |
| code_error (counts) | at most 2, judged at tt | 1 | 2 | 1 | 1 | extracted |
| forward_ramp | 0.8 to 1.25 | 0.920 | 1.231 | 1.139 | 0.942 | extracted |

Every block works at every crossing and the channel ran through its five conversions at each, at
the first try under the fast step control. With the logic that takes seven counts off, the codes
sit at most 2 counts above the ideal transfer at hot_low and 1 elsewhere. At hot_low, ff with 1.08
V at 85 C, the forward ramp's ratio is 1.231 against the 1.25 of our own row, nearer than at any
corner of the sign-off (1.198 at fast), because the OTA's gm is lowest there. The comparator's
current exceeds the 8 uA of its tt budget at 85 C (8.5 and 9.2 uA, as at the fast corner). That row
is judged at tt alone, so no row of our own was added for it.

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
