import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import expect  # noqa: E402

SOURCES = [ROOT / "rtl" / "tobex_cal.sv", ROOT / "model" / "tobex_model.sv"]


def compile_top(folder, top, bench):
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, SOURCES), str(bench)], check=True)
    return image


@pytest.fixture(scope="module")
def chip(tmp_path_factory):
    return compile_top(tmp_path_factory.mktemp("chip"), "tobex_chip_tb", ROOT / "model" / "tobex_chip_tb.sv")


@pytest.fixture(scope="module")
def player(tmp_path_factory):
    return compile_top(tmp_path_factory.mktemp("record"), "tobex_record_tb", ROOT / "model" / "tobex_record_tb.sv")


def run(image, *arguments):
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_chip_figures_on_plain_parameters(chip):
    result = run(chip, f"+params={CASES / 'model_params_plain.txt'}")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["model_flood_code"] == 16
    assert found["model_ebb_code"] == 14
    # threshold, what the leak takes along the 0.1 fC/us ramp, and the ramp during the latency
    assert found["model_flood_fc"] == pytest.approx(50.6 * (1 + 50.6 / (2 * 1.0e5)) + 0.1 * 5.0, abs=0.02)
    assert found["model_ebb_fc"] == pytest.approx(51.0 * (1 + 51.0 / (2 * 0.5e5)) + 0.1 * 4.0, abs=0.02)
    # a 75 fC step with a 1 us edge crosses the threshold after its midpoint
    assert found["model_flood_latency_us"] == pytest.approx(5.0 + 50.6 / 75 - 0.5, abs=0.02)
    assert found["model_ebb_latency_us"] == pytest.approx(4.0 + 51.0 / 75 - 0.5, abs=0.02)
    assert found["model_flood_refractory_us"] == pytest.approx(10.0, abs=0.01)
    assert found["model_ebb_refractory_us"] == pytest.approx(10.0, abs=0.01)
    # on 5 fC/us each event follows its release by Q / r plus the latency, against the slow ramp's threshold
    assert found["model_flood_ramp_latency_us"] == pytest.approx(5.0 - (found["model_flood_fc"] - 50.6) / 5.0, abs=0.02)
    assert found["model_ebb_ramp_latency_us"] == pytest.approx(4.0 - (found["model_ebb_fc"] - 51.0) / 5.0, abs=0.02)
    assert 34 <= found["model_cal_time_us"] * 32.768e-3 <= 37
    assert found["model_wrong_events"] == 0


def test_integral_of_the_overdrive(chip):
    # 75 fC over 1 us rises 150 mV/us past the threshold, so 3 mV us takes sqrt(3 / 75) us; on the
    # 0.1 fC/us ramp the overdrive rises 0.2 mV/us and takes sqrt(30) us, and on 5 fC/us it takes sqrt(0.6) us
    found = figures(run(chip, f"+params={CASES / 'model_params_integral.txt'}").stdout)
    assert (found["model_flood_code"], found["model_ebb_code"]) == (16, 14)
    assert found["model_flood_latency_us"] == pytest.approx(50.6 / 75 + math.sqrt(3.0 / 75) - 0.5 + 5.0, abs=0.02)
    assert found["model_ebb_latency_us"] == pytest.approx(51.0 / 75 + math.sqrt(4.0 / 75) - 0.5 + 4.0, abs=0.02)
    assert found["model_flood_fc"] == pytest.approx(50.6 * (1 + 50.6 / 2e5) + 0.1 * (math.sqrt(30.0) + 5.0), abs=0.02)
    assert found["model_ebb_fc"] == pytest.approx(51.0 * (1 + 51.0 / 1e5) + 0.1 * (math.sqrt(40.0) + 4.0), abs=0.02)
    assert found["model_flood_ramp_latency_us"] == pytest.approx(math.sqrt(0.6) + 5.0 - (found["model_flood_fc"] - 50.6) / 5.0, abs=0.02)
    assert found["model_ebb_ramp_latency_us"] == pytest.approx(math.sqrt(0.8) + 4.0 - (found["model_ebb_fc"] - 51.0) / 5.0, abs=0.02)


