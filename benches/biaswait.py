#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import params_cases  # noqa: E402
from model import estimate, sequencer  # noqa: E402
from model.params import ParameterError, load  # noqa: E402
from model.timestep import Pll  # noqa: E402


def sequences(params, divide):
    """The sequence from a cold bias with bias_rdy from its start-up, and
    with bias_rdy tied high, where the 25-cycle floor alone sets the wait."""
    controller = params["controller"]
    found = {}
    for name, plan in (("ready", None), ("floor", lambda edge: True)):
        pll = Pll(params, cold=True)
        pll.bias_plan = plan
        found[name] = sequencer.run(pll, divide, controller["gain"], controller["drift"],
                                    estimate.RUN_CYCLES)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder holding one model bench run folder a corner")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()

    print("| Corner | Ready, ns | Search from, ns | Lock, us | Tap error in counts, mV "
          "| Floor alone: lock, us | Tap error, mV | Moduli with another band or code |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in arguments.corners:
        params = load(params_cases.find(Path(arguments.runs) / corner))
        if "startup" not in params:
            raise ParameterError(f"{corner}: the parameter file holds no bias start-up")
        rows = {divide: sequences(params, divide) for divide in estimate.MODULI}
        ready = [found["ready"] for found in rows.values()]
        floor = [found["floor"] for found in rows.values()]
        if not all(result.locked for result in ready + floor):
            raise ParameterError(f"{corner}: a modulus did not lock")
        period = 1 / params["reference_hz"]
        moved = [divide for divide, found in rows.items()
                 if (found["ready"].band, found["ready"].icp) != (found["floor"].band,
                                                                  found["floor"].icp)]
        print(f"| {corner} | {params['startup']['ready_s'] * 1e9:.0f} "
              f"| {min(result.search_edges[0] for result in ready) * period * 1e9:.0f} "
              f"| {max(result.lock_edge for result in ready) * period * 1e6:.3f} "
              f"| {max(result.tap_error_v for result in ready) * 1e3:.2f} "
              f"| {max(result.lock_edge for result in floor) * period * 1e6:.3f} "
              f"| {max(result.tap_error_v for result in floor) * 1e3:.1f} "
              f"| {', '.join(map(str, moved)) or 'none'} |")


if __name__ == "__main__":
    try:
        main()
    except ParameterError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
