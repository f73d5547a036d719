#!/usr/bin/env python3
import argparse
import fnmatch
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sauqpll.toml"
BENCHES = ("osc", "biastaps")

DEVICES = ("tt", "ss", "ff")
TEMPERATURES = (0, 105)
SUPPLIES = (0.665, 0.735)
TOGETHER = ((0.8, 0.8), (1.2, 1.2))
# passives against transistors, at typical devices only
APART = ((0.8, 1.2), (1.2, 0.8))


class Case:
    def __init__(self, bench, devices, temperature, supply, rscale, cscale):
        self.bench = bench
        self.devices = devices
        self.temperature = temperature
        self.supply = supply
        self.rscale = rscale
        self.cscale = cscale
        self.name = (f"{devices}_t{temperature}_v{round(supply * 1000)}"
                     f"_r{rscale:g}_c{cscale:g}")
        self.figures = {}
        self.more = 0
        self.reused = False
        self.rows = []
        self.failure = None

    def command(self, out):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.devices,
                "--at", f"temp={self.temperature}", "--at", f"vdd={self.supply:g}",
                "--at", f"rscale={self.rscale:g}", "--at", f"cscale={self.cscale:g}",
                "-j", "1", "--out", str(out)]

    def finished(self, out):
        return ((out / self.bench / f"{self.name}.log").exists()
                and (out / self.bench / f"{self.name}.exit").exists())

    def settings(self):
        return [self.devices, str(self.temperature), f"{self.supply:g}",
                f"{self.rscale:g}", f"{self.cscale:g}"]


def all_cases(benches):
    cases = []
    for bench in benches:
        for devices in DEVICES:
            for rscale, cscale in TOGETHER + (APART if devices == "tt" else ()):
                for temperature in TEMPERATURES:
                    for supply in SUPPLIES:
                        cases.append(Case(bench, devices, temperature, supply, rscale, cscale))
    return cases


FIGURE = re.compile(r"^(\w+)=(\S+)$")
# signoff shortens a long figure line
MORE = re.compile(r"^(.*) and (\d+) more$")
PRINTED = re.compile(r"^(\w+) = (\S+)$")


def parse(case, text):
    """Figures, row verdicts and bench failures as signoff prints them for a
    run of one case."""
    bench_line = re.compile(rf"^{re.escape(case.bench)} {re.escape(case.devices)}\b[^:]*: (.*)$")
    for line in text.splitlines():
        match = bench_line.match(line)
        if match:
            listed = match.group(1)
            more = MORE.match(listed)
            if more:
                listed, case.more = more.group(1), int(more.group(2))
            items = [FIGURE.match(item.strip()) for item in listed.split(", ")]
            if all(items):
                case.figures.update(item.groups() for item in items)
            else:
                case.failure = match.group(1)
                case.more = 0
        elif line.startswith("row "):
            case.rows.append(line[4:].strip())


def add_left_out(case, folder):
    """The figures that signoff's shortened line left out, from the bench's
    own output in the run folder."""
    logs = sorted((folder / "spec" / case.bench).glob("*/command.log"))
    if len(logs) != 1:
        case.failure = f"{case.more} figures left out and {len(logs)} command logs to read them from"
        return
    added = 0
    for line in logs[0].read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) not in case.figures:
            case.figures[match.group(1)] = match.group(2)
            added += 1
    if added != case.more:
        case.failure = (f"signoff left out {case.more} figures and the bench's log holds "
                        f"{added} more")


def missed(case):
    """Rows whose verdict signoff did not print as met."""
    return [row for row in case.rows
            if not re.match(r"^[^,]+, met\b", row)]


def run(case, out, reuse=False):
    folder = out / case.bench / case.name
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = out / case.bench / f"{case.name}.log"
    code = out / case.bench / f"{case.name}.exit"
    if reuse and log.exists() and code.exists():
        text = log.read_text()
        returncode = int(code.read_text())
        case.reused = True
    else:
        result = subprocess.run(case.command(folder), cwd=ROOT, capture_output=True, text=True)
        text = result.stdout + result.stderr
        returncode = result.returncode
        log.write_text(text)
        code.write_text(f"{returncode}\n")
    parse(case, text)
    if case.more:
        add_left_out(case, folder)
    # signoff exits 1 when a row is missed, which is a result and not a failure
    if case.failure is None and (not case.figures or (returncode and not missed(case))):
        tail = [line for line in text.splitlines() if line.strip()][-2:]
        case.failure = f"signoff exited with {returncode}: " + " / ".join(tail)
    print(f"{case.bench} {case.name}: {len(case.figures)} figures, "
          f"{len(missed(case))} rows not met{', failed' if case.failure else ''}",
          file=sys.stderr)
    return case


