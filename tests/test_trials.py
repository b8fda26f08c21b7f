import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import measure  # noqa: E402
import trials  # noqa: E402

VDD = 1.8
PERIOD = 1 / 32768
EDGE = 1e-9
LOGIC_DELAY = 10e-9
FIRST_RISE = 12
REST_V = 1.0
FLOOD_REF_V = 0.9
EBB_REF_V = 1.1


def trial(side, code, overdrive_mv, decision_us=None, early=False, drift_mv=0.0, kick_mv=0.0):
    return {"side": side, "code": code, "overdrive_mv": overdrive_mv, "decision_us": decision_us, "early": early,
            "drift_mv": drift_mv, "kick_mv": kick_mv}


class Calibration:
    """A synthetic calibration: each trial released on a falling edge, stepped on the next
    rising edge and sampled one period later, then a last release and cal_done."""

    def __init__(self, plan, skip=()):
        self.plan = plan
        self.releases = [(FIRST_RISE - 1 + 2 * number + 0.5) * PERIOD for number in range(len(plan))]
        self.steps = [(FIRST_RISE + 2 * number) * PERIOD + LOGIC_DELAY for number in range(len(plan))]
        self.samples = [(FIRST_RISE + 2 * number + 1) * PERIOD for number in range(len(plan))]
        self.skip = set(skip)
        self.final = self.samples[-1] + 0.5 * PERIOD
        self.done = self.final + 1.5 * PERIOD
        self.end = self.done + 30e-6
        self.reset_release = 200e-6

    def edges(self):
        found = {"reset": [(self.reset_release, 0)], "amp_reset": [], "plate": [], "cal_done": [(self.done, 1)],
                 "clk": []}
        rise = 0
        while rise * PERIOD < self.end:
            found["clk"] += [(rise * PERIOD, 1), ((rise + 0.5) * PERIOD, 0)]
            rise += 1
        for number, (release, step, sample) in enumerate(zip(self.releases, self.steps, self.samples)):
            found["amp_reset"] += [(release, 0), (sample, 1)]
            if number not in self.skip:
                found["plate"].append((step, 1 if self.plan[number]["side"] == "flood" else 0))
            following = self.plan[number + 1]["side"] if number + 1 < len(self.plan) else "ebb"
            found["plate"].append((sample, 0 if following == "flood" else 1))
        found["amp_reset"].append((self.final, 0))
        return found

    def initial(self):
        return {"reset": 1, "amp_reset": 1, "cal_done": 0, "clk": 0,
                "plate": 0 if self.plan[0]["side"] == "flood" else 1}

    def trial_at(self, moment, after=0.0):
        for number, (step, sample) in enumerate(zip(self.steps, self.samples)):
            if step <= moment < sample + after:
                return number
        return None

    def reference(self, side, moment):
        base = FLOOD_REF_V if side == "flood" else EBB_REF_V
        number = self.trial_at(moment, after=0.5e-6)
        if number is None or self.plan[number]["side"] != side:
            return base
        share = min((moment - self.steps[number]) / (self.samples[number] - self.steps[number]), 1.0)
        # a kick that rises and returns within the first 4 us, as the step gives through the comparator
        since = moment - self.steps[number]
        kick = max(0.0, 1.0 - abs(since - 2e-6) / 2e-6) * self.plan[number]["kick_mv"]
        return base + (share * self.plan[number]["drift_mv"] + kick) * 1e-3

    # the amplifier and the references hold for 0.5 us after the reset edge
    def output(self, moment):
        number = self.trial_at(moment, after=0.5e-6)
        if number is None:
            return REST_V
        entry = self.plan[number]
        sampled = self.reference(entry["side"], self.samples[number])
        target = sampled - entry["overdrive_mv"] * 1e-3 if entry["side"] == "flood" else sampled + entry["overdrive_mv"] * 1e-3
        share = min((moment - self.steps[number]) / 1e-6, 1.0)
        return REST_V + share * (target - REST_V)

    def trip_spans(self, side):
        spans = []
        for entry, step, sample in zip(self.plan, self.steps, self.samples):
            if entry["side"] != side:
                continue
            if entry["early"]:
                spans.append((step - 2e-6, sample + 0.5e-6))
            elif entry["decision_us"] is not None:
                spans.append((step + entry["decision_us"] * 1e-6, sample + 0.5e-6))
        return spans

    def code_changes(self, side):
        return [(release - 0.5 * PERIOD, entry["code"]) for entry, release in zip(self.plan, self.releases)
                if entry["side"] == side]

    def write(self, path, drop=None, step=0.5e-6):
        edges = self.edges()
        trips = {side: self.trip_spans(side) for side in ("flood", "ebb")}
        codes = {side: self.code_changes(side) for side in ("flood", "ebb")}
        moments = {round(n * step, 12) for n in range(int(self.end / step) + 1)}
        for changes in edges.values():
            moments |= {moment + offset for moment, _ in changes for offset in (-EDGE, EDGE)}
        for spans in trips.values():
            moments |= {moment + offset for span in spans for moment in span for offset in (-EDGE, EDGE)}
        for changes in codes.values():
            moments |= {moment + offset for moment, _ in changes for offset in (-EDGE, EDGE)}
        moments |= {moment + offset for moment in self.steps + self.samples for offset in (-EDGE, 1e-6, -1e-6, 2e-6, 4e-6)}
        moments = sorted(moment for moment in moments if 0 <= moment <= self.end)

        def level(initial, changes, moment):
            value = initial
            for when, new in sorted(changes):
                if moment >= when + EDGE:
                    value = new
                elif moment > when - EDGE:
                    return VDD * (value + (new - value) * (moment - when + EDGE) / (2 * EDGE))
            return VDD * value

        def span_level(spans, moment):
            changes = [change for start, end in spans for change in ((start, 1), (end, 0))]
            return level(0, changes, moment)

        def code_bits(side, moment):
            changes = codes[side]
            bits = []
            for bit in range(5):
                bit_changes = [(when, value >> bit & 1) for when, value in changes]
                bits.append(level(16 >> bit & 1, bit_changes, moment))
            return bits

        initial = self.initial()
        names = ["time", "vdd", "reset", "clk", "plate_ctrl", "amp_reset", "cal_done", "trip_flood", "trip_ebb",
                 "amp_out", "ref_flood", "ref_ebb"]
        names += [f"trim_flood{bit}" for bit in range(5)] + [f"trim_ebb{bit}" for bit in range(5)]
        rows = []
        for moment in moments:
            values = [moment, VDD,
                      level(initial["reset"], edges["reset"], moment),
                      level(initial["clk"], edges["clk"], moment),
                      level(initial["plate"], edges["plate"], moment),
                      level(initial["amp_reset"], edges["amp_reset"], moment),
                      level(initial["cal_done"], edges["cal_done"], moment),
                      span_level(trips["flood"], moment),
                      span_level(trips["ebb"], moment),
                      self.output(moment),
                      self.reference("flood", moment),
                      self.reference("ebb", moment)]
            values += code_bits("flood", moment) + code_bits("ebb", moment)
            rows.append(values)
        if drop:
            index = names.index(drop)
            names.pop(index)
            rows = [row[:index] + row[index + 1:] for row in rows]
        text = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
        path.write_text("\n".join(text) + "\n")
        return path


