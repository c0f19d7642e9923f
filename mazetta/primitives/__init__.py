"""The primitives layer: layout primitives placed with laygo2 on our sky130 grids."""
