Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked cases
through it by hand and reported faults with their failing case. The table keeps each finding, its
fix and the test or run that covers it. A second set of cases (S1 to S4) came later from reading
the plan and the specification, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - dout captured at E2 misses q at ss_cold, so every word of the other value reads wrong.
     - serious
     - Capture at E3. Every bridge has explicit delays (1.2 ns clock to output), adc thresholds at
       30% and 70% of VDD.
     - pattern at every corner at 1.4 V and at 1.3 V prints capture_margin_ns. The flow's
       constraint on the q-to-dout path is not built yet.
   * - R2
     - A write half-selects eight cells under a full-swing wordline, and no row bounds their
       full-swing SNM per sample.
     - serious
     - read_snm prints the full-swing SNM of every sample, and the row half_select holds the worst
       sample above zero at every corner at 1.4 V.
     - read_snm, 30 samples, five corners, -20 and 85 C.
   * - R3
     - A one-cell read_snm gave the wrong wordline level and a slow butterfly let the rail drift.
     - serious
     - read_snm drives a full row with the real driver and underdrive, prints the wordline level,
       and traces each half within 10 ns of the wordline settling.
     - read_snm and slice_read both print wl_ratio.
   * - R4
     - Eleven whole-macro runs in two waves overrun the CI budget.
     - serious
     - Eight pattern runs, dispatched first, saving only measured nodes, with a 0.1 ns largest
       step.
     - The CPU time of each pattern run is recorded in the README.
   * - R5
     - A minimum latch has about 80 mV of offset sigma.
     - serious
     - Latch devices sized for mismatch, split measured at the sense amplifier inputs.
     - sa_offset, 30 samples at every corner; the goal split_over_offset_sigma.
   * - R6
     - The checkerboard cannot see aliased rows or swapped data bits.
     - moderate
     - read_energy writes and reads address-unique data, and the row unique_errors holds it at
       zero.
     - read_energy at tt. The planted copy with a2 wired to a1 is not built yet.
   * - R7
     - A reset in mid-read turned precharge and the header on under a raised wordline.
     - moderate
     - Reset clears wl_en, sae and wr_en at once and returns pre_n and rd to idle at the next clk4
       edge.
     - sram_seq implements it. The sequencer's reset bench and a mid-access reset run are not
       built yet.
   * - R8
     - Separate chains for the header and the legs let them overlap and push charge into the rail.
     - moderate
     - Leg enables come from the header's own gate node through two inverters.
     - underdrive at every corner. The run with the leg enable skewed by 100 ps is not built yet.
   * - R9
     - The coded capacitors start in depletion, so code 111 leaves the 3% band.
     - moderate
     - The 3% band applies to code 011 alone, and every code is measured at every corner.
     - underdrive prints all eight levels at each corner and whether the steps are monotonic.
