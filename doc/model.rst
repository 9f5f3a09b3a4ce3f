Timed model
===========

model/sram_model.sv is the macro for chip simulations: sram_seq with its ports and code[2:0], a
32 x 8 array, and the read path as delays taken from block runs at one corner. Without parameters
it is untimed, and q follows sae at once; the sequencer's bench uses it so. With `+params=FILE` it
reads one `name value` pair a line, as model_fit writes them.

Read path
---------

The read is timed by the replica column. sae rises with wl_en at E0 and only opens the sense
gates, and the latch tails fire once done has risen as well. For a read taken at E0 (times in ns,
splits in mV):

- the control lines reach the macro pins at E0 + t_line, and sae reaches the sense gates t_open
  later;
- the selected wordline crosses VDD/2 at E0 + t_line + row[code] and falls back pulse[code] later;
- done rises detect[code] after the wordline;
- the latch tails rise t_sae after the later of done and sae at the gates;
- the lines split at rate[code] from the wordline's rise until the tails rise, or until the
  wordline falls if that comes first;
- the latch sets q t_latch + tau_latch ln(1000 vdd / split) after the tails.

done comes after sae at the gates at every code and corner, and model_fit stops if it does not,
so q of a read falls at::

    E0 + t_line + row[code] + detect[code] + t_sae + t_latch + tau_latch ln(1000 vdd / split)

and the access time is that less E0. q is x when the split is under six offset sigmas
(sigma_offset), and when q would come after the capture edge E3, 15 ns after E0. A late q is set
to x at once, so that dout takes x at E3 and not the idle high q. A read with no read wordline, or
with both or no columns selected, also gives x. A write stores d when wl_en and wr_en are both high,
into each selected column.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run in model_fit
   * - t_line
     - the sequencer's bridges, 1.5 ns of delay and half of a 0.2 ns ramp, as in every bench (1.6 ns)
   * - row0..7
     - chain run: wl_en at the pin to wordline 0 at VDD/2
   * - detect0..7
     - chain run: wordline 0 at VDD/2 to done at VDD/2
   * - pulse0..7
     - chain run: wordline 0 up to wordline 0 down, both at VDD/2
   * - rate0..7
     - chain run: dlb less dl at the tails (sae_left at VDD/2), over the time from the wordline's
       rise to the tails or to its fall, whichever is first
   * - t_open
     - chain run: sae at the pin to sae_b at the sense gates, mean of the eight codes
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
at each code, the peaks of the wordline and rwl over VDD, rwl's delay, done to sae_left, the split
at the tails and the latch time seen in the chain run. Then come model_access_ns, slice_access_ns,
the slice's split at sae, and error_pct, which the row model_agreement holds within 15%.

- The chain run is the slice's own harness (benches/slice_harness.spice with slice_column0 and the
  slice start state), with the sequencer's bridges replaced by sources. pre_n, wl_en, rd and sae
  rise together, wl_en falls 5 ns later, col_sel0 is high and the address and data are low, so each
  code reads 0 from word 0. The run stops the fit if done rises before sae_b, if q has fallen
  before the tails rise, or if there is no split at the tails.
- The latch run drives the sense gate of control from done with sae high, into the slice's
  amplifier and seven more on sae_left and sae_right. Precharge is off, the leg is on, and dl is
  held below dlb by each split.
- Every figure that the model uses is printed, and a deck that fails or a figure that is missing
  stops the fit with a non-zero exit.

The latch run uses the amplifier of the slice because the drawn amplifier is much slower than its
schematic. At tt it resolves the chain's 302 mV in 0.296 ns against 0.170 ns for the schematic, and
a model with the schematic latch read 2.633 ns against the slice's 2.773 ns, 5.0% short (working
run on the tree of branch model3 at 8b75c88, latch run on the schematic amplifier). In the chain run the same amplifier takes
0.317 ns, so the fitted latch is still 0.01 to 0.03 ns short at every corner.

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

