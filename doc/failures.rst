Design failures
===============

Each note gives what failed, its cause and the fix. The runs named are the block benches of the
first cut, at the corner given, on the schematic.

Sense amplifier too slow at ss_cold
-----------------------------------

The planned latch (NMOS 1.5/0.5, PMOS 1.0/0.5) let q move 0.65 ns after sae for a 72 mV split at
ss_cold, against 0.5 ns. The long PMOS recovered the winning node slowly at 1.4 V. We moved to
short PMOS (L = 0.15) and NMOS of L = 0.3. The PMOS are off in early regeneration, so their
mismatch matters little. NMOS 4.0/0.3 gave an offset sigma near 5 mV (sa_offset, 30 samples,
every corner), and the latch was later halved for read energy (see below).

Systematic offset from the output inverter
------------------------------------------

A single output inverter on one latch node, driving 5 fF against an unloaded dummy, gave -2.7 mV of
offset at tt through Miller coupling. q now comes through two inverters with a small first stage,
and the other node carries an identical chain, which brings the nominal offset to 0.01 mV.

Wordline driver too weak at code 111
------------------------------------

At ss_cold and code 111 the rail sits near 1.02 V, so the driver PMOS has little gate drive. A
10 um driver gave a 0.52 ns rise against 0.4 ns, and a 12 um driver (six fingers) gave 0.30 ns
(underdrive, ss_cold).

That 0.30 ns leaned on a race. The legs were still sharing when the wordline rose, so the driver
saw the rail near VDD for the first half of the edge. Once the read pulse moved the header and the
legs about 1 ns ahead of the row gates at ss_cold, the same driver took 1.2 to 1.6 ns at ss_cold.
Its n-well sat at VDD, 0.4 V above its source. The well now sits on vwl, which brought the rise to 0.47 ns at ss_cold and 0.65 ns at
sf_cold, and a 20 um driver (ten fingers) gives 0.26 ns and 0.33 ns (underdrive, five corners, run
of 2026-12-24 on commit 492d10f).

Butterfly trace lags a fast forcing ramp
----------------------------------------

read_snm traces each half by forcing one storage node with a ramp. With a 4 ns ramp the cell
nodes lagged and the SNM read 17 mV high. The ramp is now 8 ns, which still ends within 10 ns of
the wordline settling. A 12 ns ramp reads 8 mV lower again, so the figure is still a few mV above a
static trace.

A pattern deck with no measure ran no analysis
----------------------------------------------

ngspice in batch mode runs nothing when a deck has neither a measure nor a print, and the pattern
deck's only figure came from Icarus. The deck now measures the supply charge over the 128
accesses and prints the energy per access.

Read energy over the limit
--------------------------

The first cut drew 5.39 pJ a read at tt, 1.8 V and 27 C (read_energy), against 3 pJ. A run with
a separate supply for each block put 1.50 pJ in the control buffers, 1.62 pJ in the row decoder
and underdrive, 1.10 pJ in the array and 1.19 pJ in the bit slices (mux, data lines, sense
amplifiers). The array matches its budget because the bitlines swing fully, as planned. The
periphery is about four times its budget of 1 pJ.

- Attempt 1 halved the buffers, the inverters and the sense amplifier latch (NMOS 1.5/0.3, PMOS
  1.5/0.15, tail 3.0). The read took 4.36 pJ and the offset sigma rose to 9.8 mV, but the code-111
  wordline at ss_cold slowed from 0.30 ns to 0.51 ns, because the predecode lines lost drive.
- Attempt 2 kept the full inverter and put minimum inverters in the two delay chains of the
  decoder. The code-111 rise got worse still (0.63 ns), so both inverter changes were undone.

The design keeps the halved buffers and sense amplifier. The rest of the gap is in the bitline
and data-line swing, which only a shorter wordline pulse or a sense timer can cut, and in the
decoder's delay and hold chains.

- Attempt 3 ended each read with the replica row, put minimum delay cells in every chain of the
  decoder, and sized precharge, the mux legs, the sense amplifier, the header and the leg gating
  for a limited split. The read took 4.15 pJ at tt (read_energy, 2026-12-24): 0.91 pJ in the
  control buffers, 1.59 pJ in the decoder and underdrive, 0.89 pJ in the array and 0.76 pJ in the
  bit slices, and 3.96 pJ at code 000. A first run read 6.04 pJ, because the replica cells had
  their bitlines on VDD and drew a read current of about 1 mA while the replica row was up. Their
  bitlines now float.

