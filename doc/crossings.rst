Crossings of the ranges
=======================

The locked corners pair slow silicon with cold and a low supply (ss_cold), and fast silicon with
heat and a high supply (ff_hot). The ranges (1.4 to 1.95 V, -20 to 85 C) also allow the crossed cases, so we ran
the shortest bench of each block once at every crossing that its rows do not already run. Every
run was a ``signoff sim`` on the schematic, with one thread a run, on 24 December 2026, from commit
f9bc691.

Crossings
---------

We used these conditions. Where a crossing names no supply, the bench ran at the supply of its
rows (1.4 V for read_snm, write_margin and the slice_read rows at 1.4 V) or else at the corner's own.

- C1, slow and cold at high supply: ss, -20 C, 1.95 V (ss_cold at 1.95 V)
- C2, fast and hot at low supply: ff, 85 C, 1.4 V (ff_hot at 1.4 V)
- C3, slow and hot: ss, 85 C, 1.4 V (ss_cold at 85 C)
- C4, fast and cold: ff, -20 C, 1.95 V (ff_hot at -20 C)
- C5, passives against transistors: ss with low res and cap at 1.4 V and -20 C (ss_low_rc), and
  ff with high res and cap at 1.95 V and 85 C (ff_high_rc)

``signoff sim --corner`` takes only the corners that a configuration names, ``--at res=low`` is
refused because no deck uses {res}, and ``-D`` sets only [vars]. We ran C5 from a scratch
configuration under build/ that includes signoff/sram.toml and adds the two corners, and it is not
committed. Note that the passives do not move this design on the schematic. Every device is an
nfet_01v8 or a pfet_01v8, and the kit's res and cap sets reach only its resistors, capacitors and
high-voltage transistors. The C5 runs of underdrive, slice_read and standby print the same figures,
to every digit, as ss_cold and ff_hot at the same supply and temperature. C5 will matter once the
slice is extracted.

Blocks and benches
------------------

.. list-table::
   :header-rows: 1
   :widths: 26 22 10 18 24

   * - Block
     - Bench
     - Samples
     - Crossings run
     - Already in the rows
   * - bitcell, read stability
     - read_snm
     - 10
     - C1, C4, C5
     - C2, C3 (1.4 V at -20 and 85 C)
   * - bitcell, writing
     - write_margin
     - 10
     - C1 to C5
     - none
   * - sense amplifier
     - sa_offset
     - 10
     - C1 to C5
     - none
   * - row decoder and underdrive
     - underdrive
     - none
     - C1 to C5
     - none
   * - bit slice and control
     - slice_read, code 011
     - none
     - C1 to C5
     - read_access at C2 and C3
   * - array leakage
     - standby
     - none
     - C1 to C5
     - none

The rows take 30 mismatch samples. We took 10 to keep the runs short, so a worst sample here is
milder than a worst of 30, and each sigma is a rough estimate. slice_read ran at the default code
011 alone, because the code rows already sweep all eight codes at 1.4 V.

The whole-macro pattern bench and read_energy were not run at the crossings, because they are too
long for it. A pattern run took 1295 to 1522 s of CPU in the last sign-off run, and both benches
are given 40 minutes a run. The block benches above cover the same circuits. write_skew
was not run either, because its rows already run at ff_hot at -20 and 85 C.

Results
-------

Each figure is the value that the row judges, from the run named in the same line. The limits are
those of signoff/sram.limits.toml and signoff/sram.toml.

