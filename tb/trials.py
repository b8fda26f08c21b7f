#!/usr/bin/env python3
"""Calibration trials of a Tobex transient written by ngspice's wrdata.

A trial runs from an amplifier release to the first rising clock edge after its plate step,
where the logic samples the trip. Digital levels are read at half the supply.
"""

import os
import sys

from measure import BadInput, at, code, column, crossings, read, supply_level

STEP_LEAD_S = 0.1e-6


def trip_name(side):
    return f"trip_{side}"


def overdrive(wave, side, moment):
    """Comparator overdrive in mV, positive when the trial should trip."""
    time, output = column(wave, "time"), column(wave, "amp_out")
    if side == "flood":
        return (at(time, column(wave, "ref_flood"), moment) - at(time, output, moment)) * 1e3
    return (at(time, output, moment) - at(time, column(wave, "ref_ebb"), moment)) * 1e3


def trial_records(wave):
    """One dict per trial, in order: side, code, step_s, sample_s, overdrive_mv, tripped, decision_us."""
    time, level = column(wave, "time"), supply_level(wave)
    releases = crossings(time, column(wave, "amp_reset"), level, rising=False)
    clock = crossings(time, column(wave, "clk"), level)
    plate = column(wave, "plate_ctrl")
    steps = sorted([(moment, "flood") for moment in crossings(time, plate, level)]
                   + [(moment, "ebb") for moment in crossings(time, plate, level, rising=False)])
    if len(clock) < 2:
        raise BadInput("the record holds fewer than two clock edges")
    period = min(later - earlier for earlier, later in zip(clock, clock[1:]))

    records = []
    for number, release in enumerate(releases):
        # the step is on the first rising edge after the release, well before the next one
        edge = next((moment for moment in clock if moment > release), None)
        found = [] if edge is None else [(moment, side) for moment, side in steps if release < moment < edge + 0.25 * period]
        if not found:
            if number == len(releases) - 1:
                continue
            raise BadInput(f"the release at {release * 1e6:.2f} us has no plate step")
        if len(found) > 1:
            raise BadInput(f"the release at {release * 1e6:.2f} us has {len(found)} plate steps")
        step, side = found[0]
        sample = next((moment for moment in clock if moment > step), None)
        if sample is None:
            raise BadInput(f"the record ends before the sample of the step at {step * 1e6:.2f} us")
        trip = column(wave, trip_name(side))
        rises = [moment for moment in crossings(time, trip, level) if step < moment <= sample]
        records.append({
            "side": side,
            "code": code(wave, f"trim_{side}", step),
            "step_s": step,
            "sample_s": sample,
            "overdrive_mv": overdrive(wave, side, sample),
            "tripped": at(time, trip, sample) > level,
            "decision_us": (rises[0] - step) * 1e6 if rises else None,
        })
    if not records:
        raise BadInput("the record holds no calibration trial")
    return records


def misread(record):
    return record["tripped"] != (record["overdrive_mv"] > 0)


def reference_settling(wave, record):
    """Move of the tested side's reference from just before the step to the sample, in mV.

    The step itself kicks both references through the comparator inputs for a few microseconds,
    so the reference is read STEP_LEAD_S before the step's midpoint, before the plate moves.
    """
    time, reference = column(wave, "time"), column(wave, f"ref_{record['side']}")
    before = at(time, reference, record["step_s"] - STEP_LEAD_S)
    return abs(at(time, reference, record["sample_s"]) - before) * 1e3


def describe(number, record):
    decision = "no trip" if record["decision_us"] is None else f"trip after {record['decision_us']:.2f} us"
    reading = "read trip" if record["tripped"] else "read miss"
    return (f"trial {number} {record['side']} code {record['code']} overdrive {record['overdrive_mv']:+.2f} mV "
            f"{decision} {reading}")


def trials(wave):
    time, level = column(wave, "time"), supply_level(wave)
    records = trial_records(wave)
    lines = [describe(number, record) for number, record in enumerate(records, 1)]
    done = crossings(time, column(wave, "cal_done"), level)
    if not done:
        raise BadInput("calibration never ends")
    released = [moment for moment in crossings(time, column(wave, "reset"), level, rising=False) if moment < done[0]]
    if not released:
        raise BadInput("reset is never released")
    wrong = [record for record in records if misread(record)]
    figures = {
        "misread_overdrive_mv": max((abs(record["overdrive_mv"]) for record in wrong), default=0.0),
        "misread_trials": len(wrong),
        "trials": len(records),
        "reference_settling_mv": max(reference_settling(wave, record) for record in records),
        "tripped_at_step": sum(at(time, column(wave, trip_name(record["side"])), record["step_s"]) > level
                               for record in records),
        "cal_time_us": (done[0] - released[-1]) * 1e6,
        "flood_code": code(wave, "trim_flood", time[-1]),
        "ebb_code": code(wave, "trim_ebb", time[-1]),
    }
    return lines, figures


def main(arguments):
    path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.txt")
    try:
        lines, figures = trials(read(path))
    except BadInput as error:
        print(f"trials.py: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
