import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

import logic_check  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "sauqpll_ctrl"


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def reset_test(build):
    """Icarus run of the reset testbench; X and Z bits after reset."""
    compiled = build / "reset.vvp"
    log = build / "reset.log"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "-s", "logic_reset",
                    *map(str, SOURCES), str(BENCHES / "logic_reset.sv")],
                   check=True, stdout=sys.stderr)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"reset test stopped with code {result.returncode}, see {log}")
    return logic_check.unknown_bits(result.stdout)


def cases(build, only, cases_dir):
    from cocotb_tools.runner import get_runner

    import logic_cases

    records = build / "records.jsonl"
    records.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_args=["-g2012"],
                 build_dir=build / "sim", timescale=("1ns", "1ps"), always=True,
                 log_file=build / "build.log")
    runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=build / "sim",
                test_dir=build, log_file=build / "sim.log",
                extra_env={"LOGIC_RECORDS": str(records), "LOGIC_ONLY": only,
                           "LOGIC_CASES_DIR": str(cases_dir)})
    names = [name for name in logic_cases.case_names() if __import__("re").fullmatch(only, name)]
    if not records.exists():
        fail(f"no case records, see {build / 'sim.log'}")
    return logic_check.read_records(records.read_text(), names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"),
                        help="folder of the model's parameter files")
    parser.add_argument("--only", default=".*", help="cases whose name matches")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")
    cases_dir = Path(args.cases).resolve()
    for corner in ("tt", "ss", "ff", "ss_cold", "ss_lowrc"):
        if not (cases_dir / f"model_{corner}.json").exists():
            fail(f"missing model parameters {cases_dir / f'model_{corner}.json'}")
    build = Path(args.build).resolve() / "logic_bench"
    build.mkdir(parents=True, exist_ok=True)
    started = time.time()

    try:
        outputs_unknown, registers_unknown = reset_test(build)
        records = cases(build, args.only, cases_dir)
    except (subprocess.CalledProcessError, ValueError, SystemExit) as error:
        fail(f"simulation did not run: {error}")

    misses = [name for name, record in records.items() if not record["passed"]]
    for name, record in records.items():
        print(f"{name}: {'pass' if record['passed'] else 'miss'}; {record['notes']}", file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    mine = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + mine.ru_utime + mine.ru_stime
    print(f"{len(records) - len(misses)} of {len(records)} cases passed; misses: {', '.join(misses) or 'none'}",
          file=sys.stderr)
    print(f"reset test: {outputs_unknown} unknown output bits, {registers_unknown} unknown register bits",
          file=sys.stderr)
    print(f"cpu {cpu:.1f} s, wall {time.time() - started:.1f} s", file=sys.stderr)
    print(f"failures = {len(misses)}")
    print(f"unknown_outputs = {outputs_unknown + registers_unknown}")


if __name__ == "__main__":
    main()
