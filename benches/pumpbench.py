"""Pump bench of sauqpll: the loop bench's pump DC run and the bit weights of
the pump's current DAC at one corner, or with --balance the charge balance
of the detector and pump at vm."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pumpbits  # noqa: E402
import rawfile  # noqa: E402
from pll import (BALANCE_CODES, open_bench, print_pump, pump_balance, pump_dc,  # noqa: E402
                 run_bench)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the locked table, outside signoff")
    parser.add_argument("--balance", action="store_true",
                        help="the detector and pump's charge balance in place of the bit weights")
    arguments = parser.parse_args()

    corner, folder, header, netlist = open_bench(arguments.corner)
    pump = pump_dc(header, netlist, folder, corner)
    print_pump(pump)
    if not arguments.balance:
        pumpbits.bench(header, netlist, folder, corner, pump)
        return
    plot = rawfile.last(folder / "pumptaps.raw")
    for tap in ("vm",):
        vctrl = float(plot[f"v({tap})"][0])
        for code in BALANCE_CODES:
            (offset, slope), charges = pump_balance(header, netlist, folder, corner,
                                                    vctrl, code)
            print(f"balance at {tap} ({vctrl:.4f} V), code {code}: "
                  + ", ".join(f"{q * 1e15:+.3f} fC" for q in charges), file=sys.stderr)
            print(f"balance_{tap}_code{code}_ps = {offset * 1e12:.2f}")


if __name__ == "__main__":
    run_bench(main, "pump")
