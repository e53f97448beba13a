#!/usr/bin/env python3
"""daplaneclock benches"""

import importlib
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daplaneclock.ngspice import Corner, SimulationError  # noqa: E402
from daplaneclock.measure import MeasurementError  # noqa: E402
from model import ModelError  # noqa: E402

BENCHES = ("osc", "loop", "pflag", "drift", "pump", "supply", "phases", "model", "relock", "rail",
           "inject", "logic", "ring", "flow")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: run.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    bench = importlib.import_module(f"daplaneclock.benches.{argv[1]}")
    # bring-up only: blocks named here run on their behavioural models
    behavioural = tuple(name for name in os.environ.get("DAPLANECLOCK_BEHAVIOURAL", "").split(",")
                        if name)
    try:
        if getattr(bench, "NO_CORNERS", False):
            return bench.run()
        corner = Corner.from_environment()
        if behavioural:
            print("# behavioural blocks: " + ", ".join(behavioural), flush=True)
            bench.run(corner, behavioural=behavioural)
        else:
            bench.run(corner)
    except (SimulationError, MeasurementError, ModelError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
