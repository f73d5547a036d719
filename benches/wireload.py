#!/usr/bin/env python3
"""Margins of every transistor row with each local wire load doubled
(wscale = 2) against the same rows at the nominal load."""

import argparse
import csv
import io
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from runrecord import RecordError, read_record

CONFIG = "signoff/sauqpll.toml"

# figures of the small table, read from both runs
TRIM_FIGURES = [
    ("osc", "kvco_3p5_ghz_v", "Kvco at 3.5 GHz, GHz/V"),
    ("osc", "kvco_4p0_ghz_v", "Kvco at 4.0 GHz, GHz/V"),
    ("osc", "kvco_4p5_ghz_v", "Kvco at 4.5 GHz, GHz/V"),
    ("model", "icp_code_min", "smallest trim code, N = 14 to 18"),
    ("model", "icp_code_max", "largest trim code, N = 14 to 18"),
    ("loop", "band", "band for N = 16 (loop bench)"),
    ("loop", "icp_code", "pump code for N = 16 (loop bench)"),
]


# specification rows

@dataclass
class Spec:
    corners: list
    corner_params: dict
    rows: list
    benches: dict

    def row_corners(self, row):
        return row.get("corners") or self.corners


def read_toml(path):
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None


def load_spec(root):
    config_path = Path(root) / CONFIG
    config = read_toml(config_path)
    if "include" not in config:
        raise RecordError(f"{config_path}: no include of the specification's limits")
    limits_path = Path(root) / config["include"]
    limits = read_toml(limits_path)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise RecordError(f"{limits_path}: no [[corner]]")
    rows = []
    for origin, data in (("specification", limits), ("own", config)):
        for entry in data.get("spec", []):
            if "figure" not in entry or "." not in entry["figure"]:
                raise RecordError(f"row {entry.get('name')}: no figure BENCH.NAME")
            rows.append(dict(entry, origin=origin))
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    params = {corner["name"]: corner for corner in limits["corner"]}
    return Spec(corners, params, rows, benches)


def bench_of(row):
    return row["figure"].partition(".")[0]


def margin(row, value):
    """Distance to the nearer bound in the row's unit, negative when missed,
    None for a row with no bound."""
    found = []
    if "min" in row:
        found.append(value - row["min"])
    if "max" in row:
        found.append(row["max"] - value)
    return min(found) if found else None


def worst(row, values):
    """The value of a list that lies nearest its bound or furthest outside."""
    if margin(row, values[0][0]) is None:
        return values[0]
    return min(values, key=lambda item: margin(row, item[0]))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "recorded"
    return text + (" (stretch)" if row.get("stretch") else "")


def source_kind(row):
    """model, schematic, RTL or routed layout, from the parenthesis that
    ends the row's about text."""
    match = re.search(r"\(([^()]*)\)\s*$", row.get("about", ""))
    if not match:
        raise RecordError(f"row {row['name']}: its about text ends in no parenthesis "
                          "naming its source")
    words = re.sub(r"^[\w -]*\bbench, ", "", match[1]).lower()
    transistors = "schematic" in words or "transistor" in words
    if "routed" in words:
        return "routed layout"
    if "rtl" in words or "icarus" in words:
        if transistors:
            return "schematic with RTL"
        return "RTL with model" if "model" in words else "RTL"
    if words.startswith("model against"):
        return "model against schematic"
    if words.startswith("model") or "arithmetic" in words:
        return "model"
    if transistors:
        return "schematic"
    raise RecordError(f"row {row['name']}: source ({match[1]}) names no model, schematic "
                      "or RTL")


def number_text(value):
    return f"{value:.4g}"


# reStructuredText

def csv_table(header, lines, widths=None):
    out = io.StringIO()
    writer = csv.writer(out, quoting=csv.QUOTE_ALL, lineterminator="\n")
    writer.writerows(lines)
    text = [".. csv-table::", "   :header: " + ", ".join(f'"{word}"' for word in header)]
    if widths:
        text.append("   :widths: " + ", ".join(map(str, widths)))
    text.append("")
    text += ["   " + line for line in out.getvalue().splitlines()]
    return "\n".join(text) + "\n"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