def test_lag_of_the_amplifier(chip):
    # a 1 us lag leaves 150/e mV at the end of the 1 us edge, and follows a ramp one lag behind
    found = figures(run(chip, f"+params={CASES / 'model_params_lag.txt'}").stdout)
    edge_end = 150.0 / math.e
    assert found["model_flood_latency_us"] == pytest.approx(1.0 + math.log((150 - edge_end) / (150 - 101.2)) - 0.5 + 5.0, abs=0.02)
    assert found["model_ebb_latency_us"] == pytest.approx(1.0 + math.log((150 - edge_end) / (150 - 102.0)) - 0.5 + 4.0, abs=0.02)
    assert found["model_flood_fc"] == pytest.approx(50.6 * (1 + 50.6 / 2e5) + 0.1 * (1.0 + 5.0), abs=0.02)
    assert found["model_ebb_fc"] == pytest.approx(51.0 * (1 + 51.0 / 1e5) + 0.1 * (1.0 + 4.0), abs=0.02)
    assert found["model_flood_ramp_latency_us"] == pytest.approx(6.0 - (found["model_flood_fc"] - 50.6) / 5.0, abs=0.02)


def test_codes_follow_the_dac(chip):
    # the DAC lifts flood code 15 to 50.333 fC and ebb code 13 to 50.5 fC, above the 50 fC injected
    found = figures(run(chip, f"+params={CASES / 'model_params_dac.txt'}").stdout)
    assert (found["model_flood_code"], found["model_ebb_code"]) == (15, 13)
    assert found["model_flood_fc"] == pytest.approx(50.333 * (1 + 50.333 / 2e5) + 0.1 * 5.0, abs=0.02)
    assert found["model_ebb_fc"] == pytest.approx(50.5 * (1 + 50.5 / 1e5) + 0.1 * 4.0, abs=0.02)


def test_model_and_counter_agree(chip, player, tmp_path):
    parameters = expect.read_parameters(CASES / "model_params_decision.txt")
    found = figures(run(chip, f"+params={CASES / 'model_params_decision.txt'}").stdout)
    for side, threshold in (("flood", 50.6), ("ebb", 51.0)):
        wanted = expect.step_decision_s(parameters, side, 150.0, 150.0 - 2 * threshold) * 1e6
        assert found[f"model_{side}_latency_us"] == pytest.approx(wanted, abs=0.02)
    events = tmp_path / "ramps.events"
    result = run(player, f"+record={CASES / 'record_ramps.txt'}", f"+params={CASES / 'model_params_decision.txt'}", f"+events={events}")
    assert result.returncode == 0, result.stdout + result.stderr
    codes, played, end = expect.read_events(events)
    wanted = expect.expected_events(expect.read_record(CASES / "record_ramps.txt"), parameters, codes, end)
    assert [side for _, side in played] == [side for _, side in wanted] == ["flood", "flood", "ebb", "ebb"]
    for (moment, _), (target, _) in zip(played, wanted):
        assert moment == pytest.approx(target, abs=0.01e-6)


def test_event_lasts_the_refractory_time_after_a_slow_trip(chip):
    # the trip falls with the amplifier's reset, so a latency longer than the refractory time
    # delays the event but does not stretch it
    found = figures(run(chip, f"+params={CASES / 'model_params_slow_trip.txt'}").stdout)
    assert found["model_flood_refractory_us"] == pytest.approx(10.0, abs=0.01)
    assert found["model_ebb_refractory_us"] == pytest.approx(10.0, abs=0.01)
    assert found["model_flood_latency_us"] > 12.0


@pytest.mark.parametrize("case", ["model_params_unknown.txt", "model_params_twice.txt", "model_params_missing.txt", "model_params_unparsed.txt", "model_params_absent.txt", "model_params_dac_falling.txt"])
def test_bad_parameter_files_stop_the_model(chip, case):
    result = run(chip, f"+params={CASES / case}")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert " = " not in result.stdout


def test_record_player_events(player, tmp_path):
    events = tmp_path / "ramps.events"
    result = run(player, f"+record={CASES / 'record_ramps.txt'}", f"+params={CASES / 'model_params_plain.txt'}", f"+events={events}")
    assert result.returncode == 0, result.stdout + result.stderr
    codes, found, end = expect.read_events(events)
    assert codes == {"flood": 16, "ebb": 14}
    assert end == pytest.approx(20.06)
    assert [side for _, side in found] == ["flood", "flood", "ebb", "ebb"]
    flood_reach = -1.0 * math.log(1 - 50.6 / 12500)
    ebb_reach = -0.5 * math.log(1 - 51.0 / 6250)
    wanted = [flood_reach + 5e-6, 2 * flood_reach + 20e-6, 20 + ebb_reach + 4e-6, 20 + 2 * ebb_reach + 18e-6]
    for (moment, _), target in zip(found, wanted):
        assert moment == pytest.approx(target, abs=0.1e-6)


def test_garbled_record_stops_the_player(player, tmp_path):
    result = run(player, f"+record={CASES / 'record_garbled.txt'}", f"+params={CASES / 'model_params_plain.txt'}", f"+events={tmp_path / 'garbled.events'}")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
