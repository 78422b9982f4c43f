"""Layout primitives that write Magic Tcl for the kit's own devices."""
from .geometry import Layout, Rect
