"""zedrail: a SKY130 12-track library of dual-rail domino cells with keepers, and its views."""

__version__ = "0.1.0"
