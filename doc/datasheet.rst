arolow-sram datasheet
=====================

arolow-sram is a 256-bit single-port 6T SRAM macro in SKY130. The array has 16 rows of 16 cells,
and a 2:1 column mux gives 32 words of 8 bits. Each access takes four edges of clk4, so a 200 MHz
clk4 gives 50 MHz accesses. Reads lower the selected wordline below VDD by charge sharing with
binary-weighted MOS capacitors chosen by code[2:0], which raises the read static noise margin.
Writes, and reads at code 000, drive the wordline to VDD. Every transistor is an nfet_01v8 or a
pfet_01v8.

The macro is the transistor core sram_core and the access sequencer sram_seq, which is
synthesised with the chip's logic. The figures below are the worst over the corners and samples
named beside them.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - Organisation
     - 32 words of 8 bits, 16 rows, 16 columns, 2:1 column mux
   * - Supply
     - 1.4 to 1.95 V, one supply
   * - Temperature
     - -20 to 85 C
   * - Access rate
     - one access every four clk4 edges (50 MHz at a 200 MHz clk4); at 400 MHz the sequencer's
       flops leave no room for the gate on every request path at the slow Liberty corner
   * - Read access, E0 to q
     - 5.47 ns worst (ss_cold, -20 C, 1.4 V), limit 6 ns
   * - Read energy
     - 2.99 pJ at code 011, 3.00 pJ at code 000 (tt, 1.8 V, 27 C), against a limit of 3 pJ; the
       mean of 32 reads of consecutive words (Read energy)
   * - Array standby leakage
     - 86.6 nA (ff_hot, 1.95 V, 85 C); the row decoder adds 14.6 uA
   * - Default underdrive code
     - 011, wordline at 0.787 to 0.831 VDD over the corners

Pins
----

sram_core (spice/sram_core.spice) takes the sequencer's lines directly. code[2:0] is static and
is set by the chip's configuration.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Pin
     - Dir
     - Function
   * - vdd, vss
     - supply
     - the only supply, 1.4 to 1.95 V
   * - pre_n
     - in
     - bitline precharge and equalise, on while low
   * - wl_en
     - in
     - row enable, delayed by ten delay cells and a buffer in the decoder
   * - rd
     - in
     - read; with a code other than 000 it turns the wordline rail's header off
   * - sae
     - in
     - sense amplifier enable, high to latch
   * - wr_en
     - in
     - write driver enable
   * - col_sel0, col_sel1
     - in
     - column select, col_sel0 picks the even column of each bit
   * - a1 to a4
     - in
     - row address
   * - d0 to d7
     - in
     - write data
   * - code0 to code2
     - in
     - underdrive code, static, 011 by default
   * - q0 to q7
     - out
     - sense amplifier outputs: in a read, valid from the latch's firing to E3; in a write they
       follow the data lines, and so the data written

sram_seq (rtl/sram_seq.sv) drives every input of sram_core except code[2:0].

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - Port
     - Dir
     - Function
   * - clk4
     - in
     - four times the access rate
   * - rst_n
     - in
     - asynchronous reset, active low, held for at least two rising edges of clk4
   * - cs, we
     - in
     - request and write enable, sampled at E0
   * - addr[4:0]
     - in
     - word address; addr[0] selects the column, addr[4:1] the row
   * - din[7:0]
     - in
     - write data, sampled at E0
   * - q[7:0]
     - in
     - from sram_core
   * - pre_n, wl_en, rd, sae, wr_en, col_sel[1:0], a[4:1], d[7:0]
     - out
     - to sram_core
   * - dout[7:0]
     - out
     - read data, captured from q at E3
   * - ready
     - out
     - high when cs will be taken at the next rising edge
   * - valid
     - out
     - dout holds the data of the last read

Timing
------

An idle sequencer takes cs at a rising clk4 edge at which ready is high, and that edge is E0. The
next request can be taken at the fourth edge after it.

