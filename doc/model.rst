Timed model
===========

model/sram_model.sv is the macro for chip simulations: sram_seq with its ports and code[2:0], a
32 x 8 array, and the read path as delays taken from block runs at one corner. Without parameters
it is untimed, and q follows sae at once; the sequencer's bench uses it so. With `+params=FILE` it
reads one `name value` pair a line, as model_fit writes them.

Read path
---------

The read is timed by the replica column. sae rises with wl_en at E0 and only opens the sense gates.
The replica column trips the detector, whose output trip pulls the pb lines low and closes the
rows. done, the decoder's output to control, is a nor of rbl and rwl (done_gate), so it rises only
once the replica has tripped and rwl is back down, after the row has closed. Control fires the
latch tails through a nand2 of done and sae, and one inverter for each half. For a read taken at E0
(times in ns, splits in mV):

- the control lines reach the macro pins at E0 + t_line, and sae reaches the sense gates t_open
  later;
- the selected wordline crosses VDD/2 at E0 + t_line + row[code];
- done rises detect[code] after the wordline, which includes the close of the row;
- the latch tails rise t_sae after the later of done and sae at the gates;
- the data lines meet the tails split by split[code];
- the latch sets q t_latch + tau_latch ln(1000 vdd / split) after the tails.

The bitlines stop moving when the row closes, and the data lines follow them through the mux leg
until the tails fire, 0.19 to 0.63 ns after the wordline has fallen through VDD/2. The split at
the tails is therefore a share of the bitline swing at the close and no longer grows with the time
to the fire, so the model takes it as measured at each code rather than as a rate times a time.
The share is 0.38 to 0.83 over the codes and corners and is not the same at every code of a
corner. At sf_cold the split falls from 652 mV at code 000 to 442 mV at codes 001 and 010 and
rises again to 873 mV at code 111, while the swing at the close stays between 989 and 1053 mV.

done comes after sae at the gates at every code and corner, and model_fit stops if it does not,
so q of a read falls at::

    E0 + t_line + row[code] + detect[code] + t_sae + t_latch + tau_latch ln(1000 vdd / split[code])

and the access time is that less E0. q is x when split[code] is under six offset sigmas
(sigma_offset), and when q would come after the capture edge E3, 15 ns after E0. A late q is set
to x at once, so that dout takes x at E3 and not the idle high q. A read with no read wordline, or
with both or no columns selected, also gives x. A write stores d when wl_en and wr_en are both high,
into each selected column.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run in model_fit
   * - t_line
     - the sequencer's bridges, 1.6 ns of delay and half of a 0.2 ns ramp, as in every bench
       (1.7 ns)
   * - row0..7
     - chain run: wl_en at the pin to wordline 0 at VDD/2
   * - detect0..7
     - chain run: wordline 0 at VDD/2 to done at VDD/2
   * - split0..7
     - chain run: dlb less dl at the tails (sae_left at VDD/2)
   * - t_open
     - chain run: wl_en at its source to sae at the sense gate, which takes sae from the pin
       without a buffer, mean of the eight codes
   * - t_sae
     - chain run: done to sae_left, mean of the eight codes
   * - t_latch, tau_latch
     - latch run: the slice's amplifier resolving splits of 50 to 800 mV, least squares on
       ln(vdd / split)
   * - sigma_offset
     - the sense amplifier with its mux legs, precharge and write driver under the kit's mismatch at
       seeds 1 to 10, inputs centred at the slice's common mode at sae: an upper bound on the offset

Fit
---

model_fit (model/fit.py) is one command bench. At each corner it simulates the blocks below through
the corner's header and netlist, so the column slice is extracted in sign-off runs, writes
params.txt, runs the model in Icarus on a write and a read of word 0 at code 011, and runs
code_sweep's read of 0 on the extracted slice at the same corner. It prints every parameter and,
at each code, the peaks of the wordline and rwl over VDD, rwl's delay, done to sae_left, the read
pulse (wordline up to wordline down at VDD/2), the bitline swing at the close (blb0 less bl0 as the
wordline falls through VDD/2) and the latch time seen in the chain run. Then come model_access_ns,
slice_access_ns, the slice's split at sae, and error_pct, which the row model_agreement holds
within 15%, followed by the smallest split over the codes and that split over sigma_offset
(split_sigmas).

