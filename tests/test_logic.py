"""Tests of the control logic benches."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from baogainstage import logic
from baogainstage.logic import LogicError, parse_log

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run_logic(*arguments, env=None):
    return subprocess.run(
        [sys.executable, "-m", "baogainstage.logic", *arguments],
        cwd=ROOT, capture_output=True, text=True, check=False, env=env)


# whole runs

def test_rtl_passes(tmp_path):
    result = run_logic("--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"
    for bench in logic.BENCHES:
        assert (tmp_path / f"{bench}.log").is_file()


def test_powered_netlist_passes(tmp_path):
    result = run_logic("--out", str(tmp_path), "--netlist", str(CASES / "pga_ctrl_powered.v"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"


def test_missing_simulator_gives_no_figure(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = run_logic("--out", str(tmp_path / "out"), env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog is not on the PATH" in result.stderr


def test_compile_error_gives_no_figure(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module pga_ctrl (g1, g0, pd, sel, selb, pdo, pdob);\n  input g1\n")
    result = run_logic("--out", str(tmp_path / "out"), "--netlist", str(broken))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog exited" in result.stderr


def test_netlist_with_a_stray_port_is_refused(tmp_path):
    netlist = tmp_path / "stray.v"
    netlist.write_text("module pga_ctrl (g1, g0, pd, sel, selb, pdo, pdob, scan_in);\nendmodule\n")
    with pytest.raises(LogicError, match="scan_in"):
        logic.supply_defines(netlist)


# log parser

def test_parser_counts_listed_failures():
    assert parse_log((CASES / "logic_fault.log").read_text(), "pga_ctrl_tb") == 8


@pytest.mark.parametrize("case, message", [
    ("logic_garbled.log", "cannot parse"),
    ("logic_truncated.log", "ends without"),
    ("logic_miscount.log", "reports 0 failures, lists 1"),
    ("logic_foreign_line.log", "cannot parse"),
])
def test_parser_rejects_a_bad_log(case, message):
    with pytest.raises(LogicError, match=message):
        parse_log((CASES / case).read_text(), "pga_ctrl_reset_tb")


@pytest.mark.parametrize("text, message", [
    ("", "empty log"),
    ("failures = 0\n", "no group"),
    ("pga_ctrl_tb: start decode, codes\npga_ctrl_tb: done decode, 0 checks, 0 failures\n"
     "failures = 0\n", "no checks"),
    ("pga_ctrl_tb: start decode, codes\nfailures = 0\n", "never ends"),
    ("pga_ctrl_tb: start decode, codes\npga_ctrl_tb: done decode, 64 checks, 0 failures\n"
     "failures = 0\nfailures = 0\n", "cannot parse"),
])
def test_parser_rejects_a_short_log(text, message):
    with pytest.raises(LogicError, match=message):
        parse_log(text, "pga_ctrl_tb")


def test_parser_takes_only_its_own_bench():
    text = (CASES / "logic_fault.log").read_text()
    with pytest.raises(LogicError, match="cannot parse"):
        parse_log(text, "pga_ctrl_reset_tb")


# tool runs

def test_missing_kit_gives_no_figure(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = run_logic("--out", str(tmp_path), env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "PDK_ROOT is not set" in result.stderr


def test_tool_time_out_is_an_error(tmp_path):
    with pytest.raises(LogicError, match="timed out"):
        logic.run_tool(["sleep", "5"], 0.2, tmp_path / "sleep.log")


def test_tool_crash_is_an_error(tmp_path):
    with pytest.raises(LogicError, match="exited with 1"):
        logic.run_tool(["false"], 5, tmp_path / "false.log")
