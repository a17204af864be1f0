# ============================================================================
# test_model_records.py : the model's readers of a sign-off run's values
# ============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, ROOT)

from model import agreement, residual, values  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def gains(model, i_gain, q_gain, corners=("tt", "ss_cold", "ff_hot")):
    """values.csv lines of the three gain rows, one value a corner."""
    lines = []
    for row, figures in (("model_receiver_gain", model), ("receive_iq_i", i_gain),
                         ("receive_iq_q", q_gain)):
        lines += [f"{row},{corner},{value},dB,schematic\n" for corner, value in zip(corners, figures)]
    return lines


def settle_lines(samples, row="settling_mismatch"):
    return [f"{row},tt sample {number},{value},mV,schematic\n"
            for number, value in enumerate(samples, start=1)]


SAMPLES = [1.71175, 0.725942, 2.24427, 0.75242, 0.245112, 1.32566, 1.24185, 0.049597,
           2.7007, 2.22193, 0.882185, 3.25144, 1.99326, 0.834345, 1.46233, 1.01229]


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------

def test_rows_by_corner_and_by_sample(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(gains((28.8, 28.9, 28.7), (28.9, 29.0, 28.6), (28.85, 29.0, 28.6))
                                     + settle_lines([2.0, 1.0, 3.0])))
    entries = values.read_values(str(path))
    assert values.by_corner(entries, "receive_iq_i") == {"tt": 28.9, "ss_cold": 29.0, "ff_hot": 28.6}
    assert values.by_sample(entries, "settling_mismatch") == [2.0, 1.0, 3.0]
    with pytest.raises(values.ValuesError):
        values.by_corner(entries, "settling_mismatch")
    with pytest.raises(values.ValuesError):
        values.by_sample(entries, "receive_iq_i")
    with pytest.raises(values.ValuesError):
        values.by_corner(entries, "no_such_row")


@pytest.mark.parametrize("text", [
    "", "row,where\n", "name,corner,value,unit,netlist\nx,tt,1,dB,schematic\n",
    HEADER + "x,tt,1.2.3,dB,schematic\n", HEADER + "x,tt\n", HEADER + "x,tt,nan,dB,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(values.ValuesError):
        values.read_values(str(path))


def test_missing_values_fail(tmp_path):
    with pytest.raises(values.ValuesError):
        values.read_values(str(tmp_path / "values.csv"))


def test_samples_out_of_number_fail():
    twice = [("s", "tt sample 1", 1.0), ("s", "tt sample 1", 2.0)]
    gap = [("s", "tt sample 1", 1.0), ("s", "tt sample 3", 2.0)]
    for entries in (twice, gap):
        with pytest.raises(values.ValuesError):
            values.by_sample(entries, "s")


def test_a_corner_twice_fails():
    with pytest.raises(values.ValuesError):
        values.by_corner([("g", "tt", 1.0), ("g", "tt", 2.0)], "g")


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def test_differences_per_corner_in_both_signs():
    lines = gains((28.8, 28.9, 28.7), (28.9, 28.4, 28.7), (28.6, 29.3, 28.7))
    entries = [(row, where, float(value)) for row, where, value, *_ in
               (line.strip().split(",") for line in lines)]
    table = agreement.differences(entries)
    assert table["tt"]["i_difference"] == pytest.approx(0.1)
    assert table["tt"]["q_difference"] == pytest.approx(-0.2)
    assert table["ss_cold"]["i_difference"] == pytest.approx(-0.5)
    assert table["ss_cold"]["q_difference"] == pytest.approx(0.4)
    assert table["ff_hot"]["model"] == pytest.approx(28.7)


def test_corner_without_iq_fails():
    lines = gains((28.8, 28.9, 28.7), (28.9, 28.4), (28.6, 29.3, 28.7))
    entries = [(row, where, float(value)) for row, where, value, *_ in
               (line.strip().split(",") for line in lines)]
    with pytest.raises(values.ValuesError):
        agreement.differences(entries)


def test_corner_without_the_model_fails():
    lines = gains((28.8, 28.9), (28.9, 28.4, 28.7), (28.6, 29.3, 28.7))
    entries = [(row, where, float(value)) for row, where, value, *_ in
               (line.strip().split(",") for line in lines)]
    with pytest.raises(values.ValuesError):
        agreement.differences(entries)


def run_agreement(path, *options):
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "agreement.py"), str(path),
                           *options], capture_output=True, text=True)


def test_agreement_command_exit_status(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(gains((28.8, 28.9, 28.7), (28.9, 28.4, 28.7), (28.6, 29.3, 28.7))))
    result = run_agreement(path)
    assert result.returncode == 0
    assert "ss_cold" in result.stdout and "worst difference 0.500 dB" in result.stdout
    assert run_agreement(path, "--limit", "0.45").returncode == 1
    path.write_text(HEADER + "".join(gains((28.8, 28.9, 28.7), (28.9, 30.0, 28.7), (28.6, 29.3, 28.7))))
    assert run_agreement(path).returncode == 1
    path.write_text(HEADER)
    assert run_agreement(path).returncode == 2


# ----------------------------------------------------------------------------
# Recorded residual
# ----------------------------------------------------------------------------

def test_residual_round_trip(tmp_path):
    source = tmp_path / "values.csv"
    source.write_text(HEADER + "".join(gains((28.8,), (28.9,), (28.9,)) + settle_lines(SAMPLES)))
    output = tmp_path / "residual.csv"
    residual.write_residual(str(source), "the sign-off run of commit 0123abc", str(output))
    assert output.read_text().splitlines()[0] == \
        "# settling_mismatch of the sign-off run of commit 0123abc, settle_mv at tt, written by model/residual.py"
    assert residual.read_residual(str(output)) == pytest.approx(SAMPLES)


def test_residual_needs_sixteen_samples_and_a_name(tmp_path):
    source = tmp_path / "values.csv"
    source.write_text(HEADER + "".join(settle_lines(SAMPLES[:8])))
    with pytest.raises(residual.ResidualError):
        residual.write_residual(str(source), "a run", str(tmp_path / "residual.csv"))
    source.write_text(HEADER + "".join(settle_lines(SAMPLES)))
    with pytest.raises(residual.ResidualError):
        residual.write_residual(str(source), " ", str(tmp_path / "residual.csv"))


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: lines[:1] + lines[2:],
    lambda lines: lines[:-1],
    lambda lines: lines[:5] + ["5,1.0"] + lines[6:],
    lambda lines: lines[:5] + ["4,-1.0"] + lines[6:],
    lambda lines: lines[:5] + ["4,1.0,2"] + lines[6:],
    lambda lines: lines[:5] + ["4;1.0"] + lines[6:],
])
def test_garbled_residual_fails(tmp_path, change):
    lines = (["# settling_mismatch of a run, settle_mv at tt", residual.HEADER]
             + [f"{number},{value}" for number, value in enumerate(SAMPLES, start=1)])
    path = tmp_path / "residual.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(residual.ResidualError):
        residual.read_residual(str(path))


def test_committed_residual():
    samples = residual.read_residual(os.path.join(ROOT, "model", "channel_residual.csv"))
    assert len(samples) == 16
    assert max(samples) == pytest.approx(3.25658)
