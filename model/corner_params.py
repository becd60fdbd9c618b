#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402  the wrdata reader of the whole-circuit benches
STABILITY_DECK = os.path.join(ROOT, "benches", "stability.sp")
LARGE_SIGNAL_DECK = os.path.join(ROOT, "benches", "otalarge.sp")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
BLOCK_TIMEOUT_S = 600

# OUTPUT CURVE
HALF_GAIN = 0.5           # the linear swing ends where the DC gain has fallen by 6 dB
TENTH_GAIN = 0.1
SLEW_START_S = 50e-9      # the input step of the large-signal deck
SLEW_RAMP_S = 2e-9


class BlockError(Exception):
    pass


# NGSPICE

def signoff_inputs(run_folder):
    """Header and netlist that signoff left in a run folder, as (header text, netlist path)."""
    netlist = os.path.join(run_folder, "cells.spice")
    header = os.path.join(run_folder, "header.spice")
    if not os.path.isfile(netlist):
        raise BlockError(f"no cells.spice in {run_folder}")
    if os.path.isfile(header):
        return open(header).read(), netlist
    deck = os.path.join(run_folder, "run.sp")
    if not os.path.isfile(deck):
        raise BlockError(f"neither header.spice nor run.sp in {run_folder}")

    # A deck bench's run.sp holds the header between its title and the netlist's include.
    lines = open(deck).read().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[1:index]) + "\n", netlist
    raise BlockError(f"{deck} does not include cells.spice")


def write_spiceinit(folder):
    """The kit's device models for ngspice runs in this folder, one thread."""
    osdi_folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                               "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(osdi_folder, name)
        if not os.path.isfile(path):
            raise BlockError(f"no {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_deck(path, source, header, netlist):
    """The source deck's title, the corner's header and netlist, then the rest of the deck."""
    text = open(source).read().replace("$ROOT", ROOT).splitlines()
    with open(path, "w") as handle:
        handle.write(text[0] + "\n")
        handle.write(header)
        handle.write(f".include {os.path.abspath(netlist)}\n")
        handle.write("\n".join(text[1:]) + "\n")


def run_ngspice(folder, deck, timeout=BLOCK_TIMEOUT_S):
    """Runs a deck in batch mode and returns its log; any error or time-out raises."""
    log_path = os.path.splitext(deck)[0] + ".log"
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck} ran past {timeout} s")
    except FileNotFoundError:
        raise BlockError("ngspice is not installed")
    text = open(log_path).read()
    if status != 0:
        raise BlockError(f"ngspice ended with {status} on {deck}, see {log_path}")
    for line in text.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "timestep too small" in line.lower():
            raise BlockError(f"{deck}: {line.strip()}")
    return text


def read_table(path):
    """Columns of a DC sweep's wrdata file, by name, read as the whole-circuit benches read theirs."""
    return measure.read_columns(path, error=BlockError, least_rows=3)


def printed(log_text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE)
    if not found:
        raise BlockError(f"no {name} in the log")
    return float(found[-1])


# FIGURES

def output_curve(vod, vid):
    """DC gain at zero output, the linear swing a side, the exponent of the gain's fall, the limit.

    The gain is the slope of the output against the input difference. The swing a side is half
    the smaller output, of either sign, at which the gain has halved; the exponent p fits
    A0 / (1 + (v / swing)^p) to where it has fallen to a tenth.
    """
    vod, vid = np.asarray(vod, float), np.asarray(vid, float)
    order = np.argsort(vod)
    vod, vid = vod[order], vid[order]
    if np.any(np.diff(vid[np.abs(vod) < 0.5 * np.ptp(vod)]) <= 0):
        raise BlockError("the output does not rise with the input difference")
    gain = np.gradient(vod, vid)
    if not vod[0] < 0 < vod[-1]:
        raise BlockError("the sweep does not cross zero output")
    zero = float(np.interp(0.0, vod, gain))
    if not zero > 1:
        raise BlockError(f"DC gain {zero:g} at zero output")
    middle = int(np.searchsorted(vod, 0.0))

    def falls_to(fraction):
        edges = []
        for side in (range(middle, len(vod)), range(middle - 1, -1, -1)):
            found = None
            for index in side:
                if gain[index] < fraction * zero:
                    found = abs(vod[index])
                    break
            if found is None:
                raise BlockError(f"the gain does not fall to {fraction:g} of {zero:g} within the sweep")
            edges.append(found)
        return min(edges)

    half, tenth = falls_to(HALF_GAIN), falls_to(TENTH_GAIN)
    if not tenth > half:
        raise BlockError("the gain falls to a tenth before it halves")
    exponent = math.log(1 / TENTH_GAIN - 1) / math.log(tenth / half)
    limit = min(vod[-1], -vod[0])
    return {"gain": zero, "swing_v": half / 2, "exponent": exponent, "limit_v": limit / 2}