.. list-table::
   :header-rows: 1
   :widths: 14 8 20 42 16

   * - Bench
     - Crossing
     - Condition
     - Figures
     - Rows
   * - read_snm
     - C1
     - ss_cold, 1.95 V, -20 C
     - read_snm 537.5 mV (worst), snm_gain 72.8 mV (mean), half_select 467.9 mV (worst),
       mean 483.5 mV, sigma 10.1 mV, tail 438 mV
     - all met
   * - read_snm
     - C4
     - ff_hot, 1.95 V, -20 C
     - read_snm 479.9 mV, snm_gain 56.5 mV, half_select 425.6 mV, mean 442.4 mV, sigma 8.9 mV,
       tail 402 mV
     - all met
   * - read_snm
     - C5
     - ss_low_rc, 1.4 V, -20 C
     - read_snm 443.2 mV, snm_gain 75.2 mV, half_select 369.7 mV, mean 398.3 mV, sigma 13.8 mV,
       tail 336 mV
     - all met
   * - read_snm
     - C5
     - ff_high_rc, 1.4 V, 85 C
     - read_snm 363.4 mV, snm_gain 71.7 mV, half_select 293.3 mV, mean 320.4 mV, sigma 13.2 mV,
       tail 261 mV
     - all met
   * - write_margin
     - C1
     - ss_cold, 1.95 V, -20 C
     - 720.9 mV (worst)
     - met
   * - write_margin
     - C2
     - ff_hot, 1.4 V, 85 C
     - 446.2 mV
     - met
   * - write_margin
     - C3
     - ss_cold, 1.4 V, 85 C
     - 388.2 mV
     - met
   * - write_margin
     - C4
     - ff_hot, 1.95 V, -20 C
     - no value in 2 of 10 samples (see below); 784.2 mV worst of 10 by hand with the start state
       held
     - missed, not measured
   * - write_margin
     - C5
     - ss_low_rc, 1.4 V, -20 C
     - 377.7 mV
     - met
   * - write_margin
     - C5
     - ff_high_rc, 1.4 V, -20 C
     - 443.8 mV
     - met
   * - sa_offset
     - C1
     - ss_cold, 1.95 V, -20 C
     - sigma 12.9 mV (samples -25.0 to 16.4 mV), split over sigma 138
     - met
   * - sa_offset
     - C2
     - ff_hot, 1.4 V, 85 C
     - sigma 12.4 mV, split over sigma 90
     - met
   * - sa_offset
     - C3
     - ss_cold, 1.4 V, 85 C
     - sigma 12.9 mV, split over sigma 82
     - met
   * - sa_offset
     - C4
     - ff_hot, 1.95 V, -20 C
     - sigma 12.4 mV, split over sigma 145
     - met
   * - sa_offset
     - C5
     - ss_low_rc, 1.4 V, -20 C
     - sigma 12.9 mV, split over sigma 68
     - met
   * - sa_offset
     - C5
     - ff_high_rc, 1.95 V, 85 C
     - sigma 11.8 mV, split over sigma 137
     - met
   * - underdrive
     - C1
     - ss_cold, 1.95 V, -20 C
     - monotonic 1, level at 011 0.806 VDD, rise 0.055 ns, rise at 111 0.065 ns
     - all met
   * - underdrive
     - C2
     - ff_hot, 1.4 V, 85 C
     - monotonic 1, 0.796 VDD, 0.079 ns, 0.090 ns
     - all met
   * - underdrive
     - C3
     - ss_cold, 1.4 V, 85 C
     - monotonic 1, 0.804 VDD, 0.103 ns, 0.127 ns
     - all met
   * - underdrive
     - C4
     - ff_hot, 1.95 V, -20 C
     - monotonic 1, 0.7995 VDD, 0.046 ns, 0.052 ns
     - all met
   * - underdrive
     - C5
     - ss_low_rc, 1.4 V, -20 C
     - monotonic 1, 0.823 VDD, 0.140 ns, 0.260 ns
     - underdrive_level_011 missed
   * - underdrive
     - C5
     - ff_high_rc, 1.95 V, 85 C
     - monotonic 1, 0.784 VDD, 0.050 ns, 0.054 ns
     - underdrive_level_011 missed
   * - slice_read
     - C1
     - ss_cold, 1.95 V, -20 C
     - access 4.00 ns, split 1775 mV, reset_wl_ratio 0.0047 VDD
     - all met
   * - slice_read
     - C2
     - ff_hot, 1.4 V, 85 C
     - access 3.99 ns, split 1109 mV, reset_wl_ratio 0.0066 VDD
     - all met
   * - slice_read
     - C3
     - ss_cold, 1.4 V, 85 C
     - access 4.26 ns, split 1052 mV, reset_wl_ratio 0.0051 VDD
     - all met
   * - slice_read
     - C4
     - ff_hot, 1.95 V, -20 C
     - access 3.40 ns, split 1793 mV, reset_wl_ratio 0.0055 VDD
     - all met
   * - slice_read
     - C5
     - ss_low_rc, 1.4 V, -20 C
     - access 4.33 ns, split 879 mV, reset_wl_ratio 0.0030 VDD
     - all met
   * - slice_read
     - C5
     - ff_high_rc, 1.95 V, 85 C
     - access 2.65 ns, split 1620 mV, reset_wl_ratio 0.0070 VDD
     - all met
   * - standby
     - C1
     - ss_cold, 1.95 V, -20 C
     - array 4.96 nA
     - met
   * - standby
     - C2
     - ff_hot, 1.4 V, 85 C
     - array 52.4 nA
     - met
   * - standby
     - C3
     - ss_cold, 1.4 V, 85 C
     - array 5.19 nA
     - met
   * - standby
     - C4
     - ff_hot, 1.95 V, -20 C
     - array 3.86 nA
     - met
   * - standby
     - C5
     - ss_low_rc, 1.4 V, -20 C
     - array 1.83 nA
     - met
   * - standby
     - C5
     - ff_high_rc, 1.95 V, 85 C
     - array 81.5 nA
     - met

