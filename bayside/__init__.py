"""bayside-mux: measurement, trim search and bench drivers."""
