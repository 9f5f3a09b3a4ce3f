.subckt replica_column rbl rblb rwl pre_n vdd vss

* ACTIVE CELLS
* Four replica cells on rwl pull rbl four times as fast as a cell pulls its bitline, so rbl trips
* the detector as the selected wordline reaches half its level, and the row closes with the
* bitline a few hundred mV down. Three cells swing the bitlines 0.86 V at tt against 0.80 V with
* four, which still split 291 mV at fs, 85 C and 1.4 V, the worst of the corners.
xcell0 rbl rblb rwl vdd vss replica_cell
xcell1 rbl rblb rwl vdd vss replica_cell
xcell2 rbl rblb rwl vdd vss replica_cell
xcell3 rbl rblb rwl vdd vss replica_cell

* IDLE CELLS
* Wordline on vss. Each leaks toward 0, as the worst stored pattern of a real column does.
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
