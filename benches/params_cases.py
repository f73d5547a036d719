#!/usr/bin/env python3
"""Copy the model bench's parameter files into tests/cases.

Each corner's model_params.json, written by `signoff sim signoff/sauqpll.toml
model --corner CORNER --out FOLDER/CORNER`, becomes tests/cases/model_CORNER.json
with the generator, the command and the run named in it.
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.params import ParameterError, check  # noqa: E402

COMMAND = "signoff sim signoff/sauqpll.toml model --corner {corner} --out {folder}"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if changed else "")


def find(folder):
    found = sorted(Path(folder).glob("**/model_params.json"))
    if len(found) != 1:
        raise ParameterError(f"{folder}: {len(found)} model_params.json files, one expected")
    return found[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder holding one run folder a corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"))
    parser.add_argument("--commit", help="the commit the runs were made on, if not HEAD")
    arguments = parser.parse_args()
    revision = arguments.commit or commit()
    for corner in arguments.corners:
        folder = Path(arguments.runs) / corner
        source = find(folder)
        data = json.loads(source.read_text())
        check(data)
        if data.get("corner") != corner:
            raise ParameterError(f"{source} holds corner {data.get('corner')!r}, not {corner!r}")
        try:
            relative = folder.resolve().relative_to(ROOT)
        except ValueError:
            relative = folder
        data["generated_by"] = ("benches/params_cases.py from the model bench's "
                                + COMMAND.format(corner=corner, folder=relative))
        data["run"] = {"bench": "model", "corner": corner, "commit": revision,
                       "source": "schematic block runs"}
        target = Path(arguments.cases) / f"model_{corner}.json"
        target.write_text(json.dumps(data, indent=2) + "\n")
        print(f"{target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}: "
              f"from {source}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, OSError, subprocess.CalledProcessError) as error:
        print(f"params_cases failed: {error}", file=sys.stderr)
        sys.exit(1)
