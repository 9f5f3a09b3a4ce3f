.subckt replica_column rbl rblb rwl pre_n vdd vss

* ACTIVE CELLS
* Three replica cells on rwl pull rbl three times as fast as a cell pulls its bitline, so the
* detector trips while the selected wordline is still near its level, and the row closes with the
* bitline a few hundred mV down. The fewer the cells, the larger the share of the close loop that
* the cells' own current sets, which is what tracks a slow nfet: with four cells the split at fs,
* 85 C and 1.4 V was 239 mV against the 240 mV of split_hot_cold, with three it is 273 mV, for a
* bitline swing at tt of 0.74 V against 0.68 V (slice_read on commit b4daad2, and on the same
* tree with three cells).
xcell0 rbl rblb rwl vdd vss replica_cell
xcell1 rbl rblb rwl vdd vss replica_cell
xcell2 rbl rblb rwl vdd vss replica_cell

* IDLE CELLS
* Wordline on vss. Each leaks toward 0, as the worst stored pattern of a real column does.
xcell3 rbl rblb vss vdd vss replica_cell
xcell4 rbl rblb vss vdd vss replica_cell
xcell5 rbl rblb vss vdd vss replica_cell
xcell6 rbl rblb vss vdd vss replica_cell
xcell7 rbl rblb vss vdd vss replica_cell
xcell8 rbl rblb vss vdd vss replica_cell
xcell9 rbl rblb vss vdd vss replica_cell
xcell10 rbl rblb vss vdd vss replica_cell
xcell11 rbl rblb vss vdd vss replica_cell
xcell12 rbl rblb vss vdd vss replica_cell
xcell13 rbl rblb vss vdd vss replica_cell
xcell14 rbl rblb vss vdd vss replica_cell
xcell15 rbl rblb vss vdd vss replica_cell

* PRECHARGE
xprecharge rbl rblb pre_n vdd precharge

* BITLINE WIRE
* The wire that extraction of the drawn column found on bl (12.46 fF) and blb (12.44 fF).
crbl rbl vss 12.5f
crblb rblb vss 12.4f
.ends replica_column
