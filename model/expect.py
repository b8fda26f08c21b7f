#!/usr/bin/env python3
import argparse
import math
import sys

SIDES = ("flood", "ebb")
SIGN = {"flood": 1.0, "ebb": -1.0}
CODES = range(32)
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
    "amp_lag_us",
    "reset_us",
    "flood_integral_mv_us",
    "ebb_integral_mv_us",
) + tuple(f"{side}_dac_mv_code{code}" for side in SIDES for code in CODES)

# the calibration samples a trial on the rising edge one clock period after the plate step
SAMPLE_S = 1.0 / 32768.0

# An event of the model matches an expected one of the same side within this time.
TOLERANCE_S = 50e-6

# roots are bracketed to this width
RESOLUTION_S = 1e-13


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


def check_parameters(values, path):
    if values["gain_mv_per_fc"] <= 0 or values["leak_flood_s"] <= 0 or values["leak_ebb_s"] <= 0 or values["refractory_us"] <= 0:
        raise BadInput(f"{path} holds a gain, leak or time out of range")
    if min(values[name] for name in ("flood_latency_us", "ebb_latency_us", "amp_lag_us", "reset_us", "flood_integral_mv_us", "ebb_integral_mv_us")) < 0:
        raise BadInput(f"{path} holds a gain, leak or time out of range")
    for side in SIDES:
        dac = [values[f"{side}_dac_mv_code{code}"] for code in CODES]
        if any(later <= earlier for earlier, later in zip(dac, dac[1:])):
            raise BadInput(f"{path} holds {side} DAC voltages that do not rise with the code")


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
    check_parameters(values, path)
    return values


def threshold_fc(parameters, side, code):
    """Threshold charge at a trim code, from the thresholds at codes 0, 16 and 31 and the DAC's own voltage at each code."""
    low, high = (0, 16) if code <= 16 else (16, 31)
    dac = {setting: parameters[f"{side}_dac_mv_code{setting}"] for setting in (low, high, code)}
    at_low, at_high = parameters[f"{side}_fc_code{low}"], parameters[f"{side}_fc_code{high}"]
    return at_low + (at_high - at_low) * (dac[code] - dac[low]) / (dac[high] - dac[low])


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



# amplifier and comparators

def rise(s, tau):
    """1 - exp(-s / tau), which a step of picoseconds on the leak's seconds would lose in the direct form."""
    return -math.expm1(-s / tau) if tau > 0 else 1.0


def settle(s, tau):
    """s - tau (1 - exp(-s / tau)), the integral of that rise's complement."""
    if tau <= 0:
        return s
    y = s / tau
    return s * y * (0.5 - y / 6 + y * y / 24) if y < 1e-4 else s - tau * rise(s, tau)


def lag_terms(parameters, held, lagged, current, tau):
    """Output on a piece of constant current, u(s) = G qT + A e^(-s/tau) + B e^(-s/tau_lag), as (qT, A, B)."""
    gain, lag = parameters["gain_mv_per_fc"], parameters["amp_lag_us"] * 1e-6
    target = current * tau
    slow = gain * (held - target) * tau / (tau - lag)
    return target, slow, lagged - gain * target - slow


def first_change(start, a, b, tau, lag, above, limit):
    """First s in (0, limit] at which start - a (1 - e^(-s/tau)) - b (1 - e^(-s/lag)) leaves its state (above zero
    or not), as the upper end of a bracket of RESOLUTION_S, or None.

    The sum has at most one extremum, so it is monotonic on each side of it."""
    f = lambda s: start - a * rise(s, tau) - b * rise(s, lag)
    marks = [0.0]
    if lag > 0 and a * b < 0:
        ratio = -b * tau / (a * lag)
        if ratio > 0:
            turn = math.log(ratio) / (1 / lag - 1 / tau)
            if 0 < turn < limit:
                marks.append(turn)
    marks.append(limit)
    for low, high in zip(marks, marks[1:]):
        if (f(high) > 0) == above:
            continue
        while high - low > RESOLUTION_S * max(1.0, high):
            middle = 0.5 * (low + high)
            if (f(middle) > 0) == above:
                low = middle
            else:
                high = middle
        return high
    return None


def area_to(start, a, b, tau, lag, s):
    return start * s - a * settle(s, tau) - b * settle(s, lag)


