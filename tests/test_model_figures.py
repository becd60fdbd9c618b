import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LENGTH = 4000
CYCLES = 20


def tone(amplitude=0.2, cycles=CYCLES, length=LENGTH, harmonics=(), offset=0.0):
    """A coherent record with harmonics given as (order, amplitude relative to the tone)."""
    phase = 2 * math.pi * cycles * np.arange(length) / length
    samples = offset + amplitude * np.sin(phase + 0.3)
    for order, relative in harmonics:
        samples += relative * amplitude * np.sin(order * phase + 0.1 * order)
    return samples


# THD

def test_pure_tone_sits_at_the_floor():
    assert figures.thd_db(tone(), CYCLES) < -200


def test_known_harmonics():
    expected = 20 * math.log10(math.hypot(1e-3, 4e-4))
    measured = figures.thd_db(tone(harmonics=((2, 1e-3), (3, 4e-4))), CYCLES)
    assert measured == pytest.approx(expected, abs=0.1)


def test_harmonic_above_the_tenth_is_not_counted():
    assert figures.thd_db(tone(harmonics=((3, 1e-3), (11, 1e-2))), CYCLES, resolution_db=0) \
        == pytest.approx(-60.0, abs=0.01)


def test_clipped_tone_is_distortion_not_floor():
    # A tone clipped at 60% of its peak has harmonics far above the tenth: they are left out of
    # the THD and out of the floor, so the record still gives a figure at the default resolution.
    samples = np.clip(tone(), -0.12, 0.12)
    spectrum = figures.spectrum(samples, CYCLES)
    expected = 20 * math.log10(math.sqrt(sum(spectrum[order * CYCLES] ** 2 for order in range(2, 11)))
                               / spectrum[CYCLES])
    measured = figures.thd_db(samples, CYCLES)
    assert measured == pytest.approx(expected, abs=0.01)
    assert -30 < measured < -10


def test_floor_beside_a_clipped_tone_fails():
    samples = np.clip(tone(), -0.12, 0.12) + 1e-3 * np.sin(2 * math.pi * 33.5 * np.arange(LENGTH) / LENGTH)
    with pytest.raises(figures.FigureError, match="floor"):
        figures.thd_db(samples, CYCLES)


def test_aliased_harmonic_is_folded():
    # 400 cycles in 2000 samples: the third harmonic lands at 1200, folded to 800
    samples = tone(cycles=400, length=2000, harmonics=((3, 1e-3),))
    assert figures.thd_db(samples, 400) == pytest.approx(-60.0, abs=0.01)


def test_incoherent_record_fails():
    samples = 0.2 * np.sin(2 * math.pi * 20.5 * np.arange(LENGTH) / LENGTH)
    with pytest.raises(figures.FigureError):
        figures.thd_db(samples, CYCLES)


def test_short_record_fails():
    with pytest.raises(figures.FigureError):
        figures.thd_db(tone(cycles=4, length=40), 4)
    with pytest.raises(figures.FigureError):
        figures.thd_db(tone()[:60], CYCLES)


# GAIN

def test_tone_amplitude_is_the_peak():
    assert figures.tone_amplitude(tone(amplitude=0.05), CYCLES) == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("ratio, expected", [(0.5, -6.0206), (2.0, 6.0206), (0.70795, -3.0)])
def test_relative_gain(ratio, expected):
    dc = (np.full(200, 0.15), np.full(200, 0.15 * 0.999))
    record = (tone(amplitude=0.05), tone(amplitude=0.05 * 0.999 * ratio))
    assert figures.relative_gain_db(dc, record, CYCLES) == pytest.approx(expected, abs=1e-3)


def test_dc_gain_divides_out():
    record = (tone(amplitude=0.05), tone(amplitude=0.1))
    low = figures.relative_gain_db((np.full(200, 0.15), np.full(200, 0.15)), record, CYCLES)
    high = figures.relative_gain_db((np.full(200, 0.15), np.full(200, 0.3)), record, CYCLES)
    assert low - high == pytest.approx(6.0206, abs=1e-3)


def test_unsettled_dc_fails():
    moving = np.linspace(0.1, 0.15, 200)
    with pytest.raises(figures.FigureError):
        figures.dc_gain(np.full(200, 0.15), moving)


def test_negative_dc_gain_fails():
    record = (tone(amplitude=0.05), tone(amplitude=0.05))
    with pytest.raises(figures.FigureError):
        figures.relative_gain_db((np.full(200, 0.15), np.full(200, -0.15)), record, CYCLES)


# RECORD FILES

def test_record_is_read():
    inputs, outputs = figures.read_record(os.path.join(CASES, "model_record.txt"))
    assert len(inputs) == 4
    assert outputs[2] == pytest.approx(-0.0125)


@pytest.mark.parametrize("name", ["model_record_garbled.txt", "model_record_gap.txt",
                                  "model_record_header.txt", "model_record_empty.txt"])
def test_bad_record_fails(name):
    with pytest.raises(figures.FigureError):
        figures.read_record(os.path.join(CASES, name))


def test_missing_record_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_record(str(tmp_path / "none.txt"))
