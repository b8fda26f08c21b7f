import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import expect  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
from test_measure import Record, code_pins, untrimmed_record  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_gain_known_answer(tmp_path):
    # 500 fF of feedback is 2 mV per fC
    wave = measure.read(untrimmed_record(49.0).write(tmp_path / "wave.txt"))
    assert model_bench.gain_mv_per_fc(wave) == pytest.approx(2.0, rel=0.01)


def test_curve_points_known_answer(tmp_path):
    wave = measure.read(untrimmed_record(49.0).write(tmp_path / "wave.txt"))
    points = model_bench.curve_points(wave)
    assert points["flood"] == {0: pytest.approx(26, abs=0.1), 16: pytest.approx(52, abs=0.1), 31: pytest.approx(76, abs=0.1)}
    assert points["ebb"] == {0: pytest.approx(30, abs=0.1), 16: pytest.approx(54, abs=0.1), 31: pytest.approx(80, abs=0.1)}


def fast_ramp(record, side, start, threshold_fc, latency, width):
    """600 fC over 120 us, with an event each time the threshold has arrived since the release, plus the latency."""
    record.pulse(start, 120e-6, 600e-15 if side == "flood" else -600e-15)
    released = start
    while released + threshold_fc / 5e6 + latency < start + 120e-6:
        rise = released + threshold_fc / 5e6 + latency
        record.high(side, rise, rise + width)
        released = rise + width


def events_record(flood_fc=50.0, ebb_fc=47.0, flood_latency=6e-6, ebb_latency=4e-6, flood_width=10e-6, ebb_width=12e-6,
                  flood_ramp=4e-6, ebb_ramp=3e-6):
    """Calibration, ramps of 100 pA, a clearing 3 pC step, +75 and -75 fC steps, then 5 nA ramps, as the events deck makes them."""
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
    fast_ramp(record, "flood", 3.9e-3, flood_fc, flood_ramp, flood_width)
    fast_ramp(record, "ebb", 4.15e-3, ebb_fc, ebb_ramp, ebb_width)
    record.end = 4.4e-3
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
    assert figures["flood_ramp_latency_us"] == pytest.approx(4.0, abs=0.01)
    assert figures["ebb_ramp_latency_us"] == pytest.approx(3.0, abs=0.01)


def test_event_figures_in_the_other_order(tmp_path):
    figures = model_bench.event_figures(measure.read(events_record(47.0, 50.0, 4e-6, 6e-6, 12e-6, 10e-6).write(tmp_path / "wave.txt")))
    assert (figures["flood_fc"], figures["ebb_fc"]) == (pytest.approx(47.0, abs=0.05), pytest.approx(50.0, abs=0.05))
    assert (figures["flood_latency_us"], figures["ebb_latency_us"]) == (pytest.approx(4.0, abs=0.01), pytest.approx(6.0, abs=0.01))
    assert figures["flood_refractory_us"] == pytest.approx(12.0, abs=0.01)


def test_ramp_latency_known_answer():
    # 50 fC at 5 fC/us takes 10 us, and each event comes 4 us later; the event after the ramp does not count
    assert model_bench.ramp_latency_us([14e-6, 38e-6, 62e-6, 130e-6], [24e-6, 48e-6, 72e-6, 140e-6], 0.0, 100e-6, 5e6, 50.0) == pytest.approx(4.0)
    assert model_bench.ramp_latency_us([13e-6, 39e-6], [23e-6, 49e-6], 0.0, 100e-6, 5e6, 50.0) == pytest.approx(4.5)
    with pytest.raises(measure.BadInput):
        model_bench.ramp_latency_us([14e-6], [24e-6], 0.0, 100e-6, 5e6, 50.0)


def test_missing_fast_ramp_fails(tmp_path):
    record = events_record()
    record.pins["ebb"] = [span for span in record.pins["ebb"] if span[0] < 4.1e-3]
    with pytest.raises(measure.BadInput):
        model_bench.event_figures(measure.read(record.write(tmp_path / "wave.txt")))


# the chain and its fit

CHAIN_LAG_US = 2.6
CHAIN = {"flood": (8.9, 2.4, 140.0, -0.23), "ebb": (6.0, 3.1, 141.0, -0.5)}


