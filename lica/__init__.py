"""Measurements on LICA's ngspice benches."""
