import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def write_waves(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def held(time, instants, values):
    """A staircase that takes each value at its instant, as a sampled-data output does."""
    index = np.searchsorted(instants, time, side="right") - 1
    return np.where(index >= 0, values[np.clip(index, 0, None)], 0.0)


# FILE READING

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(tmp_path / "waves"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "waves"
    path.write_text("time v(outp)\n0 1\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "waves"
    path.write_text("time v(outp) v(outn)\n0 1 2\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))


def test_table_without_time_is_read_but_is_no_record(tmp_path):
    path = tmp_path / "sweep"
    path.write_text("v-sweep v(o5p)\n0 0.55\n0.005 0.56\n0.01 0.58\n")
    table = measure.read_columns(str(path), least_rows=3)
    assert table["v(o5p)"][2] == pytest.approx(0.58)
    with pytest.raises(measure.MeasureError, match="no time column"):
        measure.read_waves(str(path))
    with pytest.raises(ValueError, match="no data"):
        measure.read_columns(str(path), error=ValueError, least_rows=4)


def test_time_running_back_fails(tmp_path):
    path = tmp_path / "waves"
    path.write_text("time v(outp)\n0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.read_waves(str(path))


def test_columns_are_read(tmp_path):
    path = tmp_path / "waves"
    write_waves(path, {"time": [0, 1e-6, 2e-6], "v(outp)": [0.5, 0.6, 0.7]})
    waves = measure.read_waves(str(path))
    assert measure.column(waves, "outp")[2] == pytest.approx(0.7)
    with pytest.raises(measure.MeasureError):
        measure.column(waves, "osc")


# SAMPLING

def test_samples_fall_before_rising_clock():
    time = np.linspace(0, 10e-6, 10001)
    instants, values = measure.clock_samples(time, time * 1e6, 2e-6, 5e-6)
    assert instants[0] == pytest.approx(3e-6 - 10e-9)
    assert len(instants) == 3
    assert values[1] == pytest.approx(3.99, abs=1e-6)


def test_window_outside_run_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.clock_samples(time, time, 5e-6, 20e-6)


# EDGES AND PERIODS

def square(time, period, high_first):
    phase = (time % period) < period / 2
    return np.where(phase == high_first, 1.2, 0.0)


def test_rising_and_falling_edges_differ():
    time = np.linspace(0, 100e-6, 100001)
    wave = square(time, 20e-6, high_first=False)
    rising = measure.edge_times(time, wave, 0.6, rising=True)
    falling = measure.edge_times(time, wave, 0.6, rising=False)
    assert rising[0] == pytest.approx(10e-6, abs=2e-9)
    assert falling[0] == pytest.approx(20e-6, abs=2e-9)


def test_mean_period_uses_last_four():
    edges = np.array([0, 10, 30, 50, 70, 90]) * 1e-6
    assert measure.mean_period(edges, 4) == pytest.approx(20e-6)
    assert measure.mean_period(edges[:5], 4) == pytest.approx(17.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_period(edges[:4], 4)


def test_settling_time_of_an_exponential():
    instants = np.arange(0, 200) * 1e-6
    values = 1 - np.exp(-instants / 10e-6)
    settle = measure.settling_time(instants, values, 1.0, 0.01, 0.0)
    assert settle == pytest.approx(10e-6 * math.log(100), abs=1.1e-6)


def test_settling_that_never_ends_fails():
    instants = np.arange(0, 50) * 1e-6
    with pytest.raises(measure.MeasureError):
        measure.settling_time(instants, instants, 100.0, 0.01, 0.0)


# BENCH FIGURES

INCLUDE = os.path.join(os.path.dirname(__file__), "..", "benches", "ratios.inc")


def drawn_counts():
    return {name: measure.parameter(INCLUDE, f"units_{name}") for name in ("a", "b", "c", "d", "f", "g")}


def biquad(shift=(0.0, 0.0)):
    """Feedback coefficients of the drawn biquad, its poles optionally moved in radius and angle.

    The filter made from them is scaled to unity DC gain, as the drawn counts give.
    """
    n = drawn_counts()
    first = (2 * n["d"] * n["b"] + n["d"] * n["f"] - n["a"] * n["c"]) / (n["d"] * (n["f"] + n["b"]))
    second = n["b"] / (n["f"] + n["b"])
    radius = math.sqrt(second) * (1 + shift[0])
    angle = math.acos(first / (2 * math.sqrt(second))) * (1 + shift[1])
    return 2 * radius * math.cos(angle), radius ** 2


def biquad_db(coefficients, frequency):
    first, second = coefficients
    z = np.exp(-2j * math.pi * frequency * 1e-6)
    return 20 * math.log10(abs((1 - first + second) * z / (1 - first * z + second * z * z)))


GAIN_STOP = measure.GAIN_TIMING["window"][1]


def gain_waves(dc_gain, offset, coefficients=None, levels=(0.15, -0.15), stop=GAIN_STOP):
    """The biquad scaled to dc_gain, woken at 2 us with an output offset, on the deck's stimulus."""
    first, second = coefficients or biquad()
    clocks = np.arange(0, round(stop * 1e6) + 1)
    instants = clocks * 1e-6 - 10e-9
    level = np.where(instants < measure.GAIN_TIMING["step"], levels[0], levels[1])
    source = level + 0.05 * np.sin(2 * math.pi * 20e3 * instants)
    drive = np.where(instants > 2e-6, dc_gain * source + offset, 0.0)
    output = np.zeros(len(clocks))
    for k in range(2, len(clocks)):
        output[k] = (1 - first + second) * drive[k - 1] + first * output[k - 1] - second * output[k - 2]
    time = np.arange(0, round(stop / 10e-9) + 1) * 10e-9
    # Each value stands from half a clock before its sample instant, so sampling never meets a step.
    half_in = held(time, instants - 0.5e-6, source) / 2
    half_out = held(time, instants - 0.5e-6, output) / 2
    return {"time": time, "v(inp)": 0.55 + half_in, "v(inn)": 0.55 - half_in,
            "v(outp)": 0.55 + half_out, "v(outn)": 0.55 - half_out}


def gain_of(waves):
    return measure.gain_figures(waves, measure.GAIN_TIMING, measure.filter_pole(drawn_counts()))


def test_filter_pole_of_the_drawn_counts():
    pole = measure.filter_pole(drawn_counts())
    first, second = biquad()
    assert abs(pole) ** 2 == pytest.approx(second, rel=1e-12)
    assert 2 * pole.real == pytest.approx(first, rel=1e-12)
    assert pole.imag > 0
    counts = drawn_counts()
    numerator = counts["a"] * counts["g"] / (counts["d"] * (counts["f"] + counts["b"]))
    assert 1 - first + second == pytest.approx(numerator, rel=1e-12)


@pytest.mark.parametrize("offset", [1.9e-3, -1.9e-3])
def test_gain_and_offset_of_a_known_biquad(offset):
    figures = gain_of(gain_waves(0.98, offset))
    assert figures["dc_db"] == pytest.approx(20 * math.log10(0.98), abs=0.001)
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=0.01)
    assert figures["rel_20k_db"] == pytest.approx(biquad_db(biquad(), 20e3), abs=0.001)
    assert -3.1 < figures["rel_20k_db"] < -2.9


@pytest.mark.parametrize("shift", [(0.003, -0.003), (-0.003, 0.003)])
def test_gain_search_finds_moved_poles(shift):
    coefficients = biquad(shift)
    figures = gain_of(gain_waves(0.98, 1.9e-3, coefficients))
    assert figures["dc_db"] == pytest.approx(20 * math.log10(0.98), abs=0.001)
    assert figures["offset_mv"] == pytest.approx(1.9, abs=0.01)
    assert figures["rel_20k_db"] == pytest.approx(biquad_db(coefficients, 20e3), abs=0.001)
    assert abs(figures["rel_20k_db"] - biquad_db(biquad(), 20e3)) > 0.01


def test_gain_factor_of_two_reads_six_db():
    single = gain_of(gain_waves(0.98, 1.9e-3))
    double = gain_of(gain_waves(1.96, 1.9e-3))
    assert double["dc_db"] - single["dc_db"] == pytest.approx(20 * math.log10(2), abs=0.001)
    assert double["rel_20k_db"] == pytest.approx(single["rel_20k_db"], abs=0.001)


def test_inverted_filter_fails():
    with pytest.raises(measure.MeasureError, match="not positive"):
        gain_of(gain_waves(-0.98, 1.9e-3))


def test_gain_needs_two_dc_levels():
    with pytest.raises(measure.MeasureError, match="opposite sign"):
        gain_of(gain_waves(0.98, 1.9e-3, levels=(0.15, 0.15)))
    with pytest.raises(measure.MeasureError, match="opposite sign"):
        gain_of(gain_waves(0.98, 1.9e-3, levels=(0.15, 0.05)))


def test_gain_needs_every_column():
    waves = gain_waves(0.98, 1.9e-3)
    del waves["v(outn)"]
    with pytest.raises(measure.MeasureError, match="outn"):
        gain_of(waves)


def test_gain_window_outside_run_fails():
    with pytest.raises(measure.MeasureError, match="not inside the run"):
        gain_of(gain_waves(0.98, 1.9e-3, stop=GAIN_STOP - 20e-6))


def test_output_the_model_cannot_hold_fails():
    waves = gain_waves(0.98, 1.9e-3)
    harmonic = 0.5 * 1e-3 * np.sin(2 * math.pi * 60e3 * waves["time"])
    waves["v(outp)"] = waves["v(outp)"] + harmonic
    waves["v(outn)"] = waves["v(outn)"] - harmonic
    with pytest.raises(measure.MeasureError, match="output fit"):
        gain_of(waves)


def test_selftest_frequency_error():
    time = np.linspace(0, 240e-6, 240001)
    osc = square(time, 53e-6, high_first=False)
    figures = measure.selftest_figures({"time": time, "v(osc)": osc}, 1e6 / 52.0, measure.SELFTEST_START)
    assert figures["periods"] == 4
    assert figures["period_clocks"] == pytest.approx(53.0, abs=0.01)
    assert figures["fosc_err_pct"] == pytest.approx(100 * (52.0 / 53.0 - 1), abs=0.01)


def selftest_waves(edges, done_at, pass_level):
    """OSC toggling at the given times in microseconds, starting low, with 0.2 us ramps."""
    time = np.linspace(0, 320e-6, 3201)
    knots, levels = [0.0], [0.0]
    for number, edge in enumerate(edges):
        low_high = (0.0, 1.2) if number % 2 == 0 else (1.2, 0.0)
        knots += [(edge - 0.1) * 1e-6, (edge + 0.1) * 1e-6]
        levels += list(low_high)
    waves = verdict_waves(done_at, pass_level)
    waves["v(osc)"] = np.interp(time, knots, levels)
    return waves


def printed_selftest(tmp_path, monkeypatch, capsys, waves):
    write_waves(tmp_path / "waves", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = measure.main(["measure.py", "selftest"])
    lines = capsys.readouterr().out.splitlines()
    return code, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def formula_error(period_clocks):
    formula = measure.parameter(INCLUDE, "formula_freq_hz")
    return 100 * (1e6 / period_clocks - formula) / formula


def test_selftest_uses_the_last_four_whole_periods(tmp_path, monkeypatch, capsys):
    # An early period of 60 clocks, then 53 with 25 clocks high and 28 low
    edges = [20, 50, 80, 105, 133, 158, 186, 211, 239, 264, 292]
    code, figures = printed_selftest(tmp_path, monkeypatch, capsys, selftest_waves(edges, 300e-6, 1.2))
    assert code == 0
    assert figures["pass"] == 1 and figures["done_us"] == pytest.approx(300.0, abs=0.2)
    assert figures["periods"] == 4
    assert figures["period_clocks"] == pytest.approx(53.0, abs=1e-6)
    assert figures["fosc_khz"] == pytest.approx(1e3 / 53.0, abs=1e-4)
    assert figures["fosc_err_pct"] == pytest.approx(formula_error(53.0), abs=1e-4)


def test_selftest_with_too_few_edges_prints_its_verdict(tmp_path, monkeypatch, capsys):
    edges = [15, 45, 73, 98, 126, 151]
    code, figures = printed_selftest(tmp_path, monkeypatch, capsys, selftest_waves(edges, 300e-6, 0.0))
    assert code == 0
    assert figures["pass"] == 0 and figures["done_us"] == pytest.approx(300.0, abs=0.2)
    assert figures["periods"] == 2
    assert figures["period_clocks"] == pytest.approx(53.0, abs=1e-6)
    assert figures["fosc_err_pct"] == pytest.approx(formula_error(53.0), abs=1e-4)


def test_selftest_with_osc_stuck_prints_no_frequency(tmp_path, monkeypatch, capsys):
    code, figures = printed_selftest(tmp_path, monkeypatch, capsys, selftest_waves([], 300e-6, 0.0))
    assert code == 0
    assert figures["pass"] == 0 and figures["periods"] == 0
    assert not {"fosc_khz", "period_clocks", "fosc_err_pct"} & set(figures)


def test_selftest_with_half_a_period_prints_no_frequency(tmp_path, monkeypatch, capsys):
    code, figures = printed_selftest(tmp_path, monkeypatch, capsys, selftest_waves([20, 45], 300e-6, 0.0))
    assert code == 0
    assert figures["periods"] == 0 and "fosc_khz" not in figures


def test_selftest_needs_osc(tmp_path, monkeypatch, capsys):
    waves = selftest_waves([20, 45, 73], 300e-6, 1.2)
    del waves["v(osc)"]
    code, figures = printed_selftest(tmp_path, monkeypatch, capsys, waves)
    assert code == 1 and figures == {}
    with pytest.raises(measure.MeasureError):
        measure.selftest_figures(waves, 18.9e3, measure.SELFTEST_START)


def wake_waves(first_tau, second_tau):
    time = np.arange(0, measure.WAKEUP_CASES["duty"][2] + 1e-6, 10e-9)
    output = np.where(time < 80e-6, -0.4 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / first_tau)),
                      0.04 * (1 - np.exp(-np.clip(time - 86e-6, 0, None) / second_tau)))
    return {"time": time, "v(outp)": 0.55 + output / 2, "v(outn)": 0.55 - output / 2}


def test_wakeup_takes_the_worse_case_in_either_order():
    first = measure.wakeup_figures(wake_waves(5e-6, 10e-6), measure.WAKEUP_CASES)
    second = measure.wakeup_figures(wake_waves(10e-6, 5e-6), measure.WAKEUP_CASES)
    assert first["t_us"] == pytest.approx(46.05, abs=1.1)
    assert second["t_us"] == pytest.approx(46.05, abs=1.1)
    assert first["t_powerup_us"] < first["t_duty_us"]
    assert second["t_powerup_us"] > second["t_duty_us"]


def test_parameter_from_include(tmp_path):
    path = tmp_path / "ratios.inc"
    path.write_text("* generated\n.param formula_freq_hz=18866.09 band_low=206\n")
    assert measure.parameter(str(path), "formula_freq_hz") == pytest.approx(18866.09)
    with pytest.raises(measure.MeasureError):
        measure.parameter(str(path), "formula_period_clocks")


def test_main_without_waves_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "gain"]) == 1
    assert measure.main(["measure.py", "noise"]) == 2


# SETTLING RESIDUE

def settling_waves(tau, stop=GAIN_STOP):
    """V1 stepping each clock by a value that alternates in size, settling exponentially."""
    time = np.arange(0, stop + 1e-9, 1e-9)
    clock = np.floor(time / 1e-6 + 1e-9)
    steps = np.where(clock % 2 == 0, 0.02, -0.05)
    start = np.concatenate([[0.0], np.cumsum(steps[np.unique(clock, return_index=True)[1]])])
    base = start[clock.astype(int)]
    v1 = base + steps * (1 - np.exp(-(time - clock * 1e-6) / tau))
    return {"time": time, "v(xdut.v1p)": v1 / 2, "v(xdut.v1n)": -v1 / 2}


def test_residue_of_a_known_settling():
    tau = 100e-9
    left = math.exp(-(0.5e-6 - 1e-9) / tau)
    expected = 100 * (left - math.exp(-(1e-6 - 10e-9) / tau)) / (1 - left)
    figures = measure.settling_residue(settling_waves(tau), measure.GAIN_TIMING["residue_window"])
    assert figures["residue_pct"] == pytest.approx(expected, rel=0.02)
    assert 0.5 < figures["residue_pct"] < 0.8


def test_residue_falls_with_faster_settling():
    slow = measure.settling_residue(settling_waves(100e-9), measure.GAIN_TIMING["residue_window"])
    fast = measure.settling_residue(settling_waves(50e-9), measure.GAIN_TIMING["residue_window"])
    assert fast["residue_pct"] < slow["residue_pct"] / 10


def test_residue_needs_v1():
    waves = settling_waves(100e-9)
    del waves["v(xdut.v1n)"]
    with pytest.raises(measure.MeasureError):
        measure.settling_residue(waves, measure.GAIN_TIMING["residue_window"])


def test_residue_window_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling_residue(settling_waves(100e-9, stop=GAIN_STOP - 20e-6),
                                 measure.GAIN_TIMING["residue_window"])


# SELF-TEST VERDICT

def verdict_waves(done_at, pass_level):
    time = np.linspace(0, 320e-6, 3201)
    done = np.where(time >= done_at, 1.2, 0.0)
    verdict = np.where(time >= done_at, pass_level, 0.0)
    return {"time": time, "v(done)": done, "v(pass)": verdict}


def test_verdict_pass_needs_done_and_pass():
    figures = measure.selftest_result(verdict_waves(300e-6, 1.2))
    assert figures["pass"] == 1.0
    assert figures["done_us"] == pytest.approx(300.0, abs=0.2)
    assert measure.selftest_result(verdict_waves(300e-6, 0.0))["pass"] == 0.0


def test_verdict_without_done_is_a_fail():
    waves = verdict_waves(400e-6, 1.2)
    waves["v(pass)"] = np.full_like(waves["time"], 1.2)
    figures = measure.selftest_result(waves)
    assert figures["pass"] == 0.0
    assert "done_us" not in figures


def test_verdict_needs_both_columns():
    waves = verdict_waves(300e-6, 1.2)
    del waves["v(done)"]
    with pytest.raises(measure.MeasureError):
        measure.selftest_result(waves)


# LOOP SIGN

LOOP_LOG = """v1_step_mv = {v1}
v2_step_mv = {v2}
relay_before = {before}
relay_after = {after}
"""


def test_loop_sign_agrees():
    log = LOOP_LOG.format(v1=148.6, v2=-2.66, before=1e-7, after=1.2)
    figures = measure.loop_sign(log, 1.0 / 7, 1)
    assert figures["v1_sign"] == 1 and figures["sense_sign"] == 1
    assert figures["calculator_agrees"] == 1
    assert figures["sense_step_mv"] == pytest.approx(148.6 - 2.66 / 7, abs=1e-6)


def test_loop_sign_reversed_reads_minus_one():
    log = LOOP_LOG.format(v1=-148.6, v2=2.66, before=1e-7, after=1.2)
    figures = measure.loop_sign(log, 1.0 / 7, 1)
    assert figures["v1_sign"] == -1 and figures["sense_sign"] == -1
    assert figures["calculator_agrees"] == 0
    assert figures["sense_step_mv"] == pytest.approx(-148.6 + 2.66 / 7, abs=1e-6)
    assert measure.loop_sign(log, 1.0 / 7, -1)["calculator_agrees"] == 1


def test_loop_sign_against_calculator():
    log = LOOP_LOG.format(v1=148.6, v2=-2.66, before=1e-7, after=1.2)
    assert measure.loop_sign(log, 1.0 / 7, -1)["calculator_agrees"] == 0


def test_loop_sign_weight_can_reverse_the_sense():
    # V1 steps up by 1.5 mV while V2 steps down by 14 mV: with a weight of 1/7 the sense falls.
    log = LOOP_LOG.format(v1=1.5, v2=-14.0, before=1e-7, after=1.2)
    figures = measure.loop_sign(log, 1.0 / 7, 1)
    assert figures["v1_sign"] == 1 and figures["sense_sign"] == -1


def test_loop_sign_needs_a_relay_step_and_every_line():
    with pytest.raises(measure.MeasureError):
        measure.loop_sign(LOOP_LOG.format(v1=148.6, v2=-2.66, before=1.2, after=1.2), 1.0 / 7, 1)
    with pytest.raises(measure.MeasureError):
        measure.loop_sign("v1_step_mv = 148.6\n", 1.0 / 7, 1)

# COMPARATOR

def comparator_waves(lsb, offset, trim_sign=1, glitch_at=None, flip_in_p2=None):
    """A trimmed comparator that decides dec = 1 for sense + trim + offset > 0, on the deck's schedule."""
    clocks = np.arange(0, 196)
    code = np.zeros(len(clocks))
    sense = np.zeros(len(clocks))
    for j in clocks:
        if 5 <= j < 37:
            code[j], sense[j] = j - 5, -7.25
        elif 37 <= j < 69:
            code[j], sense[j] = -(j - 37), 7.25
        elif 69 <= j < 110:
            sense[j] = -3.0 + 0.15 * (j - 69)
        elif 110 <= j < 150:
            code[j], sense[j] = 31, -18.5 + 0.15 * (j - 110)
        elif 150 <= j < 190:
            code[j], sense[j] = -31, 12.5 + 0.15 * (j - 150)
    decision = (sense + trim_sign * lsb * code + offset > 0).astype(float)
    if glitch_at is not None:
        decision[np.atleast_1d(glitch_at)] = 1 - decision[np.atleast_1d(glitch_at)]
    time = np.arange(0, 196e-6, 10e-9)
    strobes = (clocks + 1) * 1e-6 + 5e-9
    # sense of clock j stands from j + 0.1 us to j + 1.1 us, dec holds from its strobe
    starts = clocks * 1e-6 + 0.1e-6
    dec = 1.2 * held(time, strobes, decision)
    if flip_in_p2 is not None:
        window = (time > (flip_in_p2 + 1.513) * 1e-6) & (time < (flip_in_p2 + 2.005) * 1e-6)
        dec[window] = 1.2 - dec[window]
    return {"time": time, "v(sense)": held(time, starts, sense), "v(dec)": dec}


def test_comparator_lsb_and_trips():
    figures = measure.comparator_figures(comparator_waves(0.5, 0.3), measure.COMPARATOR_TIMING)
    assert figures["lsb_mv"] == pytest.approx(0.5, abs=0.005)
    assert figures["trip_zero_mv"] == pytest.approx(-0.3, abs=0.08)
    assert figures["trip_plus_mv"] == pytest.approx(-15.8, abs=0.08)
    assert figures["trip_minus_mv"] == pytest.approx(15.2, abs=0.08)
    assert figures["range_mv"] == pytest.approx(15.5, abs=0.15)
    assert figures["flip_code_pos"] == 14
    assert figures["flip_code_neg"] == 16


def test_comparator_smaller_lsb():
    figures = measure.comparator_figures(comparator_waves(0.45, -0.35), measure.COMPARATOR_TIMING)
    assert figures["lsb_mv"] == pytest.approx(0.45, abs=0.005)
    assert figures["trip_zero_mv"] == pytest.approx(0.35, abs=0.08)
    assert figures["flip_code_pos"] == 17
    assert figures["flip_code_neg"] == 16


def test_comparator_half_lsb_leaves_the_ramps():
    with pytest.raises(measure.MeasureError):
        measure.comparator_figures(comparator_waves(0.25, 0.0), measure.COMPARATOR_TIMING)


def test_comparator_undecided_clock_near_the_trip():
    waves = comparator_waves(0.5, 0.0, glitch_at=[89, 90])
    figures = measure.comparator_figures(waves, measure.COMPARATOR_TIMING)
    assert figures["trip_zero_mv"] == pytest.approx(0.075, abs=0.01)
    assert figures["undecided_mv"] == pytest.approx(0.15, abs=0.01)


def test_comparator_swapped_trim_sign_fails():
    with pytest.raises(measure.MeasureError):
        measure.comparator_figures(comparator_waves(0.5, 0.0, trim_sign=-1), measure.COMPARATOR_TIMING)


def test_comparator_glitch_fails():
    with pytest.raises(measure.MeasureError):
        measure.comparator_figures(comparator_waves(0.5, 0.0, glitch_at=80), measure.COMPARATOR_TIMING)


def test_comparator_flip_before_the_next_strobe_fails():
    with pytest.raises(measure.MeasureError, match="between strobes"):
        measure.comparator_figures(comparator_waves(0.5, 0.0, flip_in_p2=20), measure.COMPARATOR_TIMING)


def test_comparator_without_decisions_fails():
    waves = comparator_waves(0.5, 0.0)
    waves["v(dec)"] = np.zeros(len(waves["time"]))
    with pytest.raises(measure.MeasureError):
        measure.comparator_figures(waves, measure.COMPARATOR_TIMING)


def test_comparator_missing_column_fails():
    waves = comparator_waves(0.5, 0.0)
    del waves["v(sense)"]
    with pytest.raises(measure.MeasureError):
        measure.comparator_figures(waves, measure.COMPARATOR_TIMING)


