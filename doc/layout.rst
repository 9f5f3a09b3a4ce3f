Column slice layout
===================

The column slice is drawn in Magic by one script, layout/slice.tcl, which writes every cell into
build/layout (`make layout`). It holds the sixteen bitcells of column 0 on one bitline pair, the
bitline precharge and equaliser, the column's mux leg, and bit 0's data-line precharge, write
driver and sense amplifier. Column 1's mux leg, which shares the data lines, stays in the
schematic of the benches.

.. image:: slice.png

The picture shows the slice turned on its side, with the sense amplifier on the left and the
column on the right (`make plots`, from the GDS that Magic writes).

Floorplan
---------

Every cell is 5.80 um wide and abuts the next on the column pitch. The tracks run through all of
them:

- bl and blb on metal2 at x = 1.00 and 4.80 um, which become dl and dlb below the mux leg,
- vss on metal3 along the centre line, and vdd on metal3 at both side edges,
- control lines, data lines and the local supply rails across the pitch on metal1, so that they
  run through to the neighbouring columns.

Each cell ties its own rails to the metal3 lines through via stacks, and pre_n reaches both
precharge cells on a pair of metal2 lines mirrored about the centre line. The two precharge cells
are one drawing with the pair's width as its parameter: 1.0 um on the bitlines and 0.64 um, the
narrowest that keeps two contacts a side, on the data lines.

.. list-table::
   :header-rows: 1

   * - Cell, bottom to top
     - Height
     - Devices
   * - sense_amp
     - 12.46 um
     - 15, and dummies
   * - write_driver
     - 5.70 um
     - 6
   * - dl_precharge (data lines)
     - 4.13 um
     - 3
   * - col_mux
     - 3.80 um
     - 4
   * - precharge (bitlines)
     - 4.13 um
     - 3
   * - column_cells
     - 49.12 um
     - 96 in 16 bitcells of 2.70 um, with four tap cells of 1.48 um

The slice is 79.34 um tall and covers 460 um².

Matching
--------

- The bitcell is the usual thin cell, turned 180 degrees about its centre, so both inverters and
  both pass gates are drawn alike. Alternate rows are flipped, and neighbours share the diffusion,
  metal1 pad and via stack of the bitline and vss contacts.
- The precharge, equaliser, mux leg and write driver are mirrored about the centre line, so bl and
  blb (and dl and dlb) see the same devices and wiring. The extraction gives bl and blb 12.46 and
  12.44 fF of wire.
- The sense amplifier's dlb half is the mirror of its dl half. Gates run across the pitch, so every
  device conducts along the column and both halves keep one current direction. Each matched pair
  (isolation, latch PMOS, latch NMOS, the two output chains) sits in one row at mirrored places.
  Every diffusion strip ends in a dummy whose gate, source and drain share one net. The latch
  crossover is turned 180 degrees rather than mirrored, so x and xb get the same length of local
  interconnect, and their extracted wire is 3.58 and 3.59 fF.

.. image:: sense_amp.png

Two parts are not mirrored. The write driver's data inverter sits near the centre line, so dl and
dlb couple differently to d (61 and 74 aF). The q rail crosses both output chains and contacts the
x side only, which leaves a systematic offset of about 1.1 mV at tt in a run of sa_offset on the
extracted amplifier alone (not part of CI), against 0.01 mV on the schematic. Both are small
beside the offset sigma.

Sign-off
--------

signoff/slice.toml judges the slice alone: the kit's KLayout deck and Magic's full rules, LVS by
Magic and netgen against spice/column_slice.spice, capacitance-only extraction, and the row
slice_split, the split at sense enable after a 0.6 ns wordline pulse at 0.8 VDD at every corner
(benches/slice_alone.sp). A planted fault (tests/faults/equaliser_contact.patch) drops the
equaliser's contact on the blb side, and LVS catches it.

In signoff/sram.toml the slice has its layout key, so slice_read, code_sweep and write_skew
simulate the extracted slice with the schematic control, decoder and drivers and the other fifteen
columns as loads: column 1 whole, and columns 2 to 15 with their precharge and the cells of rows 0
and 1, the only rows that these decks raise. weak_pass stays on the schematic column, because the
extracted devices lose the names that its shift of the pass gate's threshold needs.

Wire loads
----------

The schematic carries wire estimates that the drawn slice replaces. The extraction (`signoff
extract signoff/slice.toml column_slice`, summed per net by scripts/slice_caps.py) gives:

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate
     - Extracted
   * - bl, blb
     - 9 fF
     - 12.46 and 12.44 fF
   * - dl, dlb
     - 5 fF
     - 5.42 and 5.42 fF

The bitline estimate was 28% low. It took 45 um of metal2 over the cells alone, while the drawn
bitline runs 53 um over the column, its taps and its precharge, and couples to the wordline
strips and rails that it crosses. The data-line estimate covered the run across two columns, so
the 0.8 fF stub to column 1's leg is added in the benches (benches/slice_column0.spice).

The heavier bitline moved the read figures as below, each the worst over the corners, from the
sign-off runs of commit 237d15c (schematic column with the estimates) and commit 00278c4
(extracted slice).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - read_access
     - 4.33 ns
     - 4.68 ns (ss_cold, -20 C)
   * - bitline_split
     - 700 mV (fs_hot)
     - 511 mV (ss_cold)
   * - split over offset sigma
     - 7.05
     - 4.12
   * - code_split, code 111
     - 330 mV
     - 281 mV (ss_cold)
   * - code_access
     - 4.34 ns
     - 4.69 ns (ss_cold)
   * - late read splits over on time
     - 0.999 to 1.002
     - 0.997 to 1.006

The split over offset sigma fell below its goal of 6, and stays open (Design failures, Split over
offset sigma on the extracted slice). The schematic column keeps its 9 fF estimate, so the whole
macro benches (pattern, read_energy) still see the lighter bitline.

Limits of the drawing
---------------------

- The slice is drawn alone. The n-wells of the sense amplifier and write driver stop 0.5 to 0.64 um
  from the side edges, so tiling columns side by side needs the wells merged or the columns
  mirrored in pairs.
- Antenna and density rules are not run.