def chain_parameters():
    parameters = expect.read_parameters(CASES / "model_params_plain.txt")
    parameters["amp_lag_us"] = CHAIN_LAG_US
    for side, (integral, latency, _, _) in CHAIN.items():
        parameters[f"{side}_integral_mv_us"], parameters[f"{side}_latency_us"] = integral, latency
    return parameters


def chain_run():
    """The comparator deck's chain figures as the model itself would give them."""
    parameters = chain_parameters()
    figures = {"chain_amp_tau_us": CHAIN_LAG_US, "chain_reset_us": 2.2}
    for side, (_, _, swing, offset) in CHAIN.items():
        figures[f"chain_{side}_swing_mv"] = swing
        figures[f"chain_{side}_offset_mv"] = offset
        for name, overdrive in model_bench.OVERDRIVES.items():
            figures[f"chain_{side}_overdrive_{name}_mv"] = overdrive * 1.001
            figures[f"chain_{side}_delay_{name}_us"] = expect.step_decision_s(parameters, side, swing, overdrive * 1.001 - offset) * 1e6
    return figures


def test_chain_figures_known_answer():
    chain, lag, reset = model_bench.chain_figures(chain_run())
    assert (lag, reset) == (pytest.approx(CHAIN_LAG_US), pytest.approx(2.2))
    assert chain["ebb"]["swing_mv"] == pytest.approx(141.0)
    assert chain["flood"]["offset_mv"] == pytest.approx(-0.23)
    assert chain["flood"]["points"]["0p4mv"][0] == pytest.approx(0.4004)
    # smaller overdrives decide later
    delays = [chain["flood"]["points"][name][1] for name in model_bench.OVERDRIVES]
    assert delays == sorted(delays)


@pytest.mark.parametrize("change", [("chain_ebb_delay_0p8mv_us", None), ("chain_reset_us", None), ("chain_flood_overdrive_2p4mv_mv", 4.8),
                                    ("chain_amp_tau_us", -1.0), ("chain_reset_us", -0.1), ("chain_flood_delay_20mv_us", 0.0)])
def test_chain_figures_missing_or_garbled_fail(change):
    figures = chain_run()
    name, value = change
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(measure.BadInput):
        model_bench.chain_figures(figures)


def test_fit_recovers_each_sides_constants():
    chain, _, _ = model_bench.chain_figures(chain_run())
    parameters = chain_parameters()
    for side in ("flood", "ebb"):
        parameters[f"{side}_integral_mv_us"], parameters[f"{side}_latency_us"] = 0.0, 0.0
    for side, (integral, latency, _, _) in CHAIN.items():
        found = model_bench.fit_comparator(parameters, side, chain[side])
        assert found == (pytest.approx(integral, rel=1e-4), pytest.approx(latency, abs=1e-4))
    parameters.update({f"{side}_integral_mv_us": CHAIN[side][0] for side in CHAIN})
    parameters.update({f"{side}_latency_us": CHAIN[side][1] for side in CHAIN})
    errors = model_bench.fit_figures(parameters, chain)
    assert max(abs(value) for name, value in errors.items() if "_error_" in name) < 1e-6
    assert errors["fit_flood_delay_0p4mv_us"] > errors["fit_flood_delay_2p4mv_us"] > errors["fit_flood_delay_20mv_us"]


def test_fit_of_an_impossible_chain_fails():
    figures = chain_run()
    figures["chain_flood_delay_0p8mv_us"] = figures["chain_flood_delay_20mv_us"] - 1.0
    chain, _, _ = model_bench.chain_figures(figures)
    parameters = chain_parameters()
    with pytest.raises(measure.BadInput):
        model_bench.fit_comparator(parameters, "flood", chain["flood"])


def test_dac_voltages_need_every_code():
    figures = {f"{side}_dac_mv_code{code}": 3.0 * code for side in ("flood", "ebb") for code in range(32)}
    assert model_bench.dac_voltages(figures)["ebb_dac_mv_code31"] == pytest.approx(93.0)
    del figures["flood_dac_mv_code7"]
    with pytest.raises(measure.BadInput):
        model_bench.dac_voltages(figures)


