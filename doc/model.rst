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
(sigma_offset), and when it would come after the capture edge E3, 7.5 ns after E0. A write stores d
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
1.40 V) and fast (ff, 100 C, 1.95 V) Liberty corners with a 5% derate. The phase is two one-hot
rings, one for reads and one for writes, and wl_en, sae and wr_en come straight from flops. The
phase and strobe flops clear while rst_n is low, but their clear lifts at the first clock edge of
a reset, after which rst_n holds them through their D inputs, so a rising rst_n never releases a
clear pin and the fast corner meets hold (+0.161 ns). A lockstep bench compared this RTL with the
one before it every 10 ps over 400,000 cycles and 16,946 resets of two edges or more, with no
difference.

Setup at the slow corner stays short. There the clock tree takes about 1.2 ns, clock to q 1.25 to
1.6 ns and setup 0.35 to 0.8 ns, which leaves 0.5 to 0.9 ns of logic in the 2.5 ns period. The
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

The worst path is the load enable of the 14 line flops, from busy and cs (-2.07 ns), then rst_n
into the lines (-1.74 ns) and ready (-1.20 ns). The read window's data checks meet 0.149 ns at
the fast corner (+0.046 ns); one SDC serves both corners, so the slow corner is held to the same
0.149 ns and misses by 0.31 ns, where write_skew measures 0.569 ns at ss_cold. The flow's power
report gives 32.7 pJ an access at the fast corner, with the activity set in flow/figures.tcl and
no simulated activity behind it, so that figure is an estimate.

In the sign-off run of commit fa345d2 (-2.14 ns) the worst path runs from busy to the D input of
pre_n_copy. busy's reset flop takes 1.57 ns from clock to q, two placement buffers 1.08 ns, a
nand4bb 0.92 ns and an o211ai 0.60 ns, and the capturing flop needs 0.34 ns of setup. Clock to q,
setup and the 0.05 ns uncertainty alone take 1.96 ns of the 2.5 ns period, which leaves 0.54 ns,
less than one loaded gate at this corner (0.6 to 0.9 ns above). Every request path must go
through at least one gate from busy and one from cs, so we do not expect any arrangement of this
logic to reach zero slack at ss, -40 C and 1.40 V with clk4 at 400 MHz.

The same report bounds what is left. The capture edge reaches the line flops at 3.64 ns and
leaves 3.30 ns as the latest arrival after uncertainty and setup, while the launch edge reaches
busy at 1.25 ns, so clock to q and all logic must fit in 2.05 ns. Lightly loaded flops there take
1.44 to 1.63 ns from clock to q, and single gates 0.55 to 1.11 ns, so a path holds at most one
gate. A line flop must choose between the request and its own value, a mux, and the choice needs
busy and cs, a second gate. Letting the lines follow the request in every idle cycle would drop
cs from the choice, but it changes what a, col_sel and d do between accesses, and the first edge
of a reset must still hold them against the wordline that the decoder keeps up, which brings
rst_n back into the choice. That variant was not built.