Each corner ran alone, `signoff sim signoff/sram.toml model_fit --corner C -j 1`, on commit
7b8b6f7 (the model's change after it only affects reads that miss E3, and none does here):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Extracted slice
     - Error
     - Split at the tails (slice at sae)
     - Common mode below VDD
     - Offset RMS
     - sigma_offset
     - Smallest split (code 111)
     - Refused codes
     - Wall time
   * - tt, 1.8 V, 27 C
     - 2.758 ns
     - 2.773 ns
     - 0.52%
     - 302 mV (302 mV)
     - 51 mV
     - 12.0 mV
     - 19.2 mV
     - 284 mV
     - none
     - 236 s
   * - ss_cold, 1.4 V, -20 C
     - 4.316 ns
     - 4.327 ns
     - 0.24%
     - 219 mV (221 mV)
     - 41 mV
     - 12.3 mV
     - 19.5 mV
     - 208 mV
     - none
     - 202 s
   * - ff_hot, 1.95 V, 85 C
     - 2.475 ns
     - 2.491 ns
     - 0.62%
     - 340 mV (342 mV)
     - 60 mV
     - 11.2 mV
     - 17.8 mV
     - 315 mV
     - none
     - 219 s
   * - sf_cold, 1.4 V, -20 C
     - 3.919 ns
     - 3.938 ns
     - 0.49%
     - 222 mV (232 mV)
     - 51 mV
     - 12.1 mV
     - 19.3 mV
     - 185 mV
     - none
     - 209 s
   * - fs_hot, 1.4 V, 85 C
     - 3.621 ns
     - 3.642 ns
     - 0.58%
     - 199 mV (201 mV)
     - 24 mV
     - 12.0 mV
     - 19.1 mV
     - 186 mV
     - none
     - 200 s

The terms of the access at code 011 from the same runs, in ns (the latch at the chain's split, with
the chain run's own latch time in parentheses):

.. list-table::
   :header-rows: 1

   * - Corner
     - t_line
     - row3
     - detect3
     - t_sae
     - Latch
     - pulse3
     - rwl, wl_en to VDD/2
   * - tt
     - 1.6
     - 0.634
     - 0.119
     - 0.109
     - 0.296 (0.317)
     - 0.365
     - 0.606
   * - ss_cold
     - 1.6
     - 1.370
     - 0.345
     - 0.255
     - 0.747 (0.759)
     - 0.863
     - 1.309
   * - ff_hot
     - 1.6
     - 0.494
     - 0.085
     - 0.085
     - 0.212 (0.230)
     - 0.289
     - 0.471
   * - sf_cold
     - 1.6
     - 1.199
     - 0.230
     - 0.224
     - 0.666 (0.689)
     - 0.697
     - 1.146
   * - fs_hot
     - 1.6
     - 1.026
     - 0.294
     - 0.192
     - 0.509 (0.540)
     - 0.687
     - 0.976

rwl crosses VDD/2 0.02 to 0.06 ns before the selected wordline, and done cuts the wordline
short of its underdriven level: its peak is 0.79 to 0.83 VDD at code 011 and 0.73 to 0.78 VDD at
code 111. The common mode at sae is now 24 to 60 mV below VDD, where the sampled amplifier's
offset RMS is about 12 mV at every corner. With sae from the sequencer the lines sat 655 mV below
VDD at sf_cold and the RMS there was 131 mV (model_fit on commit da3003a). No code is refused at
any corner. A fit takes 200 to 236 s, nearly all of it CPU, of which the chain run takes 98 to 134 s
and the offset runs 39 to 46 s.

Early output at ff_hot
----------------------

With sae from the sequencer one edge after the wordline, the read of 0 at ff_hot and 1.95 V pulled
dl far enough that the latch node followed it through the isolation pfets while sae was still low,
and q turned 0.56 ns before sae reached the amplifiers. The model then carried a turn for each
code, timed in a row run that held sae low, and read 1.9% at ff_hot (model_fit on commit 021cf8f).
The tails now rise 0.16 to 0.76 ns after the wordline (detect plus t_sae, over the codes and
corners), and q is still high when they rise at every code and corner, so the turn is gone. The
chain run stops the fit if q falls before the tails.

Open points
-----------

- The offset runs centre their inputs at the common mode of code 011 at every code.
- The chain run and the slice are driven from ideal rails, so the replica column's own mismatch,
  which moves done against the selected column, is in neither.

Planted fault
-------------

wordline_pullup_width (tests/faults/wordline_pullup_width.patch) puts the wordline driver's
pull-up back to the 12 um of an earlier cut. The row decoder is schematic in model_fit as in every
bench, and the replica row uses the same driver. On a patched copy of the tree at sf_cold
(model_fit, working run on the tree of branch model3 at commit 7b8b6f7), row7 rises from 1.302 to
1.526 ns and row3 from 1.199 to 1.241 ns, detect7 from 0.301 to 0.403 ns, and rate3 falls from 490
to 376 mV/ns (split3 from 222 to 184 mV). The model reads 4.005 ns there and the slice, which
slows with the same decoder, 4.030 ns, so model_agreement still holds (0.64%). The fault is held
by wordline_rise_111, as before. At tt the fault moves row7 by only 11 ps and row0 by -6 ps (the
chain run alone on the same copy).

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
`make march` and `make traffic` with RECORDS set to it, on commit f976a15), untimed and at every
corner, March C- gave 0 errors and 0 x reads in 640 accesses at each of the eight codes, and
traffic gave 0 errors and 0 x reads in 20,032 accesses (10,015 writes and 10,017 reads). The
testbenches ran in 2.1 s (march, 48 runs) and 7.0 s (traffic, 6 runs). A copy of the model whose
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

The flow on commit 2dcd8a6 (`signoff sim signoff/sram.toml flow --corner tt`) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, slow corner
     - -0.032 ns
     - at least 0
   * - Hold slack, fast corner
     - +0.117 ns
     - at least 0
   * - Route and antenna violations
     - 0
     - 0
   * - Clock to output of the macro lines, slow corner (clock_to_output_ns)
     - 1.639 ns
     - at most 1.6 ns
   * - Read lines after wl_en, slow corner (read_spread_slow_ns)
     - 0.285 ns
     - 0.569 ns
   * - Read lines after wl_en, fast corner (read_spread_fast_ns)
     - 0.098 ns
     - 0.149 ns

Every miss comes from wl_en, sae and wr_en, which leave their flops too late. The internal paths
have 0.12 ns of setup slack at the slow corner, on the load enable of the line flops.

Launch delay
~~~~~~~~~~~~

The transistor benches launch every macro line 1.6 ns after the clk4 edge. flow/figures.tcl takes
each line's arrival at its pin less the clock's arrival at the clock pin of the flop that launches
it, both late at the slow corner, so the tree's insertion delay drops out and the 5% derate stays
in. The SDC holds the lines to the same 1.6 ns as a late output delay from the mean clock
arrival, so that repair sizes their flops, and setup slack reports the same miss.

With the kit's port buffers the lines took 2.07 ns, of which a buf_6 took 0.49 ns. The lines now
leave their flops with no buffer, and the clock tree's leaves drive at most five flops
(set_max_fanout 5, which the tree builder takes as its leaf fanout), which brings the clock edge at
the flops from 0.35 to 0.4 ns down to 0.1 ns. The synchronous lines then take 1.53 ns (pre_n, a
dfxtp_4 that drives only its pin) to 1.58 ns (col_sel0, whose flop also feeds its own hold). wl_en,
sae and wr_en must clear at once on reset, so they come from dfrtp_1, the fastest reset flop that
synthesis maps, and take 1.62 to 1.64 ns. On the Liberty alone, with a 0.09 ns clock edge, 20 fF and
no wire, dfrtp_1 takes 1.59 ns, and dfrtp_2 and dfrtp_4 are slower into that load, so we do not
expect a reset flop to meet 1.6 ns with the derate. Without the derate they take about 1.56 ns. The
attempts, each a whole flow:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Clock to output
     - Setup
   * - Kit's port buffers on the outputs
     - 2.07 ns
     - -0.53 ns
   * - No output buffers
     - 1.82 ns
     - -0.26 ns
   * - Clock tree of clkbuf_16 only (leaves of up to twelve flops, 0.17 ns edge)
     - 1.68 ns
     - -0.09 ns
   * - Scan reset flop (sdfrtp_1, scan input off) mapped for every reset flop
     - 1.62 ns
     - -0.03 ns
   * - Leaves of five flops (kept)
     - 1.64 ns
     - -0.03 ns
   * - The same with the core 2 um from the die edge
     - 1.65 ns
     - -0.07 ns
   * - wl_en, sae and wr_en cleared at the first edge of a reset (not kept)
     - 1.59 ns
     - -0.003 ns

The scan flop sets up through its scan mux, 2.2 ns at the slow corner against 0.9 ns for dfrtp_1,
which left the path into sae at -0.01 ns. A synchronous clear of the three strobes meets the bound,
but the strobes would then stay up for as long as a period after rst_n falls, so it was measured on
a copy and not kept.

Read window
~~~~~~~~~~~

The read window is 0.149 ns at ff_hot and 0.569 ns at ss_cold, and a, col_sel, pre_n, rd and sae
must each reach their pins within it of wl_en. The flow reads one SDC for both Liberty corners
into a single mode, and set_data_check has no corner option. A mode for each corner, each with its
own SDC, would need the flow to define its scenes by mode, which its scripts do not. The SDC
therefore sets the data checks at the slow corner's window, where they also steer repair and
count in setup slack. flow/figures.tcl takes each corner's spread from the same checks, the
window less their slack (clock uncertainty and common-path credit included), holds it to that
corner's own window, and fails the run when either corner spreads wider. Both windows are set once,
in flow/config.mk.

At 400 MHz
~~~~~~~~~~

At 2.5 ns setup at the slow corner stayed short. There the clock tree took about 1.2 ns, clock to
q 1.25 to 1.6 ns and setup 0.35 to 0.8 ns, which left 0.5 to 0.9 ns of logic in the period. The
attempts, with the flow's figures (setup at slow, hold at fast, violations):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Setup
     - Hold
     - Violations
   * - First cut, with cells of 2.7 ns clock to q, enable flops and mux2 kept out
     - -2.38 ns
     - -0.022 ns
     - 0
   * - Fully synchronous flops, outputs gated by rst_n
     - -3.04 ns
     - +0.153 ns
     - 0
   * - One-hot rings and the clear that the first reset edge lifts
     - -2.10 ns
     - +0.118 ns
     - 0
   * - The same without port buffers
     - -2.25 ns
     - +0.051 ns
     - 0
   * - pre_n through a copy flop (mapped to a 2.9 ns or4b_1)
     - -3.69 ns
     - +0.155 ns
     - 0
   * - pre_n through a distinct copy flop
     - -2.14 ns
     - +0.161 ns
     - 0

The worst path was the load enable of the 14 line flops, from busy and cs (-2.07 ns), then rst_n
into the lines (-1.74 ns) and ready (-1.20 ns). The read window's data checks met 0.149 ns at
the fast corner (+0.046 ns), but one SDC held the slow corner to the same 0.149 ns, where it
missed by 0.31 ns.

In the sign-off run of commit fa345d2 (-2.14 ns) the worst path runs from busy to the D input of
pre_n_copy. busy's reset flop takes 1.57 ns from clock to q, two placement buffers 1.08 ns, a
nand4bb 0.92 ns and an o211ai 0.60 ns, and the capturing flop needs 0.34 ns of setup. Clock to q,
setup and the 0.05 ns uncertainty alone take 1.96 ns of the 2.5 ns period, which leaves 0.54 ns,
less than one loaded gate at this corner (0.6 to 0.9 ns above). Every request path must go
through at least one gate from busy and one from cs, so we do not expect any arrangement of this
logic to reach zero slack at ss, -40 C and 1.40 V with clk4 at 400 MHz, and clk4 now runs at
200 MHz.

The same report bounds what is left. The capture edge reaches the line flops at 3.64 ns and
leaves 3.30 ns as the latest arrival after uncertainty and setup, while the launch edge reaches
busy at 1.25 ns, so clock to q and all logic must fit in 2.05 ns. Lightly loaded flops there take
1.44 to 1.63 ns from clock to q, and single gates 0.55 to 1.11 ns, so a path holds at most one
gate. A line flop must choose between the request and its own value, a mux, and the choice needs
busy and cs, a second gate. Letting the lines follow the request in every idle cycle would drop
cs from the choice, but it changes what a, col_sel and d do between accesses, and the first edge
of a reset must still hold them against the wordline that the decoder keeps up, which brings
rst_n back into the choice. That variant was not built.

The flow's power report gives 35.5 pJ an access at the fast corner at 200 MHz, with the activity
set in flow/figures.tcl and no simulated activity behind it, so that figure is an estimate.
