#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import expect  # noqa: E402
import measure  # noqa: E402
from expect import PARAMETERS, SIDES  # noqa: E402
from measure import BadInput  # noqa: E402
from trials import trial_records  # noqa: E402

DECKS = {
    "untrimmed": ROOT / "tb" / "untrimmed.sp",
    "leak": ROOT / "tb" / "leak.sp",
    "events": ROOT / "tb" / "model_events.sp",
    "dac": ROOT / "tb" / "dac.sp",
    "comparator": ROOT / "tb" / "comparator.sp",
}


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(r"(?i)^\s*error\b|timestep too small|simulation\(s\) aborted|^\s*fatal|unable to open|mismatched xspice")


STEP_FC = 75.0

# the untrimmed and events decks' threshold ramps, 100 pA
RAMP_FC_PER_S = 1e5

# chain overdrives as the comparator deck names them, and the two that the fit takes
OVERDRIVES = {"20mv": 20.0, "2p4mv": 2.4, "0p8mv": 0.8, "0p4mv": 0.4}
FITTED = ("20mv", "0p8mv")

# a code difference stands where the transistors' boundary trial had less overdrive than this
AMBIGUOUS_MV = 0.8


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
    # Line buffering keeps ngspice's notes on stderr from landing inside a figure's line.
    with open(run / "run.log", "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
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


def ramp_latency_us(rises, falls, start, end, rate_fc_per_s, threshold_fc):
    """Mean latency of the events on a ramp of charge: the time from each release to the event, less the time
    that the ramp takes to bring the threshold measured on the slow ramps. The first event counts from the
    ramp's start, and an event after the ramp's end does not count."""
    fired = [edge for edge in rises if start <= edge <= end]
    if len(fired) < 2:
        raise BadInput(f"fewer than two events on the ramp from {start * 1e6:.1f} us")
    latencies = []
    for edge in fired:
        release = max([start] + [fall for fall in falls if start <= fall < edge])
        latencies.append((edge - release - threshold_fc / rate_fc_per_s) * 1e6)
    return sum(latencies) / len(latencies)


def event_figures(wave):
    """Loaded codes, calibrated thresholds on the slow ramps, latency and pulse width on the 75 fC steps,
    and the latency on the fast ramps."""
    time, level = measure.column(wave, "time"), measure.supply_level(wave)
    done = measure.crossings(time, measure.column(wave, "cal_done"), level)
    if not done:
        raise BadInput("calibration never ends")
    current = measure.column(wave, "isens")
    running = measure.charge(time, current)
    rises = {side: measure.crossings(time, measure.column(wave, side), level) for side in SIDES}
    falls = {side: measure.crossings(time, measure.column(wave, side), level, rising=False) for side in SIDES}
    free = releases(wave)
    figures = {"flood_code": measure.code(wave, "trim_flood", time[-1]), "ebb_code": measure.code(wave, "trim_ebb", time[-1])}
    fast = []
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
            if abs(total) / (end - start) * 1e15 > 10 * RAMP_FC_PER_S:
                fast.append((side, start, end, abs(total) * 1e15 / (end - start)))
                continue
            release = max(moment for moment in free if moment <= fired[0])
            delivered = measure.at(time, running, fired[0]) - measure.at(time, running, release)
            figures.setdefault(f"{side}_fc", abs(delivered) * 1e15)
        elif abs(abs(total) * 1e15 - STEP_FC) < 5:
            ended = [edge for edge in falls[side] if edge > fired[0]]
            if not ended:
                raise BadInput(f"the {side} event after {start * 1e6:.1f} us never ends")
            figures.setdefault(f"{side}_latency_us", (fired[0] - 0.5 * (start + end)) * 1e6)
            figures.setdefault(f"{side}_refractory_us", (ended[0] - fired[0]) * 1e6)
    for side, start, end, rate in fast:
        if f"{side}_fc" in figures:
            figures.setdefault(f"{side}_ramp_latency_us", ramp_latency_us(rises[side], falls[side], start, end, rate, figures[f"{side}_fc"]))
    wanted = [f"{side}_{name}" for side in SIDES for name in ("fc", "latency_us", "refractory_us", "ramp_latency_us")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BadInput(f"the record lacks {', '.join(missing)}")
    return figures


# the chain and its fit

def chain_figures(figures):
    """Per side: swing, comparator offset and, at each overdrive, the overdrive given and the decision time,
    from the comparator deck's chain, with the amplifier's lag and reset time constants."""
    chain = {}
    for side in SIDES:
        names = [f"chain_{side}_swing_mv", f"chain_{side}_offset_mv"]
        names += [f"chain_{side}_{kind}_{name}_{unit}" for name in OVERDRIVES for kind, unit in (("overdrive", "mv"), ("delay", "us"))]
        missing = [name for name in names + ["chain_amp_tau_us", "chain_reset_us"] if name not in figures]
        if missing:
            raise BadInput(f"the comparator run printed no {', '.join(missing)}")
        entry = {"swing_mv": figures[f"chain_{side}_swing_mv"], "offset_mv": figures[f"chain_{side}_offset_mv"], "points": {}}
        for name, nominal in OVERDRIVES.items():
            given, delay = figures[f"chain_{side}_overdrive_{name}_mv"], figures[f"chain_{side}_delay_{name}_us"]
            if not 0.9 * nominal < given < 1.1 * nominal:
                raise BadInput(f"the chain's {side} overdrive of {name} was {given} mV")
            if not 0 < delay < 100:
                raise BadInput(f"the chain's {side} decision at {name} took {delay} us")
            entry["points"][name] = (given, delay)
        if entry["swing_mv"] <= 2 * max(OVERDRIVES.values()):
            raise BadInput(f"the chain's {side} swing of {entry['swing_mv']} mV is too small")
        chain[side] = entry
    lag, reset = figures["chain_amp_tau_us"], figures["chain_reset_us"]
    if not 0 < lag < 100 or not 0 <= reset < 100:
        raise BadInput(f"the chain's time constants of {lag} us (lag) and {reset} us (reset) are out of range")
    return chain, lag, reset


def decision_us(parameters, side, entry, name):
    """The model's decision time on the chain's step at one overdrive, measured from the comparator's own static
    trip point, which lies offset_mv from the reference."""
    given, _ = entry["points"][name]
    found = expect.step_decision_s(parameters, side, entry["swing_mv"], given - entry["offset_mv"], hold_s=10e-3)
    if found is None:
        raise BadInput(f"the model's {side} comparator never decides at {name}")
    return found * 1e6


def fit_comparator(parameters, side, entry):
    """Integral constant and latency of one side that give the chain's decision times at 20 and 0.8 mV,
    with the amplifier's lag already in the parameters."""
    trial = dict(parameters)
    trial[f"{side}_latency_us"] = 0.0
    large, small = (entry["points"][name][1] for name in FITTED)

    def spread(constant):
        trial[f"{side}_integral_mv_us"] = constant
        return decision_us(trial, side, entry, FITTED[1]) - decision_us(trial, side, entry, FITTED[0])

    low, high = 1e-4, 1e3
    if not spread(low) < small - large < spread(high):
        raise BadInput(f"no integral constant gives the chain's {side} decision times")
    while high / low > 1 + 1e-9:
        middle = math.sqrt(low * high)
        if spread(middle) < small - large:
            low = middle
        else:
            high = middle
    trial[f"{side}_integral_mv_us"] = high
    latency = large - decision_us(trial, side, entry, FITTED[0])
    if latency < 0:
        raise BadInput(f"the {side} fit needs a negative latency ({latency:.3f} us)")
    return high, latency


def fit_figures(parameters, chain):
    """The model against the chain at every overdrive, with its fitted constants."""
    figures = {}
    for side in SIDES:
        for name in OVERDRIVES:
            model = decision_us(parameters, side, chain[side], name)
            figures[f"fit_{side}_delay_{name}_us"] = model
            figures[f"fit_{side}_error_{name}_us"] = model - chain[side]["points"][name][1]
    return figures


# the code comparison

def code_disagreements(trials, model_codes, transistor_codes):
    """Sides whose codes differ where the transistors' boundary trial was clear, and that trial on each side.

    trials holds the transistors' calibration trials in order, each a dict with side, code, overdrive_mv and
    tripped. The boundary trial is the last trial at the transistors' loaded code when the model loaded a higher
    code, and the last at the code below it when the model loaded a lower one. Where the codes agree it is the
    closer of those two. A difference stands only where that trial had under AMBIGUOUS_MV of overdrive."""
    figures = {"code_disagreements": 0}
    for side in SIDES:
        model, transistors = model_codes[side], transistor_codes[side]
        ours = [(number, trial) for number, trial in enumerate(trials, 1) if trial["side"] == side]
        if not ours:
            raise BadInput(f"no {side} trial in the transistors' calibration")
        for number, trial in ours:
            if not isinstance(trial["code"], int) or not 0 <= trial["code"] <= 31 or not math.isfinite(trial["overdrive_mv"]):
                raise BadInput(f"trial {number} holds no code or overdrive")
        last = lambda code: next(((number, trial) for number, trial in reversed(ours) if trial["code"] == code), None)
        if model > transistors:
            candidates = [last(transistors)]
        elif model < transistors:
            candidates = [last(transistors - 1)]
        else:
            candidates = [found for found in (last(transistors), last(transistors - 1)) if found is not None]
        if not candidates or candidates[0] is None:
            raise BadInput(f"no {side} trial at the code that bounds the transistors' {transistors}")
        number, trial = min(candidates, key=lambda found: abs(found[1]["overdrive_mv"]))
        figures[f"{side}_boundary_trial"] = number
        figures[f"{side}_boundary_code"] = trial["code"]
        figures[f"{side}_boundary_overdrive_mv"] = trial["overdrive_mv"]
        if model != transistors and abs(trial["overdrive_mv"]) >= AMBIGUOUS_MV:
            figures["code_disagreements"] += 1
    return figures


def dac_voltages(figures):
    values = {}
    for side in SIDES:
        for code in expect.CODES:
            name = f"{side}_dac_mv_code{code}"
            if name not in figures:
                raise BadInput(f"the DAC run printed no {name}")
            values[name] = figures[name]
    return values


def parameters(curve_wave, leak, events, dac, comparator):
    """Every parameter of the model at this corner.

    The untrimmed thresholds and the injector's charge are read on 100 pA ramps, so the fitted comparator's own
    delay on such a ramp is taken off each threshold, and the amplifier's lag off the injector's charge."""
    untrimmed = measure.untrimmed(curve_wave)
    points = curve_points(curve_wave)
    chain, lag, reset = chain_figures(comparator)
    values = {"gain_mv_per_fc": gain_mv_per_fc(curve_wave), "amp_lag_us": lag, "reset_us": reset}
    values.update(dac_voltages(dac))
    for side in SIDES:
        values[f"leak_{side}_s"] = leak[f"leak_tau_{side}_s"]
        values[f"{side}_latency_us"] = 0.0
        values[f"{side}_integral_mv_us"] = 0.0
        for setting in (0, 16, 31):
            values[f"{side}_fc_code{setting}"] = points[side][setting]
        values[f"injector_{side}_fc"] = untrimmed[f"{side}_injector_fc"]
    values["refractory_us"] = 0.5 * (events["flood_refractory_us"] + events["ebb_refractory_us"])
    expect.check_parameters(values, "the measured parameters")

    for side in SIDES:
        values[f"{side}_integral_mv_us"], values[f"{side}_latency_us"] = fit_comparator(values, side, chain[side])
    for side in SIDES:
        for setting in (0, 16, 31):
            ramp = points[side][setting]
            values[f"{side}_fc_code{setting}"] = ramp - expect.ramp_excess_fc(values, side, ramp, RAMP_FC_PER_S)
        values[f"injector_{side}_fc"] = expect.ramp_lag_fc(values, untrimmed[f"{side}_injector_fc"], RAMP_FC_PER_S)
    expect.check_parameters(values, "the measured parameters")
    return values, chain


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
    lines = [f"# model parameters from the block runs at corner {corner}, written by tb/model_bench.py"]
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


def run_blocks(folder, header, netlist, cells):
    """The block decks, one ngspice thread each and at most three at once. The events deck takes longest,
    so it runs beside the others, which share the two other threads."""
    events_started = launch("events", folder, header, netlist, cells)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {name: pool.submit(simulate, name, folder, header, netlist, cells) for name in ("comparator", "untrimmed", "leak", "dac")}
            results = {name: run.result() for name, run in runs.items()}
    except BaseException:
        events_started[2].kill()
        raise
    results["events"] = finish(*events_started)
    return results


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
        results = run_blocks(folder, header, netlist, cells)
        curve_wave = measure.read(results["untrimmed"][0] / "wave.txt")
        events_wave = measure.read(results["events"][0] / "wave.txt")
        events = event_figures(events_wave)
        leak = results["leak"][1]
        for name in ("leak_tau_flood_s", "leak_tau_ebb_s"):
            if name not in leak:
                raise RunFailed(f"the leak run printed no {name}")

        values, chain = parameters(curve_wave, leak, events, results["dac"][1], results["comparator"][1])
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
                     "model_cal_time_us", "model_flood_ramp_latency_us", "model_ebb_ramp_latency_us"):
            if name not in model:
                raise RunFailed(f"the model printed no {name}")
        fit = fit_figures(values, chain)
        agreement = code_disagreements(trial_records(events_wave), {side: int(model[f"model_{side}_code"]) for side in SIDES},
                                       {side: events[f"{side}_code"] for side in SIDES})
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
        "model_flood_latency_us": model["model_flood_latency_us"],
        "model_ebb_latency_us": model["model_ebb_latency_us"],
        "model_flood_ramp_latency_us": model["model_flood_ramp_latency_us"],
        "model_ebb_ramp_latency_us": model["model_ebb_ramp_latency_us"],
        "ramp_latency_error_us": max(abs(model[f"model_{side}_ramp_latency_us"] - events[f"{side}_ramp_latency_us"]) for side in SIDES),
        "transistor_flood_fc": events["flood_fc"],
        "transistor_ebb_fc": events["ebb_fc"],
        "transistor_flood_code": events["flood_code"],
        "transistor_ebb_code": events["ebb_code"],
        "transistor_flood_latency_us": events["flood_latency_us"],
        "transistor_ebb_latency_us": events["ebb_latency_us"],
        "transistor_flood_refractory_us": events["flood_refractory_us"],
        "transistor_ebb_refractory_us": events["ebb_refractory_us"],
        "transistor_flood_ramp_latency_us": events["flood_ramp_latency_us"],
        "transistor_ebb_ramp_latency_us": events["ebb_ramp_latency_us"],
        "model_cal_time_us": model["model_cal_time_us"],
        "record_events": record["record_events"],
        "record_missing_events": record["record_missing_events"],
        "record_extra_events": record["record_extra_events"],
    }
    figures.update(fit)
    figures.update(agreement)
    figures.update(values)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