def slew_rate(time, vod, start=SLEW_START_S + SLEW_RAMP_S):
    """Output slope a side across the middle of the output's travel after the step.

    The input step couples straight through B to the output, so the travel is taken from where
    the output stands once the step is complete to its last value, and the slope between 30 and
    70% of it.
    """
    time, vod = np.asarray(time, float), np.asarray(vod, float)
    if not time[0] <= start < time[-1] or np.count_nonzero(time > start) < 10:
        raise BlockError("the step record does not run past the step")
    begin, end = float(np.interp(start, time, vod)), float(vod[-1])
    travel = end - begin
    if abs(travel) < 0.1:
        raise BlockError(f"the output travels {travel:.3g} V after the step")
    after = time >= start
    progress = (vod[after] - begin) / travel
    instants = time[after]
    crossings = []
    for level in (0.3, 0.7):
        index = int(np.argmax(progress >= level))
        if progress[index] < level or index == 0:
            raise BlockError(f"the output does not pass {100 * level:.0f}% of its travel")
        fraction = (level - progress[index - 1]) / (progress[index] - progress[index - 1])
        crossings.append(instants[index - 1] + fraction * (instants[index] - instants[index - 1]))
    return 0.4 * abs(travel) / (crossings[1] - crossings[0]) / 2


def block_figures(folder, header, netlist):
    """Runs both OTA decks at one corner in folder and returns the model's parameters."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)

    stability = os.path.join(folder, "stability.sp")
    write_deck(stability, STABILITY_DECK, header, netlist)
    log = run_ngspice(folder, stability)
    bandwidth = 1e6 * min(printed(log, "bgbw1_mhz"), printed(log, "bgbw2_mhz"))

    large = os.path.join(folder, "otalarge.sp")
    write_deck(large, LARGE_SIGNAL_DECK, header, netlist)
    run_ngspice(folder, large)
    transfer = read_table(os.path.join(folder, "transfer"))
    curve = output_curve(transfer["v(o5p)"] - transfer["v(o5n)"], transfer["v(in5p)"] - transfer["v(in5n)"])
    step = read_table(os.path.join(folder, "step"))
    slew = slew_rate(step["time"], step["v(o6p)"] - step["v(o6n)"])
    return {
        "OTA_GAIN": curve["gain"],
        "OTA_GBW_HZ": bandwidth,
        "OTA_SLEW_V_PER_S": slew,
        "OTA_SWING_V": curve["swing_v"],
        "OTA_SWING_EXPONENT": curve["exponent"],
        "OTA_LIMIT_V": curve["limit_v"],
    }


def svh_text(parameters, command):
    listed = ", ".join(f".{name}({value:.6g})" for name, value in parameters.items())
    listed = re.sub(r"\((-?\d+)\)", r"(\1.0)", listed)
    return (f"// Generated by `{command}`, do not edit\n"
            f"`define ERMOT_CORNER_PARAMS {listed}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA parameters of the ERMOT model at one corner")
    parser.add_argument("--from-run", metavar="FOLDER",
                        help="a signoff run folder holding the corner's header and cells.spice;"
                             " without it $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    parser.add_argument("--work", metavar="FOLDER", help="where the decks run (default $SIGNOFF_DIR)")
    parser.add_argument("--out", required=True, help="the .svh to write")
    parser.add_argument("--command", help="the generating command named in the file's first line")
    arguments = parser.parse_args(argv)
    try:
        if arguments.from_run:
            header, netlist = signoff_inputs(arguments.from_run)
        else:
            if not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
                raise BlockError("no --from-run and no $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
            header = open(os.environ["SIGNOFF_HEADER"]).read()
            netlist = os.environ["SIGNOFF_NETLIST"]
        work = arguments.work or os.environ.get("SIGNOFF_DIR")
        if not work:
            raise BlockError("no --work and no $SIGNOFF_DIR")
        parameters = block_figures(os.path.join(work, "blocks"), header, netlist)
    except (BlockError, OSError) as error:
        print(f"corner_params.py: {error}", file=sys.stderr)
        return 1
    command = arguments.command or "python3 model/corner_params.py " + " ".join(argv or sys.argv[1:])
    with open(arguments.out, "w") as handle:
        handle.write(svh_text(parameters, command))
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