def plan_of_four():
    return [trial("ebb", 15, -5.0), trial("flood", 15, -4.0), trial("ebb", 7, 20.0, decision_us=8.0),
            trial("flood", 7, 2.5, decision_us=19.0)]


def figures_of(path):
    return trials.trials(measure.read(path))[1]


def test_records_known_answer(tmp_path):
    wave = measure.read(Calibration(plan_of_four()).write(tmp_path / "wave.txt"))
    records = trials.trial_records(wave)
    assert [record["side"] for record in records] == ["ebb", "flood", "ebb", "flood"]
    assert [record["code"] for record in records] == [15, 15, 7, 7]
    assert records[2]["step_s"] == pytest.approx((FIRST_RISE + 4) * PERIOD + LOGIC_DELAY, abs=1e-9)
    assert records[2]["sample_s"] == pytest.approx((FIRST_RISE + 5) * PERIOD, abs=1e-9)
    assert [record["overdrive_mv"] for record in records] == pytest.approx([-5.0, -4.0, 20.0, 2.5], abs=0.01)
    assert [record["tripped"] for record in records] == [False, False, True, True]
    assert records[0]["decision_us"] is None
    assert records[2]["decision_us"] == pytest.approx(8.0, abs=0.01)
    assert records[3]["decision_us"] == pytest.approx(19.0, abs=0.01)


