#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

# DRAWN RATIOS
NAMES = ("A", "B", "C", "D", "F", "G")
DRAWN = {"A": 4, "B": 32, "C": 4, "D": 30, "F": 6, "G": 4}   # units of 100 fF
UNIT_FF = 100.0
CLOCK_HZ = 1.0e6
RELAY_V = 0.55            # differential relay amplitude Vr
SWING_V = 0.4             # differential OTA swing, 0.2 V a side
NETLIST_POLARITY = 1      # a relay step after a decision of 1 moves V1 up, as the loop-sign deck shows

# SPECIFICATION WINDOWS
GAIN_20K_DB = -3.0
GAIN_20K_TOLERANCE_DB = 0.35
GAIN_MARGIN_DB = 0.05     # unit-rounding share of the gain budget
FREQ_TOLERANCE = 0.03
PERIODS_COUNTED = 4

# SENSE AND TRIM
SENSE_UNITS = (7, 1)      # Cs1 on V1 and Cs2 on V2, 100 fF units
TRIM_LSB_V = 0.5e-3       # referred to V1, differential
TRIM_LSB_LIMIT_V = 0.55e-3
TRIM_BITS = 5             # magnitude bits, plus the sign
COMPARATOR_NOISE_V = 0.2e-3   # rms at V1, an estimate: sampled kT/C on the sense plates and the preamplifier
OTA_OFFSET_SIGMA_V = 0.9e-3   # input offset of each OTA

# CONTROLLER
HOLD_CLOCKS = 40
BIT_CLOCKS = 2
TIMEOUT_CLOCKS = 250      # after the reversal
DONE_LIMIT_CLOCKS = 300   # from en
SEEDS = 300
TABLE_SEEDS = 100         # for the hold and weight tables
UNIT_CANDIDATES = ((5, 1), (6, 1), (7, 1), (8, 1), (13, 2), (15, 2), (20, 3))
STEADY_CLOCKS = 600       # loop run on past the verdict, for the settled frequency

# SWEEP RANGES
RELAY_EDGES = ("p1(n+1)", "p2(n+1)", "p1(n+2)", "p2(n+2)", "p1(n+3)")
WEIGHT_SPREAD = 0.15
WEIGHT_TOLERANCE = 0.05   # capacitor ratio plus comparator input parasitics
LOSSES = (0.0, 0.005, 0.01, 0.015, 0.02)
OFFSET_STEP = 0.0005
OFFSET_LIMIT = 0.01
SETTLE_CLOCKS = 700
RUN_CLOCKS = 1400


# INPUT CHECKS

def check_counts(counts, signed=False):
    """Return the six branch values as floats, or raise ValueError."""
    if not isinstance(counts, dict):
        raise ValueError("counts must be a dict of %s" % ", ".join(NAMES))
    unknown = sorted(set(counts) - set(NAMES))
    if unknown:
        raise ValueError("unknown count name(s): %s" % ", ".join(map(str, unknown)))
    missing = [name for name in NAMES if name not in counts]
    if missing:
        raise ValueError("missing count(s): %s" % ", ".join(missing))
    values = {}
    for name in NAMES:
        try:
            value = float(counts[name])
        except (TypeError, ValueError):
            raise ValueError("count %s is not a number: %r" % (name, counts[name]))
        if not math.isfinite(value) or value == 0.0 or (value < 0.0 and not signed):
            raise ValueError("count %s must be positive, got %r" % (name, counts[name]))
        values[name] = value
    return values


def parse_counts(text):
    """Parse 'A=4,B=32,...'; names left out keep their drawn value."""
    counts = dict(DRAWN)
    for item in text.split(","):
        item = item.strip()
        if not item:
            continue
        name, equals, value = item.partition("=")
        if not equals:
            raise ValueError("expected NAME=VALUE, got %r" % item)
        name = name.strip().upper()
        if name not in NAMES:
            raise ValueError("unknown count name: %s" % name)
        try:
            counts[name] = float(value)
        except ValueError:
            raise ValueError("count %s is not a number: %r" % (name, value))
    check_counts(counts)
    return counts


# IDEAL FILTER

def transfer(counts, freq_hz, clock_hz=CLOCK_HZ):
    """Complex V2/Vin of the LP3 biquad. Signed values model a branch of the wrong polarity."""
    k = check_counts(counts, signed=True)
    z1 = np.exp(-2j * np.pi * np.asarray(freq_hz, dtype=float) / clock_hz)
    a, b, c, d, f, g = (k[name] for name in NAMES)
    denominator = d * (f + b) - (2 * d * b + d * f - a * c) * z1 + d * b * z1 ** 2
    return a * g * z1 / denominator


def gain_db(counts, freq_hz, clock_hz=CLOCK_HZ):
    return float(20 * np.log10(abs(transfer(counts, freq_hz, clock_hz))))


def relative_gain_db(counts, freq_hz, clock_hz=CLOCK_HZ):
    return gain_db(counts, freq_hz, clock_hz) - gain_db(counts, 0.0, clock_hz)


def first_integrator_peak(counts, clock_hz=CLOCK_HZ, points=2001):
    """Largest |V1/Vin| up to half the clock, and where it occurs."""
    k = check_counts(counts)
    freq = np.linspace(0.0, clock_hz / 2, points)
    z1 = np.exp(-2j * np.pi * freq / clock_hz)
    ratio = np.abs((k["B"] + k["F"] - k["B"] * z1) / k["A"] * transfer(counts, freq, clock_hz))
    return float(ratio.max()), float(freq[ratio.argmax()])


def formula_period(counts):
    """Oscillation period in clocks from (1/T) arccos(1 - AC/(2D(B+F)))."""
    k = check_counts(counts)
    argument = 1 - k["A"] * k["C"] / (2 * k["D"] * (k["B"] + k["F"]))
    if argument <= -1:
        raise ValueError("no real oscillation frequency for these counts")
    return 2 * math.pi / math.acos(argument)


