"""Phase hit at the detector of a step in the ring's frequency in lock, for a
background tracking step, from the linear loop of each corner's parameter
file at N = 16 in the band and with the code that the sequence gives. A step
is taken at once or as a linear ramp. Model estimate, not in CI."""

import argparse
import sys
from pathlib import Path

import control
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import estimate, params as model_params  # noqa: E402
from model.loop import from_params  # noqa: E402
from model.timestep import Pll  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
CORNERS = ("tt", "ss", "ff", "ss_cold", "ss_lowrc")
DIVIDE = 16
# nanoseconds, so that the polynomials stay well scaled
UNIT = 1e-9
SPAN_NS = 40000.0
POINTS = 400001


def error_loop(loop):
    total = loop.c1 + loop.c2
    series = loop.r1 * loop.c1 * loop.c2 / total / UNIT
    gain = loop.icp_a * abs(loop.kvco) / (loop.divide * total) * UNIT ** 2
    opened = control.tf([gain * loop.r1 * loop.c1 / UNIT, gain], [series, 1, 0, 0])
    opened = opened * control.tf(*control.pade(loop.delay / UNIT, 6))
    return control.feedback(1, opened)


def hit_s(loop, share, ramp_s):
    """Largest time error at the detector after the ring's frequency moves by
    share, at once (ramp_s = 0) or over a linear ramp; the feedback edge
    moves by the integral of the share, filtered by 1 / (1 + L)."""
    times = np.linspace(0, SPAN_NS, POINTS)
    error = error_loop(loop)
    if ramp_s == 0:
        found = control.step_response(error * control.tf([1], [1, 0]), times).outputs.ravel()
    else:
        ramp = ramp_s / UNIT
        rising = control.step_response(error * control.tf([1 / ramp], [1, 0, 0]),
                                       times).outputs.ravel()
        shift = int(round(ramp / (times[1] - times[0])))
        found = rising.copy()
        found[shift:] -= rising[:rising.size - shift]
    return share * float(np.max(np.abs(found))) * UNIT


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--share", type=float, default=0.01, help="frequency step, a fraction")
    parser.add_argument("--ramps", default="0,1e-7,1e-6,1e-5")
    parser.add_argument("--bound", type=float, default=2e-12, help="allowed hit, seconds")
    arguments = parser.parse_args()
    ramps = [float(value) for value in arguments.ramps.split(",")]
    for corner in CORNERS:
        params = model_params.load(CASES / f"model_{corner}.json")
        band = estimate.calibrated_band(Pll(params), DIVIDE, params["controller"]["drift"])
        found = estimate.modulus_loop(params, DIVIDE, band)
        loop = from_params(params, found.icp, found.kvco, DIVIDE)
        hits = [hit_s(loop, arguments.share, ramp) for ramp in ramps]
        largest = arguments.share * arguments.bound / hits[0]
        print(f"{corner}: band {band}, icp {found.icp}, "
              + ", ".join(f"{hit * 1e12:.2f} ps over {ramp * 1e6:g} us"
                          for hit, ramp in zip(hits, ramps))
              + f" for {arguments.share * 100:g} %; a step taken at once holds "
              f"{arguments.bound * 1e12:g} ps up to {largest * 100:.4f} %")


if __name__ == "__main__":
    main()
