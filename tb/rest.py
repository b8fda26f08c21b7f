#!/usr/bin/env python3
"""Calibrated thresholds on steps after a long quiet input, against the same steps 15 us after a release.

The cosimulated logic calibrates the whole circuit from power-up (the trials deck). Its codes are then held
on the trim pins, and tb/rest.sp searches each threshold by bisection on the step charge, each trial from the
operating point with the amplifier released (rest) or held in reset until 15 us before the step (release).
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
from measure import BadInput, read  # noqa: E402
from model_bench import RunFailed, finish, subcircuits, wrap  # noqa: E402
from trials import trials  # noqa: E402

CALIBRATION_DECK = ROOT / "tb" / "trials.sp"

# The trials deck runs to 2.2 ms for sides searched twice. A quiet calibration ends near 1.25 ms, so
# this bench stops at 1.4 ms, and one that has not ended by then fails.
CALIBRATION_STOP = ("tran 0.1u 2.2m 0 1u", "tran 0.1u 1.4m 0 1u")
SEARCH_DECK = ROOT / "tb" / "rest.sp"
PARAMETER_LINE = ".param code_flood=16 code_ebb=16 side=1 hold=0 step_at=25u charge=50"

SIDES = {"flood": 1, "ebb": -1}

# amplifier held in reset (hold) and the step's time: the release deck releases it at 10 us, 15 us
# before its step, and the rest deck's step need only wait for blank to fall at 2 us
MODES = {"rest": (0, "5u"), "release": (1, "25u")}

# widest gap between the largest quiet step and the smallest that fires
RESOLUTION_FC = 0.5

TRIAL = re.compile(
    r"^trial (?P<charge>\S+) fC, supply (?P<supply>\S+) V, amp_out less vref (?P<offset>\S+) mV, "
    r"flood (?P<flood_before>\S+) (?P<flood_after>\S+) V, ebb (?P<ebb_before>\S+) (?P<ebb_after>\S+) V$")


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BadInput(f"unreadable number '{text}' in '{line}'")
    if not math.isfinite(value):
        raise BadInput(f"unreadable number '{text}' in '{line}'")
    return value


def trial_lines(log_text):
    """(charge in fC, supply, amp_out less vref in mV, pin levels) of every trial that the search printed."""
    found = []
    for line in log_text.splitlines():
        line = line.strip()
        if not line.startswith("trial "):
            continue
        match = TRIAL.match(line)
        if not match:
            raise BadInput(f"unreadable trial line '{line}'")
        found.append({name: number(value, line) for name, value in match.groupdict().items()})
    if not found:
        raise BadInput("the search printed no trial")
    return found


def threshold(records, side):
    """Midpoint between the largest step that gave no event and the smallest that gave one, in fC.

    An event of the other polarity, or any event before the step, voids the search, and so does
    a quiet step above a firing one.
    """
    other = "ebb" if side == "flood" else "flood"
    fired, quiet = [], []
    for record in records:
        level = record["supply"] / 2
        if record["flood_before"] > level or record["ebb_before"] > level:
            raise BadInput(f"an event before the {record['charge']} fC step")
        if record[f"{other}_after"] > level:
            raise BadInput(f"an {other} event for a {side} step of {record['charge']} fC")
        (fired if record[f"{side}_after"] > level else quiet).append(record["charge"])
    if not fired or not quiet:
        raise BadInput(f"the {side} search never brackets its threshold")
    if max(quiet) > min(fired):
        raise BadInput(f"a {max(quiet)} fC step gave no {side} event where {min(fired)} fC gave one")
    if min(fired) - max(quiet) > RESOLUTION_FC:
        raise BadInput(f"the {side} search ends {min(fired) - max(quiet):.3f} fC wide")
    return 0.5 * (max(quiet) + min(fired))


def calibration_deck(header, netlist, cells):
    text = wrap(CALIBRATION_DECK, header, netlist, cells)
    if text.count(CALIBRATION_STOP[0]) != 1:
        raise RunFailed(f"{CALIBRATION_DECK} must hold the line '{CALIBRATION_STOP[0]}' once")
    return text.replace(*CALIBRATION_STOP)


def search_deck(header, netlist, cells, side, mode, codes):
    text = wrap(SEARCH_DECK, header, netlist, cells)
    hold, step = MODES[mode]
    line = (f".param code_flood={codes['flood']} code_ebb={codes['ebb']} "
            f"side={SIDES[side]} hold={hold} step_at={step} charge=50")
    if text.count(PARAMETER_LINE) != 1:
        raise RunFailed(f"{SEARCH_DECK} must hold the line '{PARAMETER_LINE}' once")
    return text.replace(PARAMETER_LINE, line)


def start(run, text):
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(text)
    # line buffering keeps ngspice's notes on stderr out of a trial's line
    with open(run / "run.log", "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    return run.name, run, process


def simulate(run, text):
    return finish(*start(run, text))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"rest.py: {missing} is not set", file=sys.stderr)
        return 2
    try:
        cells = subcircuits(Path(netlist).read_text())

        calibration, _ = simulate(folder / "calibration", calibration_deck(header, netlist, cells))
        _, calibrated = trials(read(calibration / "wave.txt"))
        codes = {side: int(calibrated[f"{side}_code"]) for side in SIDES}

        # two searches at once, one ngspice thread each
        searches = [(side, mode) for mode in MODES for side in SIDES]
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {key: pool.submit(simulate, folder / f"{key[1]}_{key[0]}", search_deck(header, netlist, cells, *key, codes))
                    for key in searches}
            logs = {key: (run.result()[0] / "run.log").read_text(errors="replace") for key, run in runs.items()}

        figures = {}
        for (side, mode), text in logs.items():
            records = trial_lines(text)
            figures[f"{side}_{mode}_fc"] = threshold(records, side)
            if mode == "rest":
                figures[f"{side}_rest_offset_mv"] = records[0]["offset"]
        for side in SIDES:
            figures[f"{side}_code"] = codes[side]
            figures[f"{side}_rest_shift_fc"] = figures[f"{side}_rest_fc"] - figures[f"{side}_release_fc"]
    except (RunFailed, BadInput, OSError) as error:
        print(f"rest.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
