"""Model against transistors"""

import numpy as np

from .parameters import ModelError


def largest_gap_pct(transistor_errors_s, model_errors_s, initial_error_s):
    """Largest cycle-by-cycle gap between two phase-error responses, in % of the starting error.

    The transistor record sets the cycles compared; the model record must be
    at least as long, and its extra cycles are ignored.
    """
    transistor = np.asarray(transistor_errors_s, dtype=float)
    model = np.asarray(model_errors_s, dtype=float)
    if transistor.ndim != 1 or model.ndim != 1 or transistor.size == 0:
        raise ModelError("phase-error responses must be non-empty lists of numbers")
    if model.size < transistor.size:
        raise ModelError(f"the model response has {model.size} cycles, "
                         f"the transistor run {transistor.size}")
    model = model[:transistor.size]
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ModelError("a phase error is not finite")
    initial = float(initial_error_s)
    if not np.isfinite(initial) or initial == 0:
        raise ModelError(f"starting error {initial_error_s} cannot scale the gap")
    return float(np.max(np.abs(transistor - model)) / abs(initial) * 100)