The wordline is up about 0.6 ns at tt, set by the loop from the row enable through the replica and
back, while the cell pulls its bitline at about 3 V/ns, so the bitlines and data lines still swing
about 1.6 V. The array and bit slices sit near 0.9 and 0.8 pJ against 0.28 and 0.45 pJ. The
decoder pays for two rows a read, the selected one and the replica, each with a 20 um driver that
code 111 at ss_cold needs. A 3 pJ read needs the bitline swing cut to a few hundred mV at tt, so
the wordline must close about 0.15 ns after it opens, which no loop through the predecoder can do.
A replica bitline discharged by several cells, which closes the row and fires sae once it has
fallen a set fraction, is the next step, with a lighter replica row. The row stays open with the
best figure, 4.15 pJ.

The replica-timed read took three more attempts, each at tt, 1.8 V and 27 C:

- Attempt 4, the first cut of the replica column (Bitlines still swinging with the replica
  column): 4.36 pJ (read_energy on the tree of commit 8b75c88).
- Attempt 5, the gates of the close loop sized for energy, a row gate cell and a light rwl: 3.36 pJ
  on a deck cut to four reads (tree of commit 728b857).
- Attempt 6, the underdrive sized for energy, with a 2/2 reservoir beside the drivers' wells in
  place of 5/5, leg units of 1/1.1 and minimum gates in its logic: 3.17 pJ on the cut deck (tree
  of commit 166be28), and 3.16 pJ from the whole deck in the sign-off run of commit b4daad2.

Scratch runs of the cut deck with six active replica cells, or with smaller gates in the close
loop, saved 0.01 to 0.04 pJ each and were not kept. Three active cells in place of four, which
split_hot_cold needs (Split at fs and 85 C under split_hot_cold), added 0.05 pJ. In the sign-off
run of commit d568144 the read takes 3.21 pJ at code 011 and 3.23 pJ at code 000, against the
plan's targets:

.. list-table::
   :header-rows: 1

   * - Block
     - Energy a read
     - Target
   * - Control buffers
     - 0.80 pJ
     - 0.55 pJ
   * - Decoder, underdrive and replica timing
     - 1.23 pJ: predecode 0.19, gated predecode and row enable 0.33, row gates 0.10, replica
       timing 0.29, underdrive 0.32 pJ
     - 1.0 pJ
   * - Array and replica column
     - 0.65 pJ
     - 0.5 pJ
   * - Bit slices
     - 0.53 pJ
     - 0.5 pJ
   * - Total
     - 3.21 pJ
     - 2.55 pJ (limit 3 pJ)

Every block was over its target. The bitlines still swing about 0.7 V at tt: trip crosses half
the supply about 0.16 ns after rwl rises, and the close loop from trip through the pb lines, the
row gates and the drivers' pull-downs takes another 0.17 ns, while the cell pulls its bitline at
about 3 V/ns (slice_read at tt, signoff sim on commit b4daad2 with three active cells). The close
loop sets most of that swing, and shortening it costs split at fs and 85 C unless the replica
column tracks the cell more closely (Split at fs and 85 C under split_hot_cold). The rest of the
gap was in the control lines. Estimated from gate and wire capacitance, the column selects
switched about 90 fF a read, because every read in read_energy changes col_sel and each select
line also drove the write legs' gates, and the two pre_n lines carried about 110 fF.

Three more attempts followed, each run at tt, 1.8 V and 27 C:

- Attempt 7 opened the write legs only in a write, from a write select that is col_sel and
  wr_en, so a read that changes column leaves the write legs' gates and their line still. The
  read legs follow col_sel through one inverter. wl_en, rd and sae now go without a buffer to the
  one gate that each meets, where a buffer had switched about 9 fF of its own a read. The control
  buffers fell from 0.80 to 0.59 pJ and the read to 3.01 pJ (read_energy, signoff sim on commit
  3daf0d0), against an estimate of 0.1 pJ for the write legs alone.
- Attempt 8 narrowed the precharge pair of the bitlines and the data lines from 1.0 to 0.64 um.
  The read took 2.95 pJ (read_energy, signoff sim on commit b103251), and a bitline written to
  0 V was back at VDD - 50 mV in 1.05 ns at ss, -20 C and 1.4 V (a scratch transient of the cell
  on sixteen cells and 12.5 fF of wire). The sign-off run of that commit (fbd9f77, SIGNOFF FAIL)
  found snm_gain at 19.1 mV at sf_cold, -20 C and 1.4 V, against at least 30 mV and 50.2 mV
  before. read_snm holds the bitlines at VDD through the precharge pairs, so a narrower pair lets
  them sag under the read current, more under the full-swing wordline than at code 011. That is
  the likely cause, and it was not traced further. The bitline pair went back to 1.0 um.
- Attempt 9 keeps the bitline pair at 1.0 um and narrows the data-line pair alone, a cell of its
  own (dl_precharge), drawn by the same layout procedure with the width as its parameter. done,
  the nor of rbl and rwl, gets a cell of its own too (done_gate): its rbl input has a 2.0 um pfet
  and a 0.42 um nfet in place of nor2's 3.0 and 1.5 um, since rbl swings fully every read, and its
  rwl input keeps nor2's sizes. In scratch runs (signoff sim) the read took 2.98 pJ with the done
  gate, and the split at fs, 85 C and 1.4 V fell from 274 to 262 mV, because the lighter rbl
  trips earlier. The narrower data-line pair saved about 0.02 pJ more.

