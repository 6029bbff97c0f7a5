"""Sized, placed and routed SKY130 current-steering DAC arrays."""

__version__ = "0.1.0"
