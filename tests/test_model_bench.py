import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_bench  # noqa: E402
from test_measure import Record, code_pins, untrimmed_record  # noqa: E402


def test_gain_known_answer(tmp_path):
    # 500 fF of feedback is 2 mV per fC
    wave = measure.read(untrimmed_record(49.0).write(tmp_path / "wave.txt"))
    assert model_bench.gain_mv_per_fc(wave) == pytest.approx(2.0, rel=0.01)


def test_curve_points_known_answer(tmp_path):
    wave = measure.read(untrimmed_record(49.0).write(tmp_path / "wave.txt"))
    points = model_bench.curve_points(wave)
    assert points["flood"] == {0: pytest.approx(26, abs=0.1), 16: pytest.approx(52, abs=0.1), 31: pytest.approx(76, abs=0.1)}
    assert points["ebb"] == {0: pytest.approx(30, abs=0.1), 16: pytest.approx(54, abs=0.1), 31: pytest.approx(80, abs=0.1)}


def events_record(flood_fc=50.0, ebb_fc=47.0, flood_latency=6e-6, ebb_latency=4e-6, flood_width=10e-6, ebb_width=12e-6):
    """Calibration, ramps of 100 pA, a clearing 3 pC step, then +75 and -75 fC steps, as the events deck makes them."""
    record = Record(3.9e-3)
    record.high("amp_reset", 0, 1.2e-3)
    record.high("cal_done", 1.25e-3)
    code_pins(record, "trim_flood", 13, 1.2e-3)
    code_pins(record, "trim_ebb", 12, 1.2e-3)
    record.pulse(1.4e-3, 750e-6, 75e-15)
    record.high("flood", 1.4e-3 + flood_fc * 1e-5, 1.4e-3 + flood_fc * 1e-5 + flood_width)
    # the flood ramp goes on after its event, and that charge counts towards the ebb threshold
    left_fc = (2.15e-3 - (1.4e-3 + flood_fc * 1e-5 + flood_width)) / 1e-5
    record.pulse(2.3e-3, 1e-3, -100e-15)
    record.high("ebb", 2.3e-3 + (ebb_fc + left_fc) * 1e-5, 2.3e-3 + (ebb_fc + left_fc) * 1e-5 + ebb_width)
    # the clearing step fires sooner and for longer than the 75 fC steps
    record.pulse(3.45e-3, 1e-6, 3000e-15)
    record.high("flood", 3.451e-3, 3.451e-3 + 20e-6)
    record.pulse(3.6e-3, 1e-6, 75e-15)
    record.high("flood", 3.6005e-3 + flood_latency, 3.6005e-3 + flood_latency + flood_width)
    record.pulse(3.75e-3, 1e-6, -75e-15)
    record.high("ebb", 3.7505e-3 + ebb_latency, 3.7505e-3 + ebb_latency + ebb_width)
    return record


def test_event_figures_known_answer(tmp_path):
    # 100 pA delivers 0.1 fC per us, so an event 500 us into the ramp is at 50 fC
    figures = model_bench.event_figures(measure.read(events_record().write(tmp_path / "wave.txt")))
    assert figures["flood_fc"] == pytest.approx(50.0, abs=0.05)
    assert figures["ebb_fc"] == pytest.approx(47.0, abs=0.05)
    assert figures["flood_latency_us"] == pytest.approx(6.0, abs=0.01)
    assert figures["ebb_latency_us"] == pytest.approx(4.0, abs=0.01)
    assert figures["flood_refractory_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["ebb_refractory_us"] == pytest.approx(12.0, abs=0.01)
    assert (figures["flood_code"], figures["ebb_code"]) == (13, 12)


def test_event_figures_in_the_other_order(tmp_path):
    figures = model_bench.event_figures(measure.read(events_record(47.0, 50.0, 4e-6, 6e-6, 12e-6, 10e-6).write(tmp_path / "wave.txt")))
    assert (figures["flood_fc"], figures["ebb_fc"]) == (pytest.approx(47.0, abs=0.05), pytest.approx(50.0, abs=0.05))
    assert (figures["flood_latency_us"], figures["ebb_latency_us"]) == (pytest.approx(4.0, abs=0.01), pytest.approx(6.0, abs=0.01))
    assert figures["flood_refractory_us"] == pytest.approx(12.0, abs=0.01)


def test_threshold_counts_from_the_last_release(tmp_path):
    # a reset pulse 200 us into the flood ramp discards the 20 fC delivered before it
    record = events_record(flood_fc=70.0)
    record.high("amp_reset", 1.6e-3, 1.6001e-3)
    figures = model_bench.event_figures(measure.read(record.write(tmp_path / "wave.txt")))
    assert figures["flood_fc"] == pytest.approx(50.0, abs=0.05)


def test_missing_event_fails(tmp_path):
    record = events_record()
    record.pins["ebb"] = [span for span in record.pins["ebb"] if span[0] < 3.7e-3]
    with pytest.raises(measure.BadInput):
        model_bench.event_figures(measure.read(record.write(tmp_path / "wave.txt")))


def test_error_pct_known_answer():
    assert model_bench.error_pct(55.0, 50.0) == pytest.approx(10.0)
    assert model_bench.error_pct(45.0, 50.0) == pytest.approx(10.0)
    with pytest.raises(measure.BadInput):
        model_bench.error_pct(50.0, 0.0)


def test_figures_of_a_log():
    log = "Circuit: x\nflood_code = 13\nebb_code = 12\nnoise line\n"
    assert model_bench.figures_of(log) == {"flood_code": 13.0, "ebb_code": 12.0}
    with pytest.raises(model_bench.RunFailed):
        model_bench.figures_of("flood_code = 1x3\n")


def test_wrap_drops_cells_of_the_netlist(tmp_path):
    deck = tmp_path / "tb" / "deck.sp"
    deck.parent.mkdir()
    (tmp_path / "tb" / "fixture.inc").write_text("csens elec vref 10p\n")
    deck.write_text("title\n.include ../spice/chargeamp.spice\n.include ../spice/tobex.spice\n.include fixture.inc\nr1 a b 1k\n")
    text = model_bench.wrap(deck, "/h.spice", "/n.spice", {"chargeamp"})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert not any("chargeamp.spice" in line for line in lines)
    assert f".include {(tmp_path / 'spice' / 'tobex.spice').resolve()}" in lines
    assert lines[-2:] == ["csens elec vref 10p", "r1 a b 1k"]


def test_no_calibration_fails(tmp_path):
    record = events_record()
    record.pins["cal_done"] = []
    with pytest.raises(measure.BadInput):
        model_bench.event_figures(measure.read(record.write(tmp_path / "wave.txt")))


def test_wrap_fills_in_the_root(tmp_path):
    deck = tmp_path / "deck.sp"
    (tmp_path / "logic.inc").write_text('.model cal d_cosim sim_args=["$ROOT/build/cosim/tobex_cal.vvp"]\n')
    deck.write_text("title\n.include logic.inc\n")
    text = model_bench.wrap(deck, "/h.spice", "/n.spice", set())
    assert f'sim_args=["{model_bench.ROOT}/build/cosim/tobex_cal.vvp"]' in text
