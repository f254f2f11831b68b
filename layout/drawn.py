"""Bench drawn: the read-back of the windings and the terminal check on the drawn amplifier."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import readback  # noqa: E402
import terminals  # noqa: E402

GDS = "build/gds/dband_amp.gds"


def main(arguments):
    path = arguments[0] if arguments else GDS
    try:
        areas = readback.xor_areas(path)
        count, misses = terminals.check(path)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"drawn: {error}", file=sys.stderr)
        return 2
    for name, by_metal in areas.items():
        print(f"drawn: {name} xor {sum(by_metal.values()):.3f} um2")
    for miss in misses:
        print(f"drawn: terminal miss: {miss}")
    print(f"drawn: {count} terminals checked")
    print(f"winding_xor_um2 = {max(sum(by_metal.values()) for by_metal in areas.values()):.4f}")
    print(f"terminal_misses = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