Two changes were tried on scratch trees and dropped:

- The done gate with a 0.42 um nfet on rwl as well took the read to 2.91 pJ, but rwl then rose
  ahead of the wordline and the split at fs, 85 C and 1.4 V fell to 235 mV (slice_read, signoff
  sim), under the 240 mV of split_hot_cold.
- Closing the row through the gated pg lines rather than the pb lines would leave the pb lines
  still in a read. Each pg line then rises through a nor2's series pull-up into four strong
  row-gate inputs, while rwl's copy of that stage drives one gate. At tt the replica tripped
  before the selected pg line had risen, and no wordline opened (slice_read at tt, signoff sim,
  a scratch tree from commit 3daf0d0). Matching rwl's stage to the real line's load would have
  cost back most of the saving.

In the sign-off run of commit 08dc598 the read took 2.96 pJ at code 011 and 3.00 pJ at code
000, and the row was met. The four delay cells that the read window took later (Read window left
out a3 and a4) raised it to 2.99 pJ in the sign-off run of commit c8b6e99. The figures of the
08dc598 run by block:

.. list-table::
   :header-rows: 1

   * - Block
     - Energy a read
     - Target
   * - Control buffers
     - 0.57 pJ
     - 0.55 pJ
   * - Decoder, underdrive and replica timing
     - 1.24 pJ: predecode 0.18, gated predecode and row enable 0.34, row gates 0.10, replica
       timing 0.29, underdrive 0.32 pJ
     - 1.0 pJ
   * - Array and replica column
     - 0.66 pJ
     - 0.5 pJ
   * - Bit slices
     - 0.49 pJ
     - 0.5 pJ
   * - Total
     - 2.96 pJ
     - 2.55 pJ (limit 3 pJ)

The margin is 0.04 pJ. The split at fs, 85 C and 1.4 V, which the lighter rbl cut to 264 mV in the
same run, keeps 24 mV above split_hot_cold. The decoder and the array stay above their shares: the
close loop and rbl's full swing cost split at fs if they are cut further.

Bitlines still swinging with the replica column
-----------------------------------------------

The first cut of the replica-timed read fired the latch tails two gates after the detector and
closed the row through the pb predecode lines, with the decoder's gates as they were. At tt the
wordline stayed up 0.45 ns, the bitline fell 1.19 V and the read took 4.36 pJ (slice_read and
read_energy at tt, signoff sim on the tree of commit 8b75c88). The detector took 0.11 ns to lift
done into five pb gates and two sense gates, and the 2 um pull-up of the row gate took 0.12 ns to
lift the 20 um driver's input, so the row closed 0.24 ns after done.

- The pb lines now answer to trip, a detector output with no other load, and the row gates are a
  cell of their own whose pb input has a 4 um pull-up. The driver's pull-down is 3 um.
- Every other gate is sized for energy (nand2 1/1, inverter 2/1, buffer 0.5/0.42 into 2/1).
- rwl carries only its four replica cells (three since Split at fs and 85 C under split_hot_cold)
  and the done gate, from a small inverter on vwl.
- The sense amplifiers fire on done, which rises once rbl has tripped and rwl is down again, so
  the latch reads a closed row.

The wordline is now up 0.22 ns at tt, the bitline falls 0.80 V, and the read took 3.36 pJ in a
scratch ngspice run of read_energy cut to four reads, on the tree of commit 728b857 (the same cut
deck read 4.28 pJ on the first cut, against 4.36 pJ from the full deck).

The data lines share charge with the bitlines
---------------------------------------------

Once the row closes, the data line and the bitline of the selected column meet through the mux
leg, so the split at the latch is about C_bl/(C_bl + C_dl), near 0.6, of the bitline's fall,
and no later fire recovers the rest. Two more delay cells before the sense gates moved the split
at sf_cold and -20 C from 231 to 242 mV, and four to 248 mV, against a bitline fall of 429 mV
(scratch slice_read runs on the extracted slice, tree of commit f0a75ad with four active replica
cells). They cost 0.15 ns of access at ss_cold, where code 111 read in 5.80 ns against 6 ns
(code_sweep, signoff sim on the tree of commit a56ca59), so the sense gates follow done directly
and the replica column sets the split.

Read window after the energy sizing
-----------------------------------

Smaller gates slowed rd's path to the header's gate more than wl_en's path to the row gates. With
four delay cells on wl_en, write_skew measured a read window of 0.047 ns at ff_hot and -20 C and
0.050 ns at 85 C (signoff sim on the tree of commit 728b857), under the 0.10 ns by which the routed
sequencer's read lines trail wl_en at the fast Liberty corner. rd now reaches rd_hold through an
inverter and the strong input of a row gate cell, and wl_en passes six delay cells, which opened
the window to 0.12 ns at ff, 1.95 V and -20 C in a scratch run of slice_read.

