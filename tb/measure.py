#!/usr/bin/env python3
"""Event figures from a Tobex transient written by ngspice's wrdata.

The deck writes one file with a header of vector names (wr_vecnames, wr_singlescale).
The sensor current `isens` is positive when charge arrives at the electrode.
Digital levels are read at half the supply.
"""

import math
import os
import sys

STEP_MAX_S = 10e-6
CURRENT_FLOOR_A = 1e-15
QUIET_FC = 35.0
SURE_FC = 65.0


class BadInput(Exception):
    pass


def read(path, scale="time"):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise BadInput(f"{path} holds no waveform")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0]]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(names):
            raise BadInput(f"{path}:{number}: {len(row)} values under {len(names)} names")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    sweep = columns.get(scale)
    if sweep is None:
        raise BadInput(f"{path} has no {scale} column")
    if any(later < earlier for earlier, later in zip(sweep, sweep[1:])):
        raise BadInput(f"{path}: {scale} runs backwards")
    return columns


def column(wave, name):
    try:
        return wave[name.lower()]
    except KeyError:
        raise BadInput(f"the waveform has no vector {name}")


def crossings(time, values, level, rising=True):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def charge(time, current):
    """Running integral of the sensor current, trapezoidal, in coulombs."""
    total, running = 0.0, [0.0]
    for index in range(1, len(time)):
        total += 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1])
        running.append(total)
    return running


def at(time, values, moment):
    if moment <= time[0]:
        return values[0]
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1]) if time[index] > time[index - 1] else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def pulses(time, current):
    """(start, end, charge) of each stretch where the sensor current is not zero."""
    found, start = [], None
    running = charge(time, current)
    for index, value in enumerate(current):
        active = abs(value) > CURRENT_FLOOR_A
        if active and start is None:
            start = time[max(index - 1, 0)]
        elif not active and start is not None:
            found.append((start, time[index], at(time, running, time[index]) - at(time, running, start)))
            start = None
    if start is not None:
        raise BadInput("the record ends inside a charge pulse")
    return found


def supply_level(wave):
    return 0.5 * max(column(wave, "vdd"))


def code(wave, side, moment):
    level = supply_level(wave)
    bits = [column(wave, f"{side}{bit}") for bit in range(5)]
    return sum(1 << bit for bit, values in enumerate(bits) if at(column(wave, "time"), values, moment) > level)


def expected_events(steps):
    """Events owed to each step, from the charge held on the amplifier since its last reset.

    A step must leave that charge clearly below or clearly above one threshold, or the record is ambiguous.
    """
    held, owed = 0.0, []
    for _, _, step in steps:
        held += step * 1e15
        if held >= SURE_FC:
            owed.append(("flood", 1))
            held = 0.0
        elif held <= -SURE_FC:
            owed.append(("ebb", 1))
            held = 0.0
        elif abs(held) <= QUIET_FC:
            owed.append((None, 0))
        else:
            raise BadInput(f"a step leaves {held:.0f} fC on the amplifier, too near a threshold to judge")
    return owed


def windows(steps, end):
    starts = [start for start, _, _ in steps]
    return list(zip(starts, starts[1:] + [end]))


def count(edges, window):
    return sum(window[0] <= edge < window[1] for edge in edges)


def event_edges(wave):
    time, level = column(wave, "time"), supply_level(wave)
    return {side: crossings(time, column(wave, side), level) for side in ("flood", "ebb")}


def step_errors(wave, after):
    time = column(wave, "time")
    steps = [pulse for pulse in pulses(time, column(wave, "isens")) if pulse[1] - pulse[0] <= STEP_MAX_S and pulse[0] >= after]
    if not steps:
        raise BadInput("the record holds no charge step")
    edges, errors = event_edges(wave), 0
    for (side, number), window in zip(expected_events(steps), windows(steps, time[-1])):
        for name in ("flood", "ebb"):
            errors += abs(count(edges[name], window) - (number if name == side else 0))
    return errors, len(steps)