===== ================================================== ==================================================
Edge  Read                                               Write
===== ================================================== ==================================================
E0    a and col_sel set, pre_n, rd, wl_en and sae high   a, col_sel and d set, pre_n stays low
E1    wl_en low                                          pre_n, wl_en and wr_en high
E2                                                       wl_en low
E3    dout captured from q, then sae, rd and pre_n low   wr_en and pre_n low
===== ================================================== ==================================================

The drawing below follows the edge table. The wordline inside the macro and q are sketched, not
to scale.

.. code-block:: text

   Read
                     E0        E1        E2        E3        E0
   clk4            __|‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____
   a, col_sel      ==X=======================================X=========
   pre_n, rd       __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________
   wl_en           __|‾‾‾‾‾‾‾‾‾|_______________________________________
   wl (inside)     ______|‾|___________________________________________
   sae             __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________
   q (read of 0)   ‾‾‾‾‾‾‾‾|________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   dout            ================================X===================

   Write
                     E0        E1        E2        E3        E0
   clk4            __|‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____|‾‾‾‾|____
   a, col_sel, d   ==X=======================================X=========
   pre_n, wr_en    ____________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________
   wl_en           ____________|‾‾‾‾‾‾‾‾‾|_____________________________
   wl (inside)     ________________|‾‾‾‾‾‾‾‾‾|_________________________

A read wordline is closed by the replica column once its bitline has tripped the detector, 0.22 ns
after it opens at tt and 0.55 ns at ss_cold, -20 C and 1.4 V (slice_read, sign-off run of commit
c8b6e99), so it does not follow wl_en down, and the sense amplifiers fire once
the row has closed, while sae is high. A write keeps the whole wl_en window. The timing that the
chip must hold is:

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Requirement
     - Value
   * - a, col_sel, pre_n, rd and sae settled after wl_en at the macro pins (read window)
     - within 0.180 ns (ff_hot, 1.95 V, -20 C: 0.180 ns in late_address, sign-off run of commit
       c8b6e99)
   * - q valid after E0 (read access)
     - within 6 ns, captured at E3, 15 ns after E0
   * - rst_n low
     - at least two rising edges of clk4

The read window is the time from wl_en at the pin to the decoder's gated row enable, less the
longest line path that the replica column races, all at 50% of VDD: a1 to its predecode line, rd
to the header's gate, and a3 to its pb line less the pg line's rise after the enable. The pb lines
follow a3 and a4, not the enable, so each must be up when the enable opens the row; that path is
the longest at every corner run. The window is 0.182 ns at ff_hot and 85 C, 0.750 ns at ss_cold
and -20 C and 0.650 ns at 85 C (late_address, whole macro, sign-off run of commit c8b6e99). In the
same bench a3 and a4 late by it read no bit wrong at those corners.

Operating conditions
--------------------

The five corners of the sign-off configuration are below. A row can move supply or temperature
from its corner's values, as the results table says.

======== ======= ====== ====== ===============
Corner   Process VDD    Temp   Wire R and C
======== ======= ====== ====== ===============
tt       tt      1.8 V  27 C   nominal
ss_cold  ss      1.4 V  -20 C  high
ff_hot   ff      1.95 V 85 C   low
sf_cold  sf      1.4 V  -20 C  nominal
fs_hot   fs      1.4 V  85 C   nominal
======== ======= ====== ====== ===============

Mismatch rows draw 30 samples a corner with a fixed seed. The column slice is drawn, and
extracted rows simulate its extracted netlist with the schematic control, decoder and other
columns as loads. Schematic rows use schematics with estimated wire loads.

Results
-------

