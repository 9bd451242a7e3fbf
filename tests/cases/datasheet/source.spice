* Test case netlist read by the datasheet case run
.end
