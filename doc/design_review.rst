Design review of the channel plan
=================================

The plan was reviewed twice before transistor work, each time from the requirements and the plan
alone, with no simulation, once more after the first cut, from its figures too, and once after the
core was drawn. The plan was changed where a finding held, and no limit was eased. The last column names the bench or test that
covers each case. Every one of them ran in the CI run of commit 370e918 (``bash .ci/run`` on a
clean clone, see the README's Results), unless the row names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical corner, 10 % input. A blind current copied by a mirror and switched on and off inside
       the window leaves 4 to 6 counts of tail charge, and the mirror ratio error alone is 7.5 counts.
     - misses code_error
     - No mirror in the signal path. The blind bolometer sinks through an sg13_hv nMOS follower, every
       current stays on, and matched switches steer it between ctiain and vdump on one clock edge.
     - channel bench at tt (10 % point and the zero-current balance conversion), ovr bench
       (zero-current conversion)
   * - 2
     - Noise bench at 85 C. References made as a current through rppd carry current noise, each
       counts twice as a sampled difference, and the discharge and kT/C terms were left out
       (218 uV in all).
     - misses noise
     - One current through one filtered rppd string for vref, vth and vhold, spectra weighted by
       their windows in both states.
     - noise bench at every corner
   * - 3
     - Slow corner, 30 seeds. In reset the open-loop OTA drives its offset through S_hold and the
       vhold source, so 1 mV of offset costs 1.7 to 4.5 counts.
     - margin on mc_offset and code_error
     - ctiaout is held by its own vhold follower, and the OTA output is disconnected from ctiaout
       while S_hold is closed (see case 1 of the second review).
     - mc bench, channel bench at tt
   * - 4
     - Typical corner, 85 % input. At the trip the OTA sources I_dis through C_int, which adds
       (C_int + C_p) / (gm T_clk), about 1.5 counts, to every code.
     - misses code_error
     - Input gm of at least 250 uS, and the logic removes one count.
     - channel bench at tt, loop bench (gm enters its loop gain)
   * - 5
     - Slow corner, 25 % test level, a seed with -5 mV comparator offset. The decision at edge 150
       is taken while S_hold is still opening, so that seed reads 150 at both levels.
     - blocks function for one seed
     - The sequencer ignores the decision at edge 150.
     - logic bench of the sign-off, row logic_bench (cmp high at edges 150 to 156 does not trip,
       and the planted fault that takes those decisions fails the row), mc bench.
   * - 6
     - Slow corner, 30 seeds. One count is 0.8 % of the 125-count test span, so a 1 % gain sigma
       breaks the 3 % limit in about one set of 30 in four.
     - margin on mc_gain
     - Each mirror ratio sigma under 0.35 %, test-mode gain sigma under 0.6 %.
     - mc bench
   * - 7
     - One CI run. The mismatch run and the planted faults take about 170 CPU-minutes.
     - CI time
     - One conversion is timed before the run list is fixed, and faults aim at short rows. Measured:
       a test-mode deck of two conversions takes about 7 CPU-minutes with the fast step control,
       the whole run of commit 63a8070 took 103 minutes on 8 cores. The run of commit 35629dc,
       with the model, linearity, logic and flow benches and five faults, took 46 minutes on
       8 cores (about 330 CPU-minutes, of which the mismatch run is 191), and the run of commit
       370e918, with the faster step control, 32 minutes (about 220 CPU-minutes),
       inside the 60-minute target and over the 30-minute aim.
     - CI log, wall time in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Slow corner, 75 % test level. With the OTA still on ctiaout during the forward ramp, it sinks
       about 10 uA against a vhold follower that sources 3 uA, so ctiaout falls, the loop closes
       through C_int, and ctiain rises by about 12 mV instead of 0.26 V. Codes still pass, but the
       two-step technique is gone.
     - technique absent
     - S_ota, a transmission gate in sairamp_reset_switch, disconnects the OTA output from ctiaout
       while S_hold is closed.
     - channel bench (``ramp_ratio`` of each conversion, the forward-ramp rise of ctiain against
       Q / 8.7 pF), row forward_ramp
   * - 2
     - Typical corner, 85 % input. The follower output conductance lowers the delivered current by
       about 15 nA as ctiain rises, and a reference current measured over the same ramp hides it.
     - code_error blind to a real error
     - The bench measures each bridge current just before code 0, steered into vdump near vref, and
       the followers are cascoded.
     - channel bench at tt
   * - 3
     - 85 C. The bolometers' thermal noise was left out of the noise bench, and with it the total is
       about 210 uV.
     - misses noise
     - The noise bench keeps the bench bolometers' thermal noise in the total. The row was first
       missed (576 uV at tt) and is met since the plan's revision (third table).
     - noise bench at every corner (row noise), and the model's noise terms (linearity bench)
   * - 4
     - A conversion started at done after an overrange keeps about 1.8 pC of the old charge, so a
       zero-current pixel reads about 300.
     - wrong code after overrange
     - After an overrange the sequencer lengthens the next reset from 25 to 125 clocks, and the vref
       follower can sink enough current to pull ctiain off the clamp in that time.
     - ovr bench (zero-current conversion started on the first edge after the overrange's done,
       row ovr_recovery)

Review of the revised plan
--------------------------

Held after the first cut, when the noise row (576 to 638 uV) and the CI time (103 of 120 minutes)
showed that the plan itself had to change. The revised plan has C_int of 16 pF, two counts taken
off for the OTA term, a noise budget with the bench bolometers in it, degenerated copies of one
bridge bias source, a filtered vref for the OTA and the end of reset, tm and tsel captured at
start, and a CPU budget.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical corner, 70 % input. At 16 pF the OTA term is about 1.7 counts, and with one count
       taken off the error budget reaches 2.01 counts.
     - misses code_error
     - The logic takes counts off the deciding edge for the OTA term and the comparator's delay: two
       in the plan, six once the comparator's preamplifier lag was measured, seven once the model's
       block runs gave about 7.4 counts at tt (code = k - 7, decisions before edge 157 ignored). The
       model takes every term from its block runs at every corner.
     - logic bench (row logic_bench), channel bench at tt (row code_error), model bench at every
       corner (row model_agreement, terms ota and comparator_lag)
   * - 2
     - 85 C, noise. ctiain's charge is fixed when S_rst opens on the wideband vref, and vhold counts
       at that instant, not when S_hold opens.
     - misses noise
     - The reset ends on vref_f through a fine switch for its last 7 clocks; the noise bench weights
       vref_f over the whole conversion and vth at the trip against ctiaout at the opening of the
       fine switch.
     - noise bench at every corner (``references_uv``), reference bench (rows vref_f_noise,
       vth_hold_noise)
   * - 3
     - 85 C, noise. Each mirror copy of the bridge bias carries its own flicker noise, which does
       not cancel at balance.
     - misses noise
     - Each pMOS copy and the master carry 0.9 V of rppd in the source, the active sink mirror 0.3 V.
     - noise bench, which prints each block and the largest devices
   * - 4
     - One CI run at the measured unit costs is over 60 minutes.
     - CI time
     - Decks start from the reset state, end two clocks after their last code, and take time points
       through each clock edge of the back ramp. The conversion decks take the fast step control
       first, the model's fault aims at its block runs at tt (linearity bench), not at its
       conversions.
     - CI log of commit 35629dc (46 minutes), README's table of bench minutes
   * - 5
     - Noise bench at tt with a fixed 40 kOhm blind bolometer: 1.47 uA of imbalance.
     - row reads low
     - The noise bench balances the bridge at its corner (``blind_kohm``, ``imbalance_na``).
     - noise bench at every corner
   * - 6
     - Tester script: codes 80 and 205 pass, a code of 213.5 is accepted.
     - a broken channel passes production test
     - The script fails an offset more than 15 counts from nominal and refuses codes that are not
       whole numbers.
     - tester tests (``tests/test_tester.py``)
   * - 7
     - tsel drives the test source straight from its pin.
     - wrong test code
     - The logic captures tm and tsel at start and drives the test source from test_level.
     - logic bench (row logic_bench: tm and tsel changed in every phase of a conversion)
   * - 8
     - ss, -20 C, 1.32 V: the channel deck stops with "timestep too small".
     - a user's run crashes
     - Newton's first step into a comparator clock edge diverges (PSP has no voltage limiting); the
       decks place time points through each clock edge of the back ramp.
     - comparator edge deck (``tests/test_comparator_edge.py``; its case without the edge points is
       a listed miss, because the present comparator no longer stops there), channel bench at
       ss, -20 C, 1.32 V in the crossings table (``make crossings`` at commit 3a6e0c3, outside CI,
       on the schematic core)
   * - 9
     - 87.9 uA from vdet that nothing reports.
     - unreported supply current
     - The noise bench prints the vdet current at its operating point (``vdet_ua``).
     - noise bench at every corner, README
   * - 10
     - vref rings near 4 MHz after bias_en and after the loop closes.
     - a feedback amplifier without its stability shown
     - Each reference stage is compensated and has a phase-margin row at every corner, and the OTA
       input sits on vref_f.
     - reference loop bench (rows vref_phase_margin, vhold_phase_margin, vth_phase_margin)
   * - 11
     - The power bench averages 30 clocks of the forward ramp, where the comparator is idle.
     - figure reads low
     - The analog deck averages a whole conversion near full scale.
     - power bench

Review of the drawn core
------------------------

Held once the drawn core and the noise redesign met every transistor row at every corner, from the
netlists of the OTA, comparator and references, the waveforms of a test-mode conversion at tt,
five bridge currents that the benches do not use, the channel at two crossings on the extracted
core, the tester script against nine more inputs, and a clean-clone CI run on another machine.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI on a clean clone of commit 5cfecc9 on another 8-core machine: 112 minutes, against 43 on
       ours. The README's table summed to about 330 CPU-minutes, 60 % of it the mismatch bench,
       and the power bench ran its two decks one after the other.
     - CI past its 120-minute limit on a slower machine
     - The conversion decks take a 100 fC charge tolerance under the fast control (the test-mode
       deck at slow in 122 s against 173 s, same codes), the comparator bench a 1 ns maximum step
       (37 s against 58 s a run), and the power and model benches run their independent decks side
       by side. Every mismatch sample keeps its own mismatch-free pair and no sample count fell.
     - CI run of commit 370e918 (32 minutes), README's table of bench CPU-minutes
   * - 2
     - Typical corner, extracted core: the five codes read +2, +1, +2, +1 and +1 against the ideal
       transfer, and at ff, 1.08 V, 85 C code_error is 3.
     - code_error met with no margin
     - The model bench prints each term of the delay at every corner (7.2 to 7.4 counts at tt), and
       the logic takes seven counts off in place of six.
     - channel bench at tt (row code_error, +1, 0, +1, 0 and 0), model bench at every corner, logic
       bench, ``make crossings`` at commit 5c433e4 (code_error 2 and 1 at the two 85 C crossings)
   * - 3
     - Tester script: two rows of the high level 62 counts apart are averaged without a word.
     - a broken channel passes production test
     - Rows of one level that spread more than 3 counts (``spread_counts``, set from the temporal
       noise) fail with the spread and the extreme codes.
     - tester tests (``tests/test_tester.py``: at the limit, one past it, 62 counts apart, and the
       low level)
   * - 4
     - The crossings table was run on the schematic core, before the core was drawn.
     - corners of the drawn core not shown
     - ``make crossings`` runs on the extracted core, and ``doc/crossings.md`` keeps the schematic
       run beside it.
     - ``make crossings`` at commit 5c433e4, outside CI
   * - 5
     - A mid-scale conversion started at once after an overrange or a reversed current: 8 and 7
       counts low at tt.
     - rows missed
     - Coarse hold line vhc and the logic's hold_fine.
     - recovery bench
