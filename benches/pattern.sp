arolow-sram pattern: checkerboard and its inverse over all 32 words

* clk4, the sequencer and the checker run inside Icarus.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern.vvp"] delay=1.1n
.include macro_harness.spice
.include state_macro.spice

.save i(vdd) v(q0) v(q7)
.tran 0.2n 1300n

* The 128 accesses run from 11.25 ns to 1291.25 ns.
.meas tran pattern_charge integ i(vdd) from=11.25n to=1291.25n
.meas tran access_energy_pj param='-pattern_charge*vdd/128*1e12'
