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

```
 clk4 ─► sram_seq (SystemVerilog) ─► pre_n  wl_en  rd  sae  wr_en  col_sel[1:0]  a[4:1]  d[7:0]
                            ▲                    │
                            └──── q[7:0] ◄───────┤
          ┌──────────────┐  wl[15:0]  ┌────────────────────────────────────┐
 a[4:1] ─►│ predecode,   ├───────────►│ bitcell array 16 x 16              │
 code  ──►│ NAND rows,   │            │ precharge and equalise, each column│
 rd,wl_en►│ wl_driver x16│            │ col_mux legs, 2 columns a bit      │
          │ wl_underdrive│            │ write_driver x8, sense_amp x8      │──► q[7:0]
          └──────────────┘            └────────────────────────────────────┘
```

Design notes are in doc/: the design review table (doc/design_review.rst) and the design
failures met so far (doc/failures.rst).

Sources
-------

| Place | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics with symbols: bitcell, precharge, col_mux, write_driver, sense_amp, nand2, inverter, buffer, wl_driver, wl_underdrive |
| spice/ | The levels above the leaves: column, bit_slice, control, row_decoder, array (typed by scripts/gen_array.py) and sram_core |
| rtl/ | sram_seq, the access sequencer |
| benches/ | ngspice decks, one a bench, and the cosimulated request generator and checker (sram_bench.sv) |
| measure/ | Measurement code that the benches call (the butterfly's largest square) |
| signoff/ | The sign-off configuration, the locked limits it includes, and the open items |
| tests/ | Unit tests of the measurement and checker code, with their inputs in tests/cases/ |

Sequencer
---------

sram_seq turns a request into the macro's control lines over four clk4 edges (E0 to E3). An idle
sequencer takes cs at any rising clk4 edge at which ready is high, and that edge is E0. The next
request is taken four edges later, at the earliest. Read data is captured from q at E3 into dout,
and valid rises with it.

| Port | Dir | Meaning |
|---|---|---|
| clk4 | in | four times the access rate (400 MHz for 100 MHz accesses) |
| rst_n | in | asynchronous reset, active low |
| cs, we | in | request and write enable, sampled at E0 |
| addr[4:0], din[7:0] | in | word address and write data, sampled at E0 |
| q[7:0] | in | sense amplifier outputs |
| pre_n, wl_en, rd, sae, wr_en, col_sel[1:0], a[4:1], d[7:0] | out | the macro's control lines |
| dout[7:0] | out | read data, captured at E3 |
| ready | out | cs is taken at the next rising edge |
| valid | out | dout holds the data of the last read |

Reset lowers wl_en, sae and wr_en at once, and returns pre_n and rd to idle at the next clk4 edge,
so precharge never turns on under a raised wordline.

Results
-------

RESULTS

Running
-------

The project needs ngspice with XSPICE and d_cosim for Icarus, xschem, Icarus Verilog, Python 3
with numpy and pytest, the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off command. Only
a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items in signoff/pending.

```
make          # netlists, cosimulation and generated files, then the pattern bench at tt
make test     # unit tests, then signoff run on every configuration in signoff/, then the open items
```

While designing, one bench runs at one corner with
`signoff sim signoff/sram.toml BENCH --corner tt`.