- The chain run is the slice's own harness (benches/slice_harness.spice with slice_column0 and the
  slice start state), with the sequencer's bridges replaced by sources. pre_n, wl_en, rd and sae
  rise together, wl_en falls 5 ns later, col_sel0 is high and the address and data are low, so each
  code reads 0 from word 0. The run stops the fit if done rises before sae, if the tails rise
  before the wordline has fallen, if q has fallen before the tails rise, or if there is no split at
  the tails.
- The latch run drives the sense gate of control from done with sae high, into the slice's
  amplifier and seven more on sae_left and sae_right. Precharge is off, the leg is on, and dl is
  held below dlb by each split.
- Every figure that the model uses is printed, and a deck that fails or a figure that is missing
  stops the fit with a non-zero exit.

The latch run uses the amplifier of the slice because the drawn amplifier is much slower than its
schematic. With the schematic latch an earlier model read 2.633 ns against the slice's 2.773 ns at
tt, 5.0% short (working run on the tree of branch model3 at 8b75c88). The fitted latch is within
0.05 ns of the chain run's own latch time at every code and corner, and the widest gap is at
fs_hot, where the fit is 0.026 to 0.041 ns short.

The offset runs use the slice run's common mode at sae (cm_drop_mv, the mean of its reads of 1
and 0 at code 011), as sa_offset does, and find each sample's offset by bisection to 0.24 mV. Each
seed runs in its own ngspice process with a copy of the corner's header in which the mismatch
switch is on and the seed replaced, because a run keeps one sample and ngspice takes the first of
two seed options. Ten samples give a rough sigma, so the model takes a bound rather than the
estimate. sigma_offset is the 95% upper confidence bound on the offset's root mean square about
zero, the RMS times sqrt(10 / 3.940), where 3.940 is the 5% point of chi-square with ten degrees of
freedom, so the bound is 1.59 times the RMS. The RMS is used in place of the spread about the mean
because a read of either value must overcome the whole offset, mean included. model_fit then reads
word 0 through the model at every code with the new params.txt and prints refused0 to refused7
(1 for a read that gave x) and refused_codes.

Results
-------

Each corner ran with its own output folder, `signoff sim signoff/sram.toml model_fit --corner C -j 1
--out DIR`, two corners at a time, on commit 833f4cb of branch refit:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Extracted slice
     - Error
     - Split at the tails, code 011 (slice at sae)
     - Smallest split (code)
     - Common mode below VDD
     - Offset RMS
     - sigma_offset
     - Smallest split over sigma_offset
     - Refused codes
     - Wall time
   * - tt, 1.8 V, 27 C
     - 3.145 ns
     - 3.154 ns
     - 0.28%
     - 499 mV (499 mV)
     - 475 mV (111)
     - 180 mV
     - 11.8 mV
     - 18.9 mV
     - 25.1
     - none
     - 281 s
   * - ss_cold, 1.4 V, -20 C
     - 5.204 ns
     - 5.189 ns
     - 0.29%
     - 331 mV (329 mV)
     - 327 mV (001)
     - 114 mV
     - 12.4 mV
     - 19.7 mV
     - 16.6
     - none
     - 218 s
   * - ff_hot, 1.95 V, 85 C
     - 2.785 ns
     - 2.796 ns
     - 0.40%
     - 559 mV (562 mV)
     - 518 mV (111)
     - 212 mV
     - 10.8 mV
     - 17.2 mV
     - 30.1
     - none
     - 240 s
   * - sf_cold, 1.4 V, -20 C
     - 4.736 ns
     - 4.729 ns
     - 0.13%
     - 460 mV (471 mV)
     - 442 mV (001)
     - 191 mV
     - 13.7 mV
     - 21.8 mV
     - 20.2
     - none
     - 277 s
   * - fs_hot, 1.4 V, 85 C
     - 4.122 ns
     - 4.152 ns
     - 0.72%
     - 284 mV (284 mV)
     - 265 mV (111)
     - 85 mV
     - 11.9 mV
     - 19.0 mV
     - 14.0
     - none
     - 237 s

