from dataclasses import dataclass


@dataclass(frozen=True)
class Frame:
    """Outline and rail positions that the tap cells and the array share."""
    width: float
    height: float
    vss_y: float
    vdd_y: float
    nwell_y: float