def search_candidates(integrator_range=range(20, 61), input_range=range(3, 7),
                      damping_range=range(3, 13), period_slack=0.05):
    """Unit-count sets with A = C = G, an odd formula period and the 20 kHz gain within margin."""
    found = []
    for a in input_range:
        for b in integrator_range:
            for d in integrator_range:
                for f in damping_range:
                    counts = {"A": a, "B": b, "C": a, "D": d, "F": f, "G": a}
                    period = formula_period(counts)
                    nearest_odd = 2 * round((period - 1) / 2) + 1
                    if abs(period - nearest_odd) > period_slack:
                        continue
                    gain = relative_gain_db(counts, 20e3)
                    if abs(gain - GAIN_20K_DB) > GAIN_MARGIN_DB:
                        continue
                    units = 2 * a + b + d + f + a
                    found.append((units, abs(gain - GAIN_20K_DB), counts, period, gain))
    found.sort(key=lambda row: (row[0], row[1]))
    return [(counts, period, gain, units) for units, _, counts, period, gain in found]


# SELF-TEST RELAY LOOP

def simulate(counts=None, weight=1.0 / 7, edge=1, loss=0.0, offset=0.0, clocks=RUN_CLOCKS,
             polarity=NETLIST_POLARITY, flip_at=None, kick=True, rest_decision=1, entry=None,
             peak_from=SETTLE_CLOCKS):
    """Relay loop in half clocks, voltages in units of Vr, sense s = V1 + weight V2.

    The relay follows the decision taken at the end of p2(n) and moves `edge` half clocks after
    p1(n+1) starts. Through the held G a relay step moves V1 at once by G/D times the step, the
    way of the decision (polarity 1, the netlist) or against it (polarity -1). With
    entry = (input, clock, phase, r0) the filter runs on input(n) until TEST rises at p1
    (phase 0) or p2 (phase 1) of that clock, otherwise it starts from reset.
    """
    k = check_counts(DRAWN if counts is None else counts)
    if edge not in range(len(RELAY_EDGES)):
        raise ValueError("relay edge must be 0..%d" % (len(RELAY_EDGES) - 1))
    if polarity not in (1, -1):
        raise ValueError("polarity must be 1 or -1")
    a, b, c, d, f, g = (k[name] for name in NAMES)
    direct = polarity * g / d
    keep = 1.0 - loss
    v1 = v2 = 0.0
    start = 0
    scheduled = {}

    # Normal filtering before TEST
    if entry is not None:
        source, start, phase, r0 = entry
        held = 0.0
        for n in range(start + phase):
            v1 = keep * v1 + (c * v2 - g * held) / d
            held = source(n)
            if n < start:
                v2 = (keep * b * v2 - a * v1) / (b + f)

        # G is held onto the virtual ground, so its input charge and the relay step land on D at once
        relay = r0
        v1 += direct * relay - g / d * held
        first_half = 2 * start + phase
    else:
        relay = rest_decision
        first_half = 0
        if kick:
            scheduled[edge % 2] = -relay

    decisions = np.zeros(clocks, dtype=int)
    peak_v1 = peak_v2 = peak_sense = 0.0
    previous = rest_decision
    settled = start + peak_from
    for n in range(start, start + clocks):
        for half in (0, 1):
            index = 2 * n + half
            if index < first_half:
                continue
            if index in scheduled:
                new = scheduled.pop(index)
                v1 += direct * (new - relay)
                relay = new
            if half == 0:
                v1 = keep * v1 + c * v2 / d
            else:
                v2 = (keep * b * v2 - a * v1) / (b + f)
            sense = v1 + weight * v2 + offset
            if n >= settled and index >= first_half:
                peak_v1 = max(peak_v1, abs(v1))
                peak_v2 = max(peak_v2, abs(v2))
                peak_sense = max(peak_sense, abs(sense - offset))
        decision = 1 if sense > 0 else (-1 if sense < 0 else previous)
        if flip_at is not None and n - start == flip_at:
            decision = -decision
        previous = decision
        decisions[n - start] = decision
        scheduled[2 * (n + 1) + edge] = decision
    return {"decisions": decisions, "peak_v1": peak_v1, "peak_v2": peak_v2,
            "peak_sense": peak_sense}


def four_period_counts(decisions, settle=SETTLE_CLOCKS):
    """Clock counts across four periods of the decision, one per rising edge after settling."""
    decisions = np.asarray(decisions)
    rises = np.flatnonzero((decisions[1:] > 0) & (decisions[:-1] < 0)) + 1
    rises = rises[rises >= settle]
    if len(rises) <= PERIODS_COUNTED:
        return np.array([], dtype=int)
    return rises[PERIODS_COUNTED:] - rises[:-PERIODS_COUNTED]


def count_span(decisions, settle=SETTLE_CLOCKS):
    """Lowest and highest four-period count after settling, or None if the loop is stuck."""
    counts = four_period_counts(decisions, settle)
    if len(counts) == 0:
        return None
    return int(counts.min()), int(counts.max())


def frequency_error_pct(count, period):
    return 100.0 * (PERIODS_COUNTED * period / count - 1.0)


def count_window(period):
    """Four-period counts inside the frequency window around the formula."""
    low = math.ceil(PERIODS_COUNTED * period / (1 + FREQ_TOLERANCE))
    high = math.floor(PERIODS_COUNTED * period / (1 - FREQ_TOLERANCE))
    return low, high


def inside(span, window):
    return span is not None and window[0] <= span[0] and span[1] <= window[1]


def widest(span_list):
    """Union of spans, None if any case is stuck."""
    if any(span is None for span in span_list):
        return None
    return min(span[0] for span in span_list), max(span[1] for span in span_list)


# SWEEPS

