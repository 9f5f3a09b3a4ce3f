arolow-sram
===========

arolow-sram is a 256-bit single-port 6T SRAM macro in SKY130 for a battery-powered radio chip,
where it holds the baseband's packet and coefficient data. The array has 16 rows and 16 columns,
and a 2:1 column mux gives 32 words of 8 bits. The macro runs from one supply between 1.4 and
1.95 V, from -20 to 85 C, and every transistor is an nfet_01v8 or a pfet_01v8.

Reads use charge-sharing wordline underdrive. At the start of a read the wordline rail vwl is cut
from the supply, and the selected wordline shares the rail's charge with binary-weighted MOS
capacitors chosen by code[2:0]. The wordline settles below VDD (0.80 VDD at the default code 011),
the pass gate weakens against the pull-down, and the read static noise margin rises. Writes, and
reads at code 000, keep the rail on the supply, so the wordline swings fully and write margin does
not pay for the gain.

A read is timed by the cells. A replica column of sixteen replica cells, bitcells whose storage
node is tied so that they always read 0, sits beside the array on its own bitline rbl with a real
column's precharge and wire. A replica wordline rwl, driven from vwl through a copy of a row's
gated predecode stage and row gate, opens three of them on every read. When rbl falls to a
detector's threshold, trip pulls the pb predecode lines low and closes the selected row and rwl.
done rises once rbl has tripped and rwl is down again, and the sense amplifiers fire when done and
the sequencer's sae are both high, so they read a closed row. The split at the latch and the
bitline swing therefore follow the cells' current over process, supply, temperature and code.
Writes never open rwl and keep the whole wl_en window.

```
 clk4 ─► sram_seq (SystemVerilog) ─► pre_n  wl_en  rd  sae  wr_en  col_sel[1:0]  a[4:1]  d[7:0]
                            ▲                    │
                            └──── q[7:0] ◄───────┤
          ┌──────────────┐  wl[15:0]  ┌────────────────────────────────────┐
 a[4:1] ─►│ predecode,   ├───────────►│ bitcell array 16 x 16              │
 code  ──►│ row gates,   │            │ precharge and equalise, each column│
 rd,wl_en►│ wl_driver x16│  rwl       │ col_mux legs, 2 columns a bit      │
          │ wl_underdrive├───────────►│ replica column (rbl)               │
          │ trip, done   │◄── rbl ────┤ write_driver x8, sense_amp x8      │──► q[7:0]
          └──────────────┘            └────────────────────────────────────┘
                         sae AND done fire the sense amplifiers
```

Design notes are in doc/: the design review table (doc/design_review.rst), the design failures
met so far (doc/failures.rst), the runs at the crossings of the ranges (doc/crossings.rst), the drawn column slice
(doc/layout.rst) and the timed model (doc/model.rst).
The datasheet (doc/datasheet.rst) gives the pins, the timing, the results and what each
underdrive code costs.

Sources
-------

