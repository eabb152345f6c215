"""Measurements on ngspice logs of the mudtagmatch benches."""