def integral_reaches(start, a, b, tau, lag, needed, limit):
    """First s in (0, limit] at which the integral of that sum from 0 reaches needed, while the sum stays above
    zero, or None."""
    if needed <= 0:
        return 0.0
    if area_to(start, a, b, tau, lag, limit) < needed:
        return None
    low, high = 0.0, limit
    while high - low > RESOLUTION_S * max(1.0, high):
        middle = 0.5 * (low + high)
        if area_to(start, a, b, tau, lag, middle) < needed:
            low = middle
        else:
            high = middle
    return high


def simulate(points, parameters, levels, end, events=True, held=0.0, lagged=0.0):
    """Trip edges on a piecewise linear charge record, as (time in s, side, rising).

    q holds the charge since the last release and leaks towards zero with the time constant of its sign.
    The output u follows G q through the amplifier's first-order lag. A side's overdrive is its signed u
    less its level in mV, and its trip rises a latency after the overdrive's integral since it last became
    positive reaches the side's constant, provided the overdrive stays positive meanwhile. With events, a trip
    fires an event, which empties the amplifier and keeps it in reset for the refractory time, and its fall is
    not listed. In reset u rests at zero and q relaxes towards i tau_reset, so that a steady current leaves that
    much charge at the release and the rest of the charge arriving is lost. Without, a trip stays up while its overdrive does.
    A side whose level is None takes no part."""
    gain, lag = parameters["gain_mv_per_fc"], parameters["amp_lag_us"] * 1e-6
    sides = [side for side in SIDES if levels[side] is not None]
    level_mv = {side: gain * levels[side] for side in sides}
    latency = {side: parameters[f"{side}_latency_us"] * 1e-6 for side in SIDES}
    needed = {side: parameters[f"{side}_integral_mv_us"] * 1e-6 for side in SIDES}
    leak = {side: parameters[f"leak_{side}_s"] for side in SIDES}
    refractory = parameters["refractory_us"] * 1e-6
    reset = parameters["reset_us"] * 1e-6

    def overdrive(side, lagged_mv):
        return SIGN[side] * lagged_mv - level_mv[side]

    edges = []
    moment, index, released = 0.0, 0, 0.0
    above = {side: overdrive(side, lagged) > 0 for side in sides}
    area = {side: 0.0 for side in sides}
    decided = {side: None for side in sides}
    tripped = {side: False for side in sides}
    while moment < end:
        while index + 1 < len(points) and points[index + 1][0] <= moment:
            index += 1
        if index + 1 < len(points):
            (t0, c0), (t1, c1) = points[index], points[index + 1]
            stop, current = min(t1, end), (c1 - c0) / (t1 - t0)
        else:
            stop, current = end, 0.0

        # in reset, charge arriving is lost but for what the reset time constant keeps
        if moment < released:
            span = min(released, stop) - moment
            held -= (held - current * reset) * rise(span, reset)
            lagged, moment = 0.0, min(released, stop)
            for side in sides:
                above[side], area[side], decided[side] = overdrive(side, 0.0) > 0, 0.0, None
            continue

        tau = leak["flood" if held > 0 or (held == 0 and current > 0) else "ebb"]
        target, slow, fast = lag_terms(parameters, held, lagged, current, tau)
        span = stop - moment
        upcoming, reason = span, None

        # the held charge reaching zero changes the leak's time constant
        if held != 0 and target != 0 and (held > 0) != (target > 0):
            crossing = tau * math.log((held - target) / -target)
            if crossing < upcoming:
                upcoming, reason = crossing, ("zero", None)

        terms = {side: (overdrive(side, lagged), SIGN[side] * slow, SIGN[side] * fast) for side in sides}
        for side in sides:
            change = first_change(*terms[side], tau, lag, above[side], upcoming)
            if change is not None and change < upcoming:
                upcoming, reason = change, ("cross", side)
        for side in sides:
            if decided[side] is not None and not tripped[side]:
                due = max(decided[side] + latency[side] - moment, 0.0)
                if due <= upcoming:
                    upcoming, reason = due, ("trip", side)
            elif above[side] and decided[side] is None:
                reach = integral_reaches(*terms[side], tau, lag, needed[side] - area[side], upcoming)
                if reach is not None and reach <= upcoming:
                    upcoming, reason = reach, ("decide", side)

        for side in sides:
            if above[side] and decided[side] is None:
                area[side] += area_to(*terms[side], tau, lag, upcoming)
        held -= (held - target) * rise(upcoming, tau)
        lagged -= slow * rise(upcoming, tau) + fast * rise(upcoming, lag)
        moment += upcoming
        if reason is None:
            continue
        kind, side = reason
        if kind == "zero":
            held = 0.0
        elif kind == "cross":
            above[side] = not above[side]
            area[side], decided[side] = 0.0, None
            if not above[side] and tripped[side]:
                tripped[side] = False
                edges.append((moment, side, False))
        elif kind == "decide":
            decided[side] = moment
        else:
            edges.append((moment, side, True))
            tripped[side] = True
            if events:
                held, lagged, released = 0.0, 0.0, moment + refractory
                for other in sides:
                    above[other], area[other], decided[other], tripped[other] = overdrive(other, 0.0) > 0, 0.0, None, False
    return edges


