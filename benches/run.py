#!/usr/bin/env python3
"""daplaneclock benches"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daplaneclock import benches  # noqa: E402
from daplaneclock.ngspice import Corner, SimulationError  # noqa: E402
from daplaneclock.measure import MeasurementError  # noqa: E402


def main(argv):
    if len(argv) != 2 or argv[1] not in ("osc", "loop"):
        print("usage: run.py osc|loop", file=sys.stderr)
        return 2
    try:
        corner = Corner.from_environment()
        if argv[1] == "osc":
            benches.osc(corner)
        else:
            benches.loop(corner)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
