#!/usr/bin/env python3
"""Print the CPU time of every bench run that signoff left under build/signoff."""

import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tac")
    logs = sorted(root.glob("spec/**/run.log"))
    if not logs:
        sys.exit(f"bench_times: no run.log under {root}")
    total = 0.0
    print(f"{'run':48s} {'cpu s':>8s}")
    for log in logs:
        name = str(log.parent.relative_to(root / "spec"))
        found = ELAPSED.findall(log.read_text(errors="replace"))
        if not found:
            print(f"{name:48s} {'not printed':>8s}")
            continue
        seconds = float(found[-1])
        total += seconds
        print(f"{name:48s} {seconds:8.0f}")
    print(f"{'total':48s} {total:8.0f}")


if __name__ == "__main__":
    main()
