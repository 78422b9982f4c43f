"""Layout primitives that write Magic Tcl for the kit's own devices."""
from .fingers import Device, FingerError, Row, cross_quad, mirror, pair, strip
from .geometry import Instance, Layout, Rect
from .rows import draw as draw_row, guard_ring
from .taps import tap_row
from .tile import Columns, TileError, tap_groups, tile

__all__ = ["Columns", "Device", "FingerError", "cross_quad", "Instance", "Layout", "Rect", "Row", "TileError", "draw_row",
           "guard_ring", "mirror", "pair", "strip", "tap_groups", "tap_row", "tile"]