def tree(doc):
    """The commit that the runs are made on, and whether the tree, this
    document aside, differs from it."""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode:
            raise SystemExit(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    paths = ["--", "."]
    if doc.resolve().is_relative_to(ROOT):
        paths.append(f":!{doc.resolve().relative_to(ROOT)}")
    dirty = git("status", "--porcelain", "--untracked-files=no", *paths)
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def cell(text):
    return text.replace("|", "\\|").replace("*", "\\*")


def table(cases):
    names = []
    for case in cases:
        names += [name for name in case.figures if name not in names]
    header = ["Devices", "Temp (C)", "Vdd (V)", "rscale", "cscale"] + names
    lines = [".. csv-table::", "   :header: " + ", ".join(f'"{name}"' for name in header), ""]
    for case in cases:
        values = [case.figures.get(name, "failed" if case.failure else "") for name in names]
        lines.append("   " + ", ".join(f'"{value}"' for value in case.settings() + values))
    return lines


def document(cases, benches, made_on):
    lines = ["Corner crossings", "================", "",
             ".. generated by benches/crossings.py (make crossings); edit the generator, "
             "not this file", "",
             "This file is generated by ``benches/crossings.py`` (``make crossings``) from "
             "``signoff sim`` runs of the short benches outside the locked corners. Each case "
             "is one run of ``signoff sim signoff/sauqpll.toml BENCH --corner DEVICES --at "
             "temp=T --at vdd=V --at rscale=R --at cscale=C``, and the figures and verdicts "
             "below are signoff's own output for that run. Wire loads are nominal (wscale = 1).",
             "",
             "The full sweep covers devices tt, ss and ff at 0 and 105 C and at 0.665 and "
             "0.735 V, with R and C at -20 % and at +20 % together. R and C apart (rscale 0.8 "
             "with cscale 1.2, and the reverse) are run with tt devices at the same "
             "temperatures and supplies.", ""]
    lines += [f"The runs were made on {made_on}.", ""]
    reused = [case.name for case in cases if case.reused]
    if reused:
        lines += [f"{len(reused)} of the cases were taken from an earlier run in the same output "
                  f"folder (--reuse) and were not run on that commit; only the others were.", ""]
    total = sum(len(all_cases([bench])) for bench in benches)
    if len(cases) < total:
        lines += [f"This run covers {len(cases)} of the {total} cases of the full sweep.", ""]

    for bench in benches:
        chosen = [case for case in cases if case.bench == bench]
        if not chosen:
            continue
        lines += [bench, "-" * len(bench), ""]
        lines += table(chosen) + [""]
        misses = [(case, row) for case in chosen for row in missed(case)]
        if misses:
            lines += [f"Rows that signoff reported as not met in the {bench} runs:", ""]
            lines += [f"- {cell(case.name)}: {cell(row)}" for case, row in misses]
        else:
            lines.append(f"signoff reported every row of the {bench} runs as met.")
        failed = [case for case in chosen if case.failure]
        if failed:
            lines += ["", f"Runs of {bench} that failed:", ""]
            lines += [f"- {cell(case.name)}: {cell(case.failure)}" for case in failed]
        lines.append("")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="a bench to sweep; every short bench when left out")
    parser.add_argument("--case", action="append",
                        help="only cases whose name matches this pattern (ss_t0_v665_r0.8_c0.8)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(),
                        help="signoff runs at once, each one simulation at a time")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "crossings.rst")
    parser.add_argument("--reuse", action="store_true",
                        help="take a case whose log and exit code are already in --out from "
                             "that earlier run of the same tree instead of running it again")
    parser.add_argument("--done-only", action="store_true",
                        help="with --reuse, leave out the cases that have no log yet; the "
                             "document then says how many of the sweep it covers")
    arguments = parser.parse_args()

    benches = arguments.bench or list(BENCHES)
    cases = all_cases(benches)
    if arguments.case:
        cases = [case for case in cases
                 if any(fnmatch.fnmatch(case.name, pattern) for pattern in arguments.case)]
    if arguments.done_only:
        if not arguments.reuse:
            parser.error("--done-only needs --reuse")
        cases = [case for case in cases if case.finished(arguments.out.resolve())]
    if not cases:
        parser.error("no case matches")
    if arguments.jobs < 1:
        parser.error("jobs must be at least 1")

    made_on = tree(arguments.doc)
    out = arguments.out.resolve()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        cases = list(pool.map(lambda case: run(case, out, arguments.reuse), cases))

    arguments.doc.parent.mkdir(parents=True, exist_ok=True)
    arguments.doc.write_text(document(cases, benches, made_on))
    failed = [case for case in cases if case.failure]
    print(f"{len(cases)} runs, {len(failed)} failed; wrote {arguments.doc}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
