#!/usr/bin/env python3
import argparse
import math
import sys

PARAMETERS = (
    "gain_mv_per_fc",
    "flood_fc_code0",
    "flood_fc_code16",
    "flood_fc_code31",
    "ebb_fc_code0",
    "ebb_fc_code16",
    "ebb_fc_code31",
    "injector_flood_fc",
    "injector_ebb_fc",
    "flood_latency_us",
    "ebb_latency_us",
    "refractory_us",
    "leak_flood_s",
    "leak_ebb_s",
)
SIDES = ("flood", "ebb")

# the calibration samples a trial half a clock cycle after the plate step
SAMPLE_S = 0.5 / 32768.0

# An event of the model matches an expected one of the same side within this time.
TOLERANCE_S = 50e-6


class BadInput(Exception):
    pass


def lines_of(path):
    try:
        with open(path) as file:
            return file.read().splitlines()
    except OSError as error:
        raise BadInput(f"cannot read {path} ({error.strerror})") from None


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise BadInput(f"{path} line {line} holds no number ({text})") from None
    if not math.isfinite(value):
        raise BadInput(f"{path} line {line} holds no finite number ({text})")
    return value


def read_parameters(path):
    values = {}
    for line, text in enumerate(lines_of(path), 1):
        words = text.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BadInput(f"{path} line {line} is not a name and a value")
        name, value = words
        if name not in PARAMETERS:
            raise BadInput(f"{path} line {line} names no parameter ({name})")
        if name in values:
            raise BadInput(f"{path} line {line} repeats {name}")
        values[name] = number(value, path, line)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BadInput(f"{path} lacks {', '.join(missing)}")
    if values["gain_mv_per_fc"] <= 0 or values["leak_flood_s"] <= 0 or values["leak_ebb_s"] <= 0 or values["refractory_us"] <= 0:
        raise BadInput(f"{path} holds a gain, leak or time out of range")
    if values["flood_latency_us"] < 0 or values["ebb_latency_us"] < 0:
        raise BadInput(f"{path} holds a gain, leak or time out of range")
    return values


def threshold_fc(parameters, side, code):
    """Threshold charge at a trim code, straight between codes 0, 16 and 31."""
    at_0, at_16, at_31 = (parameters[f"{side}_fc_code{code}"] for code in (0, 16, 31))
    if code <= 16:
        return at_0 + (at_16 - at_0) * code / 16
    return at_16 + (at_31 - at_16) * (code - 16) / 15


def calibrated_code(parameters, side):
    """Code that the logic's search loads: it keeps a bit when the code one below the candidate trips."""
    injected = parameters[f"injector_{side}_fc"]
    seen = parameters[f"{side}_latency_us"] * 1e-6 < SAMPLE_S
    result = 0
    for bit in (16, 8, 4, 2, 1):
        if seen and injected >= threshold_fc(parameters, side, (result | bit) - 1):
            result |= bit
    return result


def read_record(path):
    """Breakpoints as (time in s, cumulative charge in fC)."""
    points = []
    for line, text in enumerate(lines_of(path), 1):
        if text.startswith("#") or not text.split():
            continue
        words = text.split()
        if len(words) != 2:
            raise BadInput(f"{path} line {line} is not a time and a charge")
        moment, charge = (number(word, path, line) for word in words)
        if not points and moment != 0:
            raise BadInput(f"{path} does not start at time 0")
        if points and moment <= points[-1][0]:
            raise BadInput(f"{path} line {line} does not move forward in time")
        points.append((moment, charge * 1e15))
    if len(points) < 2:
        raise BadInput(f"{path} holds fewer than two breakpoints")
    return points


def read_events(path):
    """Loaded codes, events as (time in s, side) and the time at which the run ended."""
    codes, events, end = None, [], None
    for line, text in enumerate(lines_of(path), 1):
        words = text.split()
        if not words or words[0].startswith("#"):
            continue
        if end is not None:
            raise BadInput(f"{path} line {line} follows the end")
        if words[0] == "codes" and len(words) == 3 and codes is None and not events:
            try:
                codes = dict(zip(SIDES, (int(word) for word in words[1:])))
            except ValueError:
                raise BadInput(f"{path} line {line} holds no codes") from None
            if not all(0 <= code <= 31 for code in codes.values()):
                raise BadInput(f"{path} line {line} holds a code out of range")
        elif words[0] == "event" and len(words) == 3 and codes is not None and words[2] in SIDES:
            moment = number(words[1], path, line)
            if events and moment < events[-1][0]:
                raise BadInput(f"{path} line {line} goes back in time")
            events.append((moment, words[2]))
        elif words[0] == "end" and len(words) == 2 and codes is not None:
            end = number(words[1], path, line)
        else:
            raise BadInput(f"{path} line {line} is not a codes, event or end line in its place")
    if codes is None or end is None:
        raise BadInput(f"{path} stops before its end line")
    return codes, events, end


