"""Layout primitives for the column readout."""