| Place | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics with symbols: bitcell, replica_cell, precharge (bitlines), dl_precharge (data lines), col_mux, write_driver, sense_amp, nand2, nor2, inverter, buffer, delay_cell, detector, row_gate, done_gate, wl_driver, wl_underdrive |
| spice/ | The levels above the leaves: column, replica_column, bit_slice, column_slice (the drawn slice), control, row_decoder, array and array_loads (typed by scripts/gen_array.py) and sram_core |
| layout/ | slice.tcl, the Magic script that draws the column slice and each of its cells |
| rtl/ | sram_seq, the access sequencer |
| model/ | sram_model, the timed SystemVerilog model of the macro, model_fit (fit.py with its testbench), which sets its parameters from block runs, and the March C- and random-traffic testbench (records_tb.sv) |
| flow/ | The sequencer through the kit's OpenROAD flow at its slow and fast corners (run.sh, config.mk, the SDC and two hook scripts) |
| benches/ | ngspice decks, one a bench, and the cosimulated request generator and checker (sram_bench.sv) |
| measure/ | Measurement code that the benches call (the butterfly's largest square) |
| scripts/ | The array generator, the patched-copy runner, the layout pictures (layout_png.py), the slice's wire capacitance per net (slice_caps.py) and the datasheet plots (datasheet_plots.py) |
| signoff/ | The sign-off configurations (sram.toml for the macro, slice.toml for the drawn slice alone), the locked limits, the open items, and in attempts/ the records of the three attempts behind each row that is out of reach, each with its patch |
| tests/ | Unit tests of the measurement and checker code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |

Several leaf schematics, the row decoder netlist and the longer decks were first typed out by
throwaway scripts from device tables, and have been edited as sources since. Only spice/array.spice,
spice/array_loads.spice and the start states benches/state_*.spice are generated, by
scripts/gen_array.py, and `make` checks that they match it. The layout is drawn by
layout/slice.tcl into build/layout, and no GDS or extracted netlist is committed.

Sequencer
---------

sram_seq turns a request into the macro's control lines over four clk4 edges (E0 to E3). An idle
sequencer takes cs at any rising clk4 edge at which ready is high, and that edge is E0. The next
request is taken four edges later, at the earliest. Read data is captured from q at E3 into dout,
and valid rises with it.

| Port | Dir | Meaning |
|---|---|---|
| clk4 | in | four times the access rate (200 MHz for 50 MHz accesses) |
| rst_n | in | asynchronous reset, active low |
| cs, we | in | request and write enable, sampled at E0 |
| addr[4:0], din[7:0] | in | word address and write data, sampled at E0 |
| q[7:0] | in | sense amplifier outputs: in a read, valid from the latch's firing to E3; in a write they follow the data written |
| pre_n, wl_en, rd, sae, wr_en, col_sel[1:0], a[4:1], d[7:0] | out | the macro's control lines |
| dout[7:0] | out | read data, captured at E3 |
| ready | out | cs is taken at the next rising edge |
| valid | out | dout holds the data of the last read |

| Edge | Read | Write |
|---|---|---|
| E0 | request registered, a and col_sel set, pre_n, rd, wl_en and sae high | request registered, a, col_sel and d set, pre_n stays low |
| E1 | wl_en low | pre_n, wl_en and wr_en high |
| E2 | | wl_en low |
| E3 | dout captured from q, then sae, rd and pre_n low | wr_en and pre_n low |

sae rises with wl_en and only opens the sense window. The macro fires its sense amplifiers when
sae is high and a replica column reports done, so the amplifiers need no edge of their own.

A write sets its address, column and data at E0 while precharge still holds every bitline, and
opens the wordline and the write driver one edge later. A late col_sel, address or data line then
lands on precharged bitlines. When everything switched at E0, a late col_sel let the write driver
pull the old column's floating bitline under the raised wordline and write the half-selected word.
write_skew writes word 1 beside word 0 with col_sel0, the address and the data 2 ns late, while d
already holds the new data from the write before, and reads word 0 back.

A read cannot wait an edge within its access time, so a, col_sel, pre_n, rd and sae must settle
before the delayed wl_en reaches the row gates. The decoder delays wl_en by ten delay cells and a
buffer. The read window is the time from wl_en at the macro pin to the decoder's gated enable
en_row, less the longest line path that the replica races, all at 50% of VDD: a1 to its predecode
line, rd to the header's gate, and a3 to its pb line less the pg line's rise after en_row. The pb
lines follow a3 and a4, not en_row, so each must be up when en_row opens the row, and that path is
the longest at every corner run. late_address measures the window on the whole macro at 0.180 ns at
ff_hot, 1.95 V and -20 C, 0.182 ns at 85 C, and 0.750 and 0.650 ns at ss_cold, -20 and 85 C
(sign-off run of commit c8b6e99). It then reads words 30, 0, 30, 2 and 0 with a3 and a4 late by that
window, which moves them up after a write and after a read and down after a read, and reads no bit
wrong; the selected wordline keeps 0.984 or more of its on-time peak. The flow holds the five lines
within 0.180 ns of wl_en at the fast Liberty corner and 0.469 ns at the slow one, an earlier window
and tighter than the slow corner's measure, and the routed lines spread over 0.102 and 0.308 ns
there. The flow judges each Liberty corner against its own window rather than growing the wl_en
delay until the fast corner's window covers the slow corner's spread, which would put code_access
over its 6 ns at ss_cold (doc/model.rst, Read window).

write_skew measures a window of its own on an on-time read of word 0 after opposite data in
another row, from a1 and rd alone, because that read moves only a1 of the address, so it is the
read window or longer (0.212 to 0.231 ns at ff_hot). It then repeats the pair with each of a,
col_sel, pre_n, rd and sae late by that window. The smallest late split is 0.95 of the on-time
read at ff_hot and -20 C, and 0.90 at ss_cold and 0.92 at fs_hot in the same run, where no row
judges it. The sequencer bench in Icarus takes the window from the same edges through bridges at
50% of VDD, which see each edge up to one time step late, so the delay it applies differs from
read_window_ns by a few ps.

benches/seq_bench.sv checks sram_seq around the untimed model against the edge table at every edge,
with requests first seen at every clk4 edge after an access's E0, back-to-back reads and writes,
idle gaps and resets in mid-access, and benches/seq_reset.sv fails on any unknown output after
reset. flow/run.sh routes the sequencer and holds its outputs to the arrival windows with data
checks: a, col_sel, pre_n, rd and sae against wl_en for a read, and a, col_sel and d against wl_en
and wr_en for a write. It also times every macro line from the clock at its own flop to its
loaded pin (clock_to_output_ns), which must stay within the 1.7 ns that the transistor benches
allow from the clk4 edge to the pins.

clk4 runs at 200 MHz. At 400 MHz the sequencer did not close at the slow Liberty corner (ss,
-40 C, 1.40 V), where a flop's clock to output and setup take about 2 ns of the 2.5 ns period.
That leaves less than one loaded gate for the load enable of the line flops, which needs a gate
from busy and one from cs, and the best of six attempts missed setup by 2.14 ns (doc/model.rst,
Sequencer timing).

Reset lowers wl_en, sae and wr_en at once, and returns pre_n and rd to idle at the second rising
clk4 edge of the reset, a full period later, so precharge never turns on under a raised wordline.
rst_n must therefore stay low for at least two rising edges of clk4.

Results
-------

Every figure below comes from one run, `signoff run signoff/sram.toml` made by .ci/run on a clean
clone of commit c8b6e99 on 2026-12-26, with signoff/slice.toml SIGNOFF PASS. Its verdict was SIGNOFF
OPEN, on the pending underdrive_level_011 alone. Each is the worst over the corners and mismatch
samples that its row names. The column slice is drawn (doc/layout.rst): figures marked extracted
come from benches that simulate its extracted netlist with the schematic control, decoder, replica
column and the other columns as loads, and the rest from schematics with estimated wire loads. Rows
marked own are the project's additions to the specification's rows. The last column gives each row's
figure at commit 51815ad, before the read was timed by the replica column and clk4 slowed to 200
MHz, as its README gives them (from the sign-off run of commit d5ddd0f); its worst corner can differ
from the one given here.

| Row | Figure | Limit | Where | Status | Commit 51815ad |
|---|---|---|---|---|---|
| pattern_typical | 0 bit errors | 0 | tt, 1.8 V | met, schematic | 0 bit errors |
| pattern_corners | 0 bit errors | 0 | five corners at 1.4 V | met, schematic | 0 bit errors |
| pattern_low_supply (stretch) | 0 bit errors | 0 | sf_cold and fs_hot at 1.3 V | met, schematic | 0 bit errors |
| read_access | 5.47 ns | at most 6 ns | ss_cold, -20 C, 1.4 V | met, extracted | 4.68 ns |
| bitline_split | 264 mV | at least 0 | fs_hot, 85 C, 1.4 V | met, extracted | 504 mV |
| sa_offset_sigma (stretch) | 10.2 mV | at most 25 mV | ss_cold, 30 samples, inputs at each corner's common mode | met, schematic | 124.2 mV |
| split over offset sigma (goal) | 25.9 | at least 6 | worst split over worst sigma | met | 4.06 |
| read_snm | 358 mV | at least 90 mV | sf_cold, 85 C, worst of 30 | met, schematic | 333 mV |
| snm_gain | 50.2 mV | at least 30 mV | sf_cold, -20 C, mean of 30 | met, schematic | 36.3 mV |
| write_margin | 285 mV | at least 120 mV | fs_hot, -20 C, worst of 30 | met, schematic | 305 mV |
| read_energy | 2.99 pJ | at most 3 pJ | tt, 1.8 V, 27 C, 32 reads of consecutive words | met, schematic | 4.15 pJ |
| standby_leakage (stretch) | 86.6 nA | at most 500 nA | ff_hot, 1.95 V, 85 C | met, schematic | 81.5 nA |
| half_select (own) | 285 mV | above 0 | sf_cold, 85 C, worst of 30 | met, schematic | 273 mV |
| half_select_tail (own goal) | 250 mV | above 0 | mean less 4.5 sigma | met, schematic | 242 mV |
| unique_errors (own) | 0 bit errors | 0 | tt | met, schematic | 0 bit errors |
| code_split (own) | 256 mV | at least 72 mV | code 111, fs_hot, 1.4 V | met, extracted | 281 mV |
| code_access (own) | 5.78 ns | at most 6 ns | code 111, ss_cold, 1.4 V | met, extracted | 4.69 ns |
| split_hot_cold (own) | 264 mV | at least 240 mV | fs_hot, 85 C, 1.4 V | met, extracted | 504 mV |
| weak_pass_split (own) | 267 mV | at least 72 mV | ss_cold, pass gate 3 sigma weak | met, schematic | 335 mV |
| reset_overlap (own) | 0.0016 VDD | at most 0.1 VDD | ff_hot | met, extracted | 0.0093 VDD |
| underdrive_level_011 (own) | 0.787 to 0.831 VDD | 0.79 to 0.82 VDD | ff_hot low, sf_cold high | missed, out of reach | 0.783 to 0.823 VDD |
| underdrive_monotonic (own) | 1 | 1 | five corners | met, schematic | 1 |
| wordline_rise (own) | 0.150 ns | at most 0.4 ns | code 011, sf_cold | met, schematic | 0.160 ns |
| wordline_rise_111 (own) | 0.228 ns | at most 0.4 ns | code 111, sf_cold | met, schematic | 0.322 ns |
| write_skew (own) | 0 bit errors | 0 | five corners | met, extracted | 0 bit errors |
| late_read_errors (own) | 0 bit errors | 0 | ff_hot, 1.95 V, -20 and 85 C | met, extracted | 0 bit errors |
| late_read_split and late_read_split_high (own) | 0.951 to 1.005 of on time | 0.9 to 1.1 | ff_hot, 1.95 V | met, extracted | 0.996 to 1.006 of on time |
| late_address_errors (own) | 0 bit errors | 0 | ss_cold and ff_hot, -20 and 85 C | met, schematic | no row |
| write_margin_fast_cold (own) | 755 mV | at least 120 mV | ff, -20 C, 1.95 V, worst of 30 | met, schematic | 772 mV |
| slice_split (slice.toml, own) | 255 mV | at least 72 mV | ss_cold, the drawn slice alone | met, extracted | 252 mV |
| model_agreement | 0.54% | at most 15% | fs_hot (0.003 to 0.46% elsewhere) | met, model against extracted | 9.3% |
| sequencer_bench | 0 failures | 0 | untimed model, Icarus | met | 0 failures |
| sequencer_reset | 0 unknown outputs | 0 | Icarus | met | 0 unknown outputs |
| flow_setup_slack | +0.060 ns | at least 0 | slow Liberty corner, 5% derate | met | -2.14 ns |
| flow_hold_slack | +0.089 ns | at least 0 | fast Liberty corner, 5% derate | met | +0.161 ns |
| flow_violations | 0 | 0 | routed sequencer | met | 0 |
| launch_delay (own) | 1.642 ns | at most 1.7 ns | slowest clock to output, slow Liberty corner, 5% derate | met | no row |

Read energy by block, from each block's own supply and each part of the decoder from its own, at
tt, 1.8 V and 27 C (read_energy, same run), against the plan's targets. Each figure is the mean of
32 reads of consecutive words, 0 to 31, each counted from its E0 to the next read's E0. In that
sequence every second read keeps the row of the read before it, and a read that changes more
address lines takes more, so random or worst-case addresses cost more a read than this figure.

| Block | Energy a read | Target |
|---|---|---|
| Control buffers | 0.57 pJ | 0.55 pJ |
| Decoder, underdrive and replica timing | 1.26 pJ | 1.0 pJ |
| of which predecode | 0.19 pJ | |
| of which gated predecode and row enable | 0.37 pJ | |
| of which row gates | 0.10 pJ | |
| of which replica timing (rwl's path, detector, done) | 0.28 pJ | |
| of which underdrive (wordlines through vwl, legs) | 0.32 pJ | |
| Array and replica column | 0.67 pJ | 0.5 pJ |
| Bit slices | 0.49 pJ | 0.5 pJ |
| Total at code 011 | 2.99 pJ | 2.55 pJ (limit 3 pJ) |
| Total at code 000 | 3.00 pJ | |

The read met its limit only after nine attempts, which Design failures (Read energy over the
limit) records. The last three took the write legs' selects out of every read, dropped the buffers
on wl_en, rd and sae, gave done a gate with less load on rbl, and narrowed the data lines' precharge
pair. The read meets its limit by 0.007 pJ. The control buffers are near their share; the decoder
and the array stay above theirs.

Notes on the same run:

- The whole `.ci/run` took 43.6 minutes of wall time on 8 cores, with nothing else running, the
  spec check 2434 s and the three planted faults of sram.toml 163 s of it. Runs of the design
  before late_address took 29.0 to 33.8 minutes (commits 08dc598 and cdceb1f); the aim of 30 is
  missed (signoff/pending). Summed over its runs (each on one core; ngspice's elapsed time where
  its log prints one, the log's file times otherwise): pattern 8492 s (8 runs), read_snm 1890 s
  (300), code_sweep 1439 s (40), write_skew 1132 s (7), model_fit about 1079 s (5, wall time of
  each command), write_margin 1054 s (180), read_energy 882 s (1), late_address 826 s (4),
  slice_read 755 s (15), sa_offset 322 s (150), underdrive 247 s (5), the flow 115 s on up to four
  cores, weak_pass 69 s (2) and standby 36 s (1). signoff/slice.toml took a few seconds. The same
  benches took 10 to 130% more CPU than in the run of commit 08dc598 (pattern 8492 against 5708 s,
  slice_read 755 against 395 s), though only the decoder changed; the cause was not traced.
- The read is timed by the replica column. At tt and 1.8 V the wordline is up 0.22 ns, the bitline
  falls 0.72 V before the row closes, and the latch inputs split by 473 mV; at ss_cold, -20 C and
  1.4 V the wordline is up 0.55 ns and the split is 318 mV. The latch tails fire 0.19 ns after
  done at tt and 0.45 ns at ss_cold (t_sae_ns), on a row that has already closed, so that delay
  adds no split (slice_read).
- sa_offset centres its inputs at each corner's common mode at the latch tails, 168, 108, 194, 91
  and 75 mV below VDD at tt, ss_cold, ff_hot, sf_cold and fs_hot, and reads 10.0, 10.2, 9.5, 10.0
  and 10.1 mV of sigma there.
- In standby at ff_hot, 1.95 V and 85 C the array leaks 86.6 nA and the row decoder 14.6 uA. No
  row bounds the decoder's leakage.
- The routed sequencer's read lines leave 0.078 ns of the window that the flow holds at the fast
  Liberty corner and 0.161 ns at the slow one (read_window_slack_fast_ns and _slow_ns).
- model_agreement is 0.25, 0.003, 0.46, 0.18 and 0.54% at tt, ss_cold, ff_hot, sf_cold and fs_hot.
- The flow's power report gives 35.4 pJ an access for the sequencer at the fast corner, against
  the macro's 2.99 pJ read at tt. The activity behind it is set in flow/figures.tcl, not simulated.
- The open items, each with its reason, are listed in signoff/pending, and `make test` prints them.

Planted faults
--------------

Each fault is a patch in tests/faults/ that the sign-off run applies to a copy of the tree. In the
run of commit c8b6e99 every one failed its row, and the same rows pass without it.

| Fault | Slip | Caught by |
|---|---|---|
| write_wordline_at_e0 | sram_seq raises wl_en at E0 in a write, an edge early | sequencer_bench |
| header_gate_polarity | the underdrive header takes its gate from the node before its driver | underdrive_monotonic |
| wordline_pullup_width | the wordline driver's pull-up back at 12 um, which moves the model's row delay | wordline_rise_111 |
| equaliser_contact (slice.toml) | the precharge equaliser loses its contact on the blb side | LVS of the drawn slice |

Running
-------

The project needs ngspice with XSPICE and d_cosim for Icarus, xschem, Icarus Verilog, Magic,
Python 3 with numpy and pytest, the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off
command (KLayout too, for the layout pictures, and matplotlib for the datasheet plots). Only
a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items in signoff/pending.

```
make             # netlists, cosimulation, generated files and the layout, then the pattern bench at tt
make plots       # doc/slice.png and doc/sense_amp.png from the layout
make datasheet-sweeps                   # read_snm and write_margin against supply and code, 5 samples
make datasheet-plots DATASHEET_RUN=DIR  # doc/datasheet_*.png from a sign-off run's spec folder
make test        # unit tests, then signoff run on every configuration in signoff/, then the open items
make alias-copy  # copy with the predecoder's a2 wired to a1: pattern and read_energy at tt
make leg-skew    # copies with the leg enables 100 ps early and late: underdrive at every corner
make march       # model_fit at the five corners, then March C- on the timed model at every code
make traffic     # the same fits, then 20,000 random accesses on the timed model at code 011
```

alias-copy and leg-skew build patched copies of the tree in build/copies from the patches in tests/cases/,
and are not part of `make test`. Each stops with an error when its patch does not apply or a run
measures nothing, and alias-copy also stops when unique_errors stays at 0. doc/design_review.rst
(R6 and R8) gives their results.

The datasheet sweeps run tt, sf_cold and fs_hot on two cores in about 40 minutes, outside
`make test`, into build/sweeps, where datasheet-plots reads them. DATASHEET_NAME names the
sign-off run in the plot titles (by default the folder's name).

While designing, one bench runs at one corner with
`signoff sim signoff/sram.toml BENCH --corner tt`.
