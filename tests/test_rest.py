import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import rest  # noqa: E402
from measure import BadInput  # noqa: E402

LOW = 7.5e-9
HIGH = 1.81


def line(charge, flood_after=LOW, ebb_after=LOW, flood_before=LOW, ebb_before=LOW, supply=1.8, offset=-3.63):
    return (f"trial {charge} fC, supply {supply} V, amp_out less vref {offset} mV, "
            f"flood {flood_before} {flood_after} V, ebb {ebb_before} {ebb_after} V")


def search(side, threshold, charges):
    pin = f"{side}_after"
    return [line(charge, **{pin: HIGH if charge > threshold else LOW}) for charge in charges]


CHARGES = [30, 80, 55, 42.5, 48.75, 45.625, 47.1875, 46.40625, 46.796875, 46.9921875]


def test_flood_threshold_between_the_last_quiet_and_first_firing_step():
    records = rest.trial_lines("\n".join(search("flood", 46.9, CHARGES)))
    assert rest.threshold(records, "flood") == pytest.approx(0.5 * (46.796875 + 46.9921875))


def test_ebb_search_reads_the_ebb_pin():
    records = rest.trial_lines("\n".join(search("ebb", 61.3, [30, 80, 55, 67.5, 61.25, 64.375, 62.8125, 62.03125, 61.640625, 61.4453125])))
    assert rest.threshold(records, "ebb") == pytest.approx(0.5 * (61.25 + 61.4453125))


def test_order_of_trials_does_not_matter():
    lines = search("flood", 46.9, CHARGES)
    forward = rest.threshold(rest.trial_lines("\n".join(lines)), "flood")
    backward = rest.threshold(rest.trial_lines("\n".join(reversed(lines))), "flood")
    assert forward == backward


def test_offset_and_supply_are_read_with_their_sign():
    records = rest.trial_lines(line(30, offset=-18.5, supply=1.98))
    assert records[0]["offset"] == -18.5
    assert records[0]["supply"] == 1.98


def test_event_of_the_other_polarity_voids_the_search():
    lines = search("flood", 46.9, CHARGES)
    lines[1] = line(80, flood_after=HIGH, ebb_after=HIGH)
    with pytest.raises(BadInput, match="ebb event"):
        rest.threshold(rest.trial_lines("\n".join(lines)), "flood")


def test_event_before_the_step_voids_the_search():
    lines = search("flood", 46.9, CHARGES)
    lines[0] = line(30, flood_before=HIGH)
    with pytest.raises(BadInput, match="before"):
        rest.threshold(rest.trial_lines("\n".join(lines)), "flood")


def test_search_that_never_fires_fails():
    with pytest.raises(BadInput, match="brackets"):
        rest.threshold(rest.trial_lines("\n".join(search("flood", 90, CHARGES))), "flood")


def test_quiet_step_above_a_firing_one_fails():
    lines = search("flood", 46.9, CHARGES) + [line(70)]
    with pytest.raises(BadInput, match="gave no flood event"):
        rest.threshold(rest.trial_lines("\n".join(lines)), "flood")


def test_search_left_wide_fails():
    with pytest.raises(BadInput, match="wide"):
        rest.threshold(rest.trial_lines("\n".join(search("flood", 46.9, CHARGES[:5]))), "flood")


def test_garbled_trial_line_fails():
    with pytest.raises(BadInput, match="unreadable"):
        rest.trial_lines("trial 30 fC, supply 1.8 V, flood 0 0 V")


def test_missing_value_fails():
    with pytest.raises(BadInput, match="unreadable"):
        rest.trial_lines(line(30, offset="nan?"))


def test_value_that_is_not_finite_fails():
    with pytest.raises(BadInput, match="unreadable"):
        rest.trial_lines(line(30, offset="nan"))


def test_log_without_trials_fails():
    with pytest.raises(BadInput, match="no trial"):
        rest.trial_lines("ngspice done\n")
