# underdrive_level_011, attempt 2: leg capacitors as MIM capacitors

Record of one attempt at the row underdrive_level_011 (the wordline at code 011 within 0.79 to
0.82 VDD at every corner). The change is 2_mim_legs.patch, applied to xschem/wl_underdrive.sch of
commit b4daad2. It was run on 2026-12-25 with `make build` and
`signoff sim signoff/sram.toml underdrive --out DIR` at the five corners. The values below are
the run's spec/values.csv, copied as it was written; the run folder is not kept.

Why: each leg unit as a 2.1 x 2.1 um cap_mim_m3_1 (about 9 fF, as the MOS unit in inversion), so that the legs' capacitance no longer moves with the threshold and the supply.

Result: code 011 at 0.770 (fs_hot) to 0.805 VDD (sf_cold), a spread of 0.035 VDD against a band of 0.03. The legs' threshold accounts for about 0.01 VDD of the spread; the rest stays.

```
row,where,value,unit,netlist
underdrive_monotonic,tt,1.0,,schematic
underdrive_monotonic,ss_cold,1.0,,schematic
underdrive_monotonic,ff_hot,1.0,,schematic
underdrive_monotonic,sf_cold,1.0,,schematic
underdrive_monotonic,fs_hot,1.0,,schematic
underdrive_level_011,tt,0.782879,VDD,schematic
underdrive_level_011,ss_cold,0.789809,VDD,schematic
underdrive_level_011,ff_hot,0.775217,VDD,schematic
underdrive_level_011,sf_cold,0.805219,VDD,schematic
underdrive_level_011,fs_hot,0.770172,VDD,schematic
wordline_rise,tt,0.0615734,ns,schematic
wordline_rise,ss_cold,0.187529,ns,schematic
wordline_rise,ff_hot,0.0531524,ns,schematic
wordline_rise,sf_cold,0.179472,ns,schematic
wordline_rise,fs_hot,0.0919215,ns,schematic
wordline_rise_111,tt,0.0728138,ns,schematic
wordline_rise_111,ss_cold,0.376573,ns,schematic
wordline_rise_111,ff_hot,0.0572963,ns,schematic
wordline_rise_111,sf_cold,0.35702,ns,schematic
wordline_rise_111,fs_hot,0.107609,ns,schematic
```