Every figure comes from one run of .ci/run on a clean clone of commit c8b6e99: `signoff run
signoff/sram.toml` and, for slice_split, `signoff run signoff/slice.toml` (SIGNOFF PASS). The
verdict of sram.toml was SIGNOFF OPEN, on the pending underdrive_level_011 alone. The plots below
marked as sign-off plots are drawn from the same run's folder. The sign-off report marks every
transistor row "on the schematic". The Netlist column here gives the netlist that each bench
simulates.

.. list-table::
   :header-rows: 1
   :widths: 20 11 11 22 8 10 8 10

   * - Row
     - Figure
     - Limit
     - Corner and conditions
     - Samples
     - Netlist
     - Run
     - Status
   * - pattern_typical
     - 0 bit errors
     - 0
     - tt, 1.8 V
     - nominal
     - schematic
     - c8b6e99
     - met
   * - pattern_corners
     - 0 bit errors
     - 0
     - five corners at 1.4 V
     - nominal
     - schematic
     - c8b6e99
     - met
   * - pattern_low_supply (stretch)
     - 0 bit errors
     - 0
     - sf_cold and fs_hot at 1.3 V
     - nominal
     - schematic
     - c8b6e99
     - met
   * - read_access
     - 5.47 ns
     - at most 6 ns
     - ss_cold, -20 C, 1.4 V
     - nominal
     - extracted
     - c8b6e99
     - met
   * - bitline_split
     - 264 mV
     - at least 0
     - fs_hot, 85 C, 1.4 V
     - nominal
     - extracted
     - c8b6e99
     - met
   * - sa_offset_sigma (stretch)
     - 10.2 mV
     - at most 25 mV
     - ss_cold, inputs at each corner's common mode
     - 30
     - schematic
     - c8b6e99
     - met
   * - split over offset sigma (goal)
     - 25.9
     - at least 6
     - worst split over worst sigma
     - 30
     - extracted over schematic
     - c8b6e99
     - met
   * - read_snm
     - 358 mV
     - at least 90 mV
     - sf_cold, 85 C, 1.4 V, worst sample
     - 30
     - schematic
     - c8b6e99
     - met
   * - snm_gain
     - 50.2 mV
     - at least 30 mV
     - sf_cold, -20 C, 1.4 V, mean
     - 30
     - schematic
     - c8b6e99
     - met
   * - write_margin
     - 285 mV
     - at least 120 mV
     - fs_hot, -20 C, 1.4 V, worst sample
     - 30
     - schematic
     - c8b6e99
     - met
   * - read_energy
     - 2.99 pJ
     - at most 3 pJ
     - tt, 1.8 V, 27 C, mean of 32 reads of consecutive words
     - nominal
     - schematic
     - c8b6e99
     - met
   * - standby_leakage (stretch)
     - 86.6 nA
     - at most 500 nA
     - ff_hot, 1.95 V, 85 C
     - nominal
     - schematic
     - c8b6e99
     - met
   * - half_select (own)
     - 285 mV
     - above 0
     - sf_cold, 85 C, 1.4 V, worst sample
     - 30
     - schematic
     - c8b6e99
     - met
   * - half_select_tail (own goal)
     - 250 mV
     - above 0
     - mean less 4.5 sigma
     - 30
     - schematic
     - c8b6e99
     - met
   * - unique_errors (own)
     - 0 bit errors
     - 0
     - tt
     - nominal
     - schematic
     - c8b6e99
     - met
   * - code_split (own)
     - 256 mV
     - at least 72 mV
     - code 111, fs_hot, 1.4 V
     - nominal
     - extracted
     - c8b6e99
     - met
   * - code_access (own)
     - 5.78 ns
     - at most 6 ns
     - code 111, ss_cold, 1.4 V
     - nominal
     - extracted
     - c8b6e99
     - met
   * - split_hot_cold (own)
     - 264 mV
     - at least 240 mV
     - fs_hot, 85 C, 1.4 V
     - nominal
     - extracted
     - c8b6e99
     - met
   * - weak_pass_split (own)
     - 267 mV
     - at least 72 mV
     - ss_cold, pass gate 3 sigma weak
     - nominal
     - schematic
     - c8b6e99
     - met
   * - reset_overlap (own)
     - 0.0016 VDD
     - at most 0.1 VDD
     - ff_hot
     - nominal
     - extracted
     - c8b6e99
     - met
   * - underdrive_level_011 (own)
     - 0.787 to 0.831 VDD
     - 0.79 to 0.82 VDD
     - ff_hot low, sf_cold high
     - nominal
     - schematic
     - c8b6e99
     - missed, out of reach
   * - underdrive_monotonic (own)
     - 1
     - 1
     - five corners
     - nominal
     - schematic
     - c8b6e99
     - met
   * - wordline_rise (own)
     - 0.150 ns
     - at most 0.4 ns
     - code 011, sf_cold
     - nominal
     - schematic
     - c8b6e99
     - met
   * - wordline_rise_111 (own)
     - 0.228 ns
     - at most 0.4 ns
     - code 111, sf_cold
     - nominal
     - schematic
     - c8b6e99
     - met
   * - write_skew (own)
     - 0 bit errors
     - 0
     - five corners
     - nominal
     - extracted
     - c8b6e99
     - met
   * - late_read_errors (own)
     - 0 bit errors
     - 0
     - ff_hot, 1.95 V, -20 and 85 C
     - nominal
     - extracted
     - c8b6e99
     - met
   * - late_read_split and late_read_split_high (own)
     - 0.951 to 1.005 of on time
     - 0.9 to 1.1
     - ff_hot, 1.95 V
     - nominal
     - extracted
     - c8b6e99
     - met
   * - late_address_errors (own)
     - 0 bit errors
     - 0
     - ss_cold and ff_hot, -20 and 85 C, whole macro, a3 and a4 late by the read window
     - nominal
     - schematic
     - c8b6e99
     - met
   * - write_margin_fast_cold (own)
     - 755 mV
     - at least 120 mV
     - ff, -20 C, 1.95 V, worst sample
     - 30
     - schematic
     - c8b6e99
     - met
   * - slice_split (slice.toml, own)
     - 255 mV
     - at least 72 mV
     - ss_cold, the drawn slice alone
     - nominal
     - extracted
     - c8b6e99
     - met
   * - model_agreement
     - 0.54%
     - at most 15%
     - fs_hot (0.003 to 0.46% elsewhere)
     - nominal
     - model against extracted
     - c8b6e99
     - met
   * - sequencer_bench
     - 0 failures
     - 0
     - untimed model, Icarus
     - none
     - RTL
     - c8b6e99
     - met
   * - sequencer_reset
     - 0 unknown outputs
     - 0
     - Icarus
     - none
     - RTL
     - c8b6e99
     - met
   * - flow_setup_slack
     - +0.060 ns
     - at least 0
     - slow Liberty corner, 5% derate
     - none
     - routed
     - c8b6e99
     - met
   * - flow_hold_slack
     - +0.089 ns
     - at least 0
     - fast Liberty corner, 5% derate
     - none
     - routed
     - c8b6e99
     - met
   * - flow_violations
     - 0
     - 0
     - routed sequencer
     - none
     - routed
     - c8b6e99
     - met
   * - launch_delay (own)
     - 1.642 ns
     - at most 1.7 ns
     - slowest clock to output, slow Liberty corner, 5% derate
     - none
     - routed
     - c8b6e99
     - met