# the code comparison

def trial(side, code, overdrive_mv):
    return {"side": side, "code": code, "step_s": 0.0, "sample_s": 30.5e-6, "overdrive_mv": overdrive_mv,
            "tripped": overdrive_mv > 0, "decision_us": 20.0 if overdrive_mv > 0 else None}


def calibration(flood_last, flood_below, ebb_last, ebb_below):
    """Trials of a search that loaded flood 13 and ebb 12, with the overdrives of the checks at each loaded code and the one below."""
    return [trial("ebb", 15, -9.0), trial("flood", 15, -6.0), trial("ebb", 7, 16.0), trial("flood", 7, 20.0),
            trial("ebb", 11, 3.0), trial("flood", 11, 6.0), trial("ebb", 13, -2.0), trial("flood", 13, flood_last),
            trial("ebb", 12, ebb_last), trial("flood", 12, flood_below),
            trial("ebb", 12, ebb_last), trial("flood", 13, flood_last), trial("ebb", 11, ebb_below), trial("flood", 12, flood_below)]


def test_codes_that_agree():
    figures = model_bench.code_disagreements(calibration(-0.5, 2.9, -1.5, 1.2), {"flood": 13, "ebb": 12}, {"flood": 13, "ebb": 12})
    assert figures["code_disagreements"] == 0
    # the closer of the loaded code's last trial and the last trial below it
    assert (figures["flood_boundary_trial"], figures["flood_boundary_code"], figures["flood_boundary_overdrive_mv"]) == (12, 13, -0.5)
    assert (figures["ebb_boundary_trial"], figures["ebb_boundary_code"], figures["ebb_boundary_overdrive_mv"]) == (13, 11, 1.2)


def test_code_above_the_transistors():
    trials = calibration(-0.5, 2.9, -1.5, 1.2)
    # model one code up: the transistors' trial at their own code decides
    figures = model_bench.code_disagreements(trials, {"flood": 14, "ebb": 13}, {"flood": 13, "ebb": 12})
    assert (figures["flood_boundary_code"], figures["flood_boundary_overdrive_mv"]) == (13, -0.5)
    assert (figures["ebb_boundary_code"], figures["ebb_boundary_overdrive_mv"]) == (12, -1.5)
    assert figures["code_disagreements"] == 1


def test_code_below_the_transistors():
    trials = calibration(-0.5, 2.9, -1.5, 0.7)
    # model one code down: the transistors' trial one code below theirs decides
    figures = model_bench.code_disagreements(trials, {"flood": 12, "ebb": 11}, {"flood": 13, "ebb": 12})
    assert (figures["flood_boundary_code"], figures["flood_boundary_overdrive_mv"]) == (12, 2.9)
    assert (figures["ebb_boundary_code"], figures["ebb_boundary_overdrive_mv"]) == (11, 0.7)
    assert figures["code_disagreements"] == 1
    trials = calibration(-0.5, 0.79, -1.5, 0.81)
    assert model_bench.code_disagreements(trials, {"flood": 12, "ebb": 11}, {"flood": 13, "ebb": 12})["code_disagreements"] == 1
    assert model_bench.code_disagreements(trials, {"flood": 12, "ebb": 12}, {"flood": 13, "ebb": 12})["code_disagreements"] == 0


@pytest.mark.parametrize("damage", ["no ebb", "no boundary", "code", "overdrive"])
def test_code_comparison_of_missing_or_garbled_trials_fails(damage):
    trials = calibration(-0.5, 2.9, -1.5, 1.2)
    if damage == "no ebb":
        trials = [entry for entry in trials if entry["side"] == "flood"]
    elif damage == "no boundary":
        trials = [entry for entry in trials if not (entry["side"] == "flood" and entry["code"] == 12)]
    elif damage == "code":
        trials[3]["code"] = "7"
    else:
        trials[5]["overdrive_mv"] = math.nan
    with pytest.raises(measure.BadInput):
        model_bench.code_disagreements(trials, {"flood": 12, "ebb": 12}, {"flood": 13, "ebb": 12})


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
