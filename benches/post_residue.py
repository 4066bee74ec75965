#!/usr/bin/env python3
"""Residue deviation of the residue bench, from the table in $SIGNOFF_DIR.

residue.txt: header `vin transfer held digit vout vref`, then one row per transfer of each conversion
(first input, phase 1..9, level held by the transferring capacitor, frozen digit -1, 0 or +1, OUT at the
end of the phase, VREFP - VREFN at the converter's pins; levels in differential volts).
"""

import argparse
import os
import sys

import adcmeas


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", type=int, help="number of transfers the table must hold")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    # the bench's reference, which the pins' own must be near
    vref = adcmeas.environment_number("SIGNOFF_VREF", 0.5)

    table = adcmeas.read_table(os.path.join(folder, "residue.txt"), ["transfer", "held", "digit", "vout", "vref"])
    if arguments.points is not None and len(table["held"]) != arguments.points:
        raise ValueError(f"residue.txt has {len(table['held'])} transfers, expected {arguments.points}")
    offsets, worst = adcmeas.grouped_residue_deviation(
        table["held"], table["vout"], table["digit"], table["transfer"], vref=table["vref"])
    if abs(table["vref"] - vref).max() > 0.01 * vref:
        raise ValueError(f"residue.txt has a pin reference more than 1% from the bench's {vref} V")
    missing = [group for group in ("first", "mdac_a", "mdac_b") if group not in offsets]
    if missing:
        raise ValueError(f"residue.txt has no transfer of group {missing}")

    print(f"offset_first_mv = {offsets['first']:.4f}")
    print(f"offset_a_mv = {offsets['mdac_a']:.4f}")
    print(f"offset_b_mv = {offsets['mdac_b']:.4f}")
    print(f"max_deviation_mv = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"post_residue: {error}", file=sys.stderr)
        sys.exit(1)
