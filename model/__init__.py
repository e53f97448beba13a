"""daplaneclock phase-domain model"""

from .acquisition import Controls, Cycle, Loop
from .compare import largest_gap_pct
from .parameters import BandTable, LoopParameters, ModelError

__all__ = ["BandTable", "Controls", "Cycle", "Loop", "LoopParameters", "ModelError",
           "largest_gap_pct"]
