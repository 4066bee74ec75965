#!/usr/bin/env python3
"""Residue deviation of the residue bench, from the table in $SIGNOFF_DIR.

residue.txt: header `vin digit vout`, then one row per input (differential volts, digit -1, 0 or +1, differential volts).
"""

import argparse
import os
import sys

import adcmeas


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", type=int, help="number of inputs the deck must have written")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    vref = adcmeas.environment_number("SIGNOFF_VREF", 0.5)

    table = adcmeas.read_table(os.path.join(folder, "residue.txt"), ["vin", "digit", "vout"])
    if arguments.points is not None and len(table["vin"]) != arguments.points:
        raise ValueError(f"residue.txt has {len(table['vin'])} inputs, expected {arguments.points}")
    offset, worst = adcmeas.residue_deviation(table["vin"], table["vout"], table["digit"], vref=vref)

    print(f"offset_mv = {offset:.4f}")
    print(f"max_deviation_mv = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"post_residue: {error}", file=sys.stderr)
        sys.exit(1)