# comparison

def check_conditions(record, wanted):
    found = record.conditions()
    if found != {wanted}:
        shown = ", ".join(sorted(repr(item) for item in found))
        raise RecordError(f"{record.path}: rows are at conditions {shown}, not only "
                          f"{wanted!r}")


@dataclass
class Line:
    row: dict
    corner: str
    nominal: tuple
    doubled: tuple


def printed(spec, record, row, corner):
    """The row's figure as its bench printed it at the corner, for a run whose
    values.csv leaves the row out: signoff drops a row from that file at every
    corner when one corner's run gave no value."""
    bench, _, name = row["figure"].partition(".")
    text = record.figure(bench, corner, name, spec.corners)
    if text is None:
        return None
    return float(text), text, "log"


def compare(spec, nominal, doubled):
    """Lines of the table, rows that the doubled run does not hold, and the
    figures that either run lacks."""
    ran = doubled.benches()
    lines, left_out, missing = [], [], []
    for row in spec.rows:
        bench = bench_of(row)
        if bench not in ran:
            left_out.append(row)
            if "cell" in spec.benches.get(bench, {}):
                missing.append(f"{row['name']}, whose {bench} bench runs transistors, in "
                               f"{doubled.label}")
            continue
        at_one, at_two = nominal.row_values(row["name"]), doubled.row_values(row["name"])
        for corner in spec.row_corners(row):
            pair = []
            for record, found in ((nominal, at_one), (doubled, at_two)):
                if corner in found:
                    pair.append(worst(row, found[corner]))
                    continue
                logged = printed(spec, record, row, corner)
                pair.append(logged)
                if logged is None:
                    missing.append(f"{row['name']} at {corner} in {record.label}")
            lines.append(Line(row, corner, *pair))
    return lines, left_out, missing


def why_not_run(spec, row, doubled):
    bench = bench_of(row)
    entry = spec.benches.get(bench)
    if entry is None:
        return f"there is no bench {bench}"
    if "no_corners" in entry:
        return f"the {bench} bench simulates no transistors: {entry['no_corners']}"
    return f"the doubled run {doubled.label} holds no run of the {bench} bench"


def trim_lines(spec, nominal, doubled):
    lines, missing = [], []
    for bench, name, label in TRIM_FIGURES:
        cells = [label]
        for corner in spec.corners:
            pair = []
            for record in (nominal, doubled):
                value = record.figure(bench, corner, name, spec.corners)
                if value is None:
                    missing.append(f"{bench}.{name} at {corner} in {record.label}")
                    value = "not run"
                pair.append(value)
            cells.append(" / ".join(pair))
        lines.append(cells)
    return lines, missing


def cell(pair, row):
    if pair is None:
        return "not run", ""
    value, text, conditions = pair
    found = margin(row, value)
    if conditions == "log":
        text += " (log)"
    return text, "" if found is None else number_text(found)


def table_lines(lines):
    out, last = [], None
    for line in lines:
        first = line.row["name"] != last
        last = line.row["name"]
        one, one_margin = cell(line.nominal, line.row)
        two, two_margin = cell(line.doubled, line.row)
        out.append([line.row["name"] if first else "", limit_text(line.row) if first else "",
                    source_kind(line.row) if first else "", line.corner, one, two,
                    one_margin, two_margin])
    return out


def misses(lines):
    found = []
    for line in lines:
        if line.doubled is None:
            continue
        value, text, _ = line.doubled
        found_margin = margin(line.row, value)
        if found_margin is None or found_margin >= 0:
            continue
        row, unit = line.row, f" {line.row['unit']}" if line.row.get("unit") else ""
        words = (f"{row['name']} at {line.corner}: {text}{unit} against "
                 f"{limit_text(row)}, margin {number_text(found_margin)}")
        if line.nominal is not None:
            one = margin(row, line.nominal[0])
            words += f" (at wscale 1 {line.nominal[1]}{unit}, margin {number_text(one)})"
        found.append(words)
    return found


