# ============================================================================
# test_logic.py : log parsing and clean run of the logic bench
# ============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Self-checking bench log
# ----------------------------------------------------------------------------

def test_three_failures():
    assert logic.read_check_log(case("logic_check_three.log")) == 3


def test_no_failures():
    assert logic.read_check_log(case("logic_check_clean.log")) == 0


def test_long_window_is_a_failure():
    assert logic.read_check_log(case("logic_check_long.log")) == 3


@pytest.mark.parametrize("name", ["logic_check_truncated.log",
                                  "logic_check_garbled.log",
                                  "logic_check_miscount.log",
                                  "logic_check_long_miscount.log",
                                  "logic_check_old_cover.log",
                                  "logic_check_no_cover.log"])
def test_bad_check_log_fails(name):
    with pytest.raises(logic.LogicError):
        logic.read_check_log(case(name))


def test_missing_check_log_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_check_log(str(tmp_path / "counter_tb.log"))


def test_empty_check_log_fails(tmp_path):
    path = tmp_path / "counter_tb.log"
    path.write_text("\n")
    with pytest.raises(logic.LogicError):
        logic.read_check_log(str(path))


# ----------------------------------------------------------------------------
# Reset test log
# ----------------------------------------------------------------------------

def test_two_unknown_outputs():
    assert logic.read_reset_log(case("logic_reset_two.log")) == (2, 0)


def test_no_unknown_outputs():
    assert logic.read_reset_log(case("logic_reset_clean.log")) == (0, 0)


def test_unknown_outputs_and_long_windows_apart():
    assert logic.read_reset_log(case("logic_reset_long.log")) == (1, 2)


# A log from the wrong bench must not pass as a reset log, nor the reverse.
@pytest.mark.parametrize("reader, name", [
    (logic.read_reset_log, "logic_reset_truncated.log"),
    (logic.read_reset_log, "logic_reset_known_start.log"),
    (logic.read_reset_log, "logic_reset_long_miscount.log"),
    (logic.read_reset_log, "logic_reset_old_result.log"),
    (logic.read_reset_log, "logic_check_clean.log"),
    (logic.read_check_log, "logic_reset_clean.log"),
])
def test_bad_reset_log_fails(reader, name):
    with pytest.raises(logic.LogicError):
        reader(case(name))


def test_missing_reset_log_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_reset_log(str(tmp_path / "counter_reset_tb.log"))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_long_windows_of_the_reset_test_add_to_failures():
    figures = logic.figures(case("logic_check_three.log"), case("logic_reset_long.log"))
    assert figures == {"failures": 5, "unknown_outputs": 1}


def test_figures_need_both_logs(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.figures(case("logic_check_clean.log"), str(tmp_path / "counter_reset_tb.log"))


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def run_bench(tmp_path, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, os.path.join("benches", "logic.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_clean_rtl_passes(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"
    assert (tmp_path / "counter_tb.log").is_file()
    assert (tmp_path / "counter_reset_tb.log").is_file()


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_bench(tmp_path, path=str(empty))
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert result.stdout == ""
