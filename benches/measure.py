#!/usr/bin/env python3
"""Figures of the whole-circuit benches and the comparator bench, from the waveforms a deck writes.

Run by signoff after a deck as `python3 benches/measure.py BENCH`; it reads
$SIGNOFF_DIR/waves and prints `name = value` lines. Any missing or garbled
input ends it with a non-zero exit and no figure.
"""
import math
import os
import re
import sys

import numpy as np

CLOCK_PERIOD = 1e-6
# V2 and the input are both final just before p2 falls, which is at each rising CLK edge.
SAMPLE_OFFSET = -10e-9


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_columns(path, error=MeasureError, least_rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name.

    A missing file, a short or garbled row, or fewer than least_rows rows raises `error`.
    """
    if not os.path.isfile(path):
        raise error(f"no file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise error(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise error(f"{path}:{number}: not a number")
    if len(header) < 2 or len(rows) < least_rows:
        raise error(f"{path}: no data")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def read_waves(path):
    """Columns of a transient's wrdata file, whose first column is a time that never runs back."""
    waves = read_columns(path)
    if next(iter(waves)) != "time":
        raise MeasureError(f"{path}: no time column")
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return waves


def column(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"no column {name}")


def clock_samples(time, value, start, stop, period=CLOCK_PERIOD, offset=SAMPLE_OFFSET):
    """Values at k*period + offset for every instant in [start, stop)."""
    first = math.ceil((start - offset) / period - 1e-9)
    last = math.ceil((stop - offset) / period - 1e-9)
    instants = np.arange(first, last) * period + offset
    if len(instants) == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    return instants, np.interp(instants, time, value)


# DISCRETE-TIME FIGURES

def edge_times(time, value, threshold, rising=True):
    """Crossing times of a threshold, by linear interpolation."""
    above = value > threshold
    if rising:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - value[where]) / (value[where + 1] - value[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def mean_period(edges, count=4):
    """Average period over the last `count` periods of a list of like edges."""
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} edges, need {count + 1} for {count} periods")
    return (edges[-1] - edges[-1 - count]) / count


def settling_time(instants, values, final, tolerance, start):
    """Time from `start` until the values stay within tolerance*|final| of final."""
    if final == 0 or tolerance <= 0:
        raise MeasureError("settling needs a non-zero final value and a positive tolerance")
    band = abs(final) * tolerance
    after = instants >= start
    outside = np.nonzero(after & (np.abs(values - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(values) - 1:
        raise MeasureError("still outside the band at the end of the window")
    return instants[outside[-1] + 1] - start


def parameter(path, name):
    """A .param value from a generated ngspice include."""
    if not os.path.isfile(path):
        raise MeasureError(f"no include {path}")
    text = open(path).read()
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise MeasureError(f"{path} has no {name}")
    return float(match.group(1))


# BENCHES

def differential(waves, positive, negative):
    return column(waves, positive) - column(waves, negative)


def filter_pole(counts):
    """Upper pole of the sampled biquad A*G z^-1 / (D(F+B) - (2DB + DF - AC) z^-1 + DB z^-2)."""
    a, b, c, d, f = (counts[name] for name in ("a", "b", "c", "d", "f"))
    roots = np.roots([d * (f + b), -(2 * d * b + d * f - a * c), d * b])
    upper = roots[np.argmax(roots.imag)]
    if upper.imag <= 0 or abs(upper) >= 1:
        raise MeasureError(f"the counts give poles {roots}, not a stable complex pair")
    return upper


def natural_response(instants, event, decay, angle):
    """Free response of a pole pair in clocks from the first sample after `event`, zero before it."""
    count = np.floor((instants - event) / CLOCK_PERIOD + 1e-9)
    envelope = np.where(count >= 0, np.exp(-decay * np.clip(count, 0, None)), 0.0)
    return [envelope * np.cos(angle * count), envelope * np.sin(angle * count)]


def linear_fit(columns, samples):
    """Least-squares coefficients of the columns and the rms of what they leave."""
    matrix = np.column_stack(columns)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise MeasureError("a column of the fit is zero over the window")
    coefficients = np.linalg.lstsq(matrix / scale, samples, rcond=None)[0] / scale
    return coefficients, math.sqrt(np.mean((samples - matrix @ coefficients) ** 2))


def pole_search(model, samples, pole, span=0.3, points=9, rounds=40):
    """Decay and angle per clock of the pole pair whose model leaves the least residual.

    With the pole pair given, the model is linear, so only the pair is searched: a grid of
    +-span about the start, halved about its best point each round.
    """
    decay, angle = -math.log(abs(pole)), float(np.angle(pole))
    steps = np.linspace(-1, 1, points)
    half_decay, half_angle = span * decay, span * angle
    for _ in range(rounds):
        trials = [(decay + half_decay * i, angle + half_angle * j) for i in steps for j in steps]
        misfits = [linear_fit(model(*trial), samples)[1] for trial in trials]
        decay, angle = trials[int(np.argmin(misfits))]
        half_decay /= 2
        half_angle /= 2
    return decay, angle


def check_misfit(what, misfit, samples):
    size = math.sqrt(np.mean(samples ** 2))
    if not misfit <= GAIN_MISFIT * size:
        raise MeasureError(f"the {what} fit leaves {1e3 * misfit:.3g} mV rms of {1e3 * size:.3g} mV")


def gain_figures(waves, timing, pole):
    """DC gain, output offset and the 20 kHz gain relative to DC, from a DC step under a tone.

    The output samples are fitted with the input's DC part, a constant, the tone, and the natural
    response of the filter from the wake and from the step. The step between DC levels of opposite
    sign separates the gain from the offset.
    """
    time = waves["time"]
    output = differential(waves, "outp", "outn")
    source = differential(waves, "inp", "inn")
    instants, out_samples = clock_samples(time, output, *timing["window"])
    _, in_samples = clock_samples(time, source, *timing["window"])

    # DC part of the input
    phase = 2 * math.pi * timing["frequency"] * instants
    tone = [np.cos(phase), np.sin(phase)]
    constant = np.ones_like(instants)
    step = (instants >= timing["step"]).astype(float)
    fit, misfit = linear_fit([constant, step] + tone, in_samples)
    check_misfit("input", misfit, in_samples)
    before, after = fit[0], fit[0] + fit[1]
    if not before * after < 0:
        raise MeasureError(f"the input holds {before:.4g} and {after:.4g} V, "
                           "not two DC levels of opposite sign")
    level = fit[0] + fit[1] * step
    in_tone = math.hypot(fit[2], fit[3])

    # Output model and pole pair
    def model(decay, angle):
        return ([level, constant] + tone
                + natural_response(instants, timing["wake"], decay, angle)
                + natural_response(instants, timing["step"], decay, angle))

    decay, angle = pole_search(model, out_samples, pole)
    fit, misfit = linear_fit(model(decay, angle), out_samples)
    check_misfit("output", misfit, out_samples)
    dc_gain = fit[0]
    if dc_gain <= 0:
        raise MeasureError(f"DC gain {dc_gain:g} is not positive")
    tone_gain = math.hypot(fit[2], fit[3]) / in_tone
    return {
        "dc_db": 20 * math.log10(dc_gain),
        "offset_mv": 1e3 * fit[1],
        "rel_20k_db": 20 * math.log10(tone_gain / dc_gain),
    }


def settling_residue(waves, window, positive="xdut.v1p", negative="xdut.v1n"):
    """OTA1's settling left at the end of its transfer phase, as a fraction of that phase's step.

    The transfer (p1) ends as CLK falls; in the next p2 only D hangs on OTA1's virtual ground,
    so by the end of p2 V1 has settled what was left. Both are compared with the step that
    V1 took from the end of the previous p2.
    """
    time = waves["time"]
    v1 = differential(waves, positive, negative)
    start, stop = window
    clocks = np.arange(math.ceil(start / CLOCK_PERIOD), math.floor(stop / CLOCK_PERIOD)) * CLOCK_PERIOD
    if len(clocks) < 10:
        raise MeasureError(f"{len(clocks)} clocks in the residue window")
    if clocks[0] - 10e-9 < time[0] or clocks[-1] + CLOCK_PERIOD - 10e-9 > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    before = np.interp(clocks - 10e-9, time, v1)
    transfer = np.interp(clocks + 0.5 * CLOCK_PERIOD - 1e-9, time, v1)
    settled = np.interp(clocks + CLOCK_PERIOD - 10e-9, time, v1)
    step = transfer - before
    residue = settled - transfer
    step_rms = math.sqrt(np.mean(step ** 2))
    if step_rms < 1e-6:
        raise MeasureError("V1 does not move in the residue window")
    return {"residue_pct": 100 * math.sqrt(np.mean(residue ** 2)) / step_rms}


def selftest_figures(waves, formula_hz, start):
    """OSC frequency over the last up to four whole periods after `start`, from alternate edges.

    An oscillation that stops early or never starts is a result, not a broken record, so it
    gives fewer periods, and without a whole period no frequency.
    """
    time = waves["time"]
    osc = column(waves, "osc")
    swing = osc.max() - osc.min()
    edges = np.array([])
    if swing >= 0.5:
        threshold = osc.min() + swing / 2
        edges = np.sort(np.concatenate([edge_times(time, osc, threshold, rising=True),
                                        edge_times(time, osc, threshold, rising=False)]))
        edges = edges[edges >= start]
    periods = min(4, max(len(edges) - 1, 0) // 2)
    figures = {"periods": periods}
    if periods:
        period = 2 * mean_period(edges, 2 * periods)
        figures.update({
            "fosc_khz": 1e-3 / period,
            "period_clocks": period / CLOCK_PERIOD,
            "fosc_err_pct": 100 * (1 / period - formula_hz) / formula_hz,
        })
    return figures


def selftest_result(waves):
    """The controller's verdict at the end of the run: pass only with DONE and PASS both high."""
    time = waves["time"]
    done = column(waves, "done")
    verdict = column(waves, "pass")
    high = 0.5 * max(done.max(), verdict.max(), 0.5)
    figures = {"pass": 1.0 if done[-1] > high and verdict[-1] > high else 0.0}
    rises = edge_times(time, done, high, rising=True)
    if len(rises):
        figures["done_us"] = 1e6 * rises[0]
    return figures


def read_log(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"no run log {path}")
    return open(path).read()


def loop_sign(log_text, weight, polarity):
    """Signs of the V1 step and of the sense step after a relay step that follows a decision of 1.

    The calculator's polarity says which way that step moves V1; the netlist must agree
    (`calculator_agrees` = 1), and the sense must move the way of the decision (`sense_sign` = 1),
    or the loop locks at half the clock. Wrong signs are figures for the rows to judge, not errors.
    """
    values = {}
    for name in ("v1_step_mv", "v2_step_mv", "relay_before", "relay_after"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE)
        if not match:
            raise MeasureError(f"no {name} in the run log")
        values[name] = float(match.group(1))
    if not values["relay_before"] < 0.5 * values["relay_after"]:
        raise MeasureError("the relay did not step from low to high on the forced decision")
    sense_step = values["v1_step_mv"] + weight * values["v2_step_mv"]
    if abs(values["v1_step_mv"]) < 1.0:
        raise MeasureError("V1 does not step with the relay")
    v1_sign = 1 if values["v1_step_mv"] > 0 else -1
    sense_sign = 1 if sense_step > 0 else -1
    return {"v1_sign": v1_sign, "sense_sign": sense_sign,
            "calculator_agrees": 1 if v1_sign == polarity else 0, "sense_step_mv": sense_step}


def wakeup_figures(waves, cases):
    time = waves["time"]
    output = differential(waves, "outp", "outn")
    figures = {}
    for name, (wake, final_start, final_stop) in cases.items():
        _, final = clock_samples(time, output, final_start, final_stop)
        instants, values = clock_samples(time, output, wake, final_stop)
        figures[f"t_{name}_us"] = 1e6 * settling_time(instants, values, final.mean(), 0.01, wake)
    figures["t_us"] = max(figures.values())
    return figures


def comparator_decisions(waves, start, stop):
    """Sense in mV at the end of each p2 and the decision latched from it, for clocks in [start, stop)."""
    time = waves["time"]
    sense = column(waves, "sense")
    dec = column(waves, "dec")
    swing = dec.max() - dec.min()
    if swing < 0.5:
        raise MeasureError(f"dec swings {swing:.3f} V, no decisions")
    # The clock that starts at t senses until t + 1 us, decides there and must hold dec until
    # the next strobe, because the relay samples it as p2 rises.
    strobes = np.arange(round(start / CLOCK_PERIOD), round(stop / CLOCK_PERIOD)) * CLOCK_PERIOD + CLOCK_PERIOD
    if len(strobes) == 0 or strobes[0] + SAMPLE_OFFSET < time[0] or strobes[-1] + CLOCK_PERIOD > time[-1]:
        raise MeasureError(f"clocks {start:g} to {stop:g} s are not inside the run")
    senses = np.interp(strobes + SAMPLE_OFFSET, time, sense)
    threshold = dec.min() + swing / 2
    latched = np.interp(strobes + COMPARATOR_DECISION_DELAY, time, dec) > threshold
    held = np.interp(strobes + CLOCK_PERIOD + 2 * SAMPLE_OFFSET, time, dec) > threshold
    moved = np.flatnonzero(latched != held)
    if len(moved):
        raise MeasureError(f"dec changed between strobes after {len(moved)} decisions")
    return senses, latched


def decision_step(decisions, rising, what):
    """First and last index of the change of the decision sequence, allowing a few undecided clocks."""
    final = np.flatnonzero(decisions == rising)
    other = np.flatnonzero(decisions != rising)
    if len(final) == 0 or len(other) == 0 or decisions[0] == rising or decisions[-1] != rising:
        raise MeasureError(f"{what}: decisions {''.join('1' if d else '0' for d in decisions)} "
                           f"do not go from {int(not rising)} to {int(rising)}")
    first, last = int(final[0]), int(other[-1])
    if last - first > COMPARATOR_UNDECIDED_CLOCKS:
        raise MeasureError(f"{what}: decisions {''.join('1' if d else '0' for d in decisions)} "
                           f"change back and forth over {last - first + 1} clocks")
    return first, last


def comparator_figures(waves, timing):
    """Trim flip codes against a fixed sense, trip points of three fixed codes, LSB and range."""
    figures = {}
    for name, (start, stop, rising) in timing["count"].items():
        _, decisions = comparator_decisions(waves, start, stop)
        _, last = decision_step(decisions, rising, f"count {name}")
        figures[f"flip_code_{name}"] = last + 1
    trips = {}
    undecided = 0.0
    for name, (start, stop) in timing["fixed"].items():
        senses, decisions = comparator_decisions(waves, start, stop)
        if np.any(np.diff(senses) <= 0):
            raise MeasureError(f"code {name}: the sense does not rise")
        first, last = decision_step(decisions, True, f"code {name}")
        trips[name] = (senses[first] + senses[last]) / 2
        undecided = max(undecided, senses[last] - senses[first])
        figures[f"trip_{name}_mv"] = trips[name]
    full_scale = timing["full_scale"]
    figures["lsb_mv"] = (trips["minus"] - trips["plus"]) / (2 * full_scale)
    figures["range_mv"] = min(trips["zero"] - trips["plus"], trips["minus"] - trips["zero"])
    figures["undecided_mv"] = undecided
    return figures

# The deck wakes the filter at 2 us and steps the DC level from +0.15 to -0.15 V at 46.75 us,
# between two samples, under a 20 kHz tone. The fit models the natural response from the wake,
# so its window opens at 15 us, once the bias and the common-mode loops have started.
GAIN_TIMING = {
    "window": (15e-6, 65e-6),
    "wake": 2e-6,
    "step": 46.75e-6,
    "frequency": 20e3,
    "residue_window": (50e-6, 65e-6),
}
# A misfit of 0.05 % of the signal, 0.0043 dB, is a twenty-third of the DC gain limit. A record
# that leaves more holds something the model lacks, so its figures are not trusted. Over these 50
# samples the pole search absorbs part of what the model lacks (a 1 mV harmonic at 60 kHz leaves
# 0.19 %), so the bar sits well below that; the whole-circuit records leave at most 0.0014 %.
GAIN_MISFIT = 0.0005
SELFTEST_START = 10e-6
# Clock numbers of the comparator deck: codes count +0 to +31 and -0 to -31 at a sense of
# -7.25 and +7.25 mV, then codes 0, +31 and -31 each see a sense ramp of 0.15 mV a clock.
COMPARATOR_TIMING = {
    "count": {"pos": (5e-6, 37e-6, True), "neg": (37e-6, 69e-6, False)},
    "fixed": {"zero": (69e-6, 110e-6), "plus": (110e-6, 150e-6), "minus": (150e-6, 190e-6)},
    "full_scale": 31,
}
COMPARATOR_DECISION_DELAY = 300e-9
# Near its trip point a comparator may decide both ways for a clock or two.
COMPARATOR_UNDECIDED_CLOCKS = 3
WAKEUP_CASES = {
    "powerup": (2e-6, 70e-6, 80e-6),
    "duty": (86e-6, 160e-6, 170e-6),
}


def main(argv):
    benches = ("gain", "selftest", "wakeup", "comparator", "loopsign")
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: measure.py {'|'.join(benches)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    include = os.path.join(root, "benches", "ratios.inc")
    try:
        if argv[1] != "loopsign":
            waves = read_waves(os.path.join(folder, "waves"))
        if argv[1] == "loopsign":
            figures = loop_sign(read_log(folder), parameter(include, "sense_weight"),
                                int(parameter(include, "relay_polarity")))
        elif argv[1] == "gain":
            counts = {name: parameter(include, f"units_{name}") for name in ("a", "b", "c", "d", "f")}
            figures = gain_figures(waves, GAIN_TIMING, filter_pole(counts))
            figures.update(settling_residue(waves, GAIN_TIMING["residue_window"]))
        elif argv[1] == "selftest":
            formula = parameter(include, "formula_freq_hz")
            figures = selftest_result(waves)
            figures.update(selftest_figures(waves, formula, SELFTEST_START))
        elif argv[1] == "wakeup":
            figures = wakeup_figures(waves, WAKEUP_CASES)
        else:
            figures = comparator_figures(waves, COMPARATOR_TIMING)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
