#!/usr/bin/env python3
"""CPU time of each bench run, from signoff's command logs"""

import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^# (\w+) done in (\d+) s wall, (\d+) s CPU$", re.M)


def main(folder):
    logs = sorted(Path(folder).glob("spec/*/*/command.log"))
    if not logs:
        print(f"bench times: no command logs under {folder}")
        return 1
    total = 0
    missing = 0
    print(f"{'bench':8} {'run':12} {'wall s':>7} {'CPU s':>7}")
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name
        found = PATTERN.findall(log.read_text(errors="replace"))
        if not found:
            print(f"{bench:8} {run:12} {'-':>7} {'-':>7}   no time line, the run did not finish")
            missing += 1
            continue
        _, wall, cpu = found[-1]
        total += int(cpu)
        print(f"{bench:8} {run:12} {wall:>7} {cpu:>7}")
    print(f"total CPU {total} s over {len(logs) - missing} finished runs, {missing} unfinished")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: bench_times.py BUILD_FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
