import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import measure  # noqa: E402

VDD = 1.8


class Record:
    """A synthetic transient: sensor current pulses and digital pins as lists of (rise, fall)."""

    def __init__(self, end):
        self.end = end
        self.currents = []
        self.pins = {}
        self.levels = {}
        self.analog = {}

    def pulse(self, start, width, charge):
        self.currents.append((start, start + width, charge / width))

    def high(self, pin, rise, fall=None):
        self.pins.setdefault(pin, []).append((rise, self.end * 2 if fall is None else fall))

    def write(self, path, step=1e-6):
        moments = {round(n * step, 12) for n in range(int(self.end / step) + 1)}
        for start, end, _ in self.currents:
            moments |= {start - 1e-9, start, end - 1e-9, end}
        for spans in self.pins.values():
            for rise, fall in spans:
                moments |= {rise - 1e-9, rise + 1e-9, fall - 1e-9, fall + 1e-9}
        moments = sorted(moment for moment in moments if 0 <= moment <= self.end)
        names = ["time", "vdd", "isens", *self.pins, *self.levels, *self.analog]
        rows = [" ".join(names)]
        for moment in moments:
            current = sum(value for start, end, value in self.currents if start <= moment < end)
            pins = [VDD if any(rise <= moment < fall for rise, fall in spans) else 0.0 for spans in self.pins.values()]
            analog = [shape(moment) for shape in self.analog.values()]
            rows.append(" ".join(f"{value:.12g}" for value in [moment, VDD, current, *pins, *self.levels.values(), *analog]))
        path.write_text("\n".join(rows) + "\n")
        return path


def code_pins(record, side, value, start=0.0, end=None):
    for bit in range(5):
        if value >> bit & 1:
            record.high(f"{side}{bit}", start, end)
        else:
            record.pins.setdefault(f"{side}{bit}", [])


def test_crossings_interpolate():
    assert measure.crossings([0, 1, 2], [0, 1, 2], 0.5) == [0.5]
    assert measure.crossings([0, 1, 2], [2, 1, 0], 1.5, rising=False) == [0.5]


def test_charge_of_a_pulse():
    found = measure.pulses([0, 1e-6, 1e-6 + 1e-12, 2e-6, 2e-6 + 1e-12, 3e-6], [0, 0, 75e-9, 75e-9, 0, 0])
    assert len(found) == 1
    assert found[0][2] == pytest.approx(75e-15, rel=1e-3)


def chip_record():
    record = Record(9e-3)
    record.high("reset", 0, 200e-6)
    record.high("cal_done", 1240e-6)
    code_pins(record, "trim_flood", 17)
    code_pins(record, "trim_ebb", 14)
    # flood ramp of 75 fC over 3 ms, event at 50 fC
    record.pulse(2e-3, 3e-3, 75e-15)
    record.high("flood", 4e-3, 4.01e-3)
    # ebb ramp; 24.75 fC is left from the flood ramp, and the event fires 48 fC after the release
    record.pulse(5.5e-3, 3e-3, -75e-15)
    record.high("ebb", 5.5e-3 + 2.91e-3, 5.5e-3 + 2.92e-3)
    # short sequence, both events present
    record.pulse(8.6e-3, 1e-6, 75e-15)
    record.high("flood", 8.605e-3, 8.615e-3)
    record.pulse(8.8e-3, 1e-6, -75e-15)
    record.high("ebb", 8.805e-3, 8.815e-3)
    return record


def test_chip_known_answer(tmp_path):
    figures = measure.chip(measure.read(chip_record().write(tmp_path / "wave.txt")))
    assert figures["cal_time_us"] == pytest.approx(1040, abs=0.01)
    assert figures["flood_fc"] == pytest.approx(50, abs=0.05)
    assert figures["ebb_fc"] == pytest.approx(48, abs=0.05)
    assert (figures["flood_code"], figures["ebb_code"]) == (17, 14)
    assert figures["sequence_errors"] == 0


