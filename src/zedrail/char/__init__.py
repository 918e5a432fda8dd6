"""The characteriser: Liberty from our own ngspice runs on the netlist that `signoff extract` writes."""
