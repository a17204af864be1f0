# ============================================================================
# test_measure_iq.py : known answers for the quadrature receiver's figures
# ============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# stimulus of the iq bench
TONE_PEAK   = 3.162e-3
TONE_IF     = 500e3
TONE_PERIOD = 1 / TONE_IF
TONE_ON     = 0.75e-6
IQ_END      = 3.5e-6
IQ_WINDOW   = (IQ_END - TONE_PERIOD, IQ_END)


def tone(time, gain_db, lead_deg=0.0, offset=0.0):
    """Differential output of a path with the given gain, leading cos by lead_deg."""
    amplitude = TONE_PEAK * 10 ** (gain_db / 20)
    return offset + amplitude * np.cos(2 * math.pi * TONE_IF * time + math.radians(lead_deg))


IQ_TIME = np.arange(0, IQ_END + 50e-9, 1e-9)


def write_stimulus(folder, tone_peak=TONE_PEAK):
    with open(os.path.join(folder, "stimulus.txt"), "w") as handle:
        handle.write(f"tone {tone_peak}\ntone_offset {TONE_IF}\ntone_on {TONE_ON}\nfit_end {IQ_END}\n")


def write_iq(folder, in_phase, quadrature):
    write_stimulus(folder)
    zero = np.zeros_like(IQ_TIME)
    write_columns(os.path.join(folder, "iq.txt"),
                  ["time", "v(ioutp)", "v(ioutn)", "v(qoutp)", "v(qoutn)"],
                  [IQ_TIME, in_phase, zero, zero, -quadrature])


# ----------------------------------------------------------------------------
# Phase
# ----------------------------------------------------------------------------

def test_phase_is_a_lag():
    assert measure.tone_phase_deg(IQ_TIME, tone(IQ_TIME, 20, lead_deg=30),
                                  TONE_IF, *IQ_WINDOW) == pytest.approx(-30, abs=0.01)


@pytest.mark.parametrize("angle, wrapped", [(190, -170), (-190, 170), (180, 180), (-180, 180),
                                            (540, 180), (-45, -45), (725, 5)])
def test_wrap(angle, wrapped):
    assert measure.wrap_deg(angle) == pytest.approx(wrapped)


# ----------------------------------------------------------------------------
# iq bench
# ----------------------------------------------------------------------------

def test_ideal_pair(tmp_path):
    # a tone above the LO: Q leads I by 90 degrees
    write_iq(str(tmp_path), tone(IQ_TIME, 29), tone(IQ_TIME, 29, lead_deg=90))
    figures = measure.bench_iq(str(tmp_path))
    assert figures["i_gain_db"] == pytest.approx(29, abs=0.01)
    assert figures["q_gain_db"] == pytest.approx(29, abs=0.01)
    assert figures["iq_imbalance_db"] == pytest.approx(0, abs=0.01)
    assert figures["iq_phase_error_deg"] == pytest.approx(0, abs=0.02)


def test_gain_reads_the_differential_output(tmp_path):
    # half of the tone on each output pin gives the whole tone differentially
    in_phase = tone(IQ_TIME, 28)
    zero = np.zeros_like(IQ_TIME)
    write_stimulus(str(tmp_path))
    write_columns(str(tmp_path / "iq.txt"), ["time", "v(ioutp)", "v(ioutn)", "v(qoutp)", "v(qoutn)"],
                  [IQ_TIME, in_phase / 2, -in_phase / 2, tone(IQ_TIME, 28, lead_deg=90), zero])
    figures = measure.bench_iq(str(tmp_path))
    assert figures["i_gain_db"] == pytest.approx(28, abs=0.01)
    assert figures["iq_imbalance_db"] == pytest.approx(0, abs=0.01)


def test_doubled_path_reads_6db_in_both_orders(tmp_path):
    for i_scale, q_scale in ((2, 1), (1, 2)):
        write_iq(str(tmp_path), i_scale * tone(IQ_TIME, 26), q_scale * tone(IQ_TIME, 26, lead_deg=90))
        figures = measure.bench_iq(str(tmp_path))
        assert figures["iq_imbalance_db"] == pytest.approx(6.02, abs=0.02)
        assert figures["iq_phase_error_deg"] == pytest.approx(0, abs=0.02)


