arolow-sram read energy: address-unique data written to all 32 words and read back

* Words 0 to 31 are written from E0 at 11.25 ns, one every 10 ns, and read from 331.25 ns.
* The window starts 1.2 ns after the first read's E0 and spans 32 reads with their precharge.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/unique.vvp"] delay=1.1n
.include macro_harness.spice
.include state_macro.spice

.save i(vdd) v(q0)
.tran 0.2n 660n
.meas tran read_charge integ i(vdd) from=332.45n to=652.45n
.meas tran energy_pj param='-read_charge*vdd/32*1e12'