The design has changed since those runs (the underdrive sized for energy, three active replica
cells in place of four, the unbuffered sae, the done gate and ten delay cells on wl_en). In the
sign-off run of commit c8b6e99, model_agreement reads 0.25, 0.003, 0.46, 0.18 and 0.54% at tt,
ss_cold, ff_hot, sf_cold and fs_hot, and the table above was not rerun.

The terms of the access at code 011 from the same runs, in ns unless marked (the latch at the
chain's split, with the chain run's own latch time in parentheses):

.. list-table::
   :header-rows: 1

   * - Corner
     - t_line
     - row3
     - detect3
     - t_sae
     - Latch
     - pulse3
     - Swing at the close
     - split3
   * - tt
     - 1.7
     - 0.687
     - 0.282
     - 0.181
     - 0.295 (0.305)
     - 0.219
     - 886 mV
     - 499 mV
   * - ss_cold
     - 1.7
     - 1.558
     - 0.734
     - 0.433
     - 0.779 (0.774)
     - 0.535
     - 720 mV
     - 331 mV
   * - ff_hot
     - 1.7
     - 0.524
     - 0.211
     - 0.144
     - 0.207 (0.215)
     - 0.167
     - 940 mV
     - 559 mV
   * - sf_cold
     - 1.7
     - 1.360
     - 0.621
     - 0.374
     - 0.681 (0.681)
     - 0.429
     - 991 mV
     - 460 mV
   * - fs_hot
     - 1.7
     - 1.112
     - 0.488
     - 0.308
     - 0.514 (0.544)
     - 0.416
     - 429 mV
     - 284 mV

done rises 0.04 to 0.20 ns after the wordline has fallen through VDD/2 (detect less pulse, over the
codes and corners). rwl is light and crosses VDD/2 0.07 to 0.23 ns before the selected wordline.
done cuts the wordline short of its underdriven level: its peak is 0.83 to 0.88 VDD at code 011 and
0.77 to 0.82 VDD at code 111. No code is refused at any corner, and the smallest split is 14 sigmas
at fs_hot. A fit took 218 to 281 s with two fits at once, of which the chain run took 112 to 154 s
and the offset runs 48 to 54 s.

Early output at ff_hot
----------------------

With sae from the sequencer one edge after the wordline, the read of 0 at ff_hot and 1.95 V pulled
dl far enough that the latch node followed it through the isolation pfets while sae was still low,
and q turned 0.56 ns before sae reached the amplifiers. The model then carried a turn for each
code, timed in a row run that held sae low, and read 1.9% at ff_hot (model_fit on commit 021cf8f).
The tails now rise 0.35 to 1.49 ns after the wordline (detect plus t_sae, over the codes and
corners), and q is still high when they rise at every code and corner, so the turn is gone. The
chain run stops the fit if q falls before the tails.

Open points
-----------

- The offset runs centre their inputs at the common mode of code 011 at every code.
- The chain run and the slice are driven from ideal rails, so the replica column's own mismatch,
  which moves done against the selected column, is in neither.
- Both splits, the chain run's and the slice's, are read as sae_left crosses VDD/2, when the tails
  have already kicked dlb above VDD (1.869 V at tt and 1.444 V at sf_cold, code 000), so they
  include part of the kick.

Planted fault
-------------

wordline_pullup_width (tests/faults/wordline_pullup_width.patch) puts the wordline driver's
pull-up back to the 12 um of an earlier cut. The row decoder is schematic in model_fit as in every
bench. On a patched copy of the tree at sf_cold (model_fit on commit
833f4cb with the patch applied, `make build`, then the run above with its own output folder):