def corner_words(spec, record):
    ran = {row["where"].partition(" ")[0] for row in record.rows}
    if ran >= set(spec.corners):
        return f"each of the {len(spec.corners)} corners"
    return ", ".join(name for name in spec.corners if name in ran)


def render(spec, nominal, doubled, nominal_name, doubled_name):
    lines, left_out, missing = compare(spec, nominal, doubled)
    trims, trim_missing = trim_lines(spec, nominal, doubled)
    missing += trim_missing
    benches = sorted(doubled.benches())
    text = [heading("Doubled wire load", "="),
            ".. generated by benches/wireload.py; edit the generator, not this file\n",
            f"This file is generated by ``benches/wireload.py`` from the run records "
            f"``{nominal_name}`` and ``{doubled_name}``.\n",
            f"The nominal run ({nominal.label}) was made on {nominal.describe()}. The "
            f"doubled run ({doubled.label}) was made on {doubled.describe()}.\n",
            "Each local net of the blocks carries a stated wire load of 0.15 fF times wscale. "
            f"The doubled run sets wscale = 2 at {corner_words(spec, doubled)} and runs the "
            f"benches {', '.join(benches)}. The source column says whether a row's figure "
            "comes from schematic transistor runs or from the model built on them. No block "
            "is drawn, so no wire load is extracted from a layout.\n",
            heading("Margins", "-"),
            "The margin is the distance to the row's bound in the row's unit, to the nearer "
            "bound for a row with two, and it is negative where the row is missed. Where a "
            "run printed several values at a corner, the one nearest its bound is shown. "
            "A value marked (log) is the figure as the bench printed it in its log: signoff "
            "leaves a row out of the run's values at every corner when the bench gave no "
            "value at one of them.\n",
            csv_table(["Row", "Limit", "Source", "Corner", "wscale 1", "wscale 2",
                       "Margin, wscale 1", "Margin, wscale 2"], table_lines(lines)),
            ]
    missed = misses(lines)
    if missed:
        text.append("Rows missed at wscale 2:\n")
        text.append("\n".join(f"- {item}" for item in missed) + "\n")
    else:
        text.append("Every row that the doubled run holds is met at wscale 2.\n")
    text += [heading("Gain, trim and band", "-"),
             "Each cell gives the figure at wscale 1 and at wscale 2, as the runs printed "
             "them. Kvco is the oscillator bench's signed gain between the taps in the band "
             "that holds the frequency (schematic), the trim codes are the controller's "
             "arithmetic on the schematic ring runs (model bench), and the band and pump "
             "code are those of the loop bench's own calibration (schematic).\n",
             csv_table(["Figure", *spec.corners], trims)]
    if left_out:
        text.append(heading("Rows not run at wscale 2", "-"))
        text.append("\n".join(f"- {row['name']}: {why_not_run(spec, row, doubled)}"
                              for row in left_out) + "\n")
    if missing:
        text.append(heading("Missing figures", "-"))
        text.append("These figures are absent from a run, so their cells read not run:\n")
        text.append("\n".join(f"- {item}" for item in missing) + "\n")
    return "\n".join(text), missing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("nominal", type=Path, help="run record at wscale 1, doc/runs/NAME")
    parser.add_argument("doubled", type=Path, help="run record at wscale 2, doc/runs/NAME")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root")
    parser.add_argument("--listed-missing", action="store_true",
                        help="exit 0 where figures are missing, which the table lists; for "
                             "writing the committed table again, not for a new study")
    arguments = parser.parse_args(argv)
    try:
        spec = load_spec(arguments.root)
        nominal, doubled = read_record(arguments.nominal), read_record(arguments.doubled)
        check_conditions(nominal, "")
        check_conditions(doubled, "wscale=2.0")
        text, missing = render(spec, nominal, doubled, str(arguments.nominal),
                               str(arguments.doubled))
    except RecordError as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    if missing:
        print(f"wireload: {len(missing)} figures missing, first {missing[0]}; "
              f"{arguments.out} names them all", file=sys.stderr)
        return 0 if arguments.listed_missing else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