def expected_events(points, parameters, codes, end):
    """Events that the charge and the thresholds predict, as (time in s, side).

    The amplifier holds the charge since its last release, which leaks towards
    zero with the time constant of its sign. A comparison that holds for the
    latency of its side fires an event, which empties the amplifier and keeps it
    in reset for the refractory time, so that charge arriving meanwhile is lost."""
    thresholds = {side: threshold_fc(parameters, side, codes[side]) for side in SIDES}
    if min(thresholds.values()) <= 0:
        raise BadInput("a threshold at the loaded code is not above zero")
    levels = {"flood": thresholds["flood"], "ebb": -thresholds["ebb"]}
    latency = {side: parameters[f"{side}_latency_us"] * 1e-6 for side in SIDES}
    leak = {side: parameters[f"leak_{side}_s"] for side in SIDES}
    refractory = parameters["refractory_us"] * 1e-6

    events = []
    held, moment, index, released = 0.0, 0.0, 0, 0.0
    since = {side: None for side in SIDES}
    while moment < end:
        while index + 1 < len(points) and points[index + 1][0] <= moment:
            index += 1
        if index + 1 < len(points):
            (t0, c0), (t1, c1) = points[index], points[index + 1]
            stop, current = min(t1, end), (c1 - c0) / (t1 - t0)
        else:
            stop, current = end, 0.0

        # in reset, charge arriving is lost
        if moment < released:
            held, moment = 0.0, min(released, stop)
            continue

        side_now = "flood" if held > 0 or (held == 0 and current > 0) else "ebb"
        tau = leak[side_now]
        target = current * tau

        # a comparison sitting exactly on its level follows the direction of travel
        for side in SIDES:
            if held == levels[side]:
                beyond = target > held if side == "flood" else target < held
                if not beyond:
                    since[side] = None
                elif since[side] is None:
                    since[side] = moment

        upcoming, reason = stop, None
        for side in SIDES:
            if since[side] is not None and since[side] + latency[side] < upcoming:
                upcoming, reason = since[side] + latency[side], ("trip", side)
        for what, level in (("flood", levels["flood"]), ("ebb", levels["ebb"]), ("zero", 0.0)):
            if level == held or (level - held) * (target - held) <= 0 or abs(level - held) >= abs(target - held):
                continue
            crossing = moment + tau * math.log((target - held) / (target - level))
            if crossing < upcoming:
                upcoming, reason = crossing, ("cross", what)

        rising = target > held
        held = target + (held - target) * math.exp(-(upcoming - moment) / tau)
        moment = upcoming
        if reason is None:
            continue
        kind, what = reason
        if kind == "cross":
            if what == "zero":
                held = 0.0
                continue
            held = levels[what]
            beyond = rising if what == "flood" else not rising
            since[what] = moment if beyond else None
        else:
            events.append((moment, what))
            held = 0.0
            since = {side: None for side in SIDES}
            released = moment + refractory
    return events


def match(expected, found, tolerance=TOLERANCE_S):
    """Expected events with no model event of their side within the tolerance, and model events left over."""
    missing = extra = 0
    for side in SIDES:
        wanted = [moment for moment, which in expected if which == side]
        got = [moment for moment, which in found if which == side]
        i = j = 0
        while i < len(wanted) and j < len(got):
            if abs(wanted[i] - got[j]) <= tolerance:
                i += 1
                j += 1
            elif got[j] < wanted[i]:
                extra += 1
                j += 1
            else:
                missing += 1
                i += 1
        missing += len(wanted) - i
        extra += len(got) - j
    return missing, extra


def ramps(points, end):
    """Runs of breakpoints that move the charge one way, as (start, stop of its window, charge in fC).
    Each window lasts until the next run starts."""
    runs = []
    for (t0, c0), (t1, c1) in zip(points, points[1:]):
        sign = (c1 > c0) - (c1 < c0)
        if sign == 0:
            continue
        if runs and runs[-1][3] == sign and runs[-1][1] == t0:
            start, _, charge, _ = runs[-1]
            runs[-1] = (start, t1, charge + c1 - c0, sign)
        else:
            runs.append((t0, t1, c1 - c0, sign))
    starts = [run[0] for run in runs[1:]] + [end]
    return [(start, following, charge) for (start, _, charge, _), following in zip(runs, starts)]


def ramp_table(points, parameters, codes, expected, found, end):
    rows = []
    for start, stop, charge in ramps(points, end):
        side = "flood" if charge > 0 else "ebb"
        inside = lambda events, which: sum(1 for moment, name in events if name == which and start <= moment < stop)
        other = "ebb" if side == "flood" else "flood"
        rows.append((start, charge, threshold_fc(parameters, side, codes[side]), inside(expected, side), inside(found, side), inside(found, other)))
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(prog="expect.py")
    parser.add_argument("record")
    parser.add_argument("parameters")
    parser.add_argument("events")
    parser.add_argument("--ramps", metavar="CSV", help="write events against charge for every ramp")
    options = parser.parse_args(arguments)
    try:
        points = read_record(options.record)
        parameters = read_parameters(options.parameters)
        codes, found, end = read_events(options.events)
        for side in SIDES:
            if codes[side] != calibrated_code(parameters, side):
                raise BadInput(f"the {side} code loaded ({codes[side]}) is not the {calibrated_code(parameters, side)} that the thresholds give")
        if end < points[-1][0]:
            raise BadInput(f"the run ended at {end} s, before the record's last breakpoint at {points[-1][0]} s")
        expected = expected_events(points, parameters, codes, end)
        missing, extra = match(expected, found)
        if options.ramps:
            rows = ramp_table(points, parameters, codes, expected, found, end)
            with open(options.ramps, "w") as file:
                file.write("start_s,charge_fc,threshold_fc,expected_events,model_events,model_other_events\n")
                for start, charge, threshold, wanted, got, other in rows:
                    file.write(f"{start:.6f},{charge:.3f},{threshold:.3f},{wanted},{got},{other}\n")
    except BadInput as error:
        print(f"expect.py: {error}", file=sys.stderr)
        return 1
    print(f"record_events = {len(expected)}")
    print(f"record_missing_events = {missing}")
    print(f"record_extra_events = {extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
