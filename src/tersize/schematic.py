"""Former home of the cell topology, left only for the unit-cell stage until its import names tersize.cells."""

from tersize.cells import bias_cell, unit_cell

__all__ = ["bias_cell", "unit_cell"]
