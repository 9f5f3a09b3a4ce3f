Timed model
===========

model/sram_model.sv is the macro for chip simulations: sram_seq with its ports and code[2:0], a
32 x 8 array, and the read path as delays taken from block runs at one corner. Without parameters
it is untimed, and q follows sae at once; the sequencer's bench uses it so. With `+params=FILE` it
reads one `name value` pair a line, as model_fit writes them.

Read path
---------

For a read taken at the edge E0 (times in ns, splits in mV):

- the wordline is at 50% at E0 + t_line + row[code], and stays up for pulse[code];
- the lines split at rate[code], the cell's read current over the bitline and data-line
  capacitance, while the wordline is up and sae has not fired;
- sae reaches the amplifiers at E1 + t_line + t_sae;
- the latch sets q at that time plus t_latch + tau_latch ln(1000 vdd / split);
- a line that falls far enough turns q through the isolation pfets while sae is still low, at the
  wordline's 50% point plus turn[code], and q takes the earlier of the two times.

The access time is q's time less E0. q is x when the split is under six offset sigmas
(sigma_offset), and when it would come after the capture edge E3, 15 ns after E0. A write stores d
when wl_en and wr_en are both high, into each selected column, and a read with no wordline raised
since precharge, or with both or no columns selected, gives x.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run in model_fit
   * - t_line
     - the sequencer's bridges: 1.1 ns of delay and half of a 0.2 ns ramp, as in every bench
   * - row0..7, pulse0..7
     - control buffers and row decoder from wl_en and rd at the bridge to wordline 0
   * - rate0..7
     - the same run, with the extracted slice on wordline 0: split at the pulse's end over the pulse
   * - t_sae
     - the sae buffer with its wire and eight amplifiers
   * - turn0..7
     - the row run, whose slice keeps sae low: wordline 0 at 50% to q at VDD/2, or 1000 ns where q
       holds
   * - t_latch, tau_latch
     - the amplifier resolving splits of 50 to 800 mV, fitted by least squares on ln(vdd / split)
   * - sigma_offset
     - the sense amplifier with its mux legs, precharge and write driver under the kit's mismatch at
       seeds 1 to 10, inputs centred at the slice's common mode at sae: an upper bound on the offset

Fit
---

model_fit (model/fit.py) is one command bench. At each corner it simulates the blocks above through
the corner's header and netlist, writes params.txt, runs the model in Icarus on a write and a read
of word 0 at code 011, and runs code_sweep's read of 0 on the extracted slice at the same corner.
It prints every parameter, the wordline level and split at each code, model_access_ns,
slice_access_ns and error_pct, which the row model_agreement holds within 15%.

The offset runs use the slice run's common mode at sae (cm_drop_mv, the mean of its reads of 1
and 0 at code 011), as sa_offset does, and find each sample's offset by bisection to 0.24 mV. Each
seed runs in its own ngspice process with a copy of the corner's header in which the mismatch
switch is on and the seed replaced, because a run keeps one sample and ngspice takes the first of
two seed options. Seeds 1 to 10 are sa_offset's first ten samples, and each agrees with that sample
in the sign-off run of commit 09d292a within 0.14 mV, and within 0.5 mV at sf_cold.

Ten samples give a rough sigma, so the model takes a bound rather than the estimate. sigma_offset
is the 95% upper confidence bound on the offset's root mean square about zero, the RMS times
sqrt(10 / 3.940), where 3.940 is the 5% point of chi-square with ten degrees of freedom, so the
bound is 1.59 times the RMS. The RMS is used in place of the spread about the mean because a read
of either value must overcome the whole offset, mean included. model_fit then reads word 0 through
the model at every code with the new params.txt and prints refused0 to refused7 (1 for a read that gave x) and refused_codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode below VDD
     - Offset mean
     - Offset RMS
     - sigma_offset
     - Smallest split (code 111)
     - Refused codes
   * - tt, 1.8 V, 27 C
     - 625 mV
     - 1.7 mV
     - 8.1 mV
     - 12.9 mV
     - 1185 mV
     - none
   * - ss_cold, 1.4 V, -20 C
     - 203 mV
     - -1.4 mV
     - 13.0 mV
     - 20.8 mV
     - 534 mV
     - none
   * - ff_hot, 1.95 V, 85 C
     - 640 mV
     - 4.8 mV
     - 11.3 mV
     - 18.0 mV
     - 1375 mV
     - none
   * - sf_cold, 1.4 V, -20 C
     - 655 mV
     - -84.7 mV
     - 131.0 mV
     - 208.7 mV
     - 1235 mV
     - 111
   * - fs_hot, 1.4 V, 85 C
     - 241 mV
     - 0.5 mV
     - 10.9 mV
     - 17.3 mV
     - 432 mV
     - none

