"""Layout primitives that write Magic Tcl for the kit's own devices."""
from .geometry import Instance, Layout, Rect
from .taps import tap_row
from .tile import Columns, TileError, tap_groups, tile

__all__ = ["Columns", "Instance", "Layout", "Rect", "TileError", "tap_groups", "tap_row", "tile"]