def test_unequal_gains_in_both_orders(tmp_path):
    for i_gain, q_gain in ((29.0, 28.6), (28.6, 29.0)):
        write_iq(str(tmp_path), tone(IQ_TIME, i_gain), tone(IQ_TIME, q_gain, lead_deg=90))
        figures = measure.bench_iq(str(tmp_path))
        assert figures["i_gain_db"] == pytest.approx(i_gain, abs=0.01)
        assert figures["q_gain_db"] == pytest.approx(q_gain, abs=0.01)
        assert figures["iq_imbalance_db"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("lead", [87.5, 92.5])
def test_phase_error_is_a_magnitude(tmp_path, lead):
    write_iq(str(tmp_path), tone(IQ_TIME, 29), tone(IQ_TIME, 29, lead_deg=lead))
    assert measure.bench_iq(str(tmp_path))["iq_phase_error_deg"] == pytest.approx(2.5, abs=0.02)


def test_swapped_q_sign_reads_180(tmp_path):
    # Q inverted, as with its LO phases exchanged
    write_iq(str(tmp_path), tone(IQ_TIME, 29), tone(IQ_TIME, 29, lead_deg=-90))
    assert measure.bench_iq(str(tmp_path))["iq_phase_error_deg"] == pytest.approx(180, abs=0.02)


def test_swapped_paths_read_180(tmp_path):
    # I and Q exchanged: I leads Q by 90 degrees
    write_iq(str(tmp_path), tone(IQ_TIME, 29, lead_deg=90), tone(IQ_TIME, 29))
    assert measure.bench_iq(str(tmp_path))["iq_phase_error_deg"] == pytest.approx(180, abs=0.02)


def test_phase_error_wraps_around_zero(tmp_path):
    # lags of 179 and -271 degrees differ by 450, which wraps to 90
    write_iq(str(tmp_path), tone(IQ_TIME, 29, lead_deg=-179), tone(IQ_TIME, 29, lead_deg=-89 + 360))
    assert measure.bench_iq(str(tmp_path))["iq_phase_error_deg"] == pytest.approx(0, abs=0.02)


def test_iq_ignores_offset_and_drift(tmp_path):
    drift = 20e-3 * (IQ_TIME - IQ_WINDOW[0]) / TONE_PERIOD
    write_iq(str(tmp_path), tone(IQ_TIME, 29, offset=10e-3) + drift,
             tone(IQ_TIME, 29, lead_deg=91, offset=-10e-3) - drift)
    figures = measure.bench_iq(str(tmp_path))
    assert figures["iq_imbalance_db"] == pytest.approx(0, abs=0.02)
    assert figures["iq_phase_error_deg"] == pytest.approx(1, abs=0.05)


def test_iq_without_a_tone_fails(tmp_path):
    zero = np.zeros_like(IQ_TIME)
    write_iq(str(tmp_path), tone(IQ_TIME, 29), zero)
    with pytest.raises(measure.MeasureError):
        measure.bench_iq(str(tmp_path))


def test_iq_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_iq(str(tmp_path))


def test_iq_missing_column_fails(tmp_path):
    write_columns(str(tmp_path / "iq.txt"), ["time", "v(ioutp)", "v(ioutn)"],
                  [IQ_TIME, tone(IQ_TIME, 29), np.zeros_like(IQ_TIME)])
    with pytest.raises(measure.MeasureError):
        measure.bench_iq(str(tmp_path))


def test_iq_garbled_file_fails(tmp_path):
    (tmp_path / "iq.txt").write_text("time v(ioutp) v(ioutn) v(qoutp) v(qoutn)\n0 0 0 0 0\n1e-9 0 nan? 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_iq(str(tmp_path))


def test_iq_short_run_fails(tmp_path):
    time = IQ_TIME[IQ_TIME < IQ_END - 0.5e-6]
    zero = np.zeros_like(time)
    write_stimulus(str(tmp_path))
    write_columns(str(tmp_path / "iq.txt"), ["time", "v(ioutp)", "v(ioutn)", "v(qoutp)", "v(qoutn)"],
                  [time, tone(time, 29), zero, tone(time, 29, lead_deg=90), zero])
    with pytest.raises(measure.MeasureError):
        measure.bench_iq(str(tmp_path))


def test_iq_command_prints_figures(tmp_path):
    write_iq(str(tmp_path), tone(IQ_TIME, 29), tone(IQ_TIME, 28, lead_deg=93))
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "measure.py"), "iq"],
                            cwd=tmp_path, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["iq_imbalance_db"]) == pytest.approx(1.0, abs=0.01)
    assert float(lines["iq_phase_error_deg"]) == pytest.approx(3.0, abs=0.02)


def test_iq_tone_level_read_from_the_run(tmp_path):
    # the same outputs against a tone twice as large read 6 dB less gain
    write_iq(str(tmp_path), tone(IQ_TIME, 29), tone(IQ_TIME, 29, lead_deg=90))
    write_stimulus(str(tmp_path), tone_peak=2 * TONE_PEAK)
    figures = measure.bench_iq(str(tmp_path))
    assert figures["i_gain_db"] == pytest.approx(29 - 6.02, abs=0.01)
    assert figures["q_gain_db"] == pytest.approx(29 - 6.02, abs=0.01)


