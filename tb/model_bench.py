#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from expect import PARAMETERS  # noqa: E402
from measure import BadInput  # noqa: E402

DECKS = {
    "untrimmed": ROOT / "tb" / "untrimmed.sp",
    "leak": ROOT / "tb" / "leak.sp",
    "events": ROOT / "tb" / "model_events.sp",
}


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(r"(?i)^\s*error\b|timestep too small|simulation\(s\) aborted|^\s*fatal|unable to open|mismatched xspice")


STEP_FC = 75.0


class RunFailed(Exception):
    pass


# decks

def subcircuits(netlist_text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}


def wrap(deck, header, netlist, cells):
    """The deck behind the corner's header and the cells' netlist.

    Includes of cells that the netlist holds are dropped, so that the extracted views are the ones
    simulated. The bench's own fragments (.inc) are written in, with $ROOT filled, and every other
    include is made absolute.
    """
    lines = deck.read_text().splitlines()
    if not lines:
        raise RunFailed(f"{deck} is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise RunFailed(f"{deck}: cannot read the include line '{line}'")
            target = (deck.parent / words[1]).resolve()
            if target.suffix == ".spice" and target.stem.lower() in cells:
                continue
            if target.suffix == ".inc":
                out.extend(line.replace("$ROOT", str(ROOT)) for line in target.read_text().splitlines())
                continue
            line = f".include {target}"
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def figures_of(log_text):
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunFailed(f"unreadable figure line '{line.strip()}'")
        found[match.group(1)] = value
    return found


def launch(name, folder, header, netlist, cells):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(wrap(DECKS[name], header, netlist, cells))
    with open(run / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    return name, run, process


def finish(name, run, process):
    status = process.wait()
    text = (run / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if status != 0 or errors:
        raise RunFailed(f"ngspice {name} failed (exit {status}): {errors[:3]}")
    return run, figures_of(text)


def simulate(name, folder, header, netlist, cells):
    return finish(*launch(name, folder, header, netlist, cells))


# transistor figures

def gain_mv_per_fc(wave):
    """Output swing per charge, mean over the ramps, between 10 and 40 fC delivered."""
    time, output = measure.column(wave, "time"), measure.column(wave, "amp_out")
    current = measure.column(wave, "isens")
    running = measure.charge(time, current)
    gains = []
    for start, end, total in measure.pulses(time, current):
        if end - start <= measure.STEP_MAX_S:
            continue
        base = measure.at(time, running, start)
        marks = []
        for delivered in (10e-15, 40e-15):
            moments = measure.crossings(time, running, base + math.copysign(delivered, total), rising=total > 0)
            if not moments or moments[0] > end:
                raise BadInput(f"the ramp from {start * 1e6:.1f} us delivers less than 40 fC")
            marks.append(moments[0])
        swing = measure.at(time, output, marks[1]) - measure.at(time, output, marks[0])
        gains.append(abs(swing) * 1e3 / 30.0)
    if not gains:
        raise BadInput("the record holds no ramp")
    return sum(gains) / len(gains)


def releases(wave):
    """Moments at which the amplifier leaves reset: the logic's reset falling, or an event ending."""
    time, level = measure.column(wave, "time"), measure.supply_level(wave)
    found = [time[0]]
    for name in ("amp_reset", "flood", "ebb"):
        found += measure.crossings(time, measure.column(wave, name), level, rising=False)
    return sorted(found)


def event_figures(wave):
    """Loaded codes, calibrated thresholds on the ramps, latency and pulse width on the 75 fC steps."""
    time, level = measure.column(wave, "time"), measure.supply_level(wave)
    done = measure.crossings(time, measure.column(wave, "cal_done"), level)
    if not done:
        raise BadInput("calibration never ends")
    current = measure.column(wave, "isens")
    running = measure.charge(time, current)
    rises = {side: measure.crossings(time, measure.column(wave, side), level) for side in ("flood", "ebb")}
    falls = {side: measure.crossings(time, measure.column(wave, side), level, rising=False) for side in ("flood", "ebb")}
    free = releases(wave)
    figures = {"flood_code": measure.code(wave, "trim_flood", time[-1]), "ebb_code": measure.code(wave, "trim_ebb", time[-1])}
    for start, end, total in measure.pulses(time, current):
        if start < done[0]:
            continue
        side = "flood" if total > 0 else "ebb"
        fired = [edge for edge in rises[side] if edge >= start]
        if not fired:
            raise BadInput(f"no {side} event after the charge from {start * 1e6:.1f} us")
        if end - start > measure.STEP_MAX_S:
            if fired[0] > end:
                raise BadInput(f"no {side} event during the ramp from {start * 1e6:.1f} us")
            release = max(moment for moment in free if moment <= fired[0])
            delivered = measure.at(time, running, fired[0]) - measure.at(time, running, release)
            figures.setdefault(f"{side}_fc", abs(delivered) * 1e15)
        elif abs(abs(total) * 1e15 - STEP_FC) < 5:
            ended = [edge for edge in falls[side] if edge > fired[0]]
            if not ended:
                raise BadInput(f"the {side} event after {start * 1e6:.1f} us never ends")
            figures.setdefault(f"{side}_latency_us", (fired[0] - 0.5 * (start + end)) * 1e6)
            figures.setdefault(f"{side}_refractory_us", (ended[0] - fired[0]) * 1e6)
    wanted = [f"{side}_{name}" for side in ("flood", "ebb") for name in ("fc", "latency_us", "refractory_us")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BadInput(f"the record lacks {', '.join(missing)}")
    return figures


def parameters(curve_wave, leak, events):
    untrimmed = measure.untrimmed(curve_wave)
    points = curve_points(curve_wave)
    values = {"gain_mv_per_fc": gain_mv_per_fc(curve_wave)}
    for side in ("flood", "ebb"):
        for setting in (0, 16, 31):
            values[f"{side}_fc_code{setting}"] = points[side][setting]
        values[f"injector_{side}_fc"] = untrimmed[f"{side}_injector_fc"]
        values[f"{side}_latency_us"] = events[f"{side}_latency_us"]
        values[f"leak_{side}_s"] = leak[f"leak_tau_{side}_s"]
    values["refractory_us"] = 0.5 * (events["flood_refractory_us"] + events["ebb_refractory_us"])
    return values


def curve_points(wave):
    """Comparator threshold charge at codes 0, 16 and 31 on each side, from the untrimmed ramps."""
    time, level = measure.column(wave, "time"), measure.supply_level(wave)
    running = measure.charge(time, measure.column(wave, "isens"))
    points = {"flood": {}, "ebb": {}}
    for start, end, total in measure.pulses(time, measure.column(wave, "isens")):
        side = "flood" if total > 0 else "ebb"
        tripped = [edge for edge in measure.crossings(time, measure.column(wave, f"trip_{side}"), level) if start <= edge <= end]
        if not tripped:
            raise BadInput(f"the {side} comparator never trips during the ramp from {start * 1e6:.1f} us")
        setting = measure.code(wave, f"trim_{side}", 0.5 * (start + end))
        points[side][setting] = abs(measure.at(time, running, tripped[0]) - measure.at(time, running, start)) * 1e15
    for side, found in points.items():
        if not {0, 16, 31} <= set(found):
            raise BadInput(f"the {side} ramps miss code 0, 16 or 31")
    return points


def error_pct(model, transistors):
    if transistors <= 0:
        raise BadInput("the transistors' threshold is not positive")
    return abs(model - transistors) / transistors * 100.0


def write_parameters(path, values, corner):
    lines = [f"# model parameters from the block runs at corner {corner}"]
    for name in PARAMETERS:
        lines.append(f"{name} {values[name]:.6g}")
    path.write_text("\n".join(lines) + "\n")


# the model

def run_model(folder, mode, *arguments):
    """The model through model/run.sh, which checks that each of its figures was printed once."""
    ran = subprocess.run([str(ROOT / "model" / "run.sh"), mode, *map(str, arguments)], cwd=folder, capture_output=True, text=True)
    (folder / f"model_{mode}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RunFailed(f"the model's {mode} run failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return figures_of(ran.stdout)


SHORT_RECORD = ROOT / "tests" / "cases" / "record_short.txt"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    except KeyError as missing:
        print(f"model_bench.py: {missing} is not set", file=sys.stderr)
        return 2
    try:
        cells = subcircuits(Path(netlist).read_text())

        # block runs at this corner
        # The events deck takes longest, so it runs beside the other two, each ngspice on one thread.
        events_started = launch("events", folder, header, netlist, cells)
        try:
            curve_run, _ = simulate("untrimmed", folder, header, netlist, cells)
            _, leak = simulate("leak", folder, header, netlist, cells)
        except BaseException:
            events_started[2].kill()
            raise
        events_run, _ = finish(*events_started)
        curve_wave = measure.read(curve_run / "wave.txt")
        events = event_figures(measure.read(events_run / "wave.txt"))
        for name in ("leak_tau_flood_s", "leak_tau_ebb_s"):
            if name not in leak:
                raise RunFailed(f"the leak run printed no {name}")

        values = parameters(curve_wave, leak, events)
        parameter_file = folder / "model_params.txt"
        write_parameters(parameter_file, values, corner)

        # the model with the calibration logic, then the short record as a recorded figure
        model = run_model(folder, "chip", parameter_file, folder / "model")
        record = run_model(folder, "record", SHORT_RECORD, parameter_file, folder / "record")
        for name in ("record_events", "record_missing_events", "record_extra_events"):
            if name not in record:
                raise RunFailed(f"the short record printed no {name}")
        for name in ("model_flood_fc", "model_ebb_fc", "model_flood_latency_us", "model_ebb_latency_us",
                     "model_flood_refractory_us", "model_ebb_refractory_us", "model_flood_code", "model_ebb_code",
                     "model_cal_time_us"):
            if name not in model:
                raise RunFailed(f"the model printed no {name}")
    except (RunFailed, BadInput, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    figures = {
        "flood_error_pct": error_pct(model["model_flood_fc"], events["flood_fc"]),
        "ebb_error_pct": error_pct(model["model_ebb_fc"], events["ebb_fc"]),
        "model_flood_fc": model["model_flood_fc"],
        "model_ebb_fc": model["model_ebb_fc"],
        "model_latency_us": max(model["model_flood_latency_us"], model["model_ebb_latency_us"]),
        "model_refractory_us": min(model["model_flood_refractory_us"], model["model_ebb_refractory_us"]),
        "model_flood_code": model["model_flood_code"],
        "model_ebb_code": model["model_ebb_code"],
        "transistor_flood_fc": events["flood_fc"],
        "transistor_ebb_fc": events["ebb_fc"],
        "transistor_flood_code": events["flood_code"],
        "transistor_ebb_code": events["ebb_code"],
        "transistor_flood_refractory_us": events["flood_refractory_us"],
        "transistor_ebb_refractory_us": events["ebb_refractory_us"],
        "model_cal_time_us": model["model_cal_time_us"],
        "record_events": record["record_events"],
        "record_missing_events": record["record_missing_events"],
        "record_extra_events": record["record_extra_events"],
    }
    figures.update(values)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