Read window left out a3 and a4
------------------------------

The read window counted two line paths, a1 to its predecode line and rd to the header's gate, and
the datasheet and the flow held a, col_sel, pre_n, rd and sae to it. The pb lines follow a3 and a4
and are not gated by en_row, so each must be up when en_row raises the pg line and the replica row
opens. A pb line still rising as the replica ran left the selected row a short pulse or none.
write_skew's late read moved only a1, so no bench had a pb line late. late_address reads words 30,
0, 30, 2 and 0 with a3 and a4 late by the window. On commit bbbf9f0 (signoff sim) it read 24 bits
wrong at ff, 1.95 V and -20 C (window 0.144 ns), 8 at 85 C (0.159 ns) and 8 at ss_cold and -20 C
(0.486 ns), and wl0 peaked at 0.01 VDD in the late read of word 0. Through the address inverter, a
nand2 and nor2's series pull-up into its line and four row gates, a3 to pb0 took 0.311 ns at ff,
1.95 V and -20 C and 0.778 ns at ss_cold in the same runs, against 0.115 and 0.292 ns from a1 to
pa0.

Tried and left out, each in signoff sim on a scratch tree:

- The pb lines gated by en_row as well, a nand2 ahead of nor2 (pull-up 6 and 4 um). The row then
  opens on nor2's rise into the heavy line, which the replica row, opening through light gates,
  ran ahead of: 230 mV of split at fs, 85 C and 1.4 V against 240 mV, at 2.985 pJ.
- The pg lines left to the address and the pb lines gated by en_row, with the replica's pb gate a
  scaled copy driving the same share of a pb line's load. A half copy with three active cells
  read 3.134 pJ and 5.76 ns at ss_cold; a quarter copy with four cells 2.993 pJ and 249 mV at
  fs_hot, and with three cells 3.039 pJ and 280 mV. Once the replica tracked the gated rise, the
  pulse at tt grew for a given split at fs_hot, and the read energy stayed at or over its limit.

wl_en now passes ten delay cells before the enable buffer, not six, and nor2's input on the pb_n
side (PA, at the supply end of the stack) is 6 um, not 3, with the input on trip unchanged, which
takes a3 to pb0 to 0.274 ns at ff, -20 C. The window counts a3 to its pb line less the pg line's
rise after en_row, and is 0.180 ns at ff, 1.95 V and -20 C, 0.182 ns at 85 C and 0.750 and
0.650 ns at ss_cold, -20 and 85 C; late_address reads no bit wrong with a3 and a4 late by it
(sign-off run of commit c8b6e99). The cells cost 0.32 ns of read access at ss_cold (5.47 ns),
0.31 ns of code_access at code 111 (5.78 ns against 6 ns) and 0.02 pJ of read energy (2.99 pJ
against 3 pJ).

Split at fs and 85 C under split_hot_cold
-----------------------------------------

The sign-off run of commit b4daad2 read a split of 238.7 mV at the latch inputs at fs, 85 C and
1.4 V, against the 240 mV of split_hot_cold, with four active replica cells. The cell is slowest
there: its bitline fell 288 mV before the row closed, against 417 mV at tt at the same supply and
temperature. With four cells rbl falls fast, so trip crosses half the supply only once rbl is down
to 0.05 to 0.28 V, and most of the time from rwl to the close is gate delay, which does not slow
with the cells' nfets. The energy sizing of the gates and the underdrive had taken the rest of the
margin.

Three active cells make rbl take a third longer to fall, so the cells' own current sets more of the
loop. In slice_read on commit b4daad2 with that change, the split at fs, 85 C and 1.4 V rose to
273.3 mV, at tt and 1.8 V from 444 to 480 mV, and the read energy by 0.05 pJ (read_energy at tt).
The sense amplifier's offset bench now centres its inputs at the common modes of that read. A
detector that trips higher on rbl, with fewer cells, would track the cell more closely still; it
has not been tried. The done gate later took the split there to 264 mV (Read energy over the
limit, attempt 9).

Reset at the first clock edge turned precharge on under a raised wordline
-------------------------------------------------------------------------

sram_seq returned pre_n and rd to idle at the first clk4 edge of a reset. slice_read resets 2.3 ns
into a read and into a write, 0.2 ns before an edge, and found the wordline still at its full
level (reset_wl_ratio 1.0 at tt, 1.4 V) when precharge came back on, because the decoder delays
the fall of the wordline by about 0.7 ns. pre_n and rd now return at the second edge of a reset,
a full period after wl_en falls, and the same bench reads 0.001 at ss_cold and 1.4 V. A reset must therefore
last two rising clk4 edges.

