# underdrive_level_011, attempt 3: leg and reservoir capacitors as MIM capacitors

Record of one attempt at the row underdrive_level_011 (the wordline at code 011 within 0.79 to
0.82 VDD at every corner). The change is 3_mim_legs_and_reservoir.patch, applied to xschem/wl_underdrive.sch of
commit b4daad2. It was run on 2026-12-25 with `make build` and
`signoff sim signoff/sram.toml underdrive --out DIR` at the five corners. The values below are
the run's spec/values.csv, copied as it was written; the run folder is not kept.

Why: the legs as in attempt 2 and the reservoir as a 4 x 4 um cap_mim_m3_1 (about 32 fF), so that no capacitor of the underdrive moves with the corner.

Result: code 011 at 0.772 (fs_hot) to 0.807 VDD (sf_cold), a spread of 0.034 VDD against a band of 0.03. What is left comes from the selected wordline's pass gates and the drivers' junctions on vwl, which the array and the driver set, so no sizing of the underdrive's capacitors fits the band.

```
row,where,value,unit,netlist
underdrive_monotonic,tt,1.0,,schematic
underdrive_monotonic,ss_cold,1.0,,schematic
underdrive_monotonic,ff_hot,1.0,,schematic
underdrive_monotonic,sf_cold,1.0,,schematic
underdrive_monotonic,fs_hot,1.0,,schematic
underdrive_level_011,tt,0.78421,VDD,schematic
underdrive_level_011,ss_cold,0.794321,VDD,schematic
underdrive_level_011,ff_hot,0.77371,VDD,schematic
underdrive_level_011,sf_cold,0.80659,VDD,schematic
underdrive_level_011,fs_hot,0.772421,VDD,schematic
wordline_rise,tt,0.0614475,ns,schematic
wordline_rise,ss_cold,0.181043,ns,schematic
wordline_rise,ff_hot,0.0532411,ns,schematic
wordline_rise,sf_cold,0.177501,ns,schematic
wordline_rise,fs_hot,0.0917067,ns,schematic
wordline_rise_111,tt,0.0723417,ns,schematic
wordline_rise_111,ss_cold,0.356,ns,schematic
wordline_rise_111,ff_hot,0.0574087,ns,schematic
wordline_rise_111,sf_cold,0.350257,ns,schematic
wordline_rise_111,fs_hot,0.10692,ns,schematic
```
