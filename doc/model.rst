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
- q settles at that time plus t_latch + tau_latch ln(1000 vdd / split).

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
   * - t_latch, tau_latch
     - the amplifier resolving splits of 50 to 800 mV, fitted by least squares on ln(vdd / split)
   * - sigma_offset
     - not fitted yet: the fit has no mismatch run of its own, so no code is refused (open item model_code_validity)

Fit
---

model_fit (model/fit.py) is one command bench. At each corner it simulates the blocks above through
the corner's header and netlist, writes params.txt, runs the model in Icarus on a write and a read
of word 0 at code 011, and runs code_sweep's read of 0 on the extracted slice at the same corner.
It prints every parameter, the wordline level and split at each code, model_access_ns,
slice_access_ns and error_pct, which the row model_agreement holds within 15%.