Macro lines late from the routed sequencer
------------------------------------------

At 200 MHz the flow first measured the macro lines 2.07 ns after the clock at their flops, at the
slow Liberty corner (ss, -40 C, 1.40 V) with the 5% derate, against the 1.6 ns that the transistor
benches allow. Each line went through the kit's port buffer (0.49 ns), and clock tree leaves of up
to twelve flops gave a 0.35 to 0.4 ns clock edge, which slows every flop. The lines now leave their
flops unbuffered, the clock leaves drive five flops at most, and repair sizes the line flops
against the bound, which brings the synchronous lines to 1.53 to 1.58 ns (flow on commit
2dcd8a6). wl_en, sae and wr_en stay at 1.62 to 1.64 ns, because they clear at once on reset and
no reset flop that synthesis maps is faster into 20 fF (doc/model.rst, Sequencer timing), so
launch_delay and flow_setup_slack miss by 0.04 and 0.03 ns on them.

Underdrive bench ran faster than the sequencer
----------------------------------------------

The underdrive bench repeated a 5 ns access with rd low for 2 ns. The hold latch keeps the header
off until the row enable has fallen through four delay cells, so at ss_cold the 6 um header had
about 1 ns to restore the rail and the code-011 level read 0.73 VDD. The sequencer holds rd low
for 2.5 ns after E3 of a 10 ns read, and the bench now runs that access.

Read pulse from a fixed chain
-----------------------------

The first read pulse closed the row a delay cell and four gates after it opened, with a 14-stage
chain for codes 100 to 111. At ss_cold and 1.4 V the code-011 wordline was still rising when the
pulse ended, and the code-111 split (83 to 98 mV) stood barely above 72 mV. A replica row now ends
every read. It copies a real row's gated predecode stage, row gate, driver and sixteen cells, runs
from vwl, and opens only while rd_hold is high. The latch drops the row enable once the replica
crosses a delay cell's switching point, so the pulse follows the wordline at every code and
corner. A first replica gated its driver from a single NAND and ran ahead of the selected row by
the predecode stage, about 0.3 ns at ss_cold.

The replica loop is slow against the cell. At tt and 1.8 V the row enable falls about 0.5 ns
after it rises and the wordline is up for about 0.6 ns, while the cell pulls its bitline at about
3 V/ns, so the read still splits by 1.57 V (write_skew, tt, 1.8 V). The energy this costs is
given under read energy below.

Code-011 level outside its band
-------------------------------

underdrive_level_011 holds the code-011 level within 0.79 to 0.82 VDD across the corners. With the
read pulse the level is read as the driver turns off. The cold corners share less charge than the
hot ones, by about 0.035 to 0.04 VDD, which is wider than the 0.03 band, so no reservoir size
fits. The replica row draws a second wordline's charge from the rail. We recorded three attempts
(underdrive, five corners, 2026-12-24, each run in a copy of the run folder):

- MOS reservoir 5/5 and 12 um driver: 0.764 to 0.803 VDD.
- Reservoir and legs as MIM capacitors, reservoir 11 x 11 um: 0.772 to 0.802 VDD at tt, ss_cold
  and ff_hot. The spread stays, so it does not come from the MOS capacitors' threshold alone.
- Reservoir 8/5 and legs 1.5/2 a unit: 0.787 to 0.820 VDD at tt, ss_cold and ff_hot, for about
  0.06 pJ more a read.

The design kept the 5/5 MOS reservoir with the 20 um driver on a vwl well, at 0.783 (ff_hot) to
0.825 VDD (the cold corners) in the sign-off run of commit 424ac40. The underdrive has since been
sized for energy (Read energy over the limit, attempt 6), at 0.783 (ff_hot) to 0.828 VDD
(sf_cold) in the sign-off run of commit b4daad2. Three more attempts were run on that design, at
the five corners on 2026-12-25, and each is recorded with its patch and the run's values in
signoff/attempts/underdrive_level_011:

- Every charge-sharing capacitor doubled (reservoir 4/2, leg units 2/1.1): 0.765 to 0.811 VDD,
  the same spread of 0.046 VDD, so the selected wordline's share of the charge does not set it.
- The leg units as 2.1 x 2.1 um MIM capacitors: 0.770 to 0.805 VDD, a spread of 0.035 VDD.
- The legs and the reservoir as MIM capacitors: 0.772 to 0.807 VDD, a spread of 0.034 VDD.

The MOS legs account for about 0.01 VDD of the spread. The rest stays with linear capacitors, so
it comes from what the underdrive does not size: the selected wordline's pass gates and the
drivers' junctions on vwl. The row is out of reach (out_of_reach in signoff/sram.toml) and stays in
signoff/pending with its figure from the sign-off run, 0.787 (ff_hot) to 0.831 VDD (sf_cold,
commits 08dc598 and c8b6e99).

