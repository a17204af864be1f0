# ============================================================================
# test_measure_filter.py : known answers for the Bessel filter's figures
# ============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import filter_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "filter_measure.py")
SWEEP  = np.logspace(4, 8, 801)


def section(frequency, f0, q):
    """Second-order low-pass section of unity DC gain."""
    s = 1j * frequency / f0
    return 1 / (1 + s / q + s * s)


def analytic_delay(frequency, f0, q):
    """Group delay of the section in seconds, from the closed form."""
    w0 = 2 * math.pi * f0
    w = 2 * math.pi * frequency
    return (w0 / q) * (w0 ** 2 + w ** 2) / ((w0 ** 2 - w ** 2) ** 2 + (w * w0 / q) ** 2)


def delayed(frequency, delay, slope):
    """Unit-magnitude response whose group delay is delay (1 + slope (f/1.5 MHz)^2)."""
    phase = 2 * math.pi * delay * (frequency + slope * frequency ** 3 / (3 * 1.5e6 ** 2))
    return np.exp(-1j * phase)


def write_ac(folder, frequency, gain, name="gain"):
    with open(os.path.join(folder, "filter_ac.txt"), "w") as handle:
        handle.write(f" frequency {name} {name}\n")
        for f, g in zip(frequency, gain):
            handle.write(f" {f:.12e} {g.real:.12e} {g.imag:.12e}\n")


# ----------------------------------------------------------------------------
# Cut-off and rejection
# ----------------------------------------------------------------------------

def test_butterworth_cutoff_is_f0():
    gain = section(SWEEP, 3e6, 1 / math.sqrt(2))
    assert filter_measure.cutoff_hz(SWEEP, gain) == pytest.approx(3e6, rel=2e-3)


def test_double_pole_cutoff():
    # Q = 0.5 is two poles at f0, 3 dB down at f0 sqrt(sqrt(2) - 1)
    gain = section(SWEEP, 3e6, 0.5)
    expected = 3e6 * math.sqrt(math.sqrt(2) - 1)
    assert filter_measure.cutoff_hz(SWEEP, gain) == pytest.approx(expected, rel=2e-3)


def test_cutoff_ignores_sign_and_dc_level():
    gain = -0.5 * section(SWEEP, 2e6, 1 / math.sqrt(2))
    assert filter_measure.cutoff_hz(SWEEP, gain) == pytest.approx(2e6, rel=2e-3)


def test_rejection_of_butterworth_at_ten_f0():
    gain = section(SWEEP, 1e6, 1 / math.sqrt(2))
    assert filter_measure.rejection_db(SWEEP, gain, 10e6) == pytest.approx(40.0, abs=0.01)


def test_rejection_of_two_sections_doubles():
    gain = section(SWEEP, 1e6, 1 / math.sqrt(2)) ** 2
    assert filter_measure.rejection_db(SWEEP, gain, 10e6) == pytest.approx(80.0, abs=0.02)


def test_flat_response_never_cuts_off():
    with pytest.raises(MeasureError):
        filter_measure.cutoff_hz(SWEEP, np.ones_like(SWEEP, dtype=complex))


# ----------------------------------------------------------------------------
# Group delay
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("q", [0.5, 0.5219, 0.8055])
def test_section_delay_matches_closed_form(q):
    gain = section(SWEEP, 4e6, q)
    delay = filter_measure.group_delay(SWEEP, gain)
    band = SWEEP <= 10e6
    assert np.allclose(delay[band], analytic_delay(SWEEP[band], 4e6, q), rtol=2e-3)


def test_low_frequency_delay_is_one_over_w0_q():
    gain = section(SWEEP, 1e6, 0.5)
    delay = filter_measure.group_delay(SWEEP, gain)
    assert delay[0] == pytest.approx(1 / (2 * math.pi * 1e6 * 0.5), rel=1e-3)


def test_pure_delay_has_no_error():
    gain = delayed(SWEEP, 120e-9, 0.0)
    assert filter_measure.delay_error_pct(SWEEP, gain) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("slope", [0.05, -0.03])
def test_delay_error_is_a_magnitude(slope):
    gain = delayed(SWEEP, 120e-9, slope)
    assert filter_measure.delay_error_pct(SWEEP, gain) == pytest.approx(100 * abs(slope), rel=0.02)


def test_section_delay_error_matches_closed_form():
    gain = section(SWEEP, 4.57e6, 0.8055)
    band = np.linspace(100e3, 1.5e6, 2001)
    exact = analytic_delay(band, 4.57e6, 0.8055)
    expected = 100 * np.max(np.abs(exact / exact[0] - 1))
    assert filter_measure.delay_error_pct(SWEEP, gain) == pytest.approx(expected, rel=0.02)


def test_advance_fails():
    gain = np.conj(section(SWEEP, 4e6, 0.5))
    with pytest.raises(MeasureError):
        filter_measure.delay_error_pct(SWEEP, gain)


def test_band_outside_sweep_fails():
    short = np.logspace(5.5, 8, 400)
    with pytest.raises(MeasureError):
        filter_measure.delay_error_pct(short, section(short, 4e6, 0.5))


# ----------------------------------------------------------------------------
# Bench and command
# ----------------------------------------------------------------------------

def bessel(frequency, cutoff):
    """Fourth-order Bessel low-pass, -3 dB at cutoff."""
    return (section(frequency, 1.4302 * cutoff, 0.5219)
            * section(frequency, 1.6034 * cutoff, 0.8055))


def test_bench_reads_an_ideal_bessel(tmp_path):
    write_ac(tmp_path, SWEEP, bessel(SWEEP, 2.85e6))
    figures = filter_measure.bench_filter(str(tmp_path))
    assert figures["cutoff_mhz"] == pytest.approx(2.85, rel=3e-3)
    assert figures["delay_error_pct"] < 0.2
    assert figures["rejection_10m_db"] == pytest.approx(30.1, abs=0.2)
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_bench_without_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        filter_measure.bench_filter(str(tmp_path))


def test_bench_with_real_gain_fails(tmp_path):
    with open(tmp_path / "filter_ac.txt", "w") as handle:
        handle.write(" frequency gain\n")
        for f in SWEEP:
            handle.write(f" {f:.6e} 1.0\n")
    with pytest.raises(MeasureError):
        filter_measure.bench_filter(str(tmp_path))


def test_bench_with_wrong_column_fails(tmp_path):
    write_ac(tmp_path, SWEEP, bessel(SWEEP, 2.85e6), name="v(outp)")
    with pytest.raises(MeasureError):
        filter_measure.bench_filter(str(tmp_path))


def test_bench_with_garbled_row_fails(tmp_path):
    write_ac(tmp_path, SWEEP, bessel(SWEEP, 2.85e6))
    with open(tmp_path / "filter_ac.txt", "a") as handle:
        handle.write(" 1e8 nan-ish 0\n")
    with pytest.raises(MeasureError):
        filter_measure.bench_filter(str(tmp_path))


def run_command(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_ac(tmp_path, SWEEP, bessel(SWEEP, 3e6))
    result = run_command(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["cutoff_mhz"]) == pytest.approx(3.0, rel=3e-3)
    assert set(figures) >= {"cutoff_mhz", "rejection_10m_db", "delay_error_pct"}


def test_command_fails_on_missing_data(tmp_path):
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
