"""The domino benches and the circuit study of dual-rail cells, on any netlist of the cell."""
