import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import expect  # noqa: E402

PLAIN = CASES / "model_params_plain.txt"
RAMPS = CASES / "record_ramps.txt"
INTEGRAL = CASES / "model_params_integral.txt"
LAG = CASES / "model_params_lag.txt"
DAC = CASES / "model_params_dac.txt"

# 125 fC over 10 ms against 50.6 fC (flood, tau 1 s, 5 us) and 51.0 fC (ebb, tau 0.5 s, 4 us)
FLOOD_REACH = -1.0 * math.log(1 - 50.6 / 12500)
EBB_REACH = -0.5 * math.log(1 - 51.0 / 6250)


def plain():
    return expect.read_parameters(PLAIN)


def test_codes_of_the_search():
    parameters = plain()
    assert expect.calibrated_code(parameters, "flood") == 16
    assert expect.calibrated_code(parameters, "ebb") == 14
    assert expect.threshold_fc(parameters, "flood", 16) == pytest.approx(50.6)
    assert expect.threshold_fc(parameters, "ebb", 14) == pytest.approx(51.0)
    assert expect.threshold_fc(parameters, "ebb", 31) == pytest.approx(76.5)


def test_codes_at_the_rails():
    parameters = plain()
    parameters["injector_flood_fc"] = 90.0
    parameters["injector_ebb_fc"] = 20.0
    assert expect.calibrated_code(parameters, "flood") == 31
    assert expect.calibrated_code(parameters, "ebb") == 0


def test_comparator_slower_than_the_sample_never_trips():
    # the sample is one clock period, 30.5 us, after the plate step
    parameters = plain()
    parameters["flood_latency_us"] = 31.0
    assert expect.calibrated_code(parameters, "flood") == 0
    assert expect.calibrated_code(parameters, "ebb") == 14
    parameters["flood_latency_us"], parameters["ebb_latency_us"] = 30.0, 31.0
    assert expect.calibrated_code(parameters, "flood") == 16
    assert expect.calibrated_code(parameters, "ebb") == 0


def test_thresholds_follow_the_dac():
    parameters = expect.read_parameters(DAC)
    # 25 fC plus 25.6 fC times the DAC's share of its way from code 0 to code 16
    assert expect.threshold_fc(parameters, "flood", 15) == pytest.approx(25.0 + 25.6 * 47.5 / 48.0)
    assert expect.threshold_fc(parameters, "flood", 14) == pytest.approx(25.0 + 25.6 * 42.0 / 48.0)
    assert expect.threshold_fc(parameters, "ebb", 13) == pytest.approx(50.5)
    assert expect.threshold_fc(parameters, "flood", 20) == pytest.approx(50.6 + 24.0 * 12.0 / 45.0)
    assert expect.calibrated_code(parameters, "flood") == 15
    assert expect.calibrated_code(parameters, "ebb") == 13


def test_integral_decides_a_step():
    # 75 fC over 1 us at 2 mV/fC passes 50.6 fC at 0.6747 us and then rises 150 mV/us,
    # so 3 mV us is reached after sqrt(3 / 75) us
    parameters = expect.read_parameters(INTEGRAL)
    crossing = 50.6 / 75.0
    assert expect.step_decision_s(parameters, "flood", 150.0, 150.0 - 101.2) * 1e6 == pytest.approx(crossing + math.sqrt(3.0 / 75.0) - 0.5 + 5.0, abs=1e-3)
    crossing = 51.0 / 75.0
    assert expect.step_decision_s(parameters, "ebb", 150.0, 150.0 - 102.0) * 1e6 == pytest.approx(crossing + math.sqrt(4.0 / 75.0) - 0.5 + 4.0, abs=1e-3)


def test_lag_delays_a_step():
    # a 1 us lag on 150 mV over 1 us leaves 150/e mV at the end of the edge
    parameters = expect.read_parameters(LAG)
    edge_end = 150.0 / math.e
    flood = 1.0 + math.log((150.0 - edge_end) / (150.0 - 101.2))
    ebb = 1.0 + math.log((150.0 - edge_end) / (150.0 - 102.0))
    assert expect.step_decision_s(parameters, "flood", 150.0, 150.0 - 101.2) * 1e6 == pytest.approx(flood - 0.5 + 5.0, abs=1e-3)
    assert expect.step_decision_s(parameters, "ebb", 150.0, 150.0 - 102.0) * 1e6 == pytest.approx(ebb - 0.5 + 4.0, abs=1e-3)


