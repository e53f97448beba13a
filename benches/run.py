#!/usr/bin/env python3
"""daplaneclock benches"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daplaneclock import benches  # noqa: E402
from daplaneclock.ngspice import Corner, SimulationError  # noqa: E402
from daplaneclock.measure import MeasurementError  # noqa: E402


def main(argv):
    benches_by_name = {"osc": benches.osc, "loop": benches.loop, "pflag": benches.pflag,
                       "drift": benches.drift}
    if len(argv) != 2 or argv[1] not in benches_by_name:
        print("usage: run.py " + "|".join(benches_by_name), file=sys.stderr)
        return 2
    # bring-up only: blocks named here run on their behavioural models
    behavioural = tuple(name for name in os.environ.get("DAPLANECLOCK_BEHAVIOURAL", "").split(",")
                        if name)
    try:
        corner = Corner.from_environment()
        if behavioural:
            print("# behavioural blocks: " + ", ".join(behavioural), flush=True)
            benches_by_name[argv[1]](corner, behavioural=behavioural)
        else:
            benches_by_name[argv[1]](corner)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