Sense amplifier offset at the slice's common mode
-------------------------------------------------

sa_offset centred its inputs 36 mV below VDD at every corner, as for a 72 mV split. slice_read shows
that the read pulse lets the bitlines split by 0.7 to 1.6 V before sae (nominal cell, code 011), not
by the few hundred mV the replica row aims at, so the latch inputs sit 320 to 780 mV below VDD at
sae. Centred there, the offset sigma over 30 samples misses the 25 mV bound at ss_cold and sf_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, temperature
     - Common mode below VDD
     - Offset sigma
   * - tt
     - 1.8 V, 27 C
     - 755 mV
     - 21.1 mV
   * - ss_cold
     - 1.4 V, -20 C
     - 395 mV
     - 33.5 mV
   * - ff_hot
     - 1.95 V, 85 C
     - 782 mV
     - 23.0 mV
   * - sf_cold
     - 1.4 V, -20 C
     - 677 mV
     - 99.3 mV
   * - fs_hot
     - 1.4 V, 85 C
     - 318 mV
     - 9.5 mV

The same samples at ss_cold read 10.1 mV when centred 36 mV below VDD. The offset is worst where
the PMOS are fast and the inputs lowest, which fits the latch PMOS pair conducting from the start
of regeneration once the inputs fall, so that its mismatch is no longer masked.

A latch PMOS pair of 1.5/0.5 in place of 1.5/0.15 did not help (36.1 mV at ss_cold and 103.3 mV
at sf_cold, sa_offset, 30 samples, 2026-12-24), so the PMOS pair's own mismatch is not the cause,
and the change was undone.

The fix is open. A read pulse that ends at the intended split keeps the inputs near VDD, where the
latch meets its budget. Until then the split at sae stays above six of these sigmas in every run
so far (335 mV at ss_cold and 1271 mV at sf_cold with a 3 sigma weak pass gate).

The replica-timed read closed it. The latch inputs now sit 90 to 215 mV below VDD when the tails
fire (slice_read on the extracted slice, tree of commit 728b857), and sa_offset centred there reads
12.6 mV at tt and 14.1 mV at sf_cold over ten samples (signoff sim on the tree of commit 4844b00).

Layout: implant necks that Magic passed
---------------------------------------

Magic's full rules passed the mux leg, but KLayout's deck found nsdm.2 (minimum n-implant width)
there. Magic had joined the n implant of the write nfets to that of the n-well tap with a thin
strip. A narrower tap keeps the two implants apart. The bitcell tap met the same problem twice: a
p tap butted against the vss diffusion of the bitcell above failed in the implants that Magic
writes to GDS, and once moved it left an n-implant neck of 0.325 um against 0.38 um. The p tap
now sits one diffusion space off the vss diffusion, and the n tap clear of the bitcell's n implant.

Layout: dummies tied to the rail are devices in LVS
---------------------------------------------------

The sense amplifier's first dummies had their gates on the rail and their outer diffusions on the
neighbouring matched device's net. LVS counted them as devices (14 nfets in the layout, 7 in the
schematic), since only a device whose gate, source and drain share one net is dropped. Each dummy
now has all three terminals on the net of the diffusion it ends (x, tail, dl, q, qn and their
mirrors), so it is off and the schematic stays as it is.

Layout: contact cuts across the bitcell edge
--------------------------------------------

The rows of the column are mirrored so that neighbours share the bitline and vss contacts, but
Magic refuses a contact cut that straddles two subcells. Each row has its own cut 0.085 um inside
its edge, next to its neighbour's, and the two rows share the diffusion, the metal1 pad and the via
stack. That costs about 0.3 um of cell height (2.70 um).

Layout: cells of the same name in the kit
-----------------------------------------

The kit's SRAM macros hold cells named write_driver and sense_amp on Magic's search path, so a
plain `load` read the kit's cell, and the saved cell kept its shapes and a property that makes
Magic write the kit's GDS in its place. The layout script searches only its working folder.

Split over offset sigma on the extracted slice
----------------------------------------------

The drawn bitline carries 12.5 fF of wire against the 9 fF estimate, so the read pulse leaves less
split. On the extracted slice the smallest split at sae is 511 mV (slice_read, ss_cold, -20 C,
1.4 V), against 700 mV on the schematic. sa_offset now centres its inputs at the extracted slice's
common mode, 655 mV below VDD at sf_cold, and reads 124 mV of sigma there (30 samples). The goal,
the smallest split over the largest sigma, falls to 4.12 against 6 (sign-off run of commit
00278c4).

At sf_cold, 1.4 V and -20 C the mux leg barely conducts with both lines near mid-rail: the write
nfet's source sits 0.75 V up, where body effect leaves it off, and the slow read pfet cuts off as
dl nears its threshold. In the bench dl falls only from 1.43 to 1.05 V in the 2.4 ns before sae,
against a bitline at 0.75 V, so the figure is set by how fast each leg leaks rather than by the
latch. The slice's own reads never bias the lines that way, because the reference line stays
within a few tens of mV of VDD.

