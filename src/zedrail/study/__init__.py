"""The domino benches and the circuit study of dual-rail cells, on any netlist of the cell."""


class StudyError(RuntimeError):
    """A netlist, edit, simulation or waveform the benches can't use; the message says why."""