def thresholds(wave, after):
    """Charge delivered since the amplifier's last release when each ramp's first event fires, in fC."""
    time, level = column(wave, "time"), supply_level(wave)
    running = charge(time, column(wave, "isens"))
    edges = event_edges(wave)
    releases = sorted(crossings(time, column(wave, "flood"), level, rising=False) + crossings(time, column(wave, "ebb"), level, rising=False) + [after])
    found = {}
    for start, end, total in pulses(time, column(wave, "isens")):
        if end - start <= STEP_MAX_S or start < after:
            continue
        side = "flood" if total > 0 else "ebb"
        fired = [edge for edge in edges[side] if start <= edge <= end]
        if not fired:
            raise BadInput(f"no {side} event during the ramp from {start * 1e6:.1f} us")
        release = max(moment for moment in releases if moment <= fired[0])
        delivered = at(time, running, fired[0]) - at(time, running, release)
        found.setdefault(side, abs(delivered) * 1e15)
    for side in ("flood", "ebb"):
        if side not in found:
            raise BadInput(f"the record holds no {side} ramp")
    return found


def chip(wave):
    time, level = column(wave, "time"), supply_level(wave)
    released = crossings(time, column(wave, "reset"), level, rising=False)
    done = crossings(time, column(wave, "cal_done"), level)
    if not released or not done:
        raise BadInput("reset is never released or calibration never ends")
    figures = {"cal_time_us": (done[0] - released[-1]) * 1e6}
    found = thresholds(wave, done[0])
    figures["flood_fc"], figures["ebb_fc"] = found["flood"], found["ebb"]
    figures["sequence_errors"], _ = step_errors(wave, done[0])
    figures["flood_code"], figures["ebb_code"] = code(wave, "trim_flood", time[-1]), code(wave, "trim_ebb", time[-1])
    return figures


def sequence(wave):
    time, level = column(wave, "time"), supply_level(wave)
    done = crossings(time, column(wave, "cal_done"), level)
    if not done:
        raise BadInput("calibration never ends")
    errors, steps = step_errors(wave, done[0])
    return {"errors": errors, "steps": steps, "flood_code": code(wave, "trim_flood", time[-1]), "ebb_code": code(wave, "trim_ebb", time[-1])}


def steps(wave):
    """Counts, latencies and large-step errors after calibration, each step judged in its own window."""
    time, level = column(wave, "time"), supply_level(wave)
    done = crossings(time, column(wave, "cal_done"), level)
    if not done:
        raise BadInput("calibration never ends")
    edges = event_edges(wave)
    found = [pulse for pulse in pulses(time, column(wave, "isens")) if pulse[1] - pulse[0] <= STEP_MAX_S and pulse[0] >= done[0]]
    figures = {"flood_events_p75": 0, "ebb_events_m75": 0, "wrong_events_75": 0, "events_30": 0, "large_step_errors": 0,
               "flood_code": code(wave, "trim_flood", time[-1]), "ebb_code": code(wave, "trim_ebb", time[-1])}
    latency = {"flood": [], "ebb": []}
    seen = set()
    for (start, end, total), window in zip(found, windows(found, time[-1])):
        size = total * 1e15
        flood, ebb = count(edges["flood"], window), count(edges["ebb"], window)
        if abs(abs(size) - 75) < 5:
            right, wrong = (flood, ebb) if size > 0 else (ebb, flood)
            figures["flood_events_p75" if size > 0 else "ebb_events_m75"] = right
            figures["wrong_events_75"] += wrong
            side = "flood" if size > 0 else "ebb"
            first = [edge for edge in edges[side] if window[0] <= edge < window[1]]
            if first:
                latency[side].append(first[0] - 0.5 * (start + end))
            seen.add(side)
        elif abs(abs(size) - 30) < 5:
            figures["events_30"] += flood + ebb
            seen.add("quiet")
        elif abs(size) > 1000:
            right, wrong = (flood, ebb) if size > 0 else (ebb, flood)
            figures["large_step_errors"] += abs(right - 1) + wrong
            seen.add("large")
        else:
            raise BadInput(f"a step of {size:.1f} fC is none of the bench's sizes")
    if seen != {"flood", "ebb", "quiet", "large"}:
        raise BadInput(f"the record lacks steps of kind {sorted({'flood', 'ebb', 'quiet', 'large'} - seen)}")
    for side in ("flood", "ebb"):
        if not latency[side]:
            raise BadInput(f"no {side} event after a 75 fC step, so no latency")
        figures[f"{side}_latency_us"] = max(latency[side]) * 1e6
    return figures