def test_a_side_ignores_charge_of_the_other_sign():
    parameters = expect.read_parameters(INTEGRAL)
    points = [(0.0, 0.0), (1e-6, 75.0), (100e-6, 75.0)]
    assert expect.simulate(points, parameters, {"flood": None, "ebb": 50.6}, 100e-6, events=False) == []
    assert [side for _, side, _ in expect.simulate(points, parameters, {"flood": 50.6, "ebb": None}, 100e-6, events=False)] == ["flood"]


def test_trial_decided_after_the_sample_does_not_trip():
    # code 15 is 1 fC (2 mV) below the 50 fC injected, code 16 0.6 fC above it
    parameters = expect.read_parameters(INTEGRAL)
    assert expect.trial_trips(parameters, "flood", 15)
    assert not expect.trial_trips(parameters, "flood", 16)
    # 3 mV us at 2 mV takes 1.5 us
    parameters["flood_latency_us"] = expect.SAMPLE_S * 1e6 - 1.6
    assert expect.trial_trips(parameters, "flood", 15)
    parameters["flood_latency_us"] = expect.SAMPLE_S * 1e6 - 1.4
    assert not expect.trial_trips(parameters, "flood", 15)


def test_ramp_excess_and_lag():
    # on 0.1 fC/us the overdrive rises 0.2 mV/us, so 3 mV us takes sqrt(30) us; the leak takes Q^2 / (2 r tau)
    parameters = expect.read_parameters(INTEGRAL)
    assert expect.ramp_excess_fc(parameters, "flood", 50.6, 1e5) == pytest.approx(0.1 * (math.sqrt(30.0) + 5.0) + 50.6**2 / 2e5, abs=2e-3)
    assert expect.ramp_excess_fc(parameters, "ebb", 51.0, 1e5) == pytest.approx(0.1 * (math.sqrt(40.0) + 4.0) + 51.0**2 / 1e5, abs=2e-3)
    # the lagged output stands for the charge that arrived one lag earlier
    parameters = expect.read_parameters(LAG)
    assert expect.ramp_lag_fc(parameters, 50.0, 1e5) == pytest.approx(50.0 - 0.1 - 50.0**2 / 2e5, abs=1e-3)


def test_ramp_events_at_known_times():
    events = expect.expected_events(expect.read_record(RAMPS), plain(), {"flood": 16, "ebb": 14}, 20.06)
    assert [side for _, side in events] == ["flood", "flood", "ebb", "ebb"]
    moments = [moment for moment, _ in events]
    assert moments[0] == pytest.approx(FLOOD_REACH + 5e-6, abs=1e-9)
    # the second starts from the release 10 us after the first event
    assert moments[1] == pytest.approx(2 * FLOOD_REACH + 20e-6, abs=1e-9)
    assert moments[2] == pytest.approx(20.0 + EBB_REACH + 4e-6, abs=1e-9)
    assert moments[3] == pytest.approx(20.0 + 2 * EBB_REACH + 18e-6, abs=1e-9)


def test_integral_keeps_its_digits_over_a_picosecond():
    # two terms of 15 V leave 0.45 mV of overdrive, integrated over 1 ps on a 1 s leak
    assert expect.rise(1e-12, 1.0) == pytest.approx(1e-12, rel=1e-9)
    assert expect.settle(1e-12, 1.0) == pytest.approx(0.5e-24, rel=1e-9)
    assert expect.area_to(0.45, -14968.1, 0.0, 1.02, 2.86e-6, 1e-12) == pytest.approx(0.45e-12, rel=1e-6)
    assert expect.area_to(0.45, -14968.1, 0.0, 1.02, 2.86e-6, 1e-3) == pytest.approx(0.45e-3 + 14968.1 * 1e-6 / (2 * 1.02), rel=1e-3)


def test_integral_delays_ramp_events():
    # 125 fC over 10 ms with a 2 mV/fC gain raises the overdrive by G (r - Q / tau) per second
    parameters = expect.read_parameters(INTEGRAL)
    events = expect.expected_events(expect.read_record(RAMPS), parameters, {"flood": 16, "ebb": 14}, 20.06)
    assert [side for _, side in events] == ["flood", "flood", "ebb", "ebb"]
    flood = math.sqrt(2 * 3.0e-6 / (2.0 * (12500.0 - 50.6 / 1.0))) + 5e-6
    ebb = math.sqrt(2 * 4.0e-6 / (2.0 * (12500.0 - 51.0 / 0.5))) + 4e-6
    moments = [moment for moment, _ in events]
    assert moments[0] == pytest.approx(FLOOD_REACH + flood, abs=0.05e-6)
    assert moments[1] == pytest.approx(2 * FLOOD_REACH + 2 * flood + 10e-6, abs=0.1e-6)
    assert moments[2] == pytest.approx(20.0 + EBB_REACH + ebb, abs=0.05e-6)
    assert moments[3] == pytest.approx(20.0 + 2 * EBB_REACH + 2 * ebb + 10e-6, abs=0.1e-6)


