#!/usr/bin/env python3
import math
import random
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
PICO = 1e-12
FEMTO = 1e-15

# sampling of the shapes before they are reduced to breakpoints
SAMPLE_S = 1e-3
TOLERANCE_FC = 1.0

# Radial pulse as three Gaussian waves after each beat's onset (systolic peak,
# reflected wave, dicrotic wave): delay in s, relative height, width in s, at 60 bpm.
WAVES = ((0.14, 1.0, 0.045), (0.28, 0.45, 0.07), (0.50, 0.2, 0.06))


def beats(duration, rate_bpm, amplitude_c, rng):
    """Onset, height and time scale of every beat that touches the record."""
    period = 60.0 / rate_bpm
    found, onset = [], -1.0
    while onset < duration:
        breath = 1.0 + 0.05 * math.sin(2 * math.pi * 0.25 * onset)
        height = amplitude_c * breath * (1.0 + 0.04 * rng.gauss(0.0, 1.0))
        found.append((onset, height, math.sqrt(period)))
        onset += period * (1.0 + 0.02 * rng.gauss(0.0, 1.0))
    return found


def beat_shape(after, scale):
    return sum(weight * math.exp(-0.5 * ((after - delay * scale) / (width * scale)) ** 2) for delay, weight, width in WAVES)


# the waves overlap, so one beat peaks above its systolic wave
PEAK = max(beat_shape(index * 1e-4, 1.0) for index in range(10000))


def pulse(moment, found):
    total = 0.0
    for onset, height, scale in found:
        after = moment - onset
        if -0.5 < after < 2.0:
            total += height * beat_shape(after, scale) / PEAK
    return total


def sampled(duration, shape):
    count = int(round(duration / SAMPLE_S))
    points = [(index * SAMPLE_S, shape(index * SAMPLE_S)) for index in range(count + 1)]
    start = points[0][1]
    return [(moment, value - start) for moment, value in points]


def simplify(points, tolerance_c):
    """Breakpoints that keep the piecewise-linear record within tolerance_c of every sample."""
    keep = [False] * len(points)
    keep[0] = keep[-1] = True
    spans = [(0, len(points) - 1)]
    while spans:
        first, last = spans.pop()
        (t0, c0), (t1, c1) = points[first], points[last]
        worst, where = 0.0, None
        for index in range(first + 1, last):
            moment, value = points[index]
            error = abs(value - (c0 + (c1 - c0) * (moment - t0) / (t1 - t0)))
            if error > worst:
                worst, where = error, index
        if where is not None and worst > tolerance_c:
            keep[where] = True
            spans += [(first, where), (where, last)]
    return [point for point, kept in zip(points, keep) if kept]


def pulse_record(duration, rate_bpm, amplitude_c, seed):
    found = beats(duration, rate_bpm, amplitude_c, random.Random(seed))
    return simplify(sampled(duration, lambda moment: pulse(moment, found)), TOLERANCE_FC * FEMTO)


def drift_record(duration, seed):
    rng = random.Random(seed)
    found = beats(duration, 72, 1.5 * PICO, rng)
    slow = [(amplitude * PICO, period, rng.uniform(0, 2 * math.pi)) for amplitude, period in ((2.0, 47.0), (0.8, 19.0), (0.3, 8.3))]

    def shape(moment):
        return pulse(moment, found) + sum(amplitude * math.sin(2 * math.pi * moment / period + phase) for amplitude, period, phase in slow)

    return simplify(sampled(duration, shape), TOLERANCE_FC * FEMTO)


def steps_record(seed):
    """A press and its release of each size, then a lift and its return."""
    rng = random.Random(seed)
    points, moment, level = [(0.0, 0.0)], 0.5, 0.0
    for size in (0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0):
        for change in (size, -size, -size, size):
            edge = rng.uniform(2e-3, 20e-3)
            points.append((moment, level))
            moment += edge
            level += change * PICO
            points.append((moment, level))
            moment += rng.uniform(0.6, 1.0)
    points.append((moment, level))
    return deduplicated(points)


def linearity_record():
    """One ramp of each size up and down, each followed by a hold of five leak time constants."""
    sizes = [10.0 * count for count in range(1, 31)] + [400.0, 600.0, 1000.0, 1500.0, 2000.0, 3000.0, 5000.0, 7000.0, 10000.0]
    points, moment = [(0.0, 0.0)], 0.5
    for size in sizes:
        for change in (size, -size):
            points.append((moment, 0.0 if change > 0 else size * FEMTO))
            moment += 20e-3
            points.append((moment, size * FEMTO if change > 0 else 0.0))
            moment += 5.0
    points.append((moment, 0.0))
    return deduplicated(points)


def short_record(seed):
    """Pulse with a slow drift and one press, for the sign-off corners."""
    rng = random.Random(seed)
    found = beats(3.0, 75, 1.5 * PICO, rng)

    def press(moment):
        rise = min(max((moment - 1.2) / 10e-3, 0.0), 1.0)
        fall = min(max((moment - 2.4) / 10e-3, 0.0), 1.0)
        return 0.5 * PICO * (rise - fall)

    def shape(moment):
        return pulse(moment, found) + press(moment) + 0.3 * PICO * math.sin(2 * math.pi * moment / 7.0)

    return simplify(sampled(3.0, shape), TOLERANCE_FC * FEMTO)


def deduplicated(points):
    kept = [points[0]]
    for point in points[1:]:
        if point[0] > kept[-1][0]:
            kept.append(point)
    return kept


RECORDS = {
    "record_pulse_60bpm": ("wrist pulse, 60 beats per minute, 2.0 pC beat height, 30 s", lambda: pulse_record(30.0, 60, 2.0 * PICO, 60)),
    "record_pulse_120bpm": ("wrist pulse, 120 beats per minute, 1.5 pC beat height, 30 s", lambda: pulse_record(30.0, 120, 1.5 * PICO, 120)),
    "record_steps": ("pressure steps of 0.1 to 10 pC, both signs, 2 to 20 ms edges", lambda: steps_record(7)),
    "record_drift": ("wrist pulse at 72 beats per minute, 1.5 pC, over a drift of about 3 pC, 30 s", lambda: drift_record(30.0, 72)),
    "record_linearity": ("ramps of 10 fC to 10 pC over 20 ms, up and down, 5 s holds", linearity_record),
    "record_short": ("wrist pulse at 75 beats per minute, 1.5 pC, 0.5 pC press, slow drift, 3 s", lambda: short_record(75)),
}


def write(name, folder=CASES):
    about, make = RECORDS[name]
    lines = [f"# generated by model/records.py ({name})", f"# {about}", "# time_s charge_c"]
    lines += [f"{moment:.6f} {value:.6e}" for moment, value in make()]
    path = Path(folder) / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(arguments):
    names = arguments or list(RECORDS)
    unknown = [name for name in names if name not in RECORDS]
    if unknown:
        print(f"records.py: no record named {', '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        path = write(name)
        print(f"{path}: {sum(1 for _ in path.open()) - 3} breakpoints, {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
