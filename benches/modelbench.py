"""Model bench of sauqpll: the loop bench's pump and calibration runs over
every modulus, the block runs for the models, and the models at one corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelblocks  # noqa: E402
from pll import open_bench, print_pump, pump_dc, run_bench  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the locked table, outside signoff")
    arguments = parser.parse_args()

    corner, folder, header, netlist = open_bench(arguments.corner)
    pump = pump_dc(header, netlist, folder, corner)
    print_pump(pump)
    return modelblocks.run(corner, folder, header, netlist, pump)


if __name__ == "__main__":
    run_bench(main, "model")