The open items and their reasons are in signoff/pending. The code-011 level, out of its band by
up to 0.011 VDD at sf_cold, is the one miss that bears on a user of the macro.

.. figure:: datasheet_access.png

   Read access by corner (slice_read, extracted slice, code 011), at each corner's own supply and
   temperature and at 1.4 V at -20 and 85 C. Sign-off run of commit c8b6e99.

.. figure:: datasheet_margins.png

   Worst read SNM at code 011 and worst write margin against supply, five mismatch samples a point.
   make datasheet-sweeps on commit c8b6e99 at tt, sf_cold and fs_hot, not a sign-off run.

Both margins rise with the supply at every corner swept, so the 1.4 V rows bound them. The gain of
code 011 over code 000 does not. At sf_cold and -20 C its mean over the same five samples is
49.0 mV at 1.4 V and 35.5, 35.7 and 38.5 mV at 1.6, 1.8 and 1.95 V, while tt and fs_hot keep 83 to
110 mV. snm_gain judges the gain at 1.4 V alone (50.2 mV over 30 samples in the sign-off run of
commit c8b6e99), so no row bounds it at the higher supplies. The sweep did not run ss_cold or
ff_hot.

Underdrive codes
----------------

The code selects which of the three binary-weighted capacitors share the wordline rail's charge.
Each step lowers the level by 0.009 to 0.017 VDD. The step from 000 to 001 is 0.084 to 0.144 VDD,
because code 000 keeps the rail on the supply. The level is read as the driver turns off, so code
000 reads 0.911 to 0.973 VDD (underdrive, sign-off run of commit c8b6e99).

