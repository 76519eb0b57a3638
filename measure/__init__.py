"""Measurements on ngspice wrdata waveforms of the IF digitizer benches."""