SETTLE_S = 30e-6


def injector_steps(wave):
    """Output step of each injector move, (ebb, flood) in volts, from the plate's last fall and rise."""
    time, level = column(wave, "time"), supply_level(wave)
    plate, output = column(wave, "plate_ctrl"), column(wave, "amp_out")
    moves = {"ebb": crossings(time, plate, level, rising=False), "flood": crossings(time, plate, level)}
    found = {}
    for side, edges in moves.items():
        if not edges or edges[-1] + SETTLE_S > time[-1]:
            raise BadInput(f"the record holds no settled {side} injector step")
        found[side] = at(time, output, edges[-1] + SETTLE_S) - at(time, output, edges[-1] - 1e-6)
    return found


def ramp_charge_at(wave, ramp, swing):
    """Charge delivered along a ramp when the amplifier output has moved by swing, in fC."""
    time, output = column(wave, "time"), column(wave, "amp_out")
    running = charge(time, column(wave, "isens"))
    start, end, _ = ramp
    base = at(time, output, start)
    reached = [moment for moment in crossings(time, output, base + swing, rising=swing > 0) if start <= moment <= end]
    if not reached:
        raise BadInput(f"the ramp from {start * 1e6:.1f} us never moves the output by {swing * 1e3:.1f} mV")
    return abs(at(time, running, reached[0]) - at(time, running, start)) * 1e15


def threshold_at(points, setting):
    """Threshold charge at any code, straight between the codes measured."""
    lower = max(code for code in points if code <= setting)
    upper = min(code for code in points if code >= setting)
    if lower == upper:
        return points[lower]
    return points[lower] + (points[upper] - points[lower]) * (setting - lower) / (upper - lower)


def calibrated(points, injected):
    """Code and threshold that the logic's search leaves: the largest tripping code plus one, held at 31."""
    tripping = [setting for setting in range(32) if threshold_at(points, setting) <= injected]
    loaded = min(max(tripping, default=0) + 1, 31)
    return loaded, threshold_at(points, loaded)


def untrimmed(wave):
    """Comparator thresholds at codes 0, 16 and 31, the codes to spare around the 50 fC code,
    and the calibrated thresholds that this part's own injector gives."""
    time, level = column(wave, "time"), supply_level(wave)
    running = charge(time, column(wave, "isens"))
    points, ramps = {"flood": {}, "ebb": {}}, {}
    for start, end, total in pulses(time, column(wave, "isens")):
        side = "flood" if total > 0 else "ebb"
        tripped = [edge for edge in crossings(time, column(wave, f"trip_{side}"), level) if start <= edge <= end]
        if not tripped:
            raise BadInput(f"the {side} comparator never trips during the ramp from {start * 1e6:.1f} us")
        setting = code(wave, f"trim_{side}", 0.5 * (start + end))
        points[side][setting] = abs(at(time, running, tripped[0]) - at(time, running, start)) * 1e15
        ramps.setdefault(side, (start, end, total))
    figures = {}
    steps = injector_steps(wave)
    for side, found in points.items():
        if not {0, 16, 31} <= set(found):
            raise BadInput(f"the {side} ramps miss code 0, 16 or 31")
        slope = (found[31] - found[0]) / 31
        if slope <= 0:
            raise BadInput(f"the {side} threshold does not rise with the code")
        needed = (50 - found[0]) / slope
        figures[f"{side}_spare_codes"] = min(needed, 31 - needed)
        figures[f"{side}_fc"] = found[16]
        figures[f"{side}_lsb_fc"] = slope
        injected = ramp_charge_at(wave, ramps[side], steps[side])
        figures[f"{side}_injector_fc"] = injected
        figures[f"{side}_cal_code"], figures[f"{side}_cal_fc"] = calibrated(found, injected)
    return figures


MODES = {"chip": chip, "sequence": sequence, "steps": steps, "untrimmed": untrimmed}


def main(arguments):
    if not arguments or arguments[0] not in MODES:
        print(f"usage: measure.py {'|'.join(MODES)} [WAVEFORM]", file=sys.stderr)
        return 2
    path = arguments[1] if len(arguments) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.txt")
    try:
        figures = MODES[arguments[0]](read(path))
    except BadInput as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