.. figure:: datasheet_wordline.png

   Wordline level over VDD against code at each corner's own supply and temperature (underdrive).
   The band is the underdrive_level_011 limit. Sign-off run of commit c8b6e99.

What each code costs and gains is below. The wordline level is from underdrive at tt, 1.8 V, with
the range over the five corners (sign-off run of commit c8b6e99). The read SNM is the mean of five
mismatch samples at 1.4 V from read_snm (make datasheet-sweeps on commit c8b6e99). Its rail feeds
no replica wordline, so its wordline sits a little above the underdrive bench's (0.840 against
0.823 VDD at ss, 1.4 V and -20 C on an earlier design, Runs at the crossings). The gain is over
code 000 in the same samples. Read energy was run at codes 011 and 000 alone (read_energy, tt, 1.8
V, 27 C, sign-off run of commit c8b6e99), and the other codes were not run.

.. list-table::
   :header-rows: 1
   :widths: 8 12 16 13 12 13 13 13

   * - Code
     - Wordline, tt (VDD)
     - Wordline, five corners (VDD)
     - Read SNM, tt (mV)
     - Gain, tt (mV)
     - Gain, sf_cold (mV)
     - Gain, fs_hot (mV)
     - Read energy, tt
   * - 000
     - 0.934
     - 0.911 to 0.973
     - 374 / 338
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 3.00 pJ
   * - 001
     - 0.837
     - 0.817 to 0.857
     - 448 / 414
     - 74 / 76
     - 38 / 61
     - 86 / 87
     - not run
   * - 010
     - 0.822
     - 0.802 to 0.844
     - 455 / 422
     - 81 / 84
     - 43 / 67
     - 93 / 94
     - not run
   * - 011
     - 0.807
     - 0.787 to 0.831
     - 462 / 429
     - 88 / 91
     - 49 / 74
     - 100 / 102
     - 2.99 pJ
   * - 100
     - 0.795
     - 0.775 to 0.821
     - 467 / 435
     - 94 / 97
     - 53 / 79
     - 104 / 108
     - not run
   * - 101
     - 0.781
     - 0.761 to 0.808
     - 474 / 442
     - 100 / 104
     - 59 / 85
     - 109 / 115
     - not run
   * - 110
     - 0.769
     - 0.749 to 0.797
     - 480 / 448
     - 106 / 110
     - 63 / 90
     - 113 / 122
     - not run
   * - 111
     - 0.757
     - 0.736 to 0.786
     - 486 / 454
     - 112 / 116
     - 68 / 96
     - 116 / 128
     - not run