The tail is half_select_mean less 4.5 half_select_sigma, the goal half_select_tail. The split over
sigma is the slice_read split at code 011 over the sa_offset sigma at the same condition, the goal
split_over_offset_sigma. At code 011 the split is judged by bitline_split and code_split alike, and
the access time by read_access and code_access.

Misses
------

**Wordline level at code 011.** underdrive_level_011 holds the level to 0.79 to 0.82 VDD. At C5
it reads 0.823 VDD at ss_low_rc (1.4 V, -20 C) and 0.784 VDD at ff_high_rc (1.95 V, 85 C). Runs
of underdrive at ss_cold (1.4 V, -20 C) and ff_hot (1.95 V, 85 C), on the same day and commit,
print the same figures, so the miss
is at the locked corners themselves and not a crossing's. Every other crossing stays inside the
band, with 0.796 VDD at C2 and 0.7995 VDD at C4 the closest to its floor.

**Write margin at ff, -20 C and 1.95 V.** write_margin printed no margin in samples 1 and 8, and
signoff reports the row as not measured. In the second half of the deck (side 1, after
``alterparam`` and ``reset``) the operating point of the cell settles near its metastable point
(q 0.78 V, qb 0.77 V at 1 ps, sample 1) instead of the nodeset state, and the rising wordline then
resolves it to q high. The sweep of blb then has no 1 to overwrite. Samples 6 and 9 also had qb
near 0.19 V at 2 ns, and their second half gave a crossing near 1.95 V, so the printed margin
there is the first half's alone. We reran those four samples by hand with ``.ic v(xcell.q)=0 v(xcell.qb)={vdd}``
in place of the nodeset, with the run folder's .spiceinit beside the deck. The start state held,
and the second half gave 812 to 844 mV. The same change reproduced sample 2's 815.5 mV exactly. The
worst of the ten samples is then 784.2 mV (sample 10, second half), far above 120 mV, so the cell
writes at this crossing and the deck's start state is what fails.

The deck now starts the tested cell with ``.ic``, and it prints no margin when either half did not
hold its start state or was never flipped, so a run like samples 6 and 9 can no longer pass on one
half. Rerun at this crossing with ten samples, it gave 784.2 mV at worst and a figure from every
sample (write_margin, ff, -20 C, 1.95 V, 24 December 2026). The row write_margin_fast_cold keeps
the case in CI with 30 samples.

Observations
------------

slice_read reads its wl_ratio as sae rises. In every slice_read run here but the one at ss, 1.4 V
and -20 C, the replica row had already closed the wordline by then, and wl_ratio printed 0.03 VDD
or less (3.6e-6 VDD at C1). No row judges it, and underdrive gives the level.

The three benches that print a wordline level at code 011 no longer agree within 0.4% of VDD. At
ss, 1.4 V and -20 C, read_snm prints 0.840 VDD, slice_read 0.832 VDD and underdrive 0.823 VDD.

Replica-timed read
------------------

