import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SOURCES = [os.path.join(ROOT, "tests", "controller_tb.sv"), os.path.join(ROOT, "rtl", "controller.sv")]


def parameter(name):
    text = open(os.path.join(ROOT, "rtl", "controller.sv")).read()
    found = re.search(r"parameter\s+int\s+%s\s*=\s*(\d+)" % name, text)
    assert found, "parameter %s not found in controller.sv" % name
    return int(found.group(1))


def include(name):
    text = open(os.path.join(ROOT, "benches", "ratios.inc")).read()
    found = re.search(r"^\.param\s+%s=(\S+)$" % name, text, re.M)
    assert found, "%s not found in ratios.inc" % name
    return float(found.group(1))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is required"
    path = str(tmp_path_factory.mktemp("controller") / "controller_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I" + os.path.join(ROOT, "tests"), "-o", path] + SOURCES,
                   check=True)
    return path


def run(bench, **plusargs):
    arguments = ["+%s=%s" % item for item in plusargs.items()]
    output = subprocess.run(["vvp", "-n", bench] + arguments, check=True, capture_output=True,
                            text=True).stdout
    found = re.search(r"RESULT trim=(-?\d+) run_clock=(-?\d+) done_clock=(-?\d+) done=(\d) "
                      r"pass=(\d) errors=(\d+)", output)
    assert found, "no result line from the testbench:\n" + output
    trim, run_clock, done_clock, done, passed, errors = map(int, found.groups())
    assert errors == 0, output
    assert "CLEARED run=0 trim=0 done=0 pass=0" in output
    return {"trim": trim, "run": run_clock, "done": done_clock, "finished": done, "pass": passed}


# BAND

def test_band_matches_the_calculator():
    assert parameter("BAND_LOW") == include("band_low")
    assert parameter("BAND_HIGH") == include("band_high")


# TRIM SEARCH

@pytest.mark.parametrize("offset", [7.3, -7.3, 0.4, -0.4, 12.6, -20.6, 30.2, -1.7])
def test_trim_cancels_the_offset(bench, offset):
    result = run(bench, offset=offset)
    residue = offset + result["trim"]
    assert 0.0 <= residue * (1 if offset > 0 else -1) < 1.0
    assert result["finished"] == 1 and result["pass"] == 1


@pytest.mark.parametrize("offset, trim", [(40.0, -31), (-40.0, 31)])
def test_trim_saturates_beyond_its_range(bench, offset, trim):
    assert run(bench, offset=offset)["trim"] == trim


LEAD = 27


def test_sequence_timing(bench):
    result = run(bench, offset=3.2)
    assert result["run"] == parameter("HOLD") + 5 * parameter("BIT_CLOCKS")
    assert result["done"] == result["run"] + 1 + LEAD + 212
    assert result["done"] <= 300


def test_reversal_edge_is_not_counted(bench):
    # The reversal's own change of osc starts nothing; the first crossing does
    early = run(bench, lead=20)
    late = run(bench, lead=30)
    assert late["done"] - early["done"] == 10
    assert early["pass"] == late["pass"] == 1


# COUNT

@pytest.mark.parametrize("count, passed", [(205, 0), (206, 1), (212, 1), (218, 1), (219, 0)])
def test_pass_only_inside_the_band(bench, count, passed):
    result = run(bench, count=count)
    assert result["finished"] == 1
    assert result["pass"] == passed
    if count <= parameter("BAND_HIGH"):
        assert result["done"] == result["run"] + 1 + LEAD + count


def test_edges_before_the_reversal_do_not_count(bench):
    result = run(bench, early=1, count=206)
    assert result["pass"] == 1
    assert result["done"] == result["run"] + 1 + LEAD + 206


# TIME-OUT

def test_stuck_low_times_out(bench):
    result = run(bench, late=1)
    assert result["finished"] == 1 and result["pass"] == 0
    assert result["done"] == result["run"] + parameter("TIMEOUT")
    assert result["done"] <= 300


def test_stuck_high_ends_past_the_band(bench):
    result = run(bench, late=2)
    assert result["finished"] == 1 and result["pass"] == 0
    assert result["done"] == result["run"] + 1 + parameter("BAND_HIGH") + 1


def test_racing_loop_fails(bench):
    # The first change is one clock after the reversal, then eight more, one a clock
    result = run(bench, late=3)
    assert result["finished"] == 1 and result["pass"] == 0
    assert result["done"] == result["run"] + 2 + 8
