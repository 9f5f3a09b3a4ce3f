# underdrive_level_011, attempt 1: every charge-sharing capacitor doubled

Record of one attempt at the row underdrive_level_011 (the wordline at code 011 within 0.79 to
0.82 VDD at every corner). The change is 1_caps_doubled.patch, applied to xschem/wl_underdrive.sch of
commit b4daad2. It was run on 2026-12-25 with `make build` and
`signoff sim signoff/sram.toml underdrive --out DIR` at the five corners. The values below are
the run's spec/values.csv, copied as it was written; the run folder is not kept.

Why: the reservoir 4/2 and each leg unit 2/1.1, so that the selected wordline's own gate load and the drivers' junctions carry half their share of the rail's charge. If that share set the spread over the corners, the spread would halve.

Result: code 011 at 0.765 (ff_hot) to 0.811 VDD (sf_cold), a spread of 0.046 VDD against 0.045 without the change (sign-off run of commit b4daad2). The spread does not come from the wordline's share, and the lower centre would need smaller legs again. underdrive_monotonic also failed at fs_hot (code 110 above code 101).

```
row,where,value,unit,netlist
underdrive_monotonic,tt,1.0,,schematic
underdrive_monotonic,ss_cold,1.0,,schematic
underdrive_monotonic,ff_hot,1.0,,schematic
underdrive_monotonic,sf_cold,1.0,,schematic
underdrive_monotonic,fs_hot,0.0,,schematic
underdrive_level_011,tt,0.784726,VDD,schematic
underdrive_level_011,ss_cold,0.809882,VDD,schematic
underdrive_level_011,ff_hot,0.765216,VDD,schematic
underdrive_level_011,sf_cold,0.811216,VDD,schematic
underdrive_level_011,fs_hot,0.780885,VDD,schematic
wordline_rise,tt,0.061086,ns,schematic
wordline_rise,ss_cold,0.163257,ns,schematic
wordline_rise,ff_hot,0.0531676,ns,schematic
wordline_rise,sf_cold,0.168812,ns,schematic
wordline_rise,fs_hot,0.0921386,ns,schematic
wordline_rise_111,tt,0.0723158,ns,schematic
wordline_rise_111,ss_cold,0.28939,ns,schematic
wordline_rise_111,ff_hot,0.057866,ns,schematic
wordline_rise_111,sf_cold,0.296373,ns,schematic
wordline_rise_111,fs_hot,0.107462,ns,schematic
```
