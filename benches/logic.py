#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONTROLLER = "rtl/controller.sv"
RESET_SOURCES = ["tests/logic/reset_tb.sv", CONTROLLER]
CASE_SOURCES = ["tests/logic/logic_tb.sv", "tests/logic/logic_case.sv", CONTROLLER,
                "model/ermot_model.sv"]
CORNERS = "model/corners"
SHARED = "tests"            # loop_decision.svh, shared with the directed controller test
OUTPUT_PINS = 9           # run, trim5 to trim0, done, pass
SECONDS = 300             # for each build or run


class LogicError(Exception):
    pass


# RESET TEST

CHECK = re.compile(r"check (\d+) ([a-z-]+) clock (\d+) en ([01xz]) unknown (\d+)")
BEFORE = re.compile(r"before reset [a-z-]+ en [01xz] unknown \d+")
RESET_TOTAL = re.compile(r"reset checks (\d+) unknown (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def parse_reset(text):
    """Unknown outputs summed over the checks from en's first low on."""
    checks, total = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or BEFORE.fullmatch(line) or FINISH.fullmatch(line):
            continue
        if total is not None:
            raise LogicError("reset line %d: output after the total: %r" % (number, line))
        found = CHECK.fullmatch(line)
        if found:
            index, unknown = int(found.group(1)), int(found.group(5))
            if index != len(checks):
                raise LogicError("reset line %d: check %d out of order" % (number, index))
            if unknown > OUTPUT_PINS:
                raise LogicError("reset line %d: %d unknown of %d outputs" % (number, unknown, OUTPUT_PINS))
            checks.append(unknown)
            continue
        found = RESET_TOTAL.fullmatch(line)
        if found:
            total = (int(found.group(1)), int(found.group(2)))
            continue
        raise LogicError("reset line %d can't be read: %r" % (number, line))
    if total is None:
        raise LogicError("the reset test printed no total")
    if not checks:
        raise LogicError("the reset test made no check")
    if total != (len(checks), sum(checks)):
        raise LogicError("the reset total %d checks, %d unknown, disagrees with its lines (%d, %d)"
                         % (total + (len(checks), sum(checks))))
    return sum(checks)


# CASES

HEADER = re.compile(r"logic bench (\d+) cases")
CASE = re.compile(r"case (\w+) expect (pass|fail|cleared|report) done ([01xz]) pass ([01xz]) count (\d+)"
                  r" trim (-?\d+) run_clock (-?\d+) done_clock (-?\d+) done_us (-?\d+\.\d+)"
                  r" errors (\d+) result (ok|MISSED|reported)")
DETAIL = re.compile(r"  \w+: .+ at \d+\.\d+ us")
FAILURES = re.compile(r"failures = (\d+)")


def parse_cases(text):
    """Cases in the order printed and the bench's own failure count, checked against each other."""
    expected, cases, failures = None, [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or DETAIL.fullmatch(line) or FINISH.fullmatch(line):
            continue
        if failures is not None:
            raise LogicError("bench line %d: output after the failure count: %r" % (number, line))
        found = HEADER.fullmatch(line)
        if found and expected is None:
            expected = int(found.group(1))
            continue
        found = CASE.fullmatch(line)
        if found and expected is not None:
            name, expect, result = found.group(1), found.group(2), found.group(11)
            if (expect == "report") != (result == "reported"):
                raise LogicError("bench line %d: case %s expects %s but reads %s"
                                 % (number, name, expect, result))
            if any(case["name"] == name for case in cases):
                raise LogicError("bench line %d: case %s twice" % (number, name))
            cases.append({"name": name, "expect": expect, "result": result, "line": line})
            continue
        found = FAILURES.fullmatch(line)
        if found and expected is not None:
            failures = int(found.group(1))
            continue
        raise LogicError("bench line %d can't be read: %r" % (number, line))
    if expected is None:
        raise LogicError("the bench printed no header")
    if failures is None:
        raise LogicError("the bench printed no failure count")
    if len(cases) != expected:
        raise LogicError("%d of %d cases printed" % (len(cases), expected))
    missed = sum(case["result"] == "MISSED" for case in cases)
    if missed != failures:
        raise LogicError("the bench counts %d failures, its cases %d" % (failures, missed))
    return cases, failures


# BUILD AND RUN

def command(arguments, log, seconds=SECONDS):
    try:
        done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicError("%s ran past %d s" % (arguments[0], seconds))
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError("%s ended with %d, see %s:\n%s"
                         % (" ".join(arguments), done.returncode, log, (done.stdout + done.stderr)[-2000:]))
    return done.stdout


def simulate(name, sources, folder, includes=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError("%s is not installed" % tool)
    for source in sources:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise LogicError("%s is missing" % source)
    image = os.path.join(folder, name + ".vvp")
    flags = ["-I" + os.path.join(ROOT, path) for path in includes]
    command(["iverilog", "-g2012", "-Wall", "-o", image] + flags + sources,
            os.path.join(folder, name + ".build.log"))
    return command(["vvp", "-n", image], os.path.join(folder, name + ".log"))


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)
    try:
        unknowns = parse_reset(simulate("reset", RESET_SOURCES, folder))
        cases, failures = parse_cases(simulate("cases", CASE_SOURCES, folder, includes=[CORNERS, SHARED]))
    except LogicError as error:
        print("logic bench: %s" % error, file=sys.stderr)
        return 1
    for case in cases:
        print(case["line"])
    print("failures = %d" % failures)
    print("reset_unknowns = %d" % unknowns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