These come from `signoff sim signoff/sram.toml model_fit --corner C -j 1`, run by `make march` on
commit 825bf32 (tt, ss_cold) and da3003a (ff_hot, sf_cold, fs_hot), whose fit is the same. At
sf_cold, code 111 splits 1235 mV against 6 sigma_offset of 1252 mV, so the model reads x there.
A fit took about 225 s of CPU at a corner (1125 s for the five), of which the offset runs took 47
to 57 s.

Early output at ff_hot
----------------------

At ff_hot and 1.95 V the read of 0 pulls dl to 0.43 V by the end of the pulse. The isolation pfets
pass the fall to the latch node x while sae is still low, and x carries the floating tail with it
through the latch nfet whose gate is high, so x creeps from 1.07 V down past the output stage's
threshold over the next nanosecond. q turns at 44.54 ns, 0.56 ns before sae reaches the
amplifiers at 45.10 ns (code_sweep's read of 0 on the extracted slice, E0 at 41.25 ns). A model that
times q from sae alone reads 3.94 ns there against the slice's 3.29 ns, 19.5% long.

The creep depends on the line's and the latch node's charge together, so we time it in the row
run, which already carries the extracted slice with sae held low. The attempts, each at ff_hot and
code 011 against the slice's 3.29 ns:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model
     - Error
   * - q from sae alone (model_fit, commit 8f6c443)
     - 3.94 ns
     - 19.5%
   * - Amplifier alone, its data line loaded by 18 fF and pulled by a current at the fitted rate for
       the pulse
     - q never turned
     - 19.5%
   * - Amplifier alone, its data line driven from VDD down at the fitted rate for the pulse and held
       (ngspice by hand on the ff_hot cells): q turns 0.98 ns after the wordline
     - 2.73 ns
     - 17%
   * - The row run's own turn, 1.60 ns after the wordline (model_fit, commit 021cf8f)
     - 3.36 ns
     - 1.9%

A driven line holds at its low level, so x follows it faster than in the slice, where the latch
node's charge lifts dl from 0.43 V to 0.60 V before sae. Through a 20 kOhm source resistance the
same run turned q 1.80 ns after the wordline, so the figure rests on the line's impedance, which
only the slice run gives.

With the turn in the model, model_fit reads as below (commit 021cf8f, each corner alone). q turns
with sae low at every code at ff_hot and at codes 000 and 001 at fs_hot, and nowhere else, so the
figures at code 011 move only at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Extracted slice
     - Error
     - CPU time
   * - tt
     - 4.006 ns
     - 4.103 ns
     - 2.4%
     - 195 s
   * - ss_cold
     - 4.367 ns
     - 4.677 ns
     - 6.6%
     - 191 s
   * - ff_hot
     - 3.356 ns
     - 3.294 ns
     - 1.9%
     - 171 s
   * - sf_cold
     - 4.266 ns
     - 4.542 ns
     - 6.1%
     - 186 s
   * - fs_hot
     - 3.981 ns
     - 4.394 ns
     - 9.4%
     - 158 s

The turn adds only measures to the row run, so model_fit's CPU time per corner stays near 200 s
(199 s at ff_hot before the change). The sign-off run of commit d5ddd0f read 2.4, 6.6, 1.8, 6.1
and 9.3%, with 150 to 161 s a corner, after the slice decks' load columns kept only the rows that
they raise (Design failures, Sign-off run over 60 minutes).

Open points
-----------

- The offset runs centre their inputs at the common mode of code 011 at every code. A higher code
  leaves the lines nearer VDD, where the offset at sf_cold may differ from the 131 mV RMS found at
  mid-rail, so the refusal of code 111 there rests on code 011's common mode.
- The split that the model compares with 6 sigma_offset is its own, rate times pulse from the row
  run (1069 mV at ss_cold and code 011), which is larger than the extracted slice's split at sae
  (511 mV in code_sweep at the same corner).
- sram_seq now raises sae with wl_en at E0, and the macro fires its amplifiers on sae and its
  replica column's done. The timed read above still fires them at sae's edge plus t_line and
  t_sae, which now comes before the wordline, so with parameters every read gives x, and
  model_fit stops without an access time until the read path is reworked. The untimed model reads
  at sae's edge once the lines that the same edge sets have settled. model/fit_tb.sv and
  model/records_tb.sv still run clk4 at 2.5 ns, while T_CLOCK is 5 ns.

Planted fault
-------------

wordline_pullup_width (tests/faults/wordline_pullup_width.patch) puts the wordline driver's
pull-up back to the 12 um of an earlier cut. The row decoder is schematic in model_fit as in every
bench, so the fault moves the model's parameters: at sf_cold row7 rises from 1.597 to 1.653 ns and
rate3 falls from 1276 to 1163 mV/ns (model_fit on a patched copy of the tree). In that run the
slice's common mode at sae moved, the offset bound rose to 342 mV and the model refused code 011,
so model_fit stopped without an access time. A stop is no catch, and the extracted slice's
reference run slows with the same decoder, so the fault is held by wordline_rise_111 instead,
which reads 0.637 ns at sf_cold against 0.4 ns (underdrive on the same copy). Three
faults tried before it were caught by no row that was run: a unit capacitor of the underdrive bank
at 10 um (weak_pass_split 205 mV at ss_cold against 72 mV), the replica detector on the predecode
line (334 mV), and a latch tail of L=1.5 in the sense amplifier schematic (model_agreement 4.0% at
ss_cold). A latch pair of L=3 in the schematic slowed the amplifier alone from 0.17 to 0.80 ns at
a 400 mV split, but the model reads q at a split of over 1 V, where the slow latch still resolves
in about 0.15 ns, so it was not carried further.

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

March C- (make march on commit 3876214, with the parameters of the fit runs above):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Accesses per code
     - Errors
     - x reads
     - Parameters from
   * - untimed
     - 000 to 111
     - 640
     - 0
     - 0
     - none
   * - tt, ss_cold
     - 000 to 111
     - 640
     - 0
     - 0
     - model_fit on commit 825bf32
   * - ff_hot, fs_hot
     - 000 to 111
     - 640
     - 0
     - 0
     - model_fit on commit da3003a
   * - sf_cold
     - 000 to 110
     - 640
     - 0
     - 0
     - model_fit on commit da3003a
   * - sf_cold
     - 111
     - 640
     - 0
     - 320 (every read, code refused)
     - model_fit on commit da3003a

Traffic (make traffic on commit 3876214, same parameters), 20,032 accesses at each corner
(10,015 writes and 10,017 reads):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Accesses
     - Errors
     - x reads
     - Parameters from
   * - untimed
     - 011
     - 20,032
     - 0
     - 0
     - none
   * - tt, ss_cold
     - 011
     - 20,032
     - 0
     - 0
     - model_fit on commit 825bf32
   * - ff_hot, sf_cold, fs_hot
     - 011
     - 20,032
     - 0
     - 0
     - model_fit on commit da3003a

The testbenches ran in 2.5 s (march, 48 runs) and 7.4 s (traffic, 6 runs) of CPU. A copy of the
model whose writes to odd words flipped bit 4 gave 160 errors in March C- and a failing exit, so a
wrong read is caught.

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