SNM and gain are given at -20 / 85 C. Code 011 reads at 2.99 pJ against 3.00 pJ at code 000, so
the underdrive costs no read energy at tt, and it gains 88 to 102 mV of mean read SNM at tt and
fs_hot, but 49 mV at sf_cold and -20 C. We have not traced why the gain is smallest at that
corner. The lower wordline also slows the read: code_split is worst at code 111 (256 mV at
fs_hot, 1.4 V) and code_access at code 111 (5.78 ns at ss_cold, 1.4 V).

.. figure:: datasheet_snm_code.png

   Mean read SNM against code at 1.4 V, five mismatch samples a point. make datasheet-sweeps on
   commit c8b6e99 at tt, sf_cold and fs_hot, not a sign-off run.

Read energy
-----------

Each block has its own supply in read_energy, and each part of the decoder its own, at tt, 1.8 V
and 27 C (sign-off run of commit c8b6e99). The targets are the plan's. Each figure is the mean of
32 reads of consecutive words, 0 to 31, each counted from its E0 to the next read's E0. In that
sequence every second read keeps the row of the read before it, and a read that changes more
address lines takes more, so random or worst-case addresses cost more a read than these figures.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Energy a read
     - Target
   * - Control buffers
     - 0.57 pJ
     - 0.55 pJ
   * - Decoder, underdrive and replica timing
     - 1.26 pJ
     - 1.0 pJ
   * - of which predecode
     - 0.19 pJ
     -
   * - of which gated predecode and row enable
     - 0.37 pJ
     -
   * - of which row gates
     - 0.10 pJ
     -
   * - of which replica timing
     - 0.28 pJ
     -
   * - of which underdrive
     - 0.32 pJ
     -
   * - Array and replica column
     - 0.67 pJ
     - 0.5 pJ
   * - Bit slices
     - 0.49 pJ
     - 0.5 pJ
   * - Total at code 011
     - 2.99 pJ
     - 2.55 pJ (limit 3 pJ)
   * - Total at code 000
     - 3.00 pJ
     -

The replica column closes the read wordline 0.22 ns after it opens at tt, and the bitline falls 0.72
V by then (slice_read, same run). The read meets its limit by 0.007 pJ. The decoder and the array
stay above their targets, and Design failures (Read energy over the limit) gives the nine attempts
behind the figure.

.. figure:: datasheet_energy.png

   Read energy by block and the totals at codes 011 and 000 (read_energy, tt, 1.8 V, 27 C).
   Sign-off run of commit c8b6e99.

Layout
------

The column slice is drawn (Column slice layout). The picture below comes from `make plots`.

.. figure:: slice.png

   The column slice, turned on its side, with the sense amplifier on the left.

Stability and start-up
----------------------

No stability or start-up row applies to the macro, because it has no linear feedback amplifier
and no self-biased block. We checked each block that has feedback:

- The bitcell is a pair of cross-coupled inverters, and the sense amplifier is a cross-coupled
  latch whose tail is switched by sae.
- The row decoder holds rd_hold in a latch of a NAND and a row gate cell, and sram_seq is
  flip-flops. The replica path closes on itself once a read: trip lowers rwl, and rbl stays down
  until precharge returns, so trip and done stay high and the path cannot ring.

Each of these loops has a loop gain above one at its metastable point and is meant to regenerate
to a rail. The questions for them are which way they resolve and how far a disturbance must go to
flip them, which read_snm, write_margin, half_select, sa_offset and the flow's timing answer. A
regenerative loop has no operating point whose phase margin could be lost.

Every bias point is set by a supply or a clocked node. Precharge holds the bitlines and data lines
at VDD while pre_n is low, the sense amplifier draws current only while its tails fire (sae and done high), and the
header ties the wordline rail to VDD whenever rd is low. During a read the rail floats, and its
level is set by the charge shared with the code's capacitors, which the header restores before
the next read. There is no current mirror, reference or bias loop that could rest at zero
current. At power-up the cells hold unknown data until written, and the decoder's latches settle
once reset has brought wl_en and rd low.