def test_iq_without_stimulus_fails(tmp_path):
    write_iq(str(tmp_path), tone(IQ_TIME, 29), tone(IQ_TIME, 29, lead_deg=90))
    os.remove(tmp_path / "stimulus.txt")
    with pytest.raises(measure.MeasureError):
        measure.bench_iq(str(tmp_path))


def test_iq_command_fails_on_missing_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "measure.py"), "iq"],
                            cwd=tmp_path, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


# ----------------------------------------------------------------------------
# Both paths in the conversion bench
# ----------------------------------------------------------------------------

CLEAR_ON        = 0.5e-6
RX_START        = 2.75e-6
CLEAR_OFF       = RX_START - 0.14e-9
TONE_BACK       = RX_START + 5.125e-6
SETTLE_AT       = RX_START + 8e-6
CONVERSION_TIME = np.arange(0, SETTLE_AT + 50e-9, 1e-9)


def receive(clear_db, loaded_db, offset=0.0, lead_deg=0.0):
    """A path's output: the clear burst, the carrier's step, the tone again on the offset."""
    time = CONVERSION_TIME
    burst = (time >= CLEAR_ON) & (time < CLEAR_OFF + 20e-9)
    step = (time >= CLEAR_OFF + 20e-9) & (time < TONE_BACK)
    back = time >= TONE_BACK
    return (tone(time, clear_db, lead_deg) * burst + tone(time, loaded_db, lead_deg) * back
            + 0.4 * step + offset)


def write_conversion(folder, in_phase, quadrature):
    with open(os.path.join(folder, "stimulus.txt"), "w") as handle:
        handle.write(f"tone {TONE_PEAK}\ntone_offset {TONE_IF}\nclear_on {CLEAR_ON}\n"
                     f"clear_off {CLEAR_OFF}\nrx_start {RX_START}\ntone_on {TONE_BACK}\n")
    zero = np.zeros_like(CONVERSION_TIME)
    write_columns(os.path.join(folder, "conversion.txt"),
                  ["time", "v(ioutp)", "v(ioutn)", "v(qoutp)", "v(qoutn)"],
                  [CONVERSION_TIME, in_phase, zero, quadrature, zero])


def test_q_gain_and_settling(tmp_path):
    in_phase = receive(29, 28.5, offset=3e-3)
    for offset in (-4e-3, 4e-3):
        write_conversion(str(tmp_path), in_phase, receive(29, 27, offset=offset, lead_deg=90))
        figures = measure.bench_conversion(str(tmp_path))
        assert figures["q_gain_db"] == pytest.approx(27, abs=0.02)
        assert figures["q_settle_mv"] == pytest.approx(4.0, rel=1e-3)


def test_q_gain_halved_reads_6db_less(tmp_path):
    in_phase = receive(29, 28.5)
    write_conversion(str(tmp_path), in_phase, receive(29, 29))
    whole = measure.bench_conversion(str(tmp_path))
    write_conversion(str(tmp_path), in_phase, receive(29, 29 - 6.02))
    half = measure.bench_conversion(str(tmp_path))
    assert whole["q_gain_db"] - half["q_gain_db"] == pytest.approx(6.02, abs=0.02)
    assert half["q_gain_drop_db"] == pytest.approx(6.02, abs=0.02)


@pytest.mark.parametrize("swap", [False, True])
def test_each_path_reads_its_own_gains(tmp_path, swap):
    # I loses 0.5 dB under the carrier and Q gains 1.5 dB, on offsets of
    # opposite sign; swapped, each figure must follow its path
    paths = [receive(29, 28.5, offset=2e-3), receive(26.5, 28, offset=-5e-3, lead_deg=90)]
    expected = [(28.5, 29, 0.5, 2.0), (28, 26.5, 1.5, 5.0)]
    if swap:
        paths.reverse()
        expected.reverse()
    write_conversion(str(tmp_path), *paths)
    figures = measure.bench_conversion(str(tmp_path))
    for prefix, (gain, clear, drop, settle) in zip(("", "q_"), expected):
        assert figures[prefix + "gain_db"] == pytest.approx(gain, abs=0.02)
        assert figures[prefix + "gain_clear_db"] == pytest.approx(clear, abs=0.02)
        assert figures[prefix + "gain_drop_db"] == pytest.approx(drop, abs=0.02)
        assert figures[prefix + "settle_mv"] == pytest.approx(settle, rel=1e-3)