- A pfet header that holds the latch PMOS off until sae (schematic, sa_offset at sf_cold, 30
  samples): 124.1 mV, unchanged, so the latch PMOS pair is not the cause.
- Read pfets of the mux leg at 1.0 um in place of 0.42 um (same run set): 118.8 mV.
- A latch PMOS pair of 1.5/0.5 (above, at the schematic slice's common mode): 103.3 mV.

None of the three reached the goal, and each was undone. The fix is the one that read energy needs:
a read pulse that ends at the intended split, which keeps both lines near VDD where the amplifier
reads about 10 mV.

On the extracted slice the common mode at sae is 625, 203, 639, 655 and 241 mV below VDD at tt,
ss_cold, ff_hot, sf_cold and fs_hot (slice_read), and sa_offset centred there reads 10.7, 10.6,
17.1, 124.2 and 9.6 mV of sigma (sign-off run of commit 00278c4).

The replica-timed read met the goal: the row closes a few hundred mV into the bitline's fall and
the amplifiers fire on the closed row, so the latch inputs stay near VDD. README (Results) gives
the split, the sigma and the goal from the sign-off run.

Timed model: q before sae at ff_hot
-----------------------------------

The first timed model took q from sae alone and read 3.94 ns at ff_hot against the extracted
slice's 3.29 ns, 19.5% long against the 15% that model_agreement allows (model_fit on commit
09d292a). At 1.95 V the read pulls dl far enough that the latch node follows it through the
isolation pfet while sae is still low, and the output stage turns q about 0.5 ns before sae. Runs
of the amplifier alone did not reproduce the turn, because it rests on the line's impedance. The
row run of model_fit, which carries the extracted slice with sae low, now times the turn at each
code, and the model takes the earlier of the turn and the latch. ff_hot then reads 1.9%
(doc/model.rst, Early output at ff_hot).

Sign-off run over 60 minutes
----------------------------

The whole `.ci/run` took 63.2 minutes on 8 cores (commit 09d292a) and 62 minutes on the landing of
commit 8f6c443, against 60. The deck logs showed where the time went.

- Each cell's start state was two .ic lines, on q and qb. ngspice clears the matrix row of every
  .ic node over every circuit node at each iteration of the transient's operating point, and the
  plain Newton iterations ran out before gmin stepping converged, so the operating point took
  about 28 s of every slice and macro run. The start states now set q alone, and the decks start
  with gmin stepping (noopiter). The slice deck's operating point fell from 34 to 13 s at tt, and
  every figure of code_sweep, slice_read and write_skew at tt stayed within 0.1%.
- Fixed steps finer than the signal needs: write_margin swept its bitline over 80 ns in steps of
  at most 20 ps, and sa_offset held 5 ps over each 8.6 ns bisection run. They now allow 50 ps and
  20 ps. The write margin moved by under 0.5 mV at 1.4 V and fell by 6 mV at ff, 1.95 V and -20 C,
  and the offset moved by under 0.1 mV (one sample at each of four corners). underdrive keeps its
  10 ps, because at 25 ps its rise times moved by 10%.
- One attempt did not hold. The bridges to the sequencer make ngspice lower trtol from 7 to 1 for
  the whole circuit, so the macro pattern deck takes 17,600 time steps, a quarter of them
  rejected. With trtol back at 7 the deck took about 8,000 steps and still passed at tt, but at
  sf_cold and 1.3 V it read 464 bit errors where trtol 1 reads none, so every deck keeps trtol at 1.
