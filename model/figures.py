import math
import os

import numpy as np

HARMONICS = range(2, 11)
MINIMUM_CYCLES = 8
RESOLUTION_DB = -80.0     # the record must resolve harmonics this far below the tone


class FigureError(Exception):
    pass


# RECORDS

def read_record(path):
    """Input and output columns of a record written by model/record_tb.sv, one row a clock."""
    if not os.path.isfile(path):
        raise FigureError(f"no record {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["clock", "input", "output"]:
            raise FigureError(f"{path}: header {' '.join(header)!r} is not 'clock input output'")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise FigureError(f"{path}:{number}: {len(fields)} columns, not 3")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number")
    if not rows:
        raise FigureError(f"{path}: no samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) != 1):
        raise FigureError(f"{path}: the clocks do not follow one another")
    return data[:, 1], data[:, 2]


# COHERENT TONES

def spectrum(samples, cycles):
    """Amplitudes of every bin of a record holding a whole number of tone cycles."""
    samples = np.asarray(samples, dtype=float)
    if cycles < MINIMUM_CYCLES or int(cycles) != cycles:
        raise FigureError(f"{cycles} tone cycles, need a whole number of at least {MINIMUM_CYCLES}")
    if len(samples) < 4 * cycles:
        raise FigureError(f"{len(samples)} samples for {cycles} cycles, need four a cycle")
    amplitudes = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    amplitudes[0] /= 2
    return amplitudes


def harmonic_bin(order, cycles, length):
    """Bin of a harmonic after aliasing about the sample rate."""
    folded = (order * cycles) % length
    return min(folded, length - folded)


def tone_amplitude(samples, cycles):
    return float(spectrum(samples, cycles)[int(cycles)])


def thd_db(samples, cycles, harmonics=HARMONICS, resolution_db=RESOLUTION_DB):
    """Total harmonic distortion of a coherent record, in dB of the fundamental.

    The distortion counts the harmonics given (the 2nd to the 10th). Everything outside DC, the
    fundamental and every harmonic up to the record's Nyquist bin is its floor; a floor above the
    resolution means the record is not coherent or not settled, and fails. Harmonics above the
    tenth, which a clipped tone has, are left out of both.
    """
    amplitudes = spectrum(samples, cycles)
    length = len(samples)
    cycles = int(cycles)
    fundamental = amplitudes[cycles]
    if not fundamental > 0:
        raise FigureError("no fundamental in the record")
    bins = {harmonic_bin(order, cycles, length) for order in harmonics} - {0, cycles}
    every = {harmonic_bin(order, cycles, length) for order in range(2, length // (2 * cycles) + 1)}
    floor = np.delete(amplitudes, sorted(bins | every | {0, cycles}))
    floor_db = 20 * math.log10(max(math.sqrt(np.sum(floor ** 2)), 1e-300) / fundamental)
    if floor_db > resolution_db:
        raise FigureError(f"the record's floor is {floor_db:.1f} dB, above {resolution_db:.0f} dB")
    distortion = math.sqrt(sum(amplitudes[index] ** 2 for index in bins))
    return 20 * math.log10(max(distortion, 1e-300 * fundamental) / fundamental)


def dc_gain(inputs, outputs, tolerance=1e-6):
    """Ratio of two settled DC levels; a record that still moves fails."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < MINIMUM_CYCLES:
        raise FigureError(f"{len(inputs)} samples of DC")
    level_in, level_out = inputs.mean(), outputs.mean()
    if level_in == 0:
        raise FigureError("the DC input is zero")
    if np.ptp(inputs) > tolerance * abs(level_in) or np.ptp(outputs) > tolerance * max(abs(level_out), 1e-3):
        raise FigureError("the DC record is not settled")
    return level_out / level_in


def relative_gain_db(dc_record, tone_record, cycles):
    """Gain at a tone relative to DC from a DC record and a coherent tone record of (input, output)."""
    gain_dc = dc_gain(*dc_record)
    if gain_dc <= 0:
        raise FigureError(f"DC gain {gain_dc:g} is not positive")
    inputs, outputs = tone_record
    tone_in = tone_amplitude(inputs, cycles)
    if not tone_in > 0:
        raise FigureError("no tone at the input")
    return 20 * math.log10(tone_amplitude(outputs, cycles) / tone_in / gain_dc)
