Design review of the channel plan
=================================

The plan was reviewed twice before transistor work, each time from the requirements and the plan
alone, with no simulation. The plan was changed where a finding held, and no limit was eased. The last column names the run that covers each case. A case whose
covering bench is not built yet is also on the pending list (``signoff/pending``).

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
     - logic testbench (``make logic-tb``, cmp high only at edge 150 does not trip), mc bench.
       The sign-off logic bench is pending.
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
       and the whole run of commit 63a8070 took 103 minutes on 8 cores, inside 120 and over the
       30-minute aim (open).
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
     - The noise bench keeps the bench bolometers' thermal noise in the total. The row is still
       missed (576 uV at tt) and is on the pending list.
     - noise bench
   * - 4
     - A conversion started at done after an overrange keeps about 1.8 pC of the old charge, so a
       zero-current pixel reads about 300.
     - wrong code after overrange
     - After an overrange the sequencer lengthens the next reset from 25 to 125 clocks, and the vref
       follower can sink enough current to pull ctiain off the clamp in that time.
     - ovr bench (zero-current conversion started on the first edge after the overrange's done,
       row ovr_recovery)