- Loads placed once with m, withdrawn. The underdrive deck's sixteen cells a row and the slice
  decks' like load columns were each placed once with m (commit fa345d2). At tt that cut
  underdrive from 265 to 46 s of CPU, slice_read from 330 to 131 s, write_skew from 710 to 382 s
  and code_sweep from 552 to 254 s, with no figure moving by more than 0.3% (`signoff sim` at tt
  on commit b4ebaa8 and on the change that became commit fa345d2). The specification's rule on
  netlists puts no m= on a subcircuit of the project's own, because ngspice can drop it without a
  word; nested subcircuits already showed the fault here ("Mismatch: 0 formal but 1 actual
  params" when m was passed to a column subcircuit). The decks place every cell again, one
  instance each. With the whole array as loads the `.ci/run` of commit beeb132 took 67 minutes
  (spec check 3289 s, faults 720 s) on a machine whose pattern runs took 1,100 to 1,300 s each
  against about 820 s on the day of commit fa345d2.
- Loads cut to what a deck drives. A cell whose wordline stays low holds its pass gates off and
  touches only its own column's bitlines, which no figure reads outside column 0 and bit 0's other
  mux leg. The slice decks raise rows 0 and 1 alone, so columns 2 to 15 of spice/array_loads.spice
  keep their precharge, their bitline wire and the cells of those two rows, and column 1 stays
  whole. The underdrive deck selects row 9 alone, which keeps its sixteen cells, and the other
  wordlines keep their wire. At tt against the whole loads (`signoff sim` on this change and on
  commit beeb132): slice_read access 4.1031 to 4.1032 ns and split 1308.8 to 1307.0 mV; code_sweep
  access within 0.01% and split within 0.4% at every code (714.3 to 717.0 mV at code 101);
  write_skew split_ratio_min 0.9961 to 0.9952; the level at code 011 0.80021 to 0.80029 VDD.
  reset_wl_ratio rose from 0.0057 to 0.0079 VDD, 4 mV, against a limit of 0.1. The load
  bitlines now carry the junctions of two cells rather than sixteen, so in a read they swing a
  little further and couple a little more into the raised wordline through its pass gates, which
  is where these small moves come from. The unselected level that the underdrive deck prints is
  now read on wordlines with wire alone, an upper bound.
- Cells at their metastable point. Without a start state the operating point left the underdrive
  deck's 256 load cells and every deck's sixteen replica cells at q = qb = 0.74 V at 1.8 V. Row 9's
  cells now store a checkerboard. Setting the replica cells to a stored state moved slice_read's
  access at -20 C from 4.4357 to 4.4364 ns and its split from 1027.8 to 1027.5 mV, and the
  underdrive levels by under 0.01% (at tt), so the decks leave the replica cells without one.
  The stored states of row 9 did move the underdrive rows at the cold corners: against the
  sign-off run of commit beeb132, the level at code 011 fell from 0.8250 to 0.8227 VDD at sf_cold
  and from 0.8247 to 0.8212 VDD at ss_cold, and wordline_rise at sf_cold rose from 0.148 to
  0.160 ns (sign-off run of commit d5ddd0f), since a pass gate whose inner node is low forms its
  channel as the wordline rises.
- The header fault (header_gate_polarity) was caught by snm_gain, so its check reran the 300
  read_snm samples, about 580 s on the four workers that a fault gets. It is now caught by
  underdrive_monotonic on five underdrive runs: at tt the level at code 000 falls to 0.52 VDD
  while the other codes stay at 0.92 to 0.95 VDD (`signoff sim` on a patched copy of commit
  b4ebaa8 with the m=16 underdrive deck). With row 9 alone loaded, the fault check of the sign-off
  run of commit d5ddd0f reads underdrive_monotonic 0 at all five corners.

With these changes the whole `.ci/run` took 35.8 minutes on a clean clone of commit fa345d2, and
the four faults 108 s of it; that run used the loads placed with m, withdrawn above. With the
loads cut to what each deck drives, it took 42.6 minutes on a clean clone of commit d5ddd0f (spec
check 2448 s, faults 94 s), on the slower machine of the 67-minute run. Against that run of commit
beeb132, bitline_split and split_hot_cold moved from 511.2 to 504.5 mV at ss_cold (so the split
goal from 4.12 to 4.06), reset_overlap from 0.0066 to 0.0093 VDD, weak_pass_split from 336.0 to
334.8 mV, late_read_split from 0.9974 to 0.9960 and model_agreement at fs_hot from 9.40 to
9.33%, besides the underdrive rows above. No other row's worst figure moved by more than 0.2%. Against the sign-off run of commit 00278c4, the smallest extracted
split moved from 511 to 509.6 mV (so the split goal from 4.12 to 4.10) and write_margin_fast_cold
from 784 to 772 mV, worst of 30 samples, after the write margin sweep moved to 50 ps steps. No other row's worst figure moved by
more than 0.5%.

With the replica-timed read and clk4 at 200 MHz, the whole `.ci/run` took 38.6 minutes on a clean
clone of commit d568144 (spec check 2168 s, the three faults of the macro 133 s), with the same
loads. After the read energy changes (Read energy over the limit, attempts 7 and 9) it took 29.0
minutes on a clean clone of commit 08dc598 (spec check 1610 s, faults 120 s), under the 30-minute
aim. Every transient ran shorter: the eight pattern runs took 667 to 769 s each against 910 to
1020 s. A second run, on a clean clone of commit cdceb1f with the same circuits and the same
figures, took 33.8 minutes (spec check 1888 s, faults 126 s), with 2 to 48% more CPU in the same
benches (pattern 2%, code_sweep 48%), so the aim of 30 minutes is met on some runs and not on
others (ci_wall_time in signoff/pending). With late_address added (four whole-macro runs, 826 s)
the run of commit c8b6e99 took 43.6 minutes (spec check 2434 s, faults 163 s), and every bench
took 10 to 130% more CPU than in the run of commit 08dc598 (pattern 8492 against 5708 s), though
only the decoder changed; the cause was not traced.
