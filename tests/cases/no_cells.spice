* Cell netlist for the model bench tests that holds no cell
