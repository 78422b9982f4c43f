"""Layout primitives that write Magic Tcl for the kit's own devices."""
from .geometry import Layout, Rect
from .taps import tap_row

__all__ = ["Layout", "Rect", "tap_row"]
