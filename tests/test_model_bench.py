# ============================================================================
# test_model_bench.py : the model bench's readers of its block runs
# ============================================================================

import importlib.util
import math
import os
import subprocess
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


# ----------------------------------------------------------------------------
# Filter block run
# ----------------------------------------------------------------------------

def test_filter_offset_and_dc_gain(tmp_path):
    # -1.2 mV at zero input, 8.6 mV with 10 mV in: DC gain 0.98
    path = tmp_path / "filter_op.txt"
    path.write_text("filter -1.2e-3 8.6e-3 0.01 2e-4\n")
    offset, gain = bench.read_filter_op(str(path))
    assert offset == pytest.approx(-1.2e-3)
    assert gain == pytest.approx(0.98)
    path.write_text("filter 1.2e-3 11.0e-3 0.01 2e-4\n")
    assert bench.read_filter_op(str(path)) == pytest.approx((1.2e-3, 0.98))


@pytest.mark.parametrize("text", ["filter 0 0.01 0.01\n", "filter 0 0.01 0 0\n", "filter 0 -0.01 0.01 0\n",
                                  "quiet 0 0.01 0.01 0\n", "filter 0 nan 0.01 0\n", "filter 0 1e-2 x 0\n", ""])
def test_bad_filter_operating_point_fails(tmp_path, text):
    path = tmp_path / "filter_op.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_filter_op(str(path))


def write_filter_runs(folder, response, noise):
    frequency = np.logspace(2, 8, 121)
    spectrum = np.logspace(3, 7, 81)
    with open(folder / "filter_ac.txt", "w") as handle:
        handle.write("frequency h h\n")
        for f, h in zip(frequency, response(frequency)):
            handle.write(f"{f:.12e} {h.real:.12e} {h.imag:.12e}\n")
    write_columns(str(folder / "filter_noise.txt"), ["frequency", "onoise_spectrum"],
                  [spectrum, noise(spectrum)])
    (folder / "filter_op.txt").write_text("filter 5e-4 10.4e-3 0.01 0\n")


def test_filter_block_run(tmp_path):
    write_filter_runs(tmp_path, lambda f: 1 / (1 + 1j * f / 1e6), lambda f: 40e-9 + 0 * f)
    parts = bench.read_filter(str(tmp_path))
    assert parts["filter_offset"] == pytest.approx(5e-4)
    assert parts["filter_dc_gain"] == pytest.approx(0.99)
    at_corner = parts["filter_response"][np.argmin(abs(parts["filter_frequency"] - 1e6))]
    assert abs(at_corner) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert np.angle(at_corner) == pytest.approx(-math.pi / 4, abs=1e-6)
    assert parts["filter_noise"] == pytest.approx(np.full(81, 40e-9))


def test_filter_block_run_without_noise_fails(tmp_path):
    write_filter_runs(tmp_path, lambda f: 1 / (1 + 1j * f / 3e6), lambda f: 40e-9 + 0 * f)
    os.remove(tmp_path / "filter_noise.txt")
    with pytest.raises(measure.MeasureError):
        bench.read_filter(str(tmp_path))


def test_filter_block_run_with_a_real_response_fails(tmp_path):
    write_columns(str(tmp_path / "filter_ac.txt"), ["frequency", "h"],
                  [np.logspace(2, 8, 121), np.ones(121)])
    (tmp_path / "filter_op.txt").write_text("filter 0 0.01 0.01 0\n")
    with pytest.raises(bench.BenchError):
        bench.read_filter(str(tmp_path))


@pytest.mark.parametrize("text, include", [
    (".subckt bias IBIAS IBI IBQ VCM VDD VSS\n.ends\n", None),
    (".subckt bias IBIAS IBI IBQ VCM VDD VSS\n.ends\n.SUBCKT BESSEL INP INN OUTP OUTN VCM IB VDD VSS\n", []),
    (".subckt bessel_load INP INN VCM VSS\n.ends\n", None),
    ("* .subckt bessel INP INN OUTP OUTN VCM IB VDD VSS\n", None),
])
def test_filter_from_the_netlist_or_the_project(tmp_path, text, include):
    # a listed cell comes with the netlist, else the project's file; with
    # neither the bench fails
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    if include is None:
        with pytest.raises(bench.BenchError):
            bench.filter_includes(str(netlist), str(root))
    else:
        assert bench.filter_includes(str(netlist), str(root)) == include
    (root / bench.FILTER_FILE).write_text(".subckt bessel INP INN OUTP OUTN VCM IB VDD VSS\n.ends\n")
    expected = [bench.FILTER_FILE] if include is None else include
    assert bench.filter_includes(str(netlist), str(root)) == expected


STAND_IN_DECK = """* stand-in check
.include {path}
VCM  vcm 0 0.45
VIN  vin 0 dc 0 ac 1
EINP inp vcm vin 0 0.5
EINN inn vcm vin 0 -0.5
XF   inp inn outp outn vcm ib vdd 0 bessel
RIB  ib 0 1meg
VDD  vdd 0 1.8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 100k 100meg
let h = v(outp) - v(outn)
wrdata stand_in_ac.txt h
noise v(outp, outn) vin dec 10 1k 1meg
setplot previous
wrdata stand_in_noise.txt onoise_spectrum
.endc
.end
"""


def test_stand_in_is_a_fourth_order_bessel(tmp_path):
    # -3 dB at 2.85 MHz, 0.086 dB down at 500 kHz, group delay flat to 0.1 %
    # at 1.5 MHz, and two 10 kohm sections' thermal noise
    path = os.path.join(ROOT, bench.FILTER_STAND_IN)
    (tmp_path / "check.sp").write_text(STAND_IN_DECK.format(path=path))
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = measure.read_wrdata(str(tmp_path / "stand_in_ac.txt"))
    frequency = np.real(data["frequency"])
    response = data["h"]
    magnitude = 20 * np.log10(np.abs(response))
    falling = np.nonzero(magnitude < -3.0103)[0][0]
    cutoff = np.interp(-3.0103, magnitude[falling:falling - 2:-1], frequency[falling:falling - 2:-1])
    assert cutoff == pytest.approx(2.85e6, rel=0.01)
    assert np.interp(500e3, frequency, magnitude) == pytest.approx(-0.0855, abs=0.002)
    delay = -np.gradient(np.unwrap(np.angle(response)), 2 * math.pi * frequency)
    assert np.interp(1.5e6, frequency, delay) / delay[0] == pytest.approx(1.0, abs=1e-3)
    noise = measure.read_wrdata(str(tmp_path / "stand_in_noise.txt"))["onoise_spectrum"]
    assert noise[0] == pytest.approx(math.sqrt(2 * 4 * 1.380649e-23 * 300.15 * 10e3), rel=0.01)


def test_offset_mode_with_extra_arguments_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.main(["model.py", "offset", "16"])


def test_offset_without_the_recorded_residual_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "RESIDUAL_FILE", str(tmp_path / "none.csv"))
    with pytest.raises(bench.residual.ResidualError):
        bench.offset_bench(str(tmp_path), [])
