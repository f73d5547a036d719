#!/usr/bin/env python3
"""Print the README's CPU table from the bench logs of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

CPU = re.compile(r"^bench cpu: (\d+) s$", re.M)


def bench_seconds(root):
    """{(bench, planted fault or None): {corner: seconds}} from every
    command.log under root that holds a bench's own CPU line."""
    found = {}
    for log in sorted(Path(root).rglob("command.log")):
        matches = CPU.findall(log.read_text(errors="replace"))
        if not matches:
            continue
        parts = log.relative_to(root).parts
        # an own test of a planted fault logs beside its patch
        if len(parts) == 3 and parts[0] == "faults":
            found.setdefault(("own test", parts[1]), {})["tt"] = int(matches[-1])
            continue
        if "spec" not in parts or len(parts) < parts.index("spec") + 4:
            raise SystemExit(f"{log}: not a bench log under spec/BENCH/CORNER")
        at = parts.index("spec")
        bench, corner = parts[at + 1], parts[at + 2]
        # a planted fault reruns its bench under faults/NAME/
        fault = parts[parts.index("faults") + 1] if "faults" in parts[:at] else None
        found.setdefault((bench, fault), {})[corner] = int(matches[-1])
    return found


def table(found):
    lines = ["| Bench | CPU minutes, five corners | Largest corner |", "|---|---|---|"]
    total = 0
    for (bench, fault), corners in sorted(found.items(), key=lambda item: (item[0][0],
                                                                            item[0][1] or "")):
        seconds = sum(corners.values())
        total += seconds
        largest = max(corners, key=corners.get)
        if bench == "own test":
            label = f"own test for the planted fault {fault}"
        elif fault is None:
            label = bench
        else:
            label = f"{bench}, rerun for the planted fault {fault}"
        lines.append(f"| {label} | {seconds / 60:.1f} | {corners[largest] / 60:.1f} "
                     f"({largest}) |")
    lines.append(f"| all benches | {total / 60:.1f} | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", type=Path, help="build/signoff/sauqpll of a sign-off run")
    arguments = parser.parse_args()
    found = bench_seconds(arguments.root)
    if not found:
        print(f"no bench CPU line under {arguments.root}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
