* chip
.include ../cells/load.spice
.include "$ROOT/tests/cases/deck/cells/logic.spice"

.subckt chip vdd vss out
Xload out vss load
Xlogic vdd vss out logic
.ends chip
.end
