#!/usr/bin/env python3
"""Keep the figures of a signoff run or signoff sim folder as small text
files, which the datasheet and the wire-load table read."""

import argparse
import csv
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES_HEADER = ["bench", "corner", "name", "value"]
RUN_KEYS = ("commit", "command", "machine")

# the benches print each figure from the line's start; an indented line such
# as the source line that a Python warning echoes is log text
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class RecordError(Exception):
    pass


def number(text):
    if not NUMBER.fullmatch(text.strip()):
        return None
    return float(text)


# reading a run folder

def read_values(path):
    if not path.is_file():
        raise RecordError(f"{path}: missing; the run wrote no values.csv")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise RecordError(f"{path}: empty")
        if header != VALUES_HEADER:
            raise RecordError(f"{path}: header {header} is not {VALUES_HEADER}")
        rows = []
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise RecordError(f"{path}:{line}: {len(fields)} fields, not "
                                  f"{len(VALUES_HEADER)}")
            row = dict(zip(VALUES_HEADER, fields))
            if not row["row"] or not row["where"]:
                raise RecordError(f"{path}:{line}: no row name or no corner")
            if number(row["value"]) is None:
                raise RecordError(f"{path}:{line}: value {row['value']!r} of row "
                                  f"{row['row']} is not a number")
            rows.append(row)
    if not rows:
        raise RecordError(f"{path}: holds a header and no rows")
    return rows


def read_figures(log, bench, corner):
    figures = []
    text = log.read_text(errors="replace")
    for line, content in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(content)
        if not match:
            continue
        name, value = match[1], match[2].strip()
        if number(value) is None:
            raise RecordError(f"{log}:{line}: figure line {content.strip()!r} does not "
                              "give a number")
        figures.append([bench, corner, name, value])
    return figures


def bench_figures(spec):
    figures = []
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise RecordError(f"{spec}: no bench folder")
    for bench in benches:
        corners = sorted(path for path in bench.iterdir() if path.is_dir())
        if not corners:
            raise RecordError(f"{bench}: a bench folder with no run folder")
        for corner in corners:
            log = corner / "command.log"
            if not log.is_file():
                raise RecordError(f"{log}: missing")
            figures += read_figures(log, bench.name, corner.name)
    return figures


def verdict(run):
    report = run / "report.json"
    if not report.exists():
        return None
    try:
        found = json.loads(report.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RecordError(f"{report}: no verdict could be read ({error})") from None
    return f"SIGNOFF {found}"


# the record

def write_record(run, out, about):
    spec = run / "spec"
    rows = read_values(spec / "values.csv")
    figures = bench_figures(spec)
    said = verdict(run)
    out.mkdir(parents=True, exist_ok=True)
    with (out / "rows.csv").open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(VALUES_HEADER)
        writer.writerows([row[key] for key in VALUES_HEADER] for row in rows)
    with (out / "figures.csv").open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIGURES_HEADER)
        writer.writerows(figures)
    lines = [f"{key}: {about[key]}" for key in RUN_KEYS]
    if said:
        lines.append(f"verdict: {said}")
    (out / "run.txt").write_text("\n".join(lines) + "\n")
    return len(rows), len(figures)


@dataclass
class Record:
    """One run as recorded. where and corner keep the run's own names, such
    as "tt wscale=2.0" and "tt_wscale_2.0"."""

    path: Path
    run: dict
    rows: list = field(default_factory=list)
    figures: list = field(default_factory=list)

    @property
    def label(self):
        return self.path.name

    def describe(self):
        run = self.run
        words = f"commit {run['commit']} with ``{run['command']}`` ({run['machine']})"
        if "verdict" in run:
            words += f", which ended in {run['verdict']}"
        return words

    def row_values(self, name):
        """{corner: [(value, text, conditions)]} of a specification row."""
        found = {}
        for row in self.rows:
            if row["row"] != name:
                continue
            corner, _, conditions = row["where"].partition(" ")
            found.setdefault(corner, []).append((float(row["value"]), row["value"],
                                                 conditions))
        return found

    def conditions(self):
        return {row["where"].partition(" ")[2] for row in self.rows}

    def benches(self):
        return {bench for bench, _, _, _ in self.figures}

    def figure(self, bench, corner, name, corners):
        """The last value printed under name, as signoff takes it, or None."""
        found = None
        for at_bench, folder, at_name, value in self.figures:
            if at_bench == bench and at_name == name and base_corner(folder, corners) == corner:
                found = value
        return found


def base_corner(folder, corners):
    """The corner of a run folder such as ss_cold_wscale_2.0."""
    named = [name for name in corners if folder == name or folder.startswith(name + "_")]
    return max(named, key=len) if named else None


def read_csv(path, header):
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        found = next(reader, None)
        if found != header:
            raise RecordError(f"{path}: header {found} is not {header}")
        lines = [fields for fields in reader]
    for line, fields in enumerate(lines, start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}:{line}: {len(fields)} fields, not {len(header)}")
    return lines


def read_run(path):
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    run = {}
    for line in path.read_text().splitlines():
        key, colon, value = line.partition(":")
        if not colon or not value.strip():
            raise RecordError(f"{path}: line {line!r} is not 'key: value'")
        run[key.strip()] = value.strip()
    missing = [key for key in RUN_KEYS if key not in run]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return run


def read_record(path):
    path = Path(path)
    if not path.is_dir():
        raise RecordError(f"{path}: no run record there (make record RUN_NAME=...)")
    rows = [dict(zip(VALUES_HEADER, fields))
            for fields in read_csv(path / "rows.csv", VALUES_HEADER)]
    if not rows:
        raise RecordError(f"{path / 'rows.csv'}: no rows")
    for row in rows:
        if number(row["value"]) is None:
            raise RecordError(f"{path / 'rows.csv'}: value {row['value']!r} of row "
                              f"{row['row']} is not a number")
    figures = read_csv(path / "figures.csv", FIGURES_HEADER)
    for bench, corner, name, value in figures:
        if number(value) is None:
            raise RecordError(f"{path / 'figures.csv'}: {bench}.{name} at {corner} is "
                              f"{value!r}, not a number")
    return Record(path, read_run(path / "run.txt"), rows, figures)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="output folder of signoff run or signoff sim")
    parser.add_argument("out", type=Path, help="record folder, doc/runs/NAME")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--machine", required=True, help="where and how it ran")
    arguments = parser.parse_args(argv)
    about = {key: " ".join(getattr(arguments, key).split()) for key in RUN_KEYS}
    empty = [key for key in RUN_KEYS if not about[key]]
    if empty:
        parser.error(f"--{empty[0]} is empty")
    try:
        rows, figures = write_record(arguments.run, arguments.out, about)
    except RecordError as error:
        print(f"runrecord: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {rows} rows, {figures} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
