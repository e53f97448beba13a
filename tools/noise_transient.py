#!/usr/bin/env python3
"""Ring noise transient against the model"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daplaneclock.measure import MeasurementError  # noqa: E402
from daplaneclock.ngspice import Corner, SimulationError  # noqa: E402
from daplaneclock.noisecheck import run_check  # noqa: E402
from model import ModelError  # noqa: E402


def main():
    try:
        run_check(Corner.from_environment())
    except (SimulationError, MeasurementError, ModelError, OSError) as error:
        print(f"noise check failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
