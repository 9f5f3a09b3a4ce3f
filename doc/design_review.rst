Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked cases
through it by hand and reported faults with their failing case. The table keeps each finding, its
fix and the test or run that covers it. A second set of cases (S1 to S4) came later from reading
the plan and the specification, with nothing simulated. R10 to R13 come from a review of the
change that added the read pulse, the delay cells and the write launched at E1, R14 to R17
from a review of the read timed by a replica column with the sequencer at 200 MHz, and R18 from a
read with a3 and a4 late.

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
     - read_snm and slice_read both print wl_ratio, and they agree within 0.4% of VDD at every
       corner at 1.4 V in the sign-off run of commit c7a525b.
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
     - read_energy at tt. ``make alias-copy`` runs a copy whose predecoder takes a1 in place of a2
       (tests/cases/address_alias.patch) at tt and 1.8 V. There pattern reads errors = 0 in its 64
       reads, so the checkerboard misses the alias as this row states, because it stores the same
       data in both rows of each aliased pair. read_energy reads unique_errors = 64 in its 64 reads.
       That is the count expected when every read of rows 0 and 1 in each group of four returns the
       word of row 2 or 3, which differs from it in two bits. The runs took 793 s and 554 s of CPU.
   * - R7
     - A reset in mid-read turned precharge and the header on under a raised wordline.
     - moderate
     - Reset clears wl_en, sae and wr_en at once and returns pre_n and rd to idle at the next clk4
       edge.
     - slice_read resets 2.3 ns after the edge that raises wl_en in a read (E0) and in a write
       (E1), 0.2 ns before the next clk4 edge, and prints reset_wl_ratio, the wordline level over
       VDD when precharge or the rail header turns back on. With pre_n and rd returned at the
       first edge it read 1.0, so they now return at the second edge (see doc/failures.rst). The
       sequencer's own reset bench is not built yet.
   * - R8
     - Separate chains for the header and the legs let them overlap and push charge into the rail.
     - moderate
     - Leg enables come from the header's own gate node through two inverters.
     - underdrive at every corner. ``make leg-skew`` runs it at the five corners on the tree and on
       two copies whose leg chain is moved against the header's gate by an XSPICE delay
       (tests/cases/leg_skew_early.patch and leg_skew_late.patch). An ideal transmission line in its
       place stopped ngspice at tt with a timestep too small. At code 111 on the tree the leg gate
       falls to 10% 111 ps after the header's gate rises to 90% at tt (header_lead_ns 0.386,
       leg_lead_ns 0.275), and 92 to 225 ps after it across the corners. The early copy takes 91 to
       103 ps off that gap and the late copy adds 101 to 107 ps. monotonic stays 1 in all 15 runs.
       Only the early copy at ff_hot closes the legs first, 10 ps ahead of the header, and there
       charge is pushed into the rail. Its level at code 011 rises from 0.7842 to 0.7859 VDD (0.17%
       of VDD), and the other codes rise by up to 0.20%. The late copy at ff_hot loses charge, with
       code 011 at 0.7829 VDD (0.13% below the tree). At the other corners no code moves by more
       than 0.11% of VDD. The tree and both copies miss the 3% band of underdrive_level_011 at
       ff_hot (0.784 VDD), ss_cold and sf_cold (0.823 VDD), so the skew does not decide that row.
   * - R9
     - The coded capacitors start in depletion, so code 111 leaves the 3% band.
     - moderate
     - The 3% band applies to code 011 alone, and every code is measured at every corner.
     - underdrive prints all eight levels at each corner and whether the steps are monotonic.
   * - R10
     - On a read, a, col_sel, pre_n and rd leave the sequencer on the edge that raises wl_en, and
       with a short pulse a late line costs much of the split. The window was measured at ff_hot
       alone, and no read bench was ever late.
     - serious
     - The read window is en_row's lead over wl_en at the pin, less the longest line path that the
       replica races: a1 to its predecode line, rd to the header's gate, and a3 to its pb line
       less the pg line's rise (R18). It is measured at ff and 1.95 V and at ss_cold, at -20 and
       85 C, and the flow holds every one of those lines within it.
     - late_address measures the window on the whole macro: 0.180 ns at ff_hot and -20 C, 0.182 ns
       at 85 C (sign-off run of commit c8b6e99). write_skew reads word 0 after opposite data in
       another row, on time and with each of a, col_sel, pre_n, rd and sae late by the window of a1
       and rd, 0.212 to 0.231 ns there (rows late_read_errors, late_read_split,
       late_read_split_high): no bit is wrong, and the late splits lie within 0.951 to 1.005 of the
       on-time split on the extracted slice, same run. Taken from wl_en to en_row alone, the window
       left a late address 0.59 of the split.
   * - R11
     - A pulse set at sf_cold alone leaves the hot and the 3-sigma-weak cases short of split.
     - moderate
     - The pulse ends from a replica row that rises like the selected wordline, so it stretches
       with the wordline at every code and corner and not by a fixed t_rp.
     - slice_read at 1.4 V, -20 and 85 C, every corner, on the extracted slice (row
       split_hot_cold, at least 240 mV): 264 mV at worst (fs_hot, 85 C). weak_pass, a read
       whose pass gate is 3 sigma weak on the schematic column (row weak_pass_split, at least
       72 mV): 267 mV at ss_cold and 295 mV at sf_cold. Code 111 on the extracted slice (row
       code_split): 256 mV at fs_hot. Sign-off run of commit c8b6e99. The row now closes from the
       replica column, which tracks the cell in the same way.
   * - R12
     - The bit-slice target of 0.3 pJ lies below the latches' own energy.
     - moderate
     - Targets of 0.28 pJ for the array, 0.45 pJ for the bit slices, 0.6 pJ for the control
       buffers and 0.65 pJ for the decoder and underdrive, 2.0 pJ in all.
     - read_energy prints each block's energy from its own supply. At tt, 1.8 V and 27 C it read
       0.57, 1.26, 0.67 and 0.49 pJ (control, decoder with underdrive and replica timing, array
       with replica column, bit slices), 2.99 pJ in all, and 3.00 pJ at code 000 (sign-off run of
       commit c8b6e99). The targets were revised by R16. The row is met after nine attempts
       (Design failures, Read energy over the limit).
   * - R13
     - Eight pattern runs and the mismatch benches hold CI near an hour, against an aim of 30
       minutes.
     - moderate
     - Cheaper decks rather than fewer conditions: KLU for the transient decks, a short deck for
       the code sweep, only measured nodes saved.
     - The README gives each bench's CPU time from the sign-off run's logs and the whole run's
       wall time.
   * - R14
     - rbl falls 1.0 to 1.4 V on every read. Facing the array's edge column, it couples a share of
       that into the neighbour's reference line, and a 3-sigma-weak cell at sf falls under six
       offset sigmas once the share passes 5.5%, which the pattern bench hides below about 18%.
     - serious
     - The replica column is mirrored so that rblb, which stays at VDD, faces the array.
     - Not run yet. The replica column is a schematic in this step (its bitlines carry the wire
       that extraction found on the drawn bl), so there is no extracted coupling. The coupling
       from rbl to the nearest bitline and a read of the column next to the replica in both
       polarities come with its layout (open item replica_column_layout).
   * - R15
     - The benches launched every line 1.2 ns after clk4, while the routed sequencer's flops take
       up to 1.6 ns into their load at the slow Liberty corner, so the access rows understated the
       access by up to 0.4 ns.
     - moderate
     - The bridges launch every line 1.7 ns after the clk4 edge (1.6 ns of d_cosim delay and half
       of a 0.2 ns ramp), no earlier than the routed sequencer's slowest clock to output. The model
       takes t_line from the same figure.
     - The flow prints clock_to_output_ns, from each launching flop's clock pin to its loaded
       macro pin at the slow Liberty corner with the 5% derate, and the row launch_delay holds it
       at or under 1.7 ns: 1.642 ns in the sign-off run of commit c8b6e99. read_access,
       code_access and model_agreement run with the 1.7 ns launch.
   * - R16
     - The energy plan assumed rbl stopping at half the supply and left out rwl's path and done's
       fanout, so the array and decoder targets were short by about 0.2 pJ.
     - moderate
     - Array 0.5 pJ and decoder 1.0 pJ, 2.55 pJ in all. The row closes at the pb predecode lines,
       two gates from the drivers, and rwl carries only the replica cells.
     - read_energy prints each block from its own supply and each part of the decoder from its
       own (predecode, gated predecode and row enable, row gates, replica timing, underdrive),
       with the total at code 000 beside code 011: 0.19, 0.37, 0.10, 0.28 and 0.32 pJ, 1.26 pJ
       against the decoder's 1.0 pJ, and 2.99 pJ in all against 2.55 pJ (sign-off run of commit
       c8b6e99).
   * - R17
     - At tt the cell's slope times the delay from done to the latch tail adds 0.36 to 0.56 V of
       split that the replica does not track, and drops the latch inputs' common mode where the
       offset grows.
     - moderate
     - done rises only once the replica has tripped and rwl is back down, so the sense
       amplifiers fire on a closed row and the delay to the tails adds no split. The common mode
       is measured at every corner, and sa_offset centres its inputs at each corner's own.
     - slice_read prints split_mv, cm_drop_mv, t_sae_ns and wl_on_ns wherever it runs (every
       corner at 1.4 V, -20 and 85 C, and at each corner's own supply). sa_offset at each corner's
       common mode, 30 samples. In the sign-off run of commit c8b6e99 the tails fire 0.19 ns after
       done at tt and 0.45 ns at ss_cold, the common mode sits 75 to 194 mV below VDD, the offset
       sigma is 9.5 to 10.2 mV, and the smallest split over the largest sigma is 25.9.
   * - R18
     - a3 and a4 late by the stated window lost reads: the window omitted their pb lines.
     - serious
     - Ten delay cells on wl_en; the window counts a3 to its pb line.
     - late_address, ss_cold and ff_hot, -20 and 85 C.
   * - S1
     - A worst-of-30 full-swing SNM just above zero still leaves 4 to 5 cells of each macro below
       zero, and each can flip when its neighbour word is written.
     - serious
     - The goal half_select_tail holds the mean minus 4.5 sigma of the full-swing SNM above zero at
       every corner at 1.4 V, from the rows half_select_mean and half_select_sigma.
     - read_snm, 30 samples, five corners, -20 and 85 C.
   * - S2
     - A late col_sel lets the write driver pull the old column's floating bitline, and the
       wordline then overwrites the half-selected word. No row sees skew between sequencer
       outputs.
     - serious
     - A write sets a, col_sel and d at E0 while precharge holds every bitline, and raises pre_n,
       wl_en and wr_en at E1, so a late line lands on precharged bitlines.
     - write_skew writes word 1 with col_sel0, a and d 2 ns late while d already holds the new
       data, and reads word 0 back (row write_skew, every corner). It reads 0 bits wrong at all
       five corners, with blb0 above 0.99 VDD. The first cut's E0 launch, run on the same bench
       at tt, read word 0's bit wrong and pulled blb0 to 0 V. The flow's constraints and the
       pattern at the window's limits are open item arrival_windows.
   * - S3
     - A high code at ss, -20 C and 1.4 V may leave the driver without gate drive, so the latch
       would decide on its offset while the model still returns data.
     - serious
     - The split and the access time are measured at every code and corner at 1.4 V (rows
       code_split and code_access). The model must return X for a code whose split falls under
       six offset sigmas; the model is not built yet.
     - slice_read at codes 0 to 7, five corners; open item model_code_validity.
   * - S4
     - The edge that accepts a request was undefined, so a one-period cs could be lost.
     - moderate
     - An idle sequencer takes cs at any rising edge at which ready is high, and the next request
       four edges later; valid marks dout. The README states it.
     - sram_seq has ready and valid. The bench that sends requests at all four phases is not built
       yet (open item request_phase_test).