Once the read was timed by the replica column, slice_read ran again at each crossing, on the
extracted slice with the schematic decoder and control (``signoff sim`` on the tree of commit
18b3f53, 25 December 2026, C5 from the scratch configuration described above). The split is the
one at the latch tails, the common mode is the drop of the latch inputs below VDD when the tails
fire, and wl_on is the time the wordline is above half of VDD in the read of 0.

.. list-table::
   :header-rows: 1
   :widths: 8 26 12 12 14 12 16

   * - Crossing
     - Condition
     - Access
     - Split
     - Common mode
     - wl_on
     - Rows
   * - C1
     - ss_cold, 1.95 V, -20 C
     - 3.21 ns
     - 537 mV
     - 195 mV
     - 0.22 ns
     - all met
   * - C2
     - ff_hot, 1.4 V, 85 C
     - 3.60 ns
     - 371 mV
     - 131 mV
     - 0.30 ns
     - all met
   * - C4
     - ff_hot, 1.95 V, -20 C
     - 2.77 ns
     - 623 mV
     - 242 mV
     - 0.16 ns
     - all met
   * - C5
     - ss_low_rc, 1.4 V, -20 C
     - 5.19 ns
     - 329 mV
     - 114 mV
     - 0.54 ns
     - all met
   * - C5
     - ss_low_rc, 1.4 V, 85 C
     - 4.67 ns
     - 326 mV
     - 108 mV
     - 0.46 ns
     - all met
   * - C5
     - ff_high_rc, 1.95 V, 85 C
     - 2.80 ns
     - 562 mV
     - 212 mV
     - 0.17 ns
     - all met
   * - C5
     - ff_high_rc, 1.4 V, -20 C
     - 3.79 ns
     - 400 mV
     - 146 mV
     - 0.32 ns
     - all met

C3 (ss, 85 C, 1.4 V) is in the rows. An earlier note here took ss_low_rc as somewhat faster than
ss_cold. Run on one tree (below), the two agree to every digit, so the cap corners do not move the
extracted slice. Nothing broke at the crossings, and nothing was mended.

The wl_underdrive cell was resized for read energy after these runs (commit 166be28), which moves
the code-011 level by up to 0.04 VDD at the corners, and the replica column went from four active
cells to three (commit d568144), which lengthens the read wordline by 0.01 to 0.06 ns. Then the
read energy changes of commits 3daf0d0 and 08dc598 (the write legs' selects, the unbuffered wl_en,
rd and sae, the done gate and the data-line precharge) moved the split again. slice_read ran once
more at each crossing on the tree of commit 08dc598, the same way (``signoff sim``, 25 December
2026, C5 from the scratch configuration):

.. list-table::
   :header-rows: 1
   :widths: 8 26 12 12 14 12 16

   * - Crossing
     - Condition
     - Access
     - Split
     - Common mode
     - wl_on
     - Rows
   * - C1
     - ss_cold, 1.95 V, -20 C
     - 3.16 ns
     - 516 mV
     - 184 mV
     - 0.22 ns
     - all met
   * - C2
     - ff_hot, 1.4 V, 85 C
     - 3.55 ns
     - 342 mV
     - 116 mV
     - 0.30 ns
     - all met
   * - C4
     - ff_hot, 1.95 V, -20 C
     - 2.72 ns
     - 582 mV
     - 219 mV
     - 0.16 ns
     - all met
   * - C5
     - ss_low_rc, 1.4 V, -20 C
     - 5.15 ns
     - 320 mV
     - 108 mV
     - 0.55 ns
     - all met
   * - C5
     - ss_low_rc, 1.4 V, 85 C
     - 4.61 ns
     - 306 mV
     - 98 mV
     - 0.49 ns
     - all met
   * - C5
     - ff_high_rc, 1.95 V, 85 C
     - 2.75 ns
     - 529 mV
     - 194 mV
     - 0.17 ns
     - all met
   * - C5
     - ff_high_rc, 1.4 V, -20 C
     - 3.75 ns
     - 369 mV
     - 130 mV
     - 0.31 ns
     - all met

Every row of slice_read is met at every crossing. The C5 runs print the same figures, to every
digit, as ss_cold and ff_hot at the same supply and temperature: the extraction is
capacitance-only and its capacitors are fixed numbers, so the kit's res and cap sets reach neither
the extracted slice nor any device of the design. The rows at the locked corners in README
(Results) cover the final design.