.. list-table::
   :header-rows: 1

   * - Figure
     - Circuit as drawn
     - With the fault
   * - row7
     - 1.434 ns
     - 1.584 ns
   * - row3
     - 1.360 ns
     - 1.385 ns
   * - rwl, wl_en to VDD/2, code 111
     - 1.311 ns
     - 1.509 ns
   * - detect7
     - 0.908 ns
     - 1.160 ns
   * - Wordline peak at code 111
     - 0.81 VDD
     - 0.74 VDD
   * - split3
     - 460 mV
     - 287 mV
   * - split7
     - 873 mV
     - 667 mV
   * - Model, code 011
     - 4.736 ns
     - 4.812 ns
   * - Extracted slice, code 011
     - 4.729 ns
     - 4.802 ns
   * - error_pct
     - 0.13%
     - 0.21%
   * - Smallest split over sigma_offset
     - 20.2
     - 14.4

row7 moves by 150 ps and split3 by 173 mV. The slice slows with the same decoder, so
model_agreement still holds, and the fault's entry in signoff/sram.toml expects wordline_rise_111
to catch it, as before.

Records
-------

`make march` and `make traffic` run the model with sram_seq in Icarus (model/records_tb.sv), too
long for CI. Each first runs model_fit at the five corners into build/records/CORNER and takes its
params.txt, and then runs once untimed and once with each corner's parameters. The testbench
checks every read against a reference array at E3 and prints writes, reads, errors and x reads.
A read of x is counted as a refused read, not as an error, and the target fails when a run
reports an error or prints no counts. The counts go to build/records/march.txt and traffic.txt.

- March C- runs up, down and either order over the 32 words with the backgrounds 00 and 55 and
  their complements, 640 accesses at each code from 000 to 111.
- Traffic writes the 32 words and then makes 20,000 random accesses at code 011 with seed 1, each
  a read or write with equal chance. A quarter reuse the last word, a quarter wait 1 to 8 idle
  periods, a quarter raise cs early, while the access before is in flight, and the rest follow back
  to back.

With the parameters of the runs above (params.txt of each placed in a records folder, then
`make march` and `make traffic` with RECORDS set to it, on commit 833f4cb), untimed and at every
corner, March C- gave 0 errors and 0 x reads in 640 accesses at each of the eight codes, and
traffic gave 0 errors and 0 x reads in 20,032 accesses (10,015 writes and 10,017 reads). The
targets ran in 2.6 s (march, 48 runs) and 6.8 s (traffic, 6 runs). A copy of the model whose
writes to odd words flipped bit 4 gave 160 errors in March C- at tt and a failing exit, so a wrong
read is caught.

Sequencer timing
----------------

flow/run.sh takes sram_seq through the kit's OpenROAD flow on sky130hd at its slow (ss, -40 C,
1.40 V) and fast (ff, 100 C, 1.95 V) Liberty corners with a 5% derate, with clk4 at 200 MHz
(5 ns). The phase is two one-hot rings, one for reads and one for writes, and wl_en, sae and wr_en
come straight from flops. The phase and strobe flops clear while rst_n is low, but their clear
lifts at the first clock edge of a reset, after which rst_n holds them through their D inputs, so
a rising rst_n never releases a clear pin and the fast corner meets hold. A lockstep bench
compared this RTL with the one before it every 10 ps over 400,000 cycles and 16,946 resets of two
edges or more, with no difference.

The flow on commit 833f4cb of branch refit (`signoff sim signoff/sram.toml flow --corner tt`)
meets every limit. The run on the tree of commit 1c3d717 gave the same figures against the read
windows of that tree, 0.569 and 0.149 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, slow corner
     - +0.060 ns
     - at least 0
   * - Hold slack, fast corner
     - +0.089 ns
     - at least 0
   * - Route and antenna violations
     - 0
     - 0
   * - Clock to output of the macro lines, slow corner (clock_to_output_ns)
     - 1.642 ns
     - at most 1.7 ns
   * - Read lines after wl_en, slow corner (read_spread_slow_ns)
     - 0.308 ns
     - 0.449 ns
   * - Read lines after wl_en, fast corner (read_spread_fast_ns)
     - 0.102 ns
     - 0.117 ns

