"""Offset calibration of the correlator through its 6-bit trim DAC."""
