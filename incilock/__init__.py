"""incilock measurement, sizing and model code."""