def test_conversion_floors_read_the_i_path(tmp_path):
    # an interferer 20 dB under I's tone in the clear burst alone; Q stays clean
    in_phase = receive(29, 29)
    burst = (CONVERSION_TIME >= CLEAR_ON) & (CONVERSION_TIME < CLEAR_OFF)
    level = TONE_PEAK * 10 ** ((29 - 20) / 20)
    interferer = level * np.sin(2 * math.pi * 1.5e6 * CONVERSION_TIME) * burst
    write_conversion(str(tmp_path), in_phase + interferer, receive(29, 29))
    figures = measure.bench_conversion(str(tmp_path))
    assert figures["floor_clear_db"] == pytest.approx(20.0, abs=1.0)
    assert figures["floor_carrier_db"] > 60


def test_conversion_without_q_columns_fails(tmp_path):
    write_conversion(str(tmp_path), receive(29, 29), receive(29, 29))
    zero = np.zeros_like(CONVERSION_TIME)
    write_columns(str(tmp_path / "conversion.txt"),
                  ["time", "v(ioutp)", "v(ioutn)"],
                  [CONVERSION_TIME, receive(29, 29), zero])
    with pytest.raises(measure.MeasureError):
        measure.bench_conversion(str(tmp_path))


# ----------------------------------------------------------------------------
# Adjacent-phase conduction
# ----------------------------------------------------------------------------

OVERLAP_TIME = np.arange(0, 30e-9 + 0.5e-12, 0.5e-12)


def square_phases(width, shift=0.0):
    """Four rail-to-rail phases, each high for width of the LO period."""
    fraction = (OVERLAP_TIME / measure.LO_PERIOD) % 1
    gates = []
    for k in range(4):
        centre = (0.25 + k * 0.25 + (shift if k == 1 else 0)) % 1
        distance = np.abs((fraction - centre + 0.5) % 1 - 0.5)
        gates.append(np.where(distance < width / 2, 1.8, 0.0))
    return gates


def overlap_of(gates, threshold=0.5, source=0.45):
    sources = [np.full_like(OVERLAP_TIME, source)] * 4
    return measure.conduction_overlap(OVERLAP_TIME, gates, sources, [threshold] * 4,
                                      measure.OVERLAP_WINDOW)


def test_quarter_phases_leave_known_gaps():
    # 22 % phases leave 3 % of the period between neighbours
    overlap, gap = overlap_of(square_phases(0.22))
    assert overlap == 0
    assert gap == pytest.approx(0.03 * measure.LO_PERIOD, abs=1.5e-12)


def test_overlap_of_wide_phases():
    # 30 % phases overlap for 5 % of each period
    overlap, gap = overlap_of(square_phases(0.30))
    assert overlap == pytest.approx(0.05 * measure.LO_PERIOD, abs=2e-12)
    assert gap == pytest.approx(-0.05 * measure.LO_PERIOD, abs=1.5e-12)


@pytest.mark.parametrize("shift", [0.04, -0.04])
def test_one_late_or_early_phase_is_found(shift):
    # LOQP moved 4 % either way overlaps its neighbour on that side by 1 %
    overlap, gap = overlap_of(square_phases(0.22, shift=shift))
    assert overlap == pytest.approx(0.01 * measure.LO_PERIOD, abs=2e-12)
    assert gap == pytest.approx(-0.01 * measure.LO_PERIOD, abs=1.5e-12)


def test_gate_under_threshold_never_conducts():
    with pytest.raises(measure.MeasureError):
        overlap_of(square_phases(0.22), threshold=1.5)


def test_overlap_bench_reads_both_pins(tmp_path):
    gates = square_phases(0.22)
    wide = square_phases(0.30)
    names, columns = ["time"], [OVERLAP_TIME]
    for pin, phases in (("0", gates), ("1", wide)):
        for (gate, node), value in zip(measure.LO_PHASES, phases):
            names += [f"v({gate}{pin})", f"v({node}{pin})"]
            columns += [value, np.full_like(OVERLAP_TIME, 0.45)]
        names.append(f"v(rf{pin})")
        columns.append(np.full_like(OVERLAP_TIME, 0.45))
    write_columns(str(tmp_path / "overlap.txt"), names, columns)
    (tmp_path / "overlap_vth.txt").write_text("0.5 0.5 0.5 0.5\n")
    figures = measure.bench_overlap(str(tmp_path))
    assert figures["overlap_quiet_ps"] == 0
    assert figures["overlap_carrier_ps"] == pytest.approx(0.05e12 * measure.LO_PERIOD, abs=2)


@pytest.mark.parametrize("text", ["", "0.5 0.5 0.5\n", "0.5 0.5 x 0.5\n", "0.5 0.5 0.5 -0.4\n"])
def test_bad_thresholds_fail(tmp_path, text):
    path = tmp_path / "overlap_vth.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_thresholds(str(path))


def test_missing_thresholds_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_thresholds(str(tmp_path / "overlap_vth.txt"))
