#!/usr/bin/env python3
"""Code error and power of the dc bench, from the tables in $SIGNOFF_DIR.

dc.txt: header `vin code`, then one row per DC input (differential volts, integer code 0..1023).
power.txt: a line `vdd_v VOLTS`, the header `name mean_current_a`, then one row per source (amps, positive when drawn).
"""

import argparse
import os
import sys

import adcmeas


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", type=int, help="number of DC inputs the deck must have written")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    vref = adcmeas.environment_number("SIGNOFF_VREF", 0.5)

    table = adcmeas.read_table(os.path.join(folder, "dc.txt"), ["vin", "code"])
    if arguments.points is not None and len(table["vin"]) != arguments.points:
        raise ValueError(f"dc.txt has {len(table['vin'])} inputs, expected {arguments.points}")
    offset, worst = adcmeas.code_error(table["vin"], table["code"], vref=vref)

    # A supply line that disagrees with the corner means the deck measured the wrong node
    vdd, currents = adcmeas.read_power(os.path.join(folder, "power.txt"))
    if "SIGNOFF_VDD" in os.environ:
        corner_vdd = adcmeas.environment_number("SIGNOFF_VDD")
        if abs(vdd - corner_vdd) > 0.01 * corner_vdd:
            raise ValueError(f"power.txt gives vdd_v {vdd}, the corner sets {corner_vdd}")
    power_mw = adcmeas.power(vdd, currents)

    print(f"offset_lsb = {offset:.4f}")
    print(f"max_error_lsb = {worst:.4f}")
    print(f"power_mw = {power_mw:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"post_dc: {error}", file=sys.stderr)
        sys.exit(1)