def test_figures_known_answer(tmp_path):
    calibration = Calibration(plan_of_four())
    lines, figures = trials.trials(measure.read(calibration.write(tmp_path / "wave.txt")))
    assert len(lines) == 4
    assert lines[3] == "trial 4 flood code 7 overdrive +2.50 mV trip after 19.00 us read trip"
    assert not any(measure_line(line) for line in lines)
    assert figures["trials"] == 4
    assert figures["misread_trials"] == 0
    assert figures["misread_overdrive_mv"] == 0
    assert figures["tripped_at_step"] == 0
    assert figures["reference_settling_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["cal_time_us"] == pytest.approx((calibration.done - calibration.reset_release) * 1e6, abs=0.01)
    assert (figures["flood_code"], figures["ebb_code"]) == (7, 7)


def measure_line(line):
    words = line.split()
    return len(words) == 3 and words[1] == "="


def test_misread_in_each_direction(tmp_path):
    # a miss with +1.5 mV and a trip with -1.0 mV
    plan = [trial("ebb", 15, 1.5), trial("flood", 15, -1.0, decision_us=25.0)]
    figures = figures_of(Calibration(plan).write(tmp_path / "wave.txt"))
    assert figures["misread_trials"] == 2
    assert figures["misread_overdrive_mv"] == pytest.approx(1.5, abs=0.01)


def test_misread_picks_the_worst_in_both_orders(tmp_path):
    one = [trial("ebb", 15, 0.6), trial("flood", 15, -1.2, decision_us=25.0)]
    two = [trial("ebb", 15, -1.2, decision_us=25.0), trial("flood", 15, 0.6)]
    assert figures_of(Calibration(one).write(tmp_path / "one.txt"))["misread_overdrive_mv"] == pytest.approx(1.2, abs=0.01)
    assert figures_of(Calibration(two).write(tmp_path / "two.txt"))["misread_overdrive_mv"] == pytest.approx(1.2, abs=0.01)


def test_reference_settling_picks_the_worst_in_both_orders(tmp_path):
    one = [trial("ebb", 15, -5.0, drift_mv=0.3), trial("flood", 15, -4.0, drift_mv=-0.7)]
    two = [trial("ebb", 15, -5.0, drift_mv=-0.7), trial("flood", 15, -4.0, drift_mv=0.3)]
    assert figures_of(Calibration(one).write(tmp_path / "one.txt"))["reference_settling_mv"] == pytest.approx(0.7, abs=0.01)
    assert figures_of(Calibration(two).write(tmp_path / "two.txt"))["reference_settling_mv"] == pytest.approx(0.7, abs=0.01)


def test_reference_kick_that_returns_is_not_settling(tmp_path):
    plan = [trial("ebb", 15, -5.0, kick_mv=-1.5), trial("flood", 15, -4.0, kick_mv=2.0, drift_mv=0.2)]
    assert figures_of(Calibration(plan).write(tmp_path / "wave.txt"))["reference_settling_mv"] == pytest.approx(0.2, abs=0.01)


def test_trip_high_at_the_step_is_counted(tmp_path):
    plan = plan_of_four()
    plan[2] = trial("ebb", 7, 20.0, early=True)
    wave = measure.read(Calibration(plan).write(tmp_path / "wave.txt"))
    assert trials.trial_records(wave)[2]["decision_us"] is None
    assert trials.trials(wave)[1]["tripped_at_step"] == 1


def test_release_without_step_fails(tmp_path):
    with pytest.raises(measure.BadInput):
        trials.trial_records(measure.read(Calibration(plan_of_four(), skip=[1]).write(tmp_path / "wave.txt")))


def test_missing_vector_fails(tmp_path):
    wave = measure.read(Calibration(plan_of_four()).write(tmp_path / "wave.txt", drop="ref_ebb"))
    with pytest.raises(measure.BadInput):
        trials.trials(wave)


def test_missing_and_garbled_files_fail(tmp_path):
    assert trials.main([str(tmp_path / "absent.txt")]) == 1
    path = Calibration(plan_of_four()).write(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x ", 1)
    path.write_text("\n".join(lines) + "\n")
    assert trials.main([str(path)]) == 1
