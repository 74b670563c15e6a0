"""Post-processing for the huerta-pa ngspice testbenches."""

from . import compression, spectrum, stability, wrdata

__all__ = ["compression", "spectrum", "stability", "wrdata"]
