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

Schematic, commit 3a6e0c3 (before the core was drawn; the crossings were not run again on the
extracted core), `signoff sim` of each
bench at each crossing. The references and comparator benches ran without their mismatch samples
(`--samples 0`), except references at cold_high.

| row | limit | cold_high | hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| loop_gain (dB) | at least 60 | 88.0 | 72.0 | 86.2 | 71.5 |
| phase_margin (deg) | at least 55 | 79.8 | 73.1 | 78.5 | 74.8 |
| noise (uV) | at most 200 | 128 | 168 | 144 | 152 |
| vref_phase_margin (deg) | at least 55 | 84.4 | 67.2 | 66.8 | 75.0 |
| vhold_phase_margin (deg) | at least 55 | 79.6 | 68.4 | 72.1 | 73.2 |
| vth_phase_margin (deg) | at least 55 | 88.1 | 74.5 | 79.2 | 80.2 |
| vref_f_noise (uV) | at most 40 | 12.3 | 16.7 | 15.6 | 12.9 |
| vth_hold_noise (uV) | at most 40 | 29.7 | 35.6 | 31.2 | 33.3 |
| vth_hold_offset (mV, sigma of 30) | at most 0.5 | 0.263 | | | |
| bias_current (uA) | at most 12, judged at tt | 10.9 | 10.8 | 10.7 | 11.0 |
| comparator_noise (uV) | at most 60 | 41.7 | 53.2 | 42.0 | 52.4 |
| comparator_decisions | exactly 1 | 1 | 1 | 1 | 1 |
| comparator_current (uA) | at most 8, judged at tt | 7.3 | 8.5 | 6.8 | 9.2 |
| channel: codes | | 177, 229, 281, 333, 372 | 175, 216, 260, 303, 335 | 172, 215, 257, 298, 329 | 179, 231, 284, 337, 376 |
| channel: bridge currents (nA) | | 52.0, 156.3, 260.3, 364.1, 441.7 | 42.9, 128.7, 214.2, 299.6, 363.3 | 42.3, 126.5, 210.6, 294.5, 357.2 | 52.3, 157.7, 262.9, 367.9, 446.3 |
| monotonic | 1 | 1 | 1 | 1 | 1 |
| gain (counts/nA) | within 12 % of tt (0.5023) | 0.5003 | 0.5014 | 0.4977 | 0.5008 |
| code_error (counts) | at most 2, judged at tt | 1 | 3 | 1 | 3 |
| forward_ramp | 0.8 to 1.25 | 0.908 | 1.223 | 1.140 | 0.939 |

Every block works at every crossing, and the channel bench ran through all five conversions at
each, cold_high included, where the first cut had stopped. The comparator's current exceeds the
8 uA of its tt budget at 85 C (8.5 and 9.2 uA, as at the fast corner), and the channel's codes sit
up to 3 counts above the ideal transfer at 85 C (as at the fast corner), because the OTA term grows
as gm falls; both rows are judged at tt alone, so no row of our own was added for them.

## The stop that this table replaces

On the first cut, the channel bench at cold_high stopped with "timestep too small" at 31.36 us, 21
clocks into its third back ramp. The cause was Newton's first step into a clock edge of the
comparator's latch, which the kit's PSP model, with no voltage limiting, let diverge to NaN. Every
conversion deck now takes time points through each clock edge of its back ramps
(`doc/design_notes.md`, Channel).