def steps_record(flood_latency, ebb_latency, extra=None):
    record = Record(3.8e-3)
    record.high("cal_done", 1.25e-3)
    code_pins(record, "trim_flood", 13, 1.2e-3)
    code_pins(record, "trim_ebb", 12, 1.2e-3)
    schedule = [75, -75, 30, -30, -30, 30, 3000, -3000]
    for number, size in enumerate(schedule):
        start = 1.3e-3 + number * 300e-6
        record.pulse(start, 1e-6, size * 1e-15)
        if size in (75, 3000):
            record.high("flood", start + 0.5e-6 + flood_latency, start + 20e-6)
        if size in (-75, -3000):
            record.high("ebb", start + 0.5e-6 + ebb_latency, start + 20e-6)
    if extra:
        record.high(*extra)
    record.pins.setdefault("flood", [])
    record.pins.setdefault("ebb", [])
    return record


def test_steps_latency_picks_the_worst_in_both_orders(tmp_path):
    one = measure.steps(measure.read(steps_record(3e-6, 5e-6).write(tmp_path / "one.txt")))
    two = measure.steps(measure.read(steps_record(5e-6, 3e-6).write(tmp_path / "two.txt")))
    assert one["flood_latency_us"] == pytest.approx(3, abs=0.01)
    assert one["ebb_latency_us"] == pytest.approx(5, abs=0.01)
    assert two["flood_latency_us"] == pytest.approx(5, abs=0.01)
    assert two["ebb_latency_us"] == pytest.approx(3, abs=0.01)
    assert (one["flood_events_p75"], one["ebb_events_m75"], one["wrong_events_75"], one["events_30"], one["large_step_errors"]) == (1, 1, 0, 0, 0)
    assert (one["flood_code"], one["ebb_code"]) == (13, 12)


def test_steps_wrong_polarity_is_counted(tmp_path):
    # a flood event in the window of the -75 fC step
    figures = measure.steps(measure.read(steps_record(3e-6, 3e-6, ("flood", 1.65e-3, 1.66e-3)).write(tmp_path / "wave.txt")))
    assert figures["wrong_events_75"] == 1
    assert figures["ebb_events_m75"] == 1


def test_steps_quiet_event_is_counted(tmp_path):
    figures = measure.steps(measure.read(steps_record(3e-6, 3e-6, ("ebb", 1.96e-3, 1.97e-3)).write(tmp_path / "wave.txt")))
    assert figures["events_30"] == 1


def test_sequence_errors(tmp_path):
    record = Record(2e-3)
    record.high("cal_done", 100e-6)
    code_pins(record, "trim_flood", 16)
    code_pins(record, "trim_ebb", 16)
    for number, size in enumerate([75, -75, 30, -30]):
        record.pulse(200e-6 + number * 300e-6, 1e-6, size * 1e-15)
    record.high("flood", 205e-6, 215e-6)
    # the ebb event is missing and an extra flood follows the +30 fC step
    record.high("flood", 810e-6, 820e-6)
    record.pins.setdefault("ebb", [])
    figures = measure.sequence(measure.read(record.write(tmp_path / "wave.txt")))
    assert figures["errors"] == 2


FEEDBACK_F = 500e-15