def test_leak_of_each_sign_is_its_own():
    swapped = plain()
    swapped["leak_flood_s"], swapped["leak_ebb_s"] = swapped["leak_ebb_s"], swapped["leak_flood_s"]
    events = expect.expected_events(expect.read_record(RAMPS), swapped, {"flood": 16, "ebb": 14}, 20.06)
    assert abs(events[0][0] - (FLOOD_REACH + 5e-6)) > 5e-6


def test_leak_stops_a_slow_ramp():
    points = [(0.0, 0.0), (2.0, 80.0)]
    parameters = plain()
    assert expect.expected_events(points, parameters, {"flood": 16, "ebb": 14}, 3.0) == []
    parameters["leak_flood_s"] = 1000.0
    assert [side for _, side in expect.expected_events(points, parameters, {"flood": 16, "ebb": 14}, 3.0)] == ["flood"]


def test_refractory_time_loses_a_fast_step():
    # 140 fC in 10 us: the event fires 5 us after 50.6 fC, and the rest arrives in reset
    points = [(0.0, 0.0), (1e-3, 0.0), (1.01e-3, 140.0)]
    events = expect.expected_events(points, plain(), {"flood": 16, "ebb": 14}, 0.1)
    assert len(events) == 1
    assert events[0][0] == pytest.approx(1e-3 + 10e-6 * 50.6 / 140 + 5e-6, abs=1e-8)


def test_matching_within_the_tolerance():
    expected = [(0.001, "flood"), (0.002, "ebb")]
    assert expect.match(expected, [(0.001 + 40e-6, "flood"), (0.002 - 40e-6, "ebb")]) == (0, 0)
    assert expect.match(expected, [(0.001 + 60e-6, "flood"), (0.002, "ebb")]) == (1, 1)
    assert expect.match(expected, [(0.001, "ebb"), (0.002, "ebb")]) == (1, 1)


def test_matching_counts_missing_and_extra_in_both_orders():
    few = [(0.001, "flood")]
    many = [(0.001, "flood"), (0.003, "flood"), (0.004, "ebb")]
    assert expect.match(few, many) == (0, 2)
    assert expect.match(many, few) == (2, 0)


def test_ramp_windows():
    rows = expect.ramps(expect.read_record(RAMPS), 20.06)
    assert rows == [(0.0, 20.0, pytest.approx(125.0)), (20.0, 20.06, pytest.approx(-125.0))]


def test_main_prints_the_figures(capsys, tmp_path):
    table = tmp_path / "ramps.csv"
    assert expect.main([str(RAMPS), str(PLAIN), str(CASES / "events_ramps.txt"), "--ramps", str(table)]) == 0
    assert capsys.readouterr().out.splitlines() == ["record_events = 4", "record_missing_events = 0", "record_extra_events = 0"]
    lines = table.read_text().splitlines()
    assert lines[0] == "start_s,charge_fc,threshold_fc,expected_events,model_events,model_other_events"
    assert lines[1:] == ["0.000000,125.000,50.600,2,2,0", "20.000000,-125.000,51.000,2,2,0"]


@pytest.mark.parametrize(
    "record, parameters, events",
    [
        ("record_missing.txt", "model_params_plain.txt", "events_ramps.txt"),
        ("record_garbled.txt", "model_params_plain.txt", "events_ramps.txt"),
        ("record_ramps.txt", "model_params_unknown.txt", "events_ramps.txt"),
        ("record_ramps.txt", "model_params_twice.txt", "events_ramps.txt"),
        ("record_ramps.txt", "model_params_missing.txt", "events_ramps.txt"),
        ("record_ramps.txt", "model_params_unparsed.txt", "events_ramps.txt"),
        ("record_ramps.txt", "model_params_dac_falling.txt", "events_ramps.txt"),
        ("record_ramps.txt", "model_params_plain.txt", "events_truncated.txt"),
        ("record_ramps.txt", "model_params_plain.txt", "events_wrong_codes.txt"),
    ],
)
def test_bad_inputs_fail(capsys, record, parameters, events):
    assert expect.main([str(CASES / record), str(CASES / parameters), str(CASES / events)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("expect.py: ")
