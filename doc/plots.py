#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import expect  # noqa: E402
import measure  # noqa: E402
from measure import BadInput  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIDES = ("flood", "ebb")

# model bench parameters that the threshold curve needs
PARAMETERS = ([f"{side}_fc_code{setting}" for side in SIDES for setting in (0, 16, 31)]
              + [f"{side}_dac_mv_code{code}" for side in SIDES for code in expect.CODES]
              + [f"injector_{side}_fc" for side in SIDES])

# codes drawn on either side of the lowest and highest landing
NEAR_CODES = (5, 4)

# the specification's window for a calibrated threshold
WINDOW_FC = (42.5, 57.5)

LINEARITY_COLUMNS = ["charge_fc", "threshold_fc", "expected_events", "model_events", "model_other_events"]

# a leak step is found where the output first leaves its rest by this much
LEAK_DETECT_V = 0.03
STEP_FC = 75.0


# run files

def read_parameters(path):
    """The model bench's `name value` parameter file, every parameter present and finite."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise BadInput(f"{path}:{number}: expected a name and a value")
        try:
            value = float(words[1])
        except ValueError:
            raise BadInput(f"{path}:{number}: {words[1]} is not a number")
        if not math.isfinite(value):
            raise BadInput(f"{path}:{number}: {words[0]} is not finite")
        found[words[0]] = value
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise BadInput(f"{path} lacks {', '.join(missing)}")
    return found


def read_figures(path, names):
    """Figures printed as `name = value` in a run log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2 or words[0].strip() not in names:
            continue
        try:
            found[words[0].strip()] = float(words[1])
        except ValueError:
            raise BadInput(f"{path}: cannot read '{line.strip()}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise BadInput(f"{path} prints no {', '.join(missing)}")
    return found


def read_sweep(path):
    """An .ac wrdata file: frequency and one column per vector, frequency rising."""
    columns = measure.read(path, "frequency")
    frequency = columns["frequency"]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise BadInput(f"{path}: frequency does not rise from above zero")
    return columns


def read_linearity(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    if not rows:
        raise BadInput(f"{path} holds no rows")
    missing = [name for name in LINEARITY_COLUMNS if name not in rows[0]]
    if missing:
        raise BadInput(f"{path} has no column {', '.join(missing)}")
    table = {name: [] for name in LINEARITY_COLUMNS}
    for number, row in enumerate(rows, 2):
        for name in LINEARITY_COLUMNS:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise BadInput(f"{path}:{number}: {name} is not a number")
            if not math.isfinite(value):
                raise BadInput(f"{path}:{number}: {name} is not finite")
            table[name].append(value)
    return table


# figures read from the runs

def threshold_curve(parameters, side):
    """Threshold charge at every code as the model takes it, from the DAC's own voltage at each code."""
    curve = [expect.threshold_fc(parameters, side, code) for code in expect.CODES]
    if any(later <= earlier for earlier, later in zip(curve, curve[1:])):
        raise BadInput(f"the {side} threshold does not rise with the code")
    return curve


def searched_codes(bench_log):
    """Codes that the logic loaded on the transistors, from the model bench's printed figures."""
    codes = read_figures(bench_log, ["transistor_flood_code", "transistor_ebb_code"])
    for name, value in codes.items():
        if value != int(value) or not 0 <= value <= 31:
            raise BadInput(f"{bench_log}: {name} {value} is not a 5-bit code")
    return {side: int(codes[f"transistor_{side}_code"]) for side in SIDES}


def loop_margin(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin, from the first fall of the gain through 0 dB."""
    for index in range(1, len(frequency)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            unity = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return unity, 180.0 + phase
    raise BadInput("the loop gain never falls through 0 dB")


def decays(time, output):
    """Base, peak and 1/e decay time after the flood step (output falls) and the ebb step (output rises)."""
    rest = output[0]
    found = {}
    for side, sign in (("flood", -1), ("ebb", 1)):
        level = rest + sign * LEAK_DETECT_V
        moments = measure.crossings(time, output, level, rising=sign > 0)
        if not moments:
            raise BadInput(f"the record holds no {side} step")
        moment = moments[0]
        base = measure.at(time, output, moment - 1e-3)
        window = [value for when, value in zip(time, output) if moment <= when <= moment + 1e-3]
        peak = max(window) if sign > 0 else min(window)
        target = base + (peak - base) / math.e
        back = [when for when in measure.crossings(time, output, target, rising=sign < 0) if when > moment]
        if not back:
            raise BadInput(f"the output never decays to 1/e after the {side} step")
        found[side] = {"start": moment, "base": base, "peak": peak, "tau": back[0] - moment}
    return found


def step_event(wave, size_fc=STEP_FC):
    """Start and end of the first step of size_fc, and the latency of its event from the step's midpoint."""
    time, level = measure.column(wave, "time"), measure.supply_level(wave)
    side = "flood" if size_fc > 0 else "ebb"
    for start, end, total in measure.pulses(time, measure.column(wave, "isens")):
        if end - start > measure.STEP_MAX_S or abs(total * 1e15 - size_fc) > 0.1 * abs(size_fc):
            continue
        fired = [edge for edge in measure.crossings(time, measure.column(wave, side), level) if edge >= start]
        if not fired:
            raise BadInput(f"no {side} event after the {size_fc:+.0f} fC step")
        return start, end, fired[0] - 0.5 * (start + end)
    raise BadInput(f"the record holds no {size_fc:+.0f} fC step")


def linearity_sides(table):
    """Flood ramps (charge in) and ebb ramps (charge out) apart, each by its size."""
    sides = {}
    for side, sign in (("flood", 1), ("ebb", -1)):
        rows = [index for index, charge in enumerate(table["charge_fc"]) if sign * charge > 0]
        if not rows:
            raise BadInput(f"the linearity table holds no {side} ramp")
        sides[side] = {
            "size_fc": [abs(table["charge_fc"][index]) for index in rows],
            "expected_events": [table["expected_events"][index] for index in rows],
            "model_events": [table["model_events"][index] for index in rows],
        }
    return sides


# curves

def corner_folders(runs, bench):
    folders = {corner: Path(runs) / bench / corner for corner in CORNERS}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise BadInput(f"no run folder {', '.join(missing)}")
    return folders


def new_figure(size, rows=1, columns=1, **options):
    # matplotlib is imported here, so that the readers above can be tested without it
    from matplotlib.figure import Figure

    figure = Figure(figsize=size, layout="tight")
    return figure, figure.subplots(rows, columns, **options)


def save(figure, path):
    figure.savefig(path, dpi=90)
    print(f"{path} {path.stat().st_size // 1024} kB")


def plot_thresholds(runs, out):
    folders = corner_folders(runs, "model")
    found = {corner: (read_parameters(folder / "model_params.txt"), searched_codes(folder / "command.log"))
             for corner, folder in folders.items()}
    figure, axes = new_figure((7.5, 3.4), 1, 2, sharey=True)
    for axis, side in zip(axes, SIDES):
        landings = [codes[side] for _, codes in found.values()]
        near = range(max(min(landings) - NEAR_CODES[0], 0), min(max(landings) + NEAR_CODES[1], 31) + 1)
        axis.axhspan(*WINDOW_FC, color="0.92")
        for corner, (parameters, codes) in found.items():
            curve = threshold_curve(parameters, side)
            loaded = codes[side]
            axis.plot(near, [curve[code] for code in near], "o-", color=COLORS[corner], markersize=3, linewidth=0.8, label=corner)
            axis.axhline(parameters[f"injector_{side}_fc"], color=COLORS[corner], linestyle="--", linewidth=0.8)
            axis.plot(loaded, curve[loaded], "*", color=COLORS[corner], markersize=10)
        axis.set_title(f"{side} threshold")
        axis.set_xlabel("trim code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("threshold charge (fC)")
    axes[0].legend(loc="upper left", fontsize=8)
    save(figure, out / "curve_thresholds.png")


def plot_loop(runs, out):
    folders = corner_folders(runs, "loop")
    figure, (gain_axis, phase_axis) = new_figure((6.4, 4.6), 2, 1, sharex=True)
    for corner, folder in folders.items():
        sweep = read_sweep(folder / "loop_ac.txt")
        for name in ("loop_db", "loop_phase"):
            if name not in sweep:
                raise BadInput(f"{folder / 'loop_ac.txt'} has no column {name}")
        unity, margin = loop_margin(sweep["frequency"], sweep["loop_db"], sweep["loop_phase"])
        label = f"{corner}, {unity / 1e3:.1f} kHz, {margin:.1f} deg"
        gain_axis.semilogx(sweep["frequency"], sweep["loop_db"], color=COLORS[corner], label=label)
        phase_axis.semilogx(sweep["frequency"], sweep["loop_phase"], color=COLORS[corner])
        phase_axis.plot(unity, margin - 180.0, "o", color=COLORS[corner], markersize=4)
    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    phase_axis.axhline(-180, color="0.5", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    save(figure, out / "curve_loop.png")


def plot_leak(runs, out):
    folders = corner_folders(runs, "leak")
    figure, axis = new_figure((6.4, 3.6))
    for corner, folder in folders.items():
        wave = measure.read(folder / "leak_wave.txt")
        time, output = measure.column(wave, "time"), measure.column(wave, "amp_out")
        found = decays(time, output)
        for side, style in (("flood", "-"), ("ebb", "--")):
            step = found[side]
            after = [(when - step["start"], (value - step["base"]) * 1e3) for when, value in zip(time, output)
                     if step["start"] - 0.05 <= when <= step["start"] + 3.0]
            label = f"{corner} {side}, {step['tau']:.2f} s"
            axis.plot([point[0] for point in after], [point[1] for point in after], style, color=COLORS[corner], label=label)
    axis.axhline(0, color="0.5", linewidth=0.8)
    axis.set_xlabel("time after the step (s)")
    axis.set_ylabel("amp_out from its level before the step (mV)")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    save(figure, out / "curve_leak.png")


def plot_step(runs, out):
    folders = corner_folders(runs, "model")
    figure, (charge_axis, output_axis, pin_axis) = new_figure((6.4, 5.6), 3, 1, sharex=True)
    for corner, folder in folders.items():
        wave = measure.read(folder / "events" / "wave.txt")
        start, end, latency = step_event(wave)
        middle = 0.5 * (start + end)
        time = measure.column(wave, "time")
        running = measure.charge(time, measure.column(wave, "isens"))
        base = measure.at(time, running, start)
        output = measure.column(wave, "amp_out")
        rest = measure.at(time, output, start)
        shown = [index for index, when in enumerate(time) if middle - 15e-6 <= when <= middle + 30e-6]
        moments = [(time[index] - middle) * 1e6 for index in shown]
        charge_axis.plot(moments, [(running[index] - base) * 1e15 for index in shown], color=COLORS[corner])
        output_axis.plot(moments, [(output[index] - rest) * 1e3 for index in shown], color=COLORS[corner])
        for side, style in (("flood", "-"), ("ebb", ":")):
            levels = measure.column(wave, side)
            label = f"{corner} {side}" + (f", {latency * 1e6:.1f} us" if side == "flood" else "")
            pin_axis.plot(moments, [levels[index] for index in shown], style, color=COLORS[corner], label=label)
    charge_axis.set_ylabel("charge in (fC)")
    output_axis.set_ylabel("amp_out (mV)")
    pin_axis.set_ylabel("pin (V)")
    pin_axis.set_xlabel("time from the step's midpoint (us)")
    pin_axis.legend(fontsize=7, loc="upper left")
    for axis in (charge_axis, output_axis, pin_axis):
        axis.grid(alpha=0.3)
    save(figure, out / "curve_step.png")


def plot_linearity(records, out):
    table = read_linearity(records)
    figure, axis = new_figure((6.4, 3.6))
    for (side, ramps), color, marker in zip(linearity_sides(table).items(), ("tab:blue", "tab:orange"), ("o", "x")):
        axis.plot(ramps["size_fc"], ramps["expected_events"], "-", color=color, linewidth=0.8, label=f"{side}, expected")
        axis.plot(ramps["size_fc"], ramps["model_events"], marker, color=color, markersize=4, fillstyle="none", label=f"{side}, model")
    axis.set_xscale("log")
    axis.set_yscale("symlog", linthresh=1)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("ramp charge (fC)")
    axis.set_ylabel("events per ramp")
    axis.set_title(f"wrong-polarity events: {int(sum(table['model_other_events']))}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "curve_linearity.png")


def main(arguments):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run folder")
    parser.add_argument("runs", nargs="?", default=str(ROOT / "build" / "signoff" / "tobex" / "spec"))
    parser.add_argument("--records", default=str(ROOT / "build" / "records" / "linearity.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(arguments)
    out = Path(options.out)

    # every curve is drawn that can be, and any that cannot fails the run
    failed = []
    for name, draw in (("thresholds", lambda: plot_thresholds(options.runs, out)),
                       ("loop", lambda: plot_loop(options.runs, out)),
                       ("leak", lambda: plot_leak(options.runs, out)),
                       ("step", lambda: plot_step(options.runs, out)),
                       ("linearity", lambda: plot_linearity(options.records, out))):
        try:
            draw()
        except BadInput as error:
            print(f"plots.py {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots.py: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
