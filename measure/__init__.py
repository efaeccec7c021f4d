"""Measurements on ngspice waveforms of the self-resetting column: reset trains and row reads."""
