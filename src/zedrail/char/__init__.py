"""The characteriser: Liberty from our own ngspice runs on the netlist that `signoff extract` writes.

    corners    the corners of the locked configuration, and the kit's model library for each
    kitlib     what is read from the kit's Liberty: thresholds, each drive's grid, kit cells
    cellspec   a cell's ports, function, arcs, side states and leakage states
    deck       the ngspice decks of one job (one arc, or one cell's leakage states)
    measure    figures from the waveforms a job wrote: delay, slew, energy, charge, leakage
    jobs       the job plan of a corner (at most CHAR_MAX_PROCESSES) and its pool of ngspice runs
    libwrite   the Liberty library, built and written through the liberty-parser package
    limits     max_capacitance and max_transition of an output, from its tables
    verilog    specify delays written from the tt Liberty
"""
