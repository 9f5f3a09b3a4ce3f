Design failures
===============

Each note gives what failed, its cause and the fix. The runs named are the block benches of the
first cut, at the corner given, on the schematic.

Sense amplifier too slow at ss_cold
-----------------------------------

The planned latch (NMOS 1.5/0.5, PMOS 1.0/0.5) let q move 0.65 ns after sae for a 72 mV split at
ss_cold, against 0.5 ns. The long PMOS recovered the winning node slowly at 1.4 V. We moved to
NMOS 4.0/0.3 and PMOS 2.5/0.15. The PMOS are off in early regeneration, so their mismatch matters
little, and the wider NMOS keep the offset sigma near 5 mV (sa_offset, 30 samples, every corner).

Systematic offset from the output inverter
------------------------------------------

A single output inverter on one latch node, driving 5 fF against an unloaded dummy, gave -2.7 mV of
offset at tt through Miller coupling. q now comes through two inverters with a small first stage,
and the other node carries an identical chain, which brings the nominal offset to 0.01 mV.

Wordline driver too weak at code 111
------------------------------------

At ss_cold and code 111 the rail sits near 1.02 V, so the driver PMOS has little gate drive. A
10 um driver gave a 0.52 ns rise against 0.4 ns. The driver is now 12 um (six fingers), which gives
0.30 ns (underdrive, ss_cold).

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
