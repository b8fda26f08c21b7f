import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import plots  # noqa: E402
from measure import BadInput  # noqa: E402
from test_measure import Record  # noqa: E402

PARAMETERS = {
    "gain_mv_per_fc": 2.0,
    "flood_fc_code0": 26.0,
    "flood_fc_code16": 52.0,
    "flood_fc_code31": 76.0,
    "ebb_fc_code0": 30.0,
    "ebb_fc_code16": 54.0,
    "ebb_fc_code31": 80.0,
    "injector_flood_fc": 50.1,
    "injector_ebb_fc": 50.3,
    "flood_latency_us": 6.0,
    "ebb_latency_us": 5.9,
    "refractory_us": 9.5,
    "leak_flood_s": 1.18,
    "leak_ebb_s": 1.01,
}
# DAC voltages with an even step, and one step of the flood DAC a whole LSB long between codes 7 and 8
for code in range(32):
    PARAMETERS[f"flood_dac_mv_code{code}"] = 50.0 + 3.2 * code + (3.2 if code >= 8 else 0.0)
    PARAMETERS[f"ebb_dac_mv_code{code}"] = 50.0 + 3.2 * code


def parameter_file(path, values=PARAMETERS, extra=""):
    lines = ["# model parameters from the block runs at corner tt"]
    lines += [f"{name} {value}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# model bench parameters and codes

def test_parameters_read(tmp_path):
    found = plots.read_parameters(parameter_file(tmp_path / "model_params.txt"))
    assert found["flood_fc_code16"] == 52.0
    assert found["ebb_fc_code16"] == 54.0


def test_parameters_missing_or_garbled(tmp_path):
    short = dict(PARAMETERS)
    del short["injector_ebb_fc"]
    with pytest.raises(BadInput, match="injector_ebb_fc"):
        plots.read_parameters(parameter_file(tmp_path / "short.txt", short))
    with pytest.raises(BadInput, match="not a number"):
        plots.read_parameters(parameter_file(tmp_path / "garbled.txt", extra="leak_ebb_s 1.0x\n"))
    with pytest.raises(BadInput, match="cannot read"):
        plots.read_parameters(tmp_path / "absent.txt")


def test_threshold_curve_follows_the_dac():
    flood = plots.threshold_curve(PARAMETERS, "flood")
    ebb = plots.threshold_curve(PARAMETERS, "ebb")
    assert len(flood) == 32
    # flood codes 0 to 16 span 16 steps and the long one, 17 LSB of DAC for 26 fC
    assert flood[7] == pytest.approx(26.0 + 26.0 * 7 / 17)
    assert flood[8] == pytest.approx(26.0 + 26.0 * 9 / 17)
    assert flood[24] == pytest.approx(52.0 + 24.0 * 8 / 15)
    assert ebb[8] == pytest.approx(42.0)
    assert ebb[16] == pytest.approx(54.0)


def test_threshold_curve_must_rise():
    falling = dict(PARAMETERS, flood_fc_code0=80.0, flood_fc_code31=26.0)
    with pytest.raises(BadInput, match="does not rise"):
        plots.threshold_curve(falling, "flood")


def test_searched_codes(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("flood_error_pct = 1.0\ntransistor_flood_code = 13\ntransistor_ebb_code = 12\n")
    assert plots.searched_codes(log) == {"flood": 13, "ebb": 12}


def test_searched_codes_missing_or_garbled(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("transistor_flood_code = 13\n")
    with pytest.raises(BadInput, match="transistor_ebb_code"):
        plots.searched_codes(log)
    log.write_text("transistor_flood_code = 13\ntransistor_ebb_code = 12.5\n")
    with pytest.raises(BadInput, match="5-bit"):
        plots.searched_codes(log)
    log.write_text("transistor_flood_code = \ntransistor_ebb_code = 12\n")
    with pytest.raises(BadInput, match="cannot read"):
        plots.searched_codes(log)
    with pytest.raises(BadInput, match="cannot read"):
        plots.searched_codes(tmp_path / "absent.log")


# loop gain

def two_pole_sweep(gain, first, second):
    frequency = [10 ** (index / 20) for index in range(161)]
    loop_db = [20 * math.log10(gain / math.hypot(1, f / first) / math.hypot(1, f / second)) for f in frequency]
    phase = [-math.degrees(math.atan(f / first) + math.atan(f / second)) for f in frequency]
    return frequency, loop_db, phase


def test_loop_margin_two_poles():
    # with gain times first pole equal to the second pole, x^4 + x^2 = 1 at x = f / second
    unity, margin = plots.loop_margin(*two_pole_sweep(1e4, 1.0, 1e4))
    assert unity == pytest.approx(7862, rel=0.01)
    assert margin == pytest.approx(180 - 89.99 - 38.17, abs=0.3)


def test_loop_margin_no_crossing():
    frequency, loop_db, phase = two_pole_sweep(1e4, 1.0, 1e4)
    with pytest.raises(BadInput, match="0 dB"):
        plots.loop_margin(frequency[:60], loop_db[:60], phase[:60])


def test_sweep_file(tmp_path):
    path = tmp_path / "loop_ac.txt"
    path.write_text(" frequency loop_db loop_phase\n 1 40 -2\n 10 20 -45\n 100 0 -90\n")
    sweep = plots.read_sweep(path)
    assert sweep["loop_db"] == [40, 20, 0]
    path.write_text(" frequency loop_db loop_phase\n 1 40 -2\n 10 20\n 100 0 -90\n")
    with pytest.raises(BadInput, match="values under"):
        plots.read_sweep(path)
    path.write_text(" frequency loop_db loop_phase\n 1 40 -2\n 10 nan -45\n 100 0 -90\n")
    with pytest.raises(BadInput, match="finite"):
        plots.read_sweep(path)
    path.write_text(" time loop_db loop_phase\n 1 40 -2\n 10 20 -45\n 100 0 -90\n")
    with pytest.raises(BadInput, match="no frequency"):
        plots.read_sweep(path)
    with pytest.raises(BadInput, match="cannot read"):
        plots.read_sweep(tmp_path / "absent.txt")


# decay after a step

def leak_wave(path, flood_tau=1.18, ebb_tau=1.01, steps=("flood", "ebb")):
    """Rest 4 mV below vref, a flood step at 1.2 s (output falls 84 mV), reset at 4.5 s, an ebb step at 4.6 s."""
    moments = sorted({index * 1e-3 for index in range(8001)} | {1.2 + 1e-6, 4.6 + 1e-6})
    rows = ["time v(amp_out) v(vref)"]
    for moment in moments:
        output = 0.996
        if "flood" in steps and 1.2 < moment < 4.5:
            output -= 0.084 * min((moment - 1.2) / 1e-6, 1) * math.exp(-max(moment - 1.2 - 1e-6, 0) / flood_tau)
        if "ebb" in steps and moment > 4.6:
            output += 0.084 * min((moment - 4.6) / 1e-6, 1) * math.exp(-max(moment - 4.6 - 1e-6, 0) / ebb_tau)
        rows.append(f"{moment:.9g} {output:.9g} 1.0")
    path.write_text("\n".join(rows) + "\n")
    wave = measure.read(path)
    return measure.column(wave, "time"), measure.column(wave, "amp_out")


def test_decays_known_answer(tmp_path):
    found = plots.decays(*leak_wave(tmp_path / "leak_wave.txt"))
    assert found["flood"]["tau"] == pytest.approx(1.18, rel=0.01)
    assert found["ebb"]["tau"] == pytest.approx(1.01, rel=0.01)
    assert found["flood"]["peak"] - found["flood"]["base"] == pytest.approx(-0.084, rel=0.01)
    assert found["ebb"]["start"] == pytest.approx(4.6, abs=1e-5)


def test_decays_missing_step(tmp_path):
    with pytest.raises(BadInput, match="no flood step"):
        plots.decays(*leak_wave(tmp_path / "leak_wave.txt", steps=("ebb",)))


def test_decays_too_slow(tmp_path):
    with pytest.raises(BadInput, match="never decays"):
        plots.decays(*leak_wave(tmp_path / "leak_wave.txt", ebb_tau=30.0))


# a step with its event

def step_record(flood=True, plus=True):
    record = Record(400e-6)
    record.pins.setdefault("flood", [])
    record.pins.setdefault("ebb", [])
    if plus:
        record.pulse(100e-6, 1e-6, 75e-15)
        if flood:
            record.high("flood", 106.5e-6, 116.5e-6)
    record.pulse(300e-6, 1e-6, -75e-15)
    record.high("ebb", 304.5e-6, 314.5e-6)
    return record


def test_step_event_known_answer(tmp_path):
    wave = measure.read(step_record().write(tmp_path / "wave.txt"))
    start, end, latency = plots.step_event(wave)
    assert start == pytest.approx(100e-6, abs=1e-6)
    assert latency == pytest.approx(6.0e-6, abs=0.05e-6)
    _, _, latency = plots.step_event(wave, -75.0)
    assert latency == pytest.approx(4.0e-6, abs=0.05e-6)


def test_step_event_missing(tmp_path):
    with pytest.raises(BadInput, match="no flood event"):
        plots.step_event(measure.read(step_record(flood=False).write(tmp_path / "quiet.txt")))
    with pytest.raises(BadInput, match="no \\+75 fC step"):
        plots.step_event(measure.read(step_record(plus=False).write(tmp_path / "minus.txt")))


# linearity table of the model's records

HEADER = "start_s,charge_fc,threshold_fc,expected_events,model_events,model_other_events\n"


def test_linearity_sides(tmp_path):
    path = tmp_path / "linearity.csv"
    path.write_text(HEADER + "0.5,100.000,50.2,2,2,0\n5.52,-100.000,49.8,2,1,0\n10.54,300.000,50.2,5,5,0\n")
    sides = plots.linearity_sides(plots.read_linearity(path))
    assert sides["flood"]["size_fc"] == [100.0, 300.0]
    assert sides["flood"]["model_events"] == [2, 5]
    assert sides["ebb"]["size_fc"] == [100.0]
    assert sides["ebb"]["model_events"] == [1]


def test_linearity_missing_or_garbled(tmp_path):
    path = tmp_path / "linearity.csv"
    path.write_text(HEADER + "0.5,100.000,50.2,2,2,0\n")
    with pytest.raises(BadInput, match="no ebb ramp"):
        plots.linearity_sides(plots.read_linearity(path))
    path.write_text(HEADER.replace("model_events,", "") + "0.5,100.000,50.2,2,0\n")
    with pytest.raises(BadInput, match="no column model_events"):
        plots.read_linearity(path)
    path.write_text(HEADER + "0.5,100.000,50.2,2,two,0\n")
    with pytest.raises(BadInput, match="not a number"):
        plots.read_linearity(path)
    with pytest.raises(BadInput, match="cannot read"):
        plots.read_linearity(tmp_path / "absent.csv")


def test_main_fails_without_runs(tmp_path, capsys):
    assert plots.main([str(tmp_path), "--records", str(tmp_path / "linearity.csv"), "--out", str(tmp_path)]) == 1
    assert "not drawn: thresholds, loop, leak, step, linearity" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
