Deck for the model bench's ngspice tests with a cell that no netlist holds

V1 in 0 1
X1 in 0 no_such_cell

.end