def offsets_up_to(limit):
    steps = int(round(limit / OFFSET_STEP))
    levels = [OFFSET_STEP * i for i in range(steps + 1)]
    return sorted(set(levels + [-level for level in levels]))


def corner_spans(counts, weight, edge, offset_budget, losses=LOSSES):
    return [count_span(simulate(counts, weight, edge, loss, offset)["decisions"])
            for loss in losses for offset in offsets_up_to(offset_budget)]


def offset_budget(counts, weight, edge, window, spread=0.0):
    """Largest DC error (in Vr) for which every loss and weight within spread stays in the window."""
    weights = sorted({weight, weight * (1 - spread), weight * (1 + spread)})
    budget = -OFFSET_STEP
    for level in offsets_up_to(OFFSET_LIMIT):
        if level < 0:
            continue
        for trial in weights:
            for loss in LOSSES:
                for offset in {level, -level}:
                    span = count_span(simulate(counts, trial, edge, loss, offset)["decisions"])
                    if not inside(span, window):
                        return budget
        budget = level
    return budget


def choose_weight(counts, edge, window, candidates=None, spread=WEIGHT_TOLERANCE):
    """The weight with the largest DC-error budget, from the middle of the best run."""
    if candidates is None:
        candidates = [0.01 * i for i in range(4, 41)]
    scores = [offset_budget(counts, trial, edge, window, spread) for trial in candidates]
    best = max(scores)
    runs, current = [], []
    for trial, score in zip(candidates, scores):
        if score == best:
            current.append(trial)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    longest = max(runs, key=len)
    return longest[len(longest) // 2], best, list(zip(candidates, scores))


def flip_spans(counts, weight, edge, period):
    """Four-period counts after one wrong decision at each clock of a period."""
    base = SETTLE_CLOCKS
    return [count_span(simulate(counts, weight, edge, clocks=RUN_CLOCKS + base,
                                flip_at=base + position)["decisions"], settle=2 * base)
            for position in range(int(math.ceil(period)))]


def tone(amplitude, freq_hz):
    return lambda n: amplitude * math.sin(2 * math.pi * freq_hz * n / CLOCK_HZ)


def level(value):
    return lambda n: value


def entry_runs(counts, weight, edge, period, offset=0.0, loss=0.0, amplitude=0.7):
    """TEST raised at every phase of one period, from a 20 kHz tone and from DC (input in Vr)."""
    inputs = {"tone": tone(amplitude, 20e3), "dc": level(amplitude)}
    runs = {}
    for name, source in inputs.items():
        for r0 in (1, -1):
            for clock in range(100, 100 + int(math.ceil(period))):
                for phase in (0, 1):
                    runs[(name, r0, clock, phase)] = simulate(
                        counts, weight, edge, loss, offset, entry=(source, clock, phase, r0),
                        peak_from=0)
    return runs


def start_spans(counts, weight, edge, offset, kick):
    return [count_span(simulate(counts, weight, edge, offset=sign * offset, kick=kick,
                                rest_decision=rest)["decisions"])
            for sign in (1, -1) for rest in (1, -1)]


def settle_periods(decisions, window):
    """Four-period windows, from the first rising edge, that fall outside the band."""
    windows = four_period_counts(decisions, settle=0)
    bad = np.flatnonzero((windows < window[0]) | (windows > window[1]))
    return len(windows) if len(windows) == 0 else (0 if len(bad) == 0 else int(bad[-1]) + 1)


def verdict_clock(decisions, skipped):
    """Clock at which the counter ends after skipping rising edges and counting four periods."""
    decisions = np.asarray(decisions)
    rises = np.flatnonzero((decisions[1:] > 0) & (decisions[:-1] < 0)) + 1
    if len(rises) <= skipped + PERIODS_COUNTED:
        return None
    return int(rises[skipped + PERIODS_COUNTED])


def locking_range(values, spans, window):
    """Lowest and highest value around the first (nominal) one whose span stays in the window."""
    good = [inside(span, window) for span in spans]
    if not good[0]:
        return None
    order = sorted(range(len(values)), key=lambda i: values[i])
    position = order.index(0)
    low = high = position
    while low > 0 and good[order[low - 1]]:
        low -= 1
    while high < len(order) - 1 and good[order[high + 1]]:
        high += 1
    return values[order[low]], values[order[high]]


def choose_band(working, faults, window):
    """Count band that holds every working span and drops as many fault spans as it can.

    Each edge sits halfway between the working extreme and the nearest fault beyond it,
    clipped to the window.
    """
    low, high = window
    if working is None or working[0] < low or working[1] > high:
        raise ValueError("working counts %r fall outside the window %r" % (working, window))
    for span in faults:
        if span is None:
            continue
        if span[1] < working[0]:
            low = max(low, (span[1] + working[0] + 1) // 2)
        if span[0] > working[1]:
            high = min(high, (span[0] + working[1]) // 2)
    return low, high


def fault_counts(counts, name, step):
    faulty = dict(counts)
    faulty[name] = counts[name] + step
    return faulty


# SELF-TEST SEQUENCE

def sense_weight(units=SENSE_UNITS):
    cs1, cs2 = units
    if cs1 < 1 or cs2 < 1 or int(cs1) != cs1 or int(cs2) != cs2:
        raise ValueError("sense capacitors must be whole units of at least one, got %r" % (units,))
    return cs2 / cs1


class Controller:
    """The self-test controller clock by clock, as rtl/controller.sv; step() is one falling
    edge with en high, osc is 1 for a positive decision.

    reference is the osc level the count compares with at the reversal: 0 starts the count at
    the loop's first crossing (the RTL), 1 at the reversal's own change of osc.
    """

    def __init__(self, hold=HOLD_CLOCKS, bit_clocks=BIT_CLOCKS, band=(206, 218),
                 timeout=TIMEOUT_CLOCKS, reference=0):
        if hold < 1 or bit_clocks < 1 or not 1 <= timeout <= 256:
            raise ValueError("hold and bit clocks must be at least 1, time-out 1 to 256")
        self.hold, self.bit_clocks, self.band, self.timeout = hold, bit_clocks, band, timeout
        self.reference = reference
        self.state = "hold"
        self.timer = 0
        self.negative = 0
        self.magnitude = 0
        self.probe = 0
        self.previous = 0
        self.started = False
        self.edges = 0
        self.count = 0
        self.run = self.done = self.passed = False
        self.measured = None      # four-period count, once the eighth edge is in

    def trim(self):
        return -self.magnitude if self.negative else self.magnitude

    def step(self, osc):
        if self.state == "hold":
            if self.timer == self.hold - 1:
                self.negative = osc
                self.magnitude = self.probe = 1 << (TRIM_BITS - 1)
                self.timer = 0
                self.state = "search"
            else:
                self.timer += 1
        elif self.state == "search":
            if self.timer == self.bit_clocks - 1:
                if osc != self.negative:
                    self.magnitude &= ~self.probe
                self.magnitude |= self.probe >> 1
                last = self.probe == 1
                self.probe >>= 1
                self.timer = 0
                if last:
                    self.previous = self.reference
                    self.run = True
                    self.state = "count"
            else:
                self.timer += 1
        elif self.state == "count":
            edge = osc != self.previous
            next_count = self.count + 1
            timed_out = self.timer == self.timeout - 1
            started, edges = self.started, self.edges
            self.timer = (self.timer + 1) % 256
            self.previous = osc
            if started:
                self.count = next_count % 256
                if edge:
                    self.edges = (edges + 1) % 8
            elif edge:
                self.started = True
            if started and edge and edges == 7:
                self.done = True
                self.passed = self.band[0] <= next_count <= self.band[1]
                self.measured = next_count
                self.state = "finished"
            elif (started and next_count > self.band[1]) or timed_out:
                self.done = True
                self.state = "finished"


def sense_dc(counts, weight, loss, vos1, vos2):
    """Settled sense with the relay held, from the OTA offsets (all in Vr)."""
    k = check_counts(counts)
    a, b, c, d, f = (k[name] for name in ("A", "B", "C", "D", "F"))
    keep = 1.0 - loss
    matrix = np.array([[(1 - keep) * d, -c], [a, b + f - keep * b]])
    v1, v2 = np.linalg.solve(matrix, [c * vos1, (a + f) * vos2])
    return v1 + weight * v2


def offset_sigma(counts, weight, sigma=OTA_OFFSET_SIGMA_V):
    """Sense offset sigma from (F/A - w) Vos1 + ((A+F)/A) Vos2."""
    k = check_counts(counts)
    a, f = k["A"], k["F"]
    return sigma * math.hypot(f / a - weight, (a + f) / a)


def sequence(counts=None, weight=None, loss=0.0, vos1=0.0, vos2=0.0, noise=0.0, rng=None,
             hold=HOLD_CLOCKS, bit_clocks=BIT_CLOCKS, band=None, lsb=TRIM_LSB_V / RELAY_V,
             polarity=1, clocks=DONE_LIMIT_CLOCKS + 100, reference=0, timeout=TIMEOUT_CLOCKS,
             steady=0):
    """Reset release, hold, trim search, reversal and count, with the controller deciding.

    Voltages are in Vr. The OTA offsets vos1 and vos2 enter the charge equations, so the sense
    settles from the reset state towards (F/A - w) vos1 + ((A+F)/A) vos2 during the hold.
    Clock m holds the controller's m-th falling edge with en high, between p1(m) and p2(m).
    With steady > 0 the loop runs that many clocks past the verdict, and the four-period counts
    over them are returned as the settled span.
    """
    counts = DRAWN if counts is None else counts
    k = check_counts(counts)
    a, b, c, d, f, g = (k[name] for name in NAMES)
    weight = sense_weight() if weight is None else weight
    band = count_window(formula_period(counts)) if band is None else band
    if noise > 0.0 and rng is None:
        raise ValueError("comparator noise needs a seeded generator")
    direct = polarity * g / d
    keep = 1.0 - loss
    controller = Controller(hold, bit_clocks, band, timeout, reference)
    v1 = v2 = 0.0
    relay = 1
    scheduled = {}
    decisions = []
    running = False
    done_clock = None
    held = None
    end = clocks
    for m in range(clocks + steady):
        if m >= end:
            break

        # p1
        if 2 * m in scheduled:
            new = scheduled.pop(2 * m)
            v1 += direct * (new - relay)
            relay = new
        v1 = keep * v1 + c * (v2 + vos1) / d

        # Falling edge
        if m >= 1 and not controller.done:
            controller.step(1 if decisions[-1] > 0 else 0)
            if controller.run and not running:
                running = True
                scheduled[2 * m + 1] = -relay
            if controller.done:
                done_clock = m
                end = m + steady
                if not steady:
                    break

        # p2
        if 2 * m + 1 in scheduled:
            new = scheduled.pop(2 * m + 1)
            v1 += direct * (new - relay)
            relay = new
        v2 = (keep * b * v2 - a * (v1 - vos2) + f * vos2) / (b + f)
        sense = v1 + weight * v2 + controller.trim() * lsb
        if noise > 0.0:
            sense += noise * rng.standard_normal()
        if m == hold + TRIM_BITS * bit_clocks - 1:
            held = v1 + weight * v2
        decision = 1 if sense > 0 else -1
        decisions.append(decision)
        if running:
            scheduled[2 * (m + 1) + 1] = decision
    offset = sense_dc(counts, weight, loss, vos1, vos2)
    settled = None
    if steady and done_clock is not None:
        settled = count_span(decisions, settle=done_clock)
    return {"done": controller.done, "pass": controller.passed, "clock": done_clock,
            "count": controller.measured, "settled": settled, "held": held,
            "trim": controller.trim(), "offset": offset, "residue": offset + controller.trim() * lsb,
            "decisions": np.array(decisions)}


def offset_seeds(seeds=SEEDS, sigma=OTA_OFFSET_SIGMA_V / RELAY_V):
    """OTA offset pairs (in Vr), one fixed seed each."""
    return [tuple(np.random.default_rng(seed).normal(0.0, sigma, 2)) for seed in range(seeds)]


def trim_sweep(counts=None, weight=None, seeds=SEEDS, losses=(0.0, 0.005, 0.01, 0.015, 0.02),
               spread=WEIGHT_TOLERANCE, noise=COMPARATOR_NOISE_V / RELAY_V, steady=STEADY_CLOCKS,
               **settings):
    """Every seed at every loss and at the weight and its spread; each case has its own noise seed."""
    counts = DRAWN if counts is None else counts
    weight = sense_weight() if weight is None else weight
    cases = []
    for seed, (vos1, vos2) in enumerate(offset_seeds(seeds)):
        for loss_index, loss in enumerate(losses):
            for weight_index, trial in enumerate((weight * (1 - spread), weight, weight * (1 + spread))):
                rng = np.random.default_rng((seed, loss_index, weight_index))
                run = sequence(counts, trial, loss, vos1, vos2, noise, rng, steady=steady, **settings)
                run.update(seed=seed, loss=loss, weight=trial, vos1=vos1, vos2=vos2)
                del run["decisions"]
                cases.append(run)
    return cases


def missed(case, window, limit=DONE_LIMIT_CLOCKS):
    """The controller fails the case or answers late, or the settled loop leaves the window."""
    if not case["pass"] or case["clock"] is None or case["clock"] > limit:
        return True
    return not inside(case["settled"], window)


def sweep_summary(cases, window, limit=DONE_LIMIT_CLOCKS):
    misses = [case for case in cases if missed(case, window, limit)]
    counts = [case["count"] for case in cases if case["count"] is not None]
    clocks = [case["clock"] for case in cases if case["clock"] is not None]
    return {"cases": len(cases), "passed": len(cases) - len(misses), "misses": misses,
            "span": (min(counts), max(counts)) if counts else None,
            "settled": widest([case["settled"] for case in cases]),
            "residue": max(abs(case["residue"]) for case in cases),
            "latest": max(clocks) if clocks else None}


def describe_case(case):
    result = ("count %d" % case["count"]) if case["count"] is not None else "no count"
    if case["clock"] is None:
        result = "not done"
    result += ", settled %s" % describe(case["settled"])
    return ("seed %3d  Vos1 %+.2f mV  Vos2 %+.2f mV  sense %+.2f mV  loss %.1f%%  weight %.4f  trim %+d"
            "  residue %+.3f mV  %s%s"
            % (case["seed"], 1e3 * RELAY_V * case["vos1"], 1e3 * RELAY_V * case["vos2"],
               1e3 * RELAY_V * case["offset"], 100 * case["loss"], case["weight"], case["trim"],
               1e3 * RELAY_V * case["residue"], result,
               "" if case["clock"] is None else " at clock %d" % case["clock"]))


# REPORT

def print_filter(counts):
    period = formula_period(counts)
    print("FILTER")
    print("  counts  " + "  ".join("%s=%g" % (name, counts[name]) for name in NAMES)
          + "  (%d units a side)" % sum(counts[name] for name in NAMES))
    print("  gain    DC %.2f dB   20 kHz %.2f dB   40 kHz %.2f dB (relative to DC)"
          % (gain_db(counts, 0.0), relative_gain_db(counts, 20e3), relative_gain_db(counts, 40e3)))
    print("  formula period %.3f clocks, %.1f Hz, %d to %d clocks across four periods in +-3%%"
          % ((period, CLOCK_HZ / period) + count_window(period)))
    peak, where = first_integrator_peak(counts)
    print("  V1 peaks at %.2f times the input (%.1f kHz), V2 at %.2f"
          % (peak, where / 1e3, float(np.abs(transfer(counts, np.linspace(0, CLOCK_HZ / 2, 2001))).max())))
    return period


def print_candidates(counts, listed=6):
    print("CANDIDATES (A = C = G, odd formula period within 0.05 clock, 20 kHz within %.2f dB)"
          % GAIN_MARGIN_DB)
    found = search_candidates()
    shown = found[:listed] + [row for row in found[listed:] if row[0] == counts]
    for candidate, period, gain, units in shown:
        mark = "  drawn" if candidate == counts else ""
        print("  A=C=G=%d B=%d D=%d F=%d  %3d units  period %.3f  20 kHz %.2f dB"
              "  even neighbours +-%.2f%%%s"
              % (candidate["A"], candidate["B"], candidate["D"], candidate["F"],
                 units, period, gain, 100 / period, mark))


def design(counts):
    """Every choice and sweep for the drawn counts, as a dict."""
    period = formula_period(counts)
    window = count_window(period)
    result = {"period": period, "window": window, "edges": {}}

    # Relay edge and weight
    for edge in range(len(RELAY_EDGES)):
        weight, budget, scores = choose_weight(counts, edge, window)
        flips = flip_spans(counts, weight, edge, period)
        recovered = sum(inside(span, window) for span in flips)
        result["edges"][edge] = {"weight": weight, "budget": budget, "recovered": recovered,
                                 "positions": len(flips), "scores": scores}
    usable = [edge for edge, row in result["edges"].items()
              if row["recovered"] == row["positions"] and row["budget"] >= 0]
    if not usable:
        raise RuntimeError("no relay edge recovers from every wrong decision")
    # Of equally good edges take the later one, so the latch gets the most time before L moves
    best = max(result["edges"][edge]["budget"] for edge in usable)
    edge = max(edge for edge in usable if result["edges"][edge]["budget"] == best)

    # The drawn sense capacitors set the weight from here on
    weight = sense_weight()
    result.update(edge=edge, weight=weight, optimum=result["edges"][edge]["weight"])

    # DC error left by the trim, one LSB on the sweep's grid
    spread_budget = offset_budget(counts, weight, edge, window, WEIGHT_TOLERANCE)
    budget = OFFSET_STEP * math.ceil(TRIM_LSB_V / RELAY_V / OFFSET_STEP - 1e-9)
    result.update(spread_budget=spread_budget, offset_budget=budget)

    # Working cases
    working = corner_spans(counts, weight, edge, budget)
    weights = [weight * (1 + WEIGHT_SPREAD * i / 3) for i in (0, -3, -2, -1, 1, 2, 3)]
    scan = [weight] + [weight * i / 20 for i in range(0, 51) if i != 20]
    for trial in (weight * 0.95, weight * 1.05):
        working += corner_spans(counts, trial, edge, budget, losses=(0.0, 0.02))
    runs = entry_runs(counts, weight, edge, period)
    entries = {key: count_span(run["decisions"]) for key, run in runs.items()}
    working += list(entries.values())
    flips = flip_spans(counts, weight, edge, period)
    working += flips
    kicked = start_spans(counts, weight, edge, budget, kick=True)
    unkicked = start_spans(counts, weight, edge, budget, kick=False)
    working += kicked
    result.update(working=widest(working), entries=entries, flips=flips,
                  kicked=kicked, unkicked=unkicked)

    # Faults of one unit
    faults = {}
    for name in ("A", "B", "C", "D", "F"):
        for step in (-1, 1):
            faulty = fault_counts(counts, name, step)
            faults[(name, step)] = corner_spans(faulty, weight, edge, budget)
    running = [[span for span in spans if span is not None] for spans in faults.values()]
    try:
        band = choose_band(result["working"], [widest(spans) for spans in running if spans], window)
        working_inside = True
    except ValueError:
        band, working_inside = window, False
    result.update(faults=faults, band=band, working_inside=working_inside)

    # Locking ranges around the choice
    offsets = offsets_up_to(OFFSET_LIMIT)
    offsets = [0.0] + [value for value in offsets if value != 0.0]
    losses = [0.0025 * i for i in range(0, 21)]
    edges = [edge] + [other for other in range(len(RELAY_EDGES)) if other != edge]

    def span_of(**changes):
        setting = {"weight": weight, "edge": edge, "loss": 0.0, "offset": 0.0}
        setting.update(changes)
        return count_span(simulate(counts, **setting)["decisions"])

    result["lock"] = {
        "weight": locking_range(scan, [span_of(weight=value) for value in scan], window),
        "edge": [(other, span_of(edge=other)) for other in sorted(edges)],
        "loss": locking_range(losses, [span_of(loss=value) for value in losses], window),
        "offset": locking_range(offsets, [span_of(offset=value) for value in offsets], window),
    }
    result["weight_spans"] = [(value, span_of(weight=value)) for value in sorted(weights)]

    # Amplitudes
    peaks = [simulate(counts, weight, edge, loss, offset)
             for loss in (0.0, 0.02) for offset in (-budget, 0.0, budget)]
    result["peaks"] = {key: max(run[key] for run in peaks)
                       for key in ("peak_v1", "peak_v2", "peak_sense")}
    starts = [simulate(counts, weight, edge, loss, sign * offset, rest_decision=rest)["decisions"]
              for loss in LOSSES for offset in (0.0, budget) for sign in (1, -1) for rest in (1, -1)]
    result["settle"] = max(settle_periods(decisions, band) for decisions in starts)
    result["entry_settle"] = max(settle_periods(run["decisions"], band) for run in runs.values())
    skipped = max(result["settle"], result["entry_settle"])
    result["skipped"] = skipped
    result["verdict_reset"] = max(verdict_clock(decisions, result["settle"]) for decisions in starts)
    result["verdict_entry"] = max(verdict_clock(run["decisions"], skipped) for run in runs.values())
    result["entry_peak_v1"] = max(run["peak_v1"] for run in runs.values())

    # Controller sequence, no offset and no noise
    result["sequence"] = [(loss, sequence(counts, trial, loss, band=band))
                          for loss in (0.0, 0.02) for trial in (weight * (1 - WEIGHT_TOLERANCE),
                                                                 weight * (1 + WEIGHT_TOLERANCE))]
    return result


def describe(span):
    return "stuck" if span is None else "%d-%d" % span


def print_design(counts, result):
    period, window, band = result["period"], result["window"], result["band"]
    edge, weight = result["edge"], result["weight"]

    print("RELAY EDGE (decision at the end of p2(n))")
    for other, row in result["edges"].items():
        print("  %-8s weight %.2f  in window to %.2f%% Vr DC error  wrong decision recovered at %d of %d"
              % (RELAY_EDGES[other], row["weight"], 100 * row["budget"], row["recovered"],
                 row["positions"]))
    print("  chosen  %s, best weight %.2f" % (RELAY_EDGES[edge], result["optimum"]))
    print("  drawn   sense s = V1 + %.4f V2 (Cs1 = %d, Cs2 = %d units)" % ((weight,) + SENSE_UNITS))
    scores = result["edges"][edge]["scores"]
    print("  DC error in window (% Vr) against weight: " + " ".join(
        "%.2f:%.2f" % (trial, 100 * score) for trial, score in scores if score > 0))

    print("DC ERROR AT THE SENSE POINT")
    print("  in window up to %.2f%% Vr at the drawn weight (loss 0-2%%, weight +-%d%%);"
          " the trim leaves up to %.2f%% Vr = %.2f mV"
          % (100 * result["spread_budget"], round(100 * WEIGHT_TOLERANCE), 100 * result["offset_budget"],
             1e3 * result["offset_budget"] * RELAY_V))

    print("COUNTER BAND (clocks across four periods)")
    working = result["working"]
    print("  working cases %s (%+.2f%% to %+.2f%%)" % (describe(working),
          frequency_error_pct(working[1], period), frequency_error_pct(working[0], period)))
    if not result["working_inside"]:
        print("  WORKING CASES LEAVE THE WINDOW at the drawn weight, so the band is the window")
    print("  band %d to %d, window %d to %d" % (band + window))
    print("  one-unit faults over loss 0-2%% and DC error within +-%.2f%% Vr:"
          % (100 * result["offset_budget"]))
    for (name, step), spans in result["faults"].items():
        running = [span for span in spans if span is not None]
        stuck = len(spans) - len(running)
        caught = all(span[1] < band[0] or span[0] > band[1] for span in running)
        print("  %s%+d  %-8s stuck in %2d of %2d  %s"
              % (name, step, describe(widest(running)) if running else "-", stuck, len(spans),
                 "caught" if caught else "not caught"))
    print("  out of band for the first %d periods from reset, %d from TEST entry"
          % (result["settle"], result["entry_settle"]))
    print("  skipping %d rising edges from reset, the count ends by clock %d after the reversal"
          % (result["settle"], result["verdict_reset"]))

    print("LOCKING RANGE (inside +-3% of the formula, others nominal)")
    lock = result["lock"]
    for name, fmt, scale in (("weight", "%.3f", 1), ("loss", "%.2f%%", 100), ("offset", "%+.2f%%", 100)):
        span = lock[name]
        print("  %-7s %s" % (name, "none" if span is None else
                             (fmt + " to " + fmt) % (scale * span[0], scale * span[1])))
    print("  edge    " + "  ".join("%s %s" % (RELAY_EDGES[other], describe(span))
                                   for other, span in lock["edge"]))
    print("  weight  " + "  ".join("%.3f %s" % (value, describe(span))
                                   for value, span in result["weight_spans"]))

    print("ROBUSTNESS")
    entries = result["entries"]
    good = sum(inside(span, band) for span in entries.values())
    print("  TEST entry from a tone or DC, every phase, both relay states: %d of %d in band"
          % (good, len(entries)))
    good = sum(inside(span, band) for span in result["flips"])
    print("  one wrong decision at every clock of a period: %d of %d in band"
          % (good, len(result["flips"])))
    print("  start from reset with forced reversal:    %s"
          % ", ".join(describe(span) for span in result["kicked"]))
    print("  start from reset without forced reversal: %s"
          % ", ".join(describe(span) for span in result["unkicked"]))

    print("AMPLITUDES (peak over the oscillation, Vr = %.2f V differential)" % RELAY_V)
    for key, name in (("peak_v1", "V1"), ("peak_v2", "V2"), ("peak_sense", "s")):
        value = result["peaks"][key]
        print("  |%s| %.3f Vr = %.3f V differential" % (name, value, value * RELAY_V))
    value = result["entry_peak_v1"]
    print("  |V1| up to %.3f Vr = %.3f V differential in the TEST entry transient (input 0.7 Vr)"
          % (value, value * RELAY_V))
    print("  OTA swing %.2f V differential" % SWING_V)

    print("CONTROLLER SEQUENCE")
    sigma = offset_sigma(counts, weight)
    print("  hold %d clocks, trim search %d clocks a bit, count from the first crossing after the"
          " reversal, time-out %d clocks after it" % (HOLD_CLOCKS, BIT_CLOCKS, TIMEOUT_CLOCKS))
    print("  trim LSB %.2f mV (%.3f%% Vr), range +-%.1f mV = %.1f sigma of the sense offset"
          " (%.2f mV sigma for %.1f mV per OTA)"
          % (1e3 * TRIM_LSB_V, 100 * TRIM_LSB_V / RELAY_V, 1e3 * TRIM_LSB_V * (2 ** TRIM_BITS - 1),
             TRIM_LSB_V * (2 ** TRIM_BITS - 1) / sigma, 1e3 * sigma, 1e3 * OTA_OFFSET_SIGMA_V))
    for loss, run in result["sequence"]:
        print("  loss %.0f%%  count %s  %s at clock %s  settled trim %+d"
              % (100 * loss, run["count"], "pass" if run["pass"] else "FAIL", run["clock"], run["trim"]))


def hold_settling(counts, weight, hold, bit_clocks=BIT_CLOCKS, seeds=TABLE_SEEDS, losses=(0.0, 0.02)):
    """Worst distance of the held sense from its settled value at the last trim decision (Vr)."""
    worst = 0.0
    for vos1, vos2 in offset_seeds(seeds):
        for loss in losses:
            run = sequence(counts, weight, loss, vos1, vos2, hold=hold, bit_clocks=bit_clocks,
                           clocks=hold + TRIM_BITS * bit_clocks + 1)
            worst = max(worst, abs(run["held"] - run["offset"]))
    return worst


def choose_sequence(counts, window, seeds=TABLE_SEEDS):
    """Hold and clocks a bit.

    Two clocks a bit give the trim taps a whole clock to settle after a code change. The hold
    is the longest whose time-out still ends within the limit, and by the last trim decision it
    must have settled the held sense to a quarter LSB.
    """
    weight = sense_weight()
    rows = []
    for bit_clocks in (1, 2):
        longest = DONE_LIMIT_CLOCKS - TIMEOUT_CLOCKS - TRIM_BITS * bit_clocks
        for hold in sorted({16, 24, 32, longest}):
            cases = trim_sweep(counts, seeds=seeds, hold=hold, bit_clocks=bit_clocks)
            rows.append((hold, bit_clocks, hold_settling(counts, weight, hold, bit_clocks, seeds),
                         sweep_summary(cases, window)))
    bit_clocks = 2
    hold = DONE_LIMIT_CLOCKS - TIMEOUT_CLOCKS - TRIM_BITS * bit_clocks
    settling = hold_settling(counts, weight, hold, bit_clocks, seeds)
    if settling > 0.25 * TRIM_LSB_V / RELAY_V:
        raise RuntimeError("a hold of %d clocks leaves the sense %.2f mV from its settled value"
                           % (hold, 1e3 * RELAY_V * settling))
    return rows, (hold, bit_clocks)


def unit_table(counts, window, seeds=TABLE_SEEDS, candidates=UNIT_CANDIDATES):
    return [(units, sweep_summary(trim_sweep(counts, sense_weight(units), seeds), window))
            for units in candidates]


def print_summary_row(label, summary):
    print("  %-22s in window %4d of %4d  count %s  settled %s  residue up to %.2f mV  verdict by clock %s"
          % (label, summary["passed"], summary["cases"], describe(summary["span"]) if summary["span"]
             else "-", describe(summary["settled"]), 1e3 * RELAY_V * summary["residue"],
             summary["latest"]))


def sweep(counts, seeds=SEEDS):
    """Offset-seed sweep of the whole sequence; prints every miss."""
    window = count_window(formula_period(counts))
    drawn = sense_weight()
    print("SEQUENCE SWEEP (OTA offsets %.1f mV sigma each, comparator noise %.2f mV rms, trim LSB"
          " %.2f mV, loss 0-2%%, weight +-%d%%)" % (1e3 * OTA_OFFSET_SIGMA_V, 1e3 * COMPARATOR_NOISE_V,
                                                   1e3 * TRIM_LSB_V, round(100 * WEIGHT_TOLERANCE)))

    print("HOLD AND CLOCKS A BIT (%d seeds, drawn weight)" % TABLE_SEEDS)
    rows, chosen = choose_sequence(counts, window)
    for hold, bit_clocks, settling, summary in rows:
        print_summary_row("hold %d, %d a bit" % (hold, bit_clocks), summary)
        print("  %22s held sense within %.3f mV of its settled value" % ("", 1e3 * RELAY_V * settling))
    mark = "" if chosen == (HOLD_CLOCKS, BIT_CLOCKS) else "  DIFFERS FROM THE CONTROLLER'S %d, %d" % (
        HOLD_CLOCKS, BIT_CLOCKS)
    print("  chosen hold %d, %d clocks a bit%s" % (chosen + (mark,)))

    print("SENSE WEIGHT AS WHOLE UNITS (%d seeds)" % TABLE_SEEDS)
    table = unit_table(counts, window)
    for units, summary in table:
        print_summary_row("Cs1 %d, Cs2 %d (w %.4f)%s" % (units + (sense_weight(units),
                          "*" if units == SENSE_UNITS else "")), summary)
    drawn_misses = next(len(summary["misses"]) for units, summary in table if units == SENSE_UNITS)
    # Of the ratios with under half the drawn one's misses, the one with the fewest units
    clearly = [row for row in table if 2 * len(row[1]["misses"]) < drawn_misses]
    better = bool(clearly)
    if better:
        best_units, best = min(clearly, key=lambda row: (sum(row[0]), len(row[1]["misses"])))
        print("  Cs1 %d, Cs2 %d is clearly better than the drawn Cs1 %d, Cs2 %d (%d against %d misses)"
              % (best_units + SENSE_UNITS + (len(best["misses"]), drawn_misses)))
    else:
        print("  no whole-unit ratio is clearly better than the drawn Cs1 %d, Cs2 %d" % SENSE_UNITS)

    summary = sweep_summary(trim_sweep(counts, drawn, TABLE_SEEDS, lsb=TRIM_LSB_LIMIT_V / RELAY_V),
                            window)
    print_summary_row("LSB %.2f mV, drawn" % (1e3 * TRIM_LSB_LIMIT_V), summary)

    runs = [SENSE_UNITS] + ([best_units] if better else [])
    for units in runs:
        print("SWEEP AT Cs1 %d, Cs2 %d (%d seeds)" % (units + (seeds,)))
        summary = sweep_summary(trim_sweep(counts, sense_weight(units), seeds), window)
        print_summary_row("all cases", summary)
        print("  %d misses%s" % (len(summary["misses"]), ":" if summary["misses"] else ""))
        for case in summary["misses"]:
            print("    " + describe_case(case))
    return drawn


def write_spice(path, counts, result):
    period = result["period"]
    lines = ["* Generated by design/ratios.py, do not edit",
             ".param unit_cap=%gf" % UNIT_FF]
    lines += [".param units_%s=%d" % (name.lower(), counts[name]) for name in NAMES]
    lines += [".param sense_weight=%.4f" % result["weight"],
              ".param relay_edge_halves=%d" % result["edge"],
              ".param relay_polarity=%d" % NETLIST_POLARITY,
              ".param formula_period_clocks=%.4f" % period,
              ".param formula_freq_hz=%.2f" % (CLOCK_HZ / period),
              ".param band_low=%d" % result["band"][0],
              ".param band_high=%d" % result["band"][1]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ERMOT capacitor ratios and self-test loop")
    parser.add_argument("--counts", default="", help="override counts, e.g. F=7,C=5")
    parser.add_argument("--spice", metavar="FILE", help="write the .param include")
    parser.add_argument("--sweep", action="store_true",
                        help="only the offset-seed sweep of the controller sequence (minutes)")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="offset seeds in the sweep")
    arguments = parser.parse_args(argv)

    counts = parse_counts(arguments.counts)
    counts = {name: int(value) if float(value).is_integer() else value
              for name, value in counts.items()}
    if arguments.sweep:
        if arguments.seeds < 1:
            raise ValueError("the sweep needs at least one seed")
        sweep(counts, arguments.seeds)
        return 0
    print_filter(counts)
    print_candidates(counts)
    result = design(counts)
    print_design(counts, result)
    if arguments.spice:
        write_spice(arguments.spice, counts, result)
        print("wrote %s" % arguments.spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