def untrimmed_record(injected_fc, flood=(26.0, 52.0, 76.0), ebb=(30.0, 54.0, 80.0), plate=True):
    """Ramps of 100 fC at codes 0, 16 and 31 on each side, then an ebb and a flood injector step."""
    record = Record(9e-3)
    ramps = []
    for side, sign, thresholds in (("flood", 1, flood), ("ebb", -1, ebb)):
        for code, threshold in zip((0, 16, 31), thresholds):
            ramps.append((side, sign, code, threshold))
    spans = []
    for number, (side, sign, code, threshold) in enumerate(ramps):
        start = 200e-6 + number * 1.2e-3
        record.pulse(start, 1e-3, sign * 100e-15)
        spans.append((start, start + 1e-3, sign * 100e-15))
        record.high(f"trip_{side}", start + threshold / 100 * 1e-3, start + 1.1e-3)
        code_pins(record, f"trim_{side}", code, start - 100e-6, start + 1.1e-3)
    # the amplifier is reset at 7.8 ms, between the two steps
    ebb_move, reset, flood_move = 7.5e-3, 7.8e-3, 8.0e-3
    if plate:
        record.high("plate_ctrl", 0, ebb_move)
        record.high("plate_ctrl", flood_move)
    else:
        record.high("plate_ctrl", 0)

    def output(moment):
        for start, end, total in spans:
            if start <= moment < end + 100e-6:
                return 1.0 - total * min(moment - start, end - start) / (end - start) / FEEDBACK_F
        if plate and ebb_move <= moment < reset:
            return 1.0 + injected_fc * 1e-15 / FEEDBACK_F
        if plate and moment >= flood_move:
            return 1.0 - injected_fc * 1e-15 / FEEDBACK_F
        return 1.0

    record.analog["amp_out"] = output
    return record


def test_untrimmed_codes(tmp_path):
    figures = measure.untrimmed(measure.read(untrimmed_record(49.0).write(tmp_path / "wave.txt")))
    lsb = 50 / 31
    assert figures["flood_lsb_fc"] == pytest.approx(lsb, rel=1e-3)
    assert figures["flood_spare_codes"] == pytest.approx(24 / lsb, abs=0.01)
    assert figures["flood_fc"] == pytest.approx(52, abs=0.05)


def test_untrimmed_calibrated_known_answer(tmp_path):
    # flood: 26 + 1.625 c <= 49 up to code 14, so 15 is loaded at 50.375 fC
    # ebb: 30 + 1.5 c <= 49 up to code 12, so 13 is loaded at 49.5 fC
    figures = measure.untrimmed(measure.read(untrimmed_record(49.0).write(tmp_path / "wave.txt")))
    assert figures["flood_injector_fc"] == pytest.approx(49.0, abs=0.1)
    assert figures["ebb_injector_fc"] == pytest.approx(49.0, abs=0.1)
    assert (figures["flood_cal_code"], figures["ebb_cal_code"]) == (15, 13)
    assert figures["flood_cal_fc"] == pytest.approx(50.375, abs=0.1)
    assert figures["ebb_cal_fc"] == pytest.approx(49.5, abs=0.1)


def test_calibrated_holds_at_the_ends():
    points = {0: 26.0, 16: 52.0, 31: 76.0}
    assert measure.calibrated(points, 90.0) == (31, 76.0)
    assert measure.calibrated(points, 10.0) == (1, pytest.approx(27.625))


def test_untrimmed_without_injector_step_fails(tmp_path):
    with pytest.raises(measure.BadInput):
        measure.untrimmed(measure.read(untrimmed_record(49.0, plate=False).write(tmp_path / "wave.txt")))


def test_ambiguous_record_fails():
    with pytest.raises(measure.BadInput):
        measure.expected_events([(0, 1e-6, 50e-15)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.BadInput):
        measure.read(tmp_path / "absent.txt")
    assert measure.main(["chip", str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vdd isens\n0 1.8 0\n1e-6 1.8 x\n2e-6 1.8 0\n")
    with pytest.raises(measure.BadInput):
        measure.read(path)
    path.write_text("time vdd isens\n0 1.8 0\n1e-6 1.8\n2e-6 1.8 0\n")
    with pytest.raises(measure.BadInput):
        measure.read(path)


def test_steps_without_calibration_fail(tmp_path):
    record = steps_record(3e-6, 3e-6)
    record.pins["cal_done"] = []
    with pytest.raises(measure.BadInput):
        measure.steps(measure.read(record.write(tmp_path / "wave.txt")))


def test_missing_vector_fails(tmp_path):
    record = Record(1e-3)
    record.high("cal_done", 100e-6)
    with pytest.raises(measure.BadInput):
        measure.chip(measure.read(record.write(tmp_path / "wave.txt")))
