import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402


def case(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as handle:
        return handle.read()


# RESET TEST OUTPUT

def test_reset_all_known():
    assert logic.parse_reset(case("logic_reset_clean.log")) == 0


def test_reset_unknowns_are_summed_over_the_checks():
    # 2 at the first check and 1 later, the power-up line before reset left out
    assert logic.parse_reset(case("logic_reset_unknown.log")) == 3


def test_reset_truncated_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_reset(case("logic_reset_truncated.log"))


def test_reset_total_must_agree_with_its_checks():
    text = case("logic_reset_unknown.log").replace("reset checks 4 unknown 3", "reset checks 4 unknown 0")
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


def test_reset_empty_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_reset("")


# CASE OUTPUT

def test_cases_all_pass():
    cases, failures = logic.parse_cases(case("logic_cases_pass.log"))
    assert failures == 0
    assert [item["name"] for item in cases] == ["typical", "a_minus_1", "d_plus_1", "test_dropped"]


def test_cases_one_failure():
    cases, failures = logic.parse_cases(case("logic_cases_one_failure.log"))
    assert failures == 1
    assert [item["name"] for item in cases if item["result"] == "MISSED"] == ["count_206"]


@pytest.mark.parametrize("name", ["logic_cases_truncated.log", "logic_cases_garbled.log",
                                  "logic_cases_miscounted.log"])
def test_cases_unreadable_output_fails(name):
    with pytest.raises(logic.LogicError):
        logic.parse_cases(case(name))


def test_cases_report_only_for_reported_cases():
    text = case("logic_cases_pass.log").replace("result reported", "result ok")
    with pytest.raises(logic.LogicError):
        logic.parse_cases(text)


# BUILD AND RUN

def test_missing_source_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "CASE_SOURCES", logic.CASE_SOURCES + ["tests/logic/absent.sv"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.LogicError):
        logic.simulate("reset", logic.RESET_SOURCES, str(tmp_path))


def test_reset_test_finds_a_register_left_out_of_the_clear(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is required"
    source = open(os.path.join(ROOT, "rtl", "controller.sv")).read()
    line = "            pass      <= 1'b0;\n"
    assert source.count(line) == 1
    broken = tmp_path / "controller.sv"
    broken.write_text(source.replace(line, ""))
    counts = []
    for controller in (os.path.join(ROOT, "rtl", "controller.sv"), str(broken)):
        image = str(tmp_path / "reset.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", image, os.path.join(ROOT, "tests", "logic", "reset_tb.sv"),
                        controller], check=True)
        output = subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True).stdout
        counts.append(logic.parse_reset(output))
    assert counts[0] == 0
    assert counts[1] > 0
