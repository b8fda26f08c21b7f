#!/usr/bin/env python3
"""Types the repeated unit rows of trim_dac_flood.spice, trim_dac_ebb.spice and vtoi.spice.

The rows under each bit and the fourteen offset rows of the DACs, and the diode and copy rows of
both references in vtoi.spice, are pasted from this script's output. The switches, the inverters,
the resistors, the rest of vtoi.spice and the comments around them are hand-written.
"""

WEIGHTS = [(4, 16), (3, 8), (2, 4), (1, 2), (0, 1)]
OFFSET_UNITS = 14


def row(name, drain, gate, rail, device, width):
    area, perimeter = 0.29 * width, 2 * width + 0.58
    return (f"{name} {drain} {gate} {rail} {rail} {device} w={width:g} l=8 "
            f"ad={area:.2f} as={area:.2f} pd={perimeter:.2f} ps={perimeter:.2f}")


def units(bit, count, node, device, gate, rail, width):
    return [row(f"xb{bit}_{index}", f"{node}{bit}", gate, rail, device, width) for index in range(1, count + 1)]


def offset(device, gate, rail, width):
    return [row(f"xoffset_{index}", "ref", gate, rail, device, width) for index in range(1, OFFSET_UNITS + 1)]


def references():
    groups = [("xsink_diode", "dacn", "dacn", "vss", "sky130_fd_pr__nfet_01v8", 1, 8),
              ("xcopy_diode", "copyn", "copyn", "vss", "sky130_fd_pr__nfet_01v8", 1, 8),
              ("xsink_copy", "dacp", "copyn", "vss", "sky130_fd_pr__nfet_01v8", 1, 16),
              ("xsource_diode", "dacp", "dacp", "vdd", "sky130_fd_pr__pfet_01v8", 2, 16)]
    return [row(f"{name}_{index}", drain, gate, rail, device, width)
            for name, drain, gate, rail, device, width, count in groups for index in range(1, count + 1)]


if __name__ == "__main__":
    flood = ("sky130_fd_pr__nfet_01v8", "dacn", "vss", 1)
    ebb = ("sky130_fd_pr__pfet_01v8", "dacp", "vdd", 2)
    for node, (device, gate, rail, width) in (("sink", flood), ("source", ebb)):
        print("\n".join(offset(device, gate, rail, width)))
        for bit, count in WEIGHTS:
            print("\n".join(units(bit, count, node, device, gate, rail, width)))
    print("\n".join(references()))
