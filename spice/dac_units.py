#!/usr/bin/env python3
"""Types the repeated unit rows of trim_dac_flood.spice and trim_dac_ebb.spice.

The rows under each bit of those files were pasted from this script's output once. The switches,
the offset devices and the comments around them are hand-written.
"""

WEIGHTS = [(4, 16), (3, 8), (2, 4), (1, 2), (0, 1)]


def units(bit, count, node, device, gate, rail, width):
    area, perimeter = 0.29 * width, 2 * width + 0.58
    return [f"xb{bit}_{index} {node}{bit} {gate} {rail} {rail} {device} w={width:g} l=8 "
            f"ad={area:.2f} as={area:.2f} pd={perimeter:.2f} ps={perimeter:.2f}" for index in range(1, count + 1)]


if __name__ == "__main__":
    for bit, count in WEIGHTS:
        print("\n".join(units(bit, count, "sink", "sky130_fd_pr__nfet_01v8", "dacn", "vss", 1)))
    for bit, count in WEIGHTS:
        print("\n".join(units(bit, count, "source", "sky130_fd_pr__pfet_01v8", "dacp", "vdd", 2)))
