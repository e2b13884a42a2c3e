"""Layout primitives for the column readout."""

# SKY130 registers itself as the default technology
from . import sky130  # noqa: F401
