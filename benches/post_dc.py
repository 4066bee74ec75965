#!/usr/bin/env python3
"""Code error, power and residue deviation of the dc bench, from the tables in $SIGNOFF_DIR.

dc.txt: header `vin code`, then one row per DC input (differential volts, integer code 0..1023).
power.txt: a line `vdd_v VOLTS`, the header `name mean_current_a`, then one row per source (amps, positive when drawn).
residue.txt: header `vin transfer held digit vout vref`, then one row per transfer of each conversion
(DC input, phase 1..9, level held by the transferring capacitor, frozen digit -1, 0 or +1, OUT at the
end of the phase, VREFP - VREFN at the converter's pins; levels in differential volts).
"""

import argparse
import os
import sys

import adcmeas


def codes_and_power(folder, vref, points):
    table = adcmeas.read_table(os.path.join(folder, "dc.txt"), ["vin", "code"])
    if points is not None and len(table["vin"]) != points:
        raise ValueError(f"dc.txt has {len(table['vin'])} inputs, expected {points}")
    offset, worst = adcmeas.code_error(table["vin"], table["code"], vref=vref)

    # A supply line that disagrees with the corner means the deck measured the wrong node
    vdd, currents = adcmeas.read_power(os.path.join(folder, "power.txt"))
    if "SIGNOFF_VDD" in os.environ:
        corner_vdd = adcmeas.environment_number("SIGNOFF_VDD")
        if abs(vdd - corner_vdd) > 0.01 * corner_vdd:
            raise ValueError(f"power.txt gives vdd_v {vdd}, the corner sets {corner_vdd}")
    return offset, worst, adcmeas.power(vdd, currents)


def residues(folder, vref, transfers):
    table = adcmeas.read_table(os.path.join(folder, "residue.txt"), ["transfer", "held", "digit", "vout", "vref"])
    if transfers is not None and len(table["held"]) != transfers:
        raise ValueError(f"residue.txt has {len(table['held'])} transfers, expected {transfers}")
    offsets, worst = adcmeas.grouped_residue_deviation(
        table["held"], table["vout"], table["digit"], table["transfer"], vref=table["vref"])
    if abs(table["vref"] - vref).max() > 0.01 * vref:
        raise ValueError(f"residue.txt has a pin reference more than 1% from the bench's {vref} V")
    missing = [group for group in ("first", "mdac_a", "mdac_b") if group not in offsets]
    if missing:
        raise ValueError(f"residue.txt has no transfer of group {missing}")
    return offsets, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", type=int, help="number of DC inputs the deck must have written")
    parser.add_argument("--transfers", type=int, help="number of transfers residue.txt must hold")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    # the bench's reference, which the pins' own must be near
    vref = adcmeas.environment_number("SIGNOFF_VREF", 0.5)

    # every table is read before any figure is printed, so a broken one leaves no row half judged
    offset, worst, power_mw = codes_and_power(folder, vref, arguments.points)
    offsets, deviation = residues(folder, vref, arguments.transfers)

    print(f"offset_lsb = {offset:.4f}")
    print(f"max_error_lsb = {worst:.4f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"offset_first_mv = {offsets['first']:.4f}")
    print(f"offset_a_mv = {offsets['mdac_a']:.4f}")
    print(f"offset_b_mv = {offsets['mdac_b']:.4f}")
    print(f"max_deviation_mv = {deviation:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"post_dc: {error}", file=sys.stderr)
        sys.exit(1)
