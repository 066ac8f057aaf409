"""Measurements of the alpbuf benches, computed from ngspice data files."""
