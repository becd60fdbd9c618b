#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_params  # noqa: E402
import figures  # noqa: E402

ROOT = corner_params.ROOT
MODEL_SOURCES = [os.path.join(ROOT, "model", "record_tb.sv"), os.path.join(ROOT, "model", "ermot_model.sv"),
                 os.path.join(ROOT, "rtl", "controller.sv")]
GAIN_DECK = os.path.join(ROOT, "benches", "gain.sp")
MEASURE = os.path.join(ROOT, "benches", "measure.py")
CONTROLLER_VVP = "$ROOT/build/rtl/controller.vvp"
RECORD_TIMEOUT_S = 300
TRANSISTOR_TIMEOUT_S = 2400

# RECORDS
# Clock-rate samples from 500 clocks after the wake, where the filter has settled to 1e-15.
SETTLE_CLOCKS = 500
THD_TONE = {"frequency": 5e3, "amplitude": 0.2, "cycles": 20}     # 0.4 Vpp differential
GAIN_TONE = {"frequency": 20e3, "amplitude": 0.05, "cycles": 40}  # as the transistor gain bench
DC_LEVEL = 0.15
DC_CLOCKS = 200
CLOCK_HZ = 1e6


class BenchError(Exception):
    pass


# MODEL

def compile_model(folder, corner_file=None, ideal=False):
    """Icarus build of the record bench, the model and the controller with one corner's parameters."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise BenchError("Icarus Verilog (iverilog, vvp) is not installed")
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "ideal.vvp" if ideal else "model.vvp")
    sources = ([corner_file] if corner_file else []) + MODEL_SOURCES
    command = ["iverilog", "-g2012", "-o", target, "-P", f"record_tb.IDEAL={1 if ideal else 0}"] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return target


def run_record(vvp, path, timeout=RECORD_TIMEOUT_S, **settings):
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    try:
        result = subprocess.run(["vvp", "-n", vvp, f"+out={path}"] + arguments, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {timeout} s")
    if result.returncode != 0 or "RECORD" not in result.stdout:
        raise BenchError("the model's record failed:\n" + result.stdout + result.stderr)
    return path


def tone_record(vvp, folder, name, tone):
    clocks = round(tone["cycles"] * CLOCK_HZ / tone["frequency"])
    path = run_record(vvp, os.path.join(folder, name), mode="tone", amplitude=tone["amplitude"],
                      frequency=tone["frequency"], settle=SETTLE_CLOCKS, clocks=clocks)
    return figures.read_record(path)


def model_figures(vvp, folder):
    """THD at 5 kHz and the gain at 20 kHz relative to DC, from the model's records."""
    distortion = tone_record(vvp, folder, "thd.txt", THD_TONE)
    dc = figures.read_record(run_record(vvp, os.path.join(folder, "dc.txt"), mode="tone", level=DC_LEVEL,
                                        settle=SETTLE_CLOCKS, clocks=DC_CLOCKS))
    tone = tone_record(vvp, folder, "gain.txt", GAIN_TONE)
    return {
        "thd_db": figures.thd_db(distortion[1], THD_TONE["cycles"]),
        "model_rel_20k_db": figures.relative_gain_db(dc, tone, GAIN_TONE["cycles"]),
    }


# TRANSISTORS

def inlined(path, vvp):
    """A deck file with its includes in place, $ROOT resolved and the controller's build local."""
    lines = []
    for line in open(path).read().replace(CONTROLLER_VVP, vvp).replace("$ROOT", ROOT).splitlines():
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found:
            lines.append(f"* {line.strip()}")
            lines.extend(inlined(os.path.join(ROOT, found.group(1)), vvp))
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines


def start_transistor_record(folder, header, netlist):
    """The gain bench's whole circuit on this corner's netlist, started in the background."""
    os.makedirs(folder, exist_ok=True)
    corner_params.write_spiceinit(folder)
    vvp = os.path.join(folder, "controller.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "rtl", "controller.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed on the controller:\n" + result.stderr)
    body = inlined(GAIN_DECK, "./controller.vvp")
    deck = os.path.join(folder, "gain.sp")
    with open(deck, "w") as handle:
        handle.write(body[0] + "\n" + header)
        handle.write(f".include {os.path.abspath(netlist)}\n")
        handle.write("\n".join(body[1:]) + "\n.end\n")
    log = open(os.path.join(folder, "gain.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "gain.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def transistor_figures(process, folder, timeout=TRANSISTOR_TIMEOUT_S):
    try:
        status = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"the transistor record ran past {timeout} s")
    log = open(os.path.join(folder, "gain.log")).read()
    if status != 0 or "timestep too small" in log:
        raise BenchError(f"the transistor record ended with {status}, see {folder}/gain.log")
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, MEASURE, "gain"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("measure.py gain failed: " + result.stderr.strip())
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    cpu = re.findall(r"^cpu_s = (\S+)$", log, re.MULTILINE)
    if "rel_20k_db" not in values:
        raise BenchError("measure.py gain printed no rel_20k_db")
    found = {"rel_20k_db": float(values["rel_20k_db"]), "dc_db": float(values["dc_db"])}
    if cpu:
        found["transistor_cpu_s"] = float(cpu[-1])
    return found


# BENCH

def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def whole_bench():
    """Block benches, the model and one transistor record at the corner signoff names."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"${name} is not set")
    folder = os.environ["SIGNOFF_DIR"]
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # The transistor record runs beside the block benches and the model.
    transistors = os.path.join(folder, "transistors")
    process = start_transistor_record(transistors, header, netlist)
    try:
        parameters = corner_params.block_figures(os.path.join(folder, "blocks"), header, netlist)
        corner_file = os.path.join(folder, "corner.svh")
        with open(corner_file, "w") as handle:
            handle.write(corner_params.svh_text(parameters, "python3 model/bench.py"))
        model = model_figures(compile_model(os.path.join(folder, "model"), corner_file),
                              os.path.join(folder, "model"))
    except BaseException:
        process.kill()
        process.wait()
        raise
    show(parameters)
    show(model)
    measured = transistor_figures(process, transistors)
    show(measured)
    show({"gain_err_db": model["model_rel_20k_db"] - measured["rel_20k_db"]})


def main(argv=None):
    parser = argparse.ArgumentParser(description="The ERMOT model bench")
    parser.add_argument("--model-only", metavar="CORNER_SVH",
                        help="run the model alone with a committed corner file, no ngspice")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "model"),
                        help="folder of the model-only records")
    arguments = parser.parse_args(argv)
    try:
        if arguments.model_only:
            if not os.path.isfile(arguments.model_only):
                raise BenchError(f"no corner file {arguments.model_only}")
            show(model_figures(compile_model(arguments.work, arguments.model_only), arguments.work))
        else:
            whole_bench()
    except (BenchError, corner_params.BlockError, figures.FigureError, OSError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
