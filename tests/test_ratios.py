import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "design"))

import ratios  # noqa: E402

IDEAL = {"A": 0.1314, "B": 1.0, "C": 0.1314, "D": 1.0, "F": 0.1945, "G": 0.1314}
WEIGHT = -0.16
EDGE = 1


# IDEAL FILTER

def test_ideal_coefficients_give_minus_three_db():
    assert ratios.relative_gain_db(IDEAL, 20e3) == pytest.approx(-3.00, abs=0.02)
    assert ratios.gain_db(IDEAL, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_drawn_counts_known_answers():
    assert ratios.relative_gain_db(ratios.DRAWN, 20e3) == pytest.approx(-2.99, abs=0.01)
    assert ratios.relative_gain_db(ratios.DRAWN, 40e3) == pytest.approx(-12.45, abs=0.01)
    assert ratios.formula_period(ratios.DRAWN) == pytest.approx(53.0, abs=0.01)


def test_wrong_sign_on_c_changes_the_gain():
    wrong = dict(IDEAL, C=-IDEAL["C"])
    assert abs(ratios.relative_gain_db(wrong, 20e3) + 3.0) > 1.0


def test_doubled_a_changes_the_gain():
    wrong = dict(IDEAL, A=2 * IDEAL["A"])
    assert abs(ratios.relative_gain_db(wrong, 20e3) + 3.0) > 1.0


def test_doubled_c_changes_the_period():
    assert ratios.formula_period(dict(ratios.DRAWN, C=8)) < 40.0


# INPUT CHECKS

@pytest.mark.parametrize("counts", [
    dict(ratios.DRAWN, E=1),
    {name: value for name, value in ratios.DRAWN.items() if name != "F"},
    dict(ratios.DRAWN, B=0),
    dict(ratios.DRAWN, D=-30),
    dict(ratios.DRAWN, A="four"),
    dict(ratios.DRAWN, C=float("nan")),
])
def test_bad_counts_raise(counts):
    with pytest.raises(ValueError):
        ratios.formula_period(counts)
    with pytest.raises(ValueError):
        ratios.simulate(counts, WEIGHT, EDGE, clocks=10)


@pytest.mark.parametrize("text", ["Q=3", "A=", "A=x", "B=0", "F=-6", "A4"])
def test_garbled_command_line_counts_raise(text):
    with pytest.raises(ValueError):
        ratios.parse_counts(text)


def test_zero_coefficient_raises_in_gain():
    with pytest.raises(ValueError):
        ratios.gain_db(dict(IDEAL, G=0.0), 20e3)


def test_relay_edge_out_of_range_raises():
    with pytest.raises(ValueError):
        ratios.simulate(ratios.DRAWN, WEIGHT, len(ratios.RELAY_EDGES), clocks=10)


# RELAY LOOP

def test_chosen_timing_oscillates_within_three_percent():
    period = ratios.formula_period(ratios.DRAWN)
    for loss in (0.0, 0.02):
        decisions = ratios.simulate(ratios.DRAWN, WEIGHT, EDGE, loss=loss)["decisions"]
        low, high = ratios.count_span(decisions)
        for count in (low, high):
            assert abs(ratios.frequency_error_pct(count, period)) < 3.0


def test_one_clock_later_locks_to_the_fast_mode_after_a_wrong_decision():
    decisions = ratios.simulate(ratios.DRAWN, WEIGHT, EDGE + 2, clocks=2100,
                                flip_at=710)["decisions"]
    assert ratios.count_span(decisions, settle=1400)[1] < 20


def test_start_from_rest_needs_the_forced_reversal():
    rest = 1
    offset = 0.002 * rest
    stuck = ratios.simulate(ratios.DRAWN, WEIGHT, EDGE, offset=offset, kick=False,
                            rest_decision=rest)
    assert np.all(stuck["decisions"] == rest)
    assert ratios.count_span(stuck["decisions"]) is None

    kicked = ratios.simulate(ratios.DRAWN, WEIGHT, EDGE, offset=offset, kick=True,
                             rest_decision=rest)
    assert ratios.count_span(kicked["decisions"]) is not None


def test_four_period_count_of_a_known_square_wave():
    half = 26
    wave = np.tile(np.r_[np.ones(half), -np.ones(half + 1)], 20)
    counts = ratios.four_period_counts(wave, settle=0)
    assert len(counts) > 0
    assert np.all(counts == 4 * (2 * half + 1))
    assert ratios.frequency_error_pct(212, 53.0) == pytest.approx(0.0)
    assert ratios.frequency_error_pct(208, 53.0) == pytest.approx(1.923, abs=0.001)


# WORST-CASE PICKS

def test_widest_in_both_orders():
    spans = [(208, 212), (204, 216)]
    assert ratios.widest(spans) == (204, 216)
    assert ratios.widest(spans[::-1]) == (204, 216)
    assert ratios.widest([(208, 212), None]) is None


def test_band_edges_in_both_orders():
    window = (200, 230)
    faults = [(180, 190), (195, 198)]
    assert ratios.choose_band((208, 216), faults, window) == (203, 230)
    assert ratios.choose_band((208, 216), faults[::-1], window) == (203, 230)
    faults = [(240, 250), (224, 226)]
    assert ratios.choose_band((208, 216), faults, window) == (200, 220)
    assert ratios.choose_band((208, 216), faults[::-1], window) == (200, 220)


def test_band_rejects_working_cases_outside_the_window():
    with pytest.raises(ValueError):
        ratios.choose_band((200, 216), [], (206, 218))
    with pytest.raises(ValueError):
        ratios.choose_band(None, [], (206, 218))


def test_locking_range_in_both_orders():
    window = (206, 218)
    values = [0.0, -1.0, 1.0, 2.0]
    spans = [(212, 212), (208, 208), (216, 216), (230, 230)]
    assert ratios.locking_range(values, spans, window) == (-1.0, 1.0)
    values = [0.0, 2.0, 1.0, -1.0]
    spans = [(212, 212), (230, 230), (216, 216), (208, 208)]
    assert ratios.locking_range(values, spans, window) == (-1.0, 1.0)


def test_spice_include(tmp_path):
    result = {"period": 53.005, "weight": WEIGHT, "edge": EDGE, "band": (206, 218)}
    path = tmp_path / "ratios.inc"
    ratios.write_spice(str(path), ratios.DRAWN, result)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*") and "design/ratios.py" in lines[0]
    assert ".param units_b=32" in lines
    assert ".param band_low=206" in lines
    assert all(line.startswith(".param ") for line in lines[1:])