Launch delay
~~~~~~~~~~~~

The transistor benches launch every macro line 1.7 ns after the clk4 edge, 1.6 ns of bridge delay
and half of a 0.2 ns ramp. flow/figures.tcl takes each line's arrival at its pin less the clock's
arrival at the clock pin of the flop that launches it, both late at the slow corner, so the tree's
insertion delay drops out and the 5% derate stays in. The SDC holds the lines to the same 1.7 ns
as a late output delay from the mean clock arrival, so that repair sizes their flops and setup
slack covers them.

The lines leave their flops with no port buffer, which took 0.49 ns (a buf_6) in the first cut, and
the clock tree's leaves drive at most five flops (set_max_fanout 5, which the tree builder takes as
its leaf fanout), which brings the clock edge at the flops from 0.35 to 0.4 ns down to 0.1 ns. In
the run above the rising lines reach their pins 1.57 to 1.64 ns after their flops' clock and the
falling lines 1.20 to 1.59 ns after it. wl_en, sae and wr_en must clear at once on reset, so they
come from dfrtp_1, the fastest reset flop that synthesis maps, and rise at 1.63 to 1.64 ns, with sae
the slowest line. On the Liberty alone, with a 0.09 ns clock edge, 20 fF and no wire, dfrtp_1 takes
1.59 ns, and dfrtp_2 and dfrtp_4 are slower into that load, so we do not expect a reset flop with
the derate to reach its pin within 1.6 ns. The benches' launch was therefore moved from 1.6 to
1.7 ns, rather than clearing the three strobes at the first clock edge of a reset, which would keep
them up for as long as a period after rst_n falls.

Read window
~~~~~~~~~~~

The read window is 0.182 ns at ff_hot (0.180 ns at -20 C) and 0.750 ns at ss_cold (0.650 ns at
85 C), from late_address on the whole macro (sign-off run of commit c8b6e99), and a, col_sel,
pre_n, rd and sae must each reach their pins within it of wl_en. The flow reads one SDC for both
Liberty corners into a single mode, and set_data_check has no corner option. A mode for each
corner, each with its own SDC, would need the flow to define its scenes by mode, which its scripts
do not. The SDC therefore sets the data checks at the slow corner's window, where they also steer
repair and count in setup slack. flow/figures.tcl takes each corner's spread from the same checks,
the window less their slack (clock uncertainty and common-path credit included), holds it to that
corner's own window, and fails the run when either corner spreads wider. Both windows are set once,
in flow/config.mk, now at 0.180 and 0.469 ns: the fast one rounded down from late_address at
ff_hot, and the slow one an earlier window at ss_cold, tighter than the 0.650 ns measured now, so
the SDC and the routed sequencer are those of the earlier runs. In the sign-off run of commit
c8b6e99 the read lines spread 0.308 ns at the slow corner and 0.102 ns at the fast corner, which
leaves 0.161 and 0.078 ns of those windows. Holding each corner to its own window costs no access.
Growing the wl_en delay until the fast corner's window covered the slow corner's spread of
0.308 ns would need about 0.13 ns more window at ff, 1.95 V and -20 C. Four delay cells give
0.079 ns there and 0.35 ns at ss_cold, -20 C and 1.4 V (en_row's lead behind six cells and behind
ten, 0.259 against 0.338 ns and 0.778 against 1.128 ns, late_address on commits bbbf9f0 and
c8b6e99), so it would take about seven more cells and 0.6 ns more access at ss_cold, which would
put code_access at code 111 (5.78 ns) over its 6 ns.

The flow's power report gives 35.4 pJ an access at the fast corner at 200 MHz, with the activity
set in flow/figures.tcl and no simulated activity behind it, so that figure is an estimate.