def expected_events(points, parameters, codes, end):
    """Events that the charge and the loaded thresholds predict, as (time in s, side)."""
    levels = {side: threshold_fc(parameters, side, codes[side]) for side in SIDES}
    if min(levels.values()) <= 0:
        raise BadInput("a threshold at the loaded code is not above zero")
    return [(moment, side) for moment, side, _ in simulate(points, parameters, levels, end)]


def trial_trips(parameters, side, code):
    """Whether a calibration trial at a code leaves the trip high at the sample: the injector's charge arrives at
    once on an amplifier just released, and the trip must have risen by SAMPLE_S and still be up."""
    injected = SIGN[side] * parameters[f"injector_{side}_fc"]
    levels = {name: threshold_fc(parameters, side, code) if name == side else None for name in SIDES}
    edges = simulate([(0.0, 0.0), (SAMPLE_S, 0.0)], parameters, levels, SAMPLE_S, events=False, held=injected)
    return bool(edges) and edges[-1][2]


def calibrated_code(parameters, side):
    """Code that the logic's search loads: it keeps a bit when the code one below the candidate trips."""
    result = 0
    for bit in (16, 8, 4, 2, 1):
        if trial_trips(parameters, side, (result | bit) - 1):
            result |= bit
    return result


def step_decision_s(parameters, side, swing_mv, overdrive_mv, edge_s=1e-6, hold_s=200e-6):
    """Time from the midpoint of a charge step of swing_mv at the output, linear over edge_s, to the trip of a
    side whose level lies overdrive_mv short of the step, or None when it never trips."""
    gain = parameters["gain_mv_per_fc"]
    charge = SIGN[side] * swing_mv / gain
    levels = {name: (swing_mv - overdrive_mv) / gain if name == side else None for name in SIDES}
    points = [(0.0, 0.0), (edge_s, charge), (edge_s + hold_s, charge)]
    edges = simulate(points, parameters, levels, edge_s + hold_s, events=False)
    return edges[0][0] - 0.5 * edge_s if edges else None


def ramp_excess_fc(parameters, side, level_fc, rate_fc_per_s):
    """Charge delivered on a ramp from a fresh release, beyond a side's level, when its trip rises."""
    charge = SIGN[side] * rate_fc_per_s
    limit = 10 * level_fc / rate_fc_per_s
    levels = {name: level_fc if name == side else None for name in SIDES}
    edges = simulate([(0.0, 0.0), (limit, charge * limit)], parameters, levels, limit, events=False)
    if not edges:
        raise BadInput(f"the {side} trip never rises on a ramp of {rate_fc_per_s * 1e-6:g} fC/us")
    return rate_fc_per_s * edges[0][0] - level_fc


def ramp_lag_fc(parameters, delivered_fc, rate_fc_per_s):
    """Charge that the lagged output stands for when delivered_fc has arrived on a ramp from a fresh release."""
    tau = parameters["leak_flood_s"]
    moment = delivered_fc / rate_fc_per_s
    _, slow, fast = lag_terms(parameters, 0.0, 0.0, rate_fc_per_s, tau)
    lagged = -slow * rise(moment, tau) - fast * rise(moment, parameters["amp_lag_us"] * 1e-6)
    return lagged / parameters["gain_mv_per_fc"]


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
