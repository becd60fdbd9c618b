import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "design"))

import ratios  # noqa: E402

IDEAL = {"A": 0.1314, "B": 1.0, "C": 0.1314, "D": 1.0, "F": 0.1945, "G": 0.1314}
WEIGHT = 0.16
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


def test_relay_step_must_reinforce_the_decision():
    # Netlist sign: a relay step pushes V1 the way of the decision just made
    right = ratios.simulate(ratios.DRAWN, WEIGHT, EDGE)["decisions"]
    low, high = ratios.count_span(right)
    assert 206 <= low and high <= 218

    # Opposite sign: the step reverses the sense at every clock, the 500 kHz lock
    wrong = ratios.simulate(ratios.DRAWN, WEIGHT, EDGE, polarity=-1)["decisions"]
    assert ratios.count_span(wrong) == (8, 8)
    assert np.all(wrong[1:20] == -wrong[:19])


def test_polarity_must_be_a_sign():
    with pytest.raises(ValueError):
        ratios.simulate(ratios.DRAWN, WEIGHT, EDGE, polarity=0, clocks=10)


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


# CONTROLLER SEQUENCE

def drive(controller, offset_lsb, clocks=400, loop=None):
    """Falling edges with a comparator on offset + trim before the reversal, then loop(index)."""
    osc, index, run_clock, done_clock = 0, 0, None, None
    for clock in range(1, clocks):
        controller.step(osc)
        if controller.run and run_clock is None:
            run_clock = clock
        if controller.done and done_clock is None:
            done_clock = clock
        if controller.run:
            osc = loop(index)
            index += 1
        else:
            osc = 1 if offset_lsb + controller.trim() > 0 else 0
    return run_clock, done_clock


def square(lead, count):
    """Low until the first crossing, then eight half-periods of count clocks, the last one longer."""
    half = count // 8

    def level(index):
        if index < lead:
            return 0
        index -= lead
        edge = 8 + (index - count) // half if index >= count else min(index // half, 7)
        return int(edge % 2 == 0)
    return level


@pytest.mark.parametrize("offset, trim", [(7.3, -7), (-7.3, 7), (0.4, 0), (-20.6, 20), (40.0, -31)])
def test_controller_copy_trims_as_the_rtl(offset, trim):
    controller = ratios.Controller()
    run_clock, done_clock = drive(controller, offset, loop=square(27, 216))
    assert controller.trim() == trim
    assert run_clock == ratios.HOLD_CLOCKS + ratios.TRIM_BITS * ratios.BIT_CLOCKS
    assert done_clock == run_clock + 1 + 27 + 216
    assert controller.passed and controller.measured == 216


@pytest.mark.parametrize("count, passed", [(205, False), (206, True), (218, True), (219, False)])
def test_controller_copy_band_edges(count, passed):
    controller = ratios.Controller()
    drive(controller, 0.0, loop=square(27, count))
    assert controller.done and controller.passed == passed


def test_controller_copy_times_out_when_stuck_low():
    controller = ratios.Controller()
    run_clock, done_clock = drive(controller, 0.0, loop=lambda index: 0)
    assert controller.done and not controller.passed
    assert done_clock == run_clock + ratios.TIMEOUT_CLOCKS


def test_sense_offset_from_the_ota_offsets():
    weight = 1.0 / 6
    assert ratios.sense_dc(ratios.DRAWN, weight, 0.0, 1.0, 0.0) == pytest.approx(1.5 - weight)
    assert ratios.sense_dc(ratios.DRAWN, weight, 0.0, 0.0, 1.0) == pytest.approx(2.5)
    assert ratios.offset_sigma(ratios.DRAWN, weight, 1.0) == pytest.approx(2.8333, abs=1e-4)


def test_sense_weight_takes_whole_units():
    assert ratios.sense_weight((6, 1)) == pytest.approx(1.0 / 6)
    for units in ((6, 0.82), (0, 1), (6.5, 1)):
        with pytest.raises(ValueError):
            ratios.sense_weight(units)


def test_sequence_trims_and_counts():
    lsb = ratios.TRIM_LSB_V / ratios.RELAY_V
    for vos1, vos2 in ((0.002, 0.001), (-0.003, 0.0)):
        run = ratios.sequence(vos1=vos1, vos2=vos2, steady=600)
        assert run["pass"] and run["clock"] <= ratios.DONE_LIMIT_CLOCKS
        assert 0.0 <= run["residue"] * np.sign(run["offset"]) < lsb
        assert run["trim"] == -int(run["offset"] / lsb)
        assert ratios.inside(run["settled"], (206, 218))
    assert ratios.sequence(loss=0.0)["count"] == 216
    assert ratios.sequence(loss=0.02)["count"] == 208


def test_sequence_with_the_opposite_sign_fails():
    run = ratios.sequence(polarity=-1)
    assert run["done"] and not run["pass"]
    assert run["count"] == 8


def test_sweep_lists_a_miss_beyond_the_trim_range():
    window = (206, 218)
    good = ratios.sequence(vos2=0.002, steady=600)
    out_of_range = ratios.sequence(vos2=0.02, steady=600)
    for case in (good, out_of_range):
        case.update(seed=0, loss=0.0, weight=1.0 / 6, vos1=0.0, vos2=0.0)
    assert abs(out_of_range["trim"]) == 31
    summary = ratios.sweep_summary([good, out_of_range], window)
    assert summary["passed"] == 1 and summary["misses"] == [out_of_range]
    assert "seed" in ratios.describe_case(out_of_range)


def test_short_sweep():
    cases = ratios.trim_sweep(seeds=4, losses=(0.0, 0.02))
    summary = ratios.sweep_summary(cases, (206, 218))
    assert summary["cases"] == 24
    assert summary["passed"] >= 22
    assert summary["latest"] <= ratios.DONE_LIMIT_CLOCKS
