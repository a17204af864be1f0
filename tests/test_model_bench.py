# ============================================================================
# test_model_bench.py : the model bench's readers of its block runs
# ============================================================================

import importlib.util
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

# benches/model.py shares its name with the model package, so it is loaded
# from its path
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CASES = os.path.join(HERE, "cases")


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_operating_point_line():
    path = os.path.join(CASES, "model_op_quiet.txt")
    assert bench.read_op(path, "quiet") == pytest.approx(1.5e-3)


@pytest.mark.parametrize("name", ["model_op_garbled.txt", "model_op_short.txt", "none.txt"])
def test_bad_operating_point_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_op(os.path.join(CASES, name), "quiet")


def test_operating_point_of_the_other_case_fails():
    with pytest.raises(bench.BenchError):
        bench.read_op(os.path.join(CASES, "model_op_quiet.txt"), "carrier")


def test_mixer_dc_of_each_case(tmp_path):
    # 1 mV of LO ripple rides on 0, 4 and -3 mV of differential DC
    time = np.linspace(0, 100e-9, 4001)
    ripple = 1e-3 * np.sin(2 * math.pi * 900e6 * time)
    zero = np.zeros_like(time)
    columns = [time, ripple, zero, 4e-3 + ripple, zero, zero, 3e-3 + ripple,
               zero, ripple, zero, -5e-3 + ripple, 2e-3 + ripple, zero]
    names = ["time", "v(ifp0)", "v(ifn0)", "v(ifp1)", "v(ifn1)", "v(ifp2)", "v(ifn2)",
             "v(qifp0)", "v(qifn0)", "v(qifp1)", "v(qifn1)", "v(qifp2)", "v(qifn2)"]
    write_columns(str(tmp_path / "mixer_if.txt"), names, columns)
    no_tone, in_phase, quadrature = bench.read_mixer(str(tmp_path))
    assert no_tone == pytest.approx(0, abs=2e-5)
    assert in_phase == pytest.approx(4e-3, abs=2e-5)
    assert quadrature == pytest.approx(-3e-3, abs=2e-5)
    q_no_tone, q_in_phase, q_quadrature = bench.read_mixer(str(tmp_path), "q")
    assert q_no_tone == pytest.approx(0, abs=2e-5)
    assert q_in_phase == pytest.approx(5e-3, abs=2e-5)
    assert q_quadrature == pytest.approx(2e-3, abs=2e-5)


def test_reference_gain_of_a_known_tone(tmp_path):
    time = np.linspace(0, 2.55e-6, 5101)
    amplitude = bench.TONE * 10 ** (28.8 / 20)
    output = 2e-3 + amplitude * np.cos(2 * math.pi * 500e3 * time + 0.4)
    write_columns(str(tmp_path / "reference.txt"), ["time", "v(outp)", "v(outn)"],
                  [time, output / 2, -output / 2])
    assert bench.read_reference(str(tmp_path)) == pytest.approx(28.8, abs=0.01)


def test_reference_too_short_fails(tmp_path):
    time = np.linspace(0, 1e-6, 2001)
    write_columns(str(tmp_path / "reference.txt"), ["time", "v(outp)", "v(outn)"],
                  [time, time * 0, time * 0])
    with pytest.raises(measure.MeasureError):
        bench.read_reference(str(tmp_path))


def test_block_runs_missing_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.read_blocks(str(tmp_path))


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.main(["model.py"])


def test_unknown_argument_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.main(["model.py", "everything"])


def test_spice_numbers():
    assert bench.spice_number("178m") == pytest.approx(0.178)
    assert bench.spice_number("2MEG") == pytest.approx(2e6)
    assert bench.spice_number("31.6m") == pytest.approx(0.0316)
    assert bench.spice_number("0.5") == pytest.approx(0.5)
    with pytest.raises(bench.BenchError):
        bench.spice_number("178 mV")


def test_clean_log_passes(tmp_path):
    log = tmp_path / "mixer.log"
    log.write_text("Circuit: model\nDoing analysis at TEMP = 27.000000\nNo. of Data Rows : 4012\n")
    bench.check_log(str(log))


def test_fallback_operating_point_fails(tmp_path):
    log = tmp_path / "stages.log"
    log.write_text("Warning: singular matrix\nNote: Transient op started\nTransient op finished successfully\n")
    with pytest.raises(bench.BenchError, match="stages.log:2"):
        bench.check_log(str(log))
