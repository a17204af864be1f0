# ============================================================================
# test_measure.py : known answers for the bench measurements
# ============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")

# the conversion bench's stimulus
TONE        = 3.162e-3
TONE_IF     = 500e3
CLEAR_ON    = 0.5e-6
RX_START    = 2.75e-6
CLEAR_OFF   = RX_START - 0.14e-9
TONE_ON     = RX_START + 5.125e-6
SETTLE_AT   = RX_START + measure.SETTLE_DELAY
TONE_PERIOD = 1 / TONE_IF
GAIN_WINDOW = measure.gain_window(TONE_IF, SETTLE_AT)
STIMULUS    = (f"tone {TONE}\ntone_offset {TONE_IF}\nclear_on {CLEAR_ON}\n"
               f"clear_off {CLEAR_OFF}\nrx_start {RX_START}\ntone_on {TONE_ON}\n")


def write_columns(path, names, columns):
    """A wrdata-style file; complex columns take two columns under one name."""
    header = []
    data = []
    for name, values in zip(names, columns):
        if np.iscomplexobj(values):
            header += [name, name]
            data += [np.real(values), np.imag(values)]
        else:
            header.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in np.array(data).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.txt"))


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(out)\n0 1\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_ragged_rows_fail(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text("time v(out)\n0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_complex_columns_join(tmp_path):
    path = tmp_path / "ac.txt"
    write_columns(str(path), ["frequency", "v(out)"],
                  [np.array([1.0, 2.0]), np.array([1 + 2j, 3 - 4j])])
    data = measure.read_wrdata(str(path))
    assert data["v(out)"][1] == pytest.approx(3 - 4j)


# ----------------------------------------------------------------------------
# Transient figures
# ----------------------------------------------------------------------------

def tone_record(amplitude, offset=0.0, phase=0.3):
    time = np.linspace(0, 12.8e-6, 6401)
    value = offset + amplitude * np.cos(2 * math.pi * 500e3 * time + phase)
    return time, value


def test_gain_of_known_tone():
    # 29 dB above the -60 dBm tone, with a DC offset that must not leak in
    time, value = tone_record(TONE * 10 ** (29 / 20), offset=5e-3)
    assert measure.gain_db(time, value, TONE, TONE_IF, SETTLE_AT) == pytest.approx(29.0, abs=0.02)


def test_gain_ignores_a_settling_ramp():
    # 20 mV of drift across the window is more than the 8 mV tone
    time, value = tone_record(TONE * 10 ** (28 / 20))
    ramp = 20e-3 * (time - GAIN_WINDOW[0]) / TONE_PERIOD
    assert measure.gain_db(time, value + ramp, TONE, TONE_IF, SETTLE_AT) == pytest.approx(28.0, abs=0.02)


def test_gain_halved_tone_reads_6db_less():
    time, value = tone_record(TONE * 10)
    _, half = tone_record(TONE * 5)
    difference = (measure.gain_db(time, value, TONE, TONE_IF, SETTLE_AT)
                  - measure.gain_db(time, half, TONE, TONE_IF, SETTLE_AT))
    assert difference == pytest.approx(6.02, abs=0.02)


def test_settle_is_a_magnitude_and_ignores_the_tone():
    time, value = tone_record(0.1, offset=-7e-3)
    assert measure.settle_mv(time, value, TONE_IF, SETTLE_AT) == pytest.approx(7.0, rel=1e-3)
    _, positive = tone_record(0.1, offset=7e-3)
    assert measure.settle_mv(time, positive, TONE_IF, SETTLE_AT) == pytest.approx(7.0, rel=1e-3)


def ramp_and_ring(time):
    """0 to 30 mV across the tone period before the instant, and a 25 mV ring at 250 kHz
    that peaks at it; the period's mean reads 15 mV and 0."""
    start = SETTLE_AT - TONE_PERIOD
    ramp = 30e-3 * (time - start) / TONE_PERIOD
    ring = 25e-3 * np.cos(2 * math.pi * 250e3 * (time - SETTLE_AT))
    return ramp, ring


def test_settle_under_the_tone_is_the_output_at_the_instant():
    time, tone = tone_record(TONE * 10 ** (28 / 20))
    ramp, ring = ramp_and_ring(time)
    assert measure.settle_mv(time, tone + ramp, TONE_IF, SETTLE_AT) == pytest.approx(30.0, abs=0.1)
    assert measure.settle_mv(time, tone - ramp, TONE_IF, SETTLE_AT) == pytest.approx(30.0, abs=0.1)
    # a ring at half the tone's frequency is only roughly a parabola over one period
    assert measure.settle_mv(time, tone + ring, TONE_IF, SETTLE_AT) == pytest.approx(25.0, abs=1.5)


def test_settle_without_a_tone_is_the_output_at_the_instant():
    time = np.linspace(0, 12.8e-6, 128001)
    ramp, ring = ramp_and_ring(time)
    lo_ripple = 2e-3 * np.sin(2 * math.pi * 900e6 * time)
    assert measure.settle_quiet_mv(time, ramp + lo_ripple, SETTLE_AT) == pytest.approx(30.0, abs=0.05)
    assert measure.settle_quiet_mv(time, ring + lo_ripple, SETTLE_AT) == pytest.approx(25.0, abs=0.05)
    assert measure.settle_quiet_mv(time, -ring, SETTLE_AT) == pytest.approx(25.0, abs=0.05)


def test_window_outside_run_fails():
    time = np.arange(0, SETTLE_AT, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_quiet_mv(time, np.zeros_like(time), SETTLE_AT)
    time = np.arange(0, SETTLE_AT - 1e-6, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_mv(time, np.zeros_like(time), TONE_IF, SETTLE_AT)


# The output answers the burst's end and the carrier's step a little later
PATH_DELAY = 20e-9


def receive_record(clear, loaded, offset=0.0):
    """One path's output: a tone of peak clear in the burst before receive
    start, the carrier's step until the tone returns, then a tone of peak
    loaded, each on the offset."""
    time, unit = tone_record(1.0)
    burst = (time >= CLEAR_ON) & (time < CLEAR_OFF + PATH_DELAY)
    step = (time >= CLEAR_OFF + PATH_DELAY) & (time < TONE_ON)
    back = time >= TONE_ON
    value = offset + unit * (clear * burst + loaded * back) + 0.4 * step
    return time, value


def write_conversion(folder, output, time, stimulus=STIMULUS):
    zero = np.zeros_like(time)
    # both paths carry the same record
    write_columns(str(folder / "conversion.txt"),
                  ["time", "v(ioutp)", "v(ioutn)", "v(qoutp)", "v(qoutn)"],
                  [time, output, zero, output, zero])
    (folder / "stimulus.txt").write_text(stimulus)


def test_conversion_clear_and_loaded_gain_of_one_path(tmp_path):
    # 28 dB under the carrier against 28.5 dB clear, then the other way round
    for loaded_db, clear_db in ((28.0, 28.5), (28.5, 28.0)):
        time, output = receive_record(TONE * 10 ** (clear_db / 20), TONE * 10 ** (loaded_db / 20),
                                      offset=-6e-3)
        write_conversion(tmp_path, output, time)
        figures = measure.bench_conversion(str(tmp_path))
        assert figures["gain_db"] == pytest.approx(loaded_db, abs=0.01)
        assert figures["gain_clear_db"] == pytest.approx(clear_db, abs=0.01)
        assert figures["gain_drop_db"] == pytest.approx(0.5, abs=0.01)
        assert figures["settle_mv"] == pytest.approx(6.0, rel=1e-3)


def test_conversion_reads_each_figure_from_its_own_window(tmp_path):
    # the clear burst and the loaded tone differ in offset and in gain, so
    # a figure read from the other window reads another value; both orders
    cases = (((27.0, 3e-3), (28.5, -6e-3)), ((28.5, -6e-3), (27.0, 3e-3)))
    for (clear_db, clear_offset), (loaded_db, loaded_offset) in cases:
        time, unit = tone_record(1.0)
        burst = (time >= CLEAR_ON) & (time < CLEAR_OFF + PATH_DELAY)
        back = time >= TONE_ON
        step = (time >= CLEAR_OFF + PATH_DELAY) & ~back
        output = (burst * (clear_offset + TONE * 10 ** (clear_db / 20) * unit)
                  + back * (loaded_offset + TONE * 10 ** (loaded_db / 20) * unit) + 0.4 * step)
        write_conversion(tmp_path, output, time)
        figures = measure.bench_conversion(str(tmp_path))
        assert figures["gain_db"] == pytest.approx(loaded_db, abs=0.01)
        assert figures["gain_clear_db"] == pytest.approx(clear_db, abs=0.01)
        assert figures["gain_drop_db"] == pytest.approx(1.5, abs=0.01)
        assert figures["settle_mv"] == pytest.approx(abs(loaded_offset) * 1e3, rel=1e-3)


def test_conversion_halved_clear_tone_drops_6db(tmp_path):
    time, output = receive_record(TONE * 10, TONE * 10)
    write_conversion(tmp_path, output, time)
    whole = measure.bench_conversion(str(tmp_path))
    time, output = receive_record(TONE * 5, TONE * 10)
    write_conversion(tmp_path, output, time)
    half = measure.bench_conversion(str(tmp_path))
    assert whole["gain_drop_db"] == pytest.approx(0.0, abs=0.01)
    assert half["gain_drop_db"] == pytest.approx(6.02, abs=0.02)
    assert whole["gain_clear_db"] - half["gain_clear_db"] == pytest.approx(6.02, abs=0.02)
    assert half["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_conversion_reads_the_tone_level_of_the_run(tmp_path):
    # -50 dBm at the pin and 28 dB of gain
    tone = 1e-3
    time, output = receive_record(tone * 10 ** (28 / 20), tone * 10 ** (28 / 20))
    stimulus = STIMULUS.replace(f"tone {TONE}", f"tone {tone}")
    write_conversion(tmp_path, output, time, stimulus)
    figures = measure.bench_conversion(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(28.0, abs=0.02)
    assert figures["gain_clear_db"] == pytest.approx(28.0, abs=0.02)


def test_conversion_reads_the_instant_of_the_run(tmp_path):
    # receive starts 1 us later, by which a drift of 12 mV/us has reached 12 mV
    time, output = receive_record(TONE * 10 ** (28 / 20), TONE * 10 ** (28 / 20))
    step = 12e-3 * (time - SETTLE_AT) / 1e-6
    stimulus = STIMULUS.replace(f"rx_start {RX_START}", f"rx_start {RX_START + 1e-6}")
    write_conversion(tmp_path, output + step, time, stimulus)
    assert measure.bench_conversion(str(tmp_path))["settle_mv"] == pytest.approx(12.0, abs=0.01)
    write_conversion(tmp_path, output + step, time)
    assert measure.bench_conversion(str(tmp_path))["settle_mv"] == pytest.approx(0.0, abs=0.01)


def test_conversion_reads_the_burst_of_the_run(tmp_path):
    # a burst 0.2 us earlier, followed by the carrier's step, read from the stimulus
    shift = 0.2e-6
    time, unit = tone_record(1.0)
    burst = (time >= CLEAR_ON - shift) & (time < CLEAR_OFF - shift + PATH_DELAY)
    back = time >= TONE_ON
    step = (time >= CLEAR_OFF - shift + PATH_DELAY) & ~back
    clear, loaded = TONE * 10 ** (27 / 20), TONE * 10 ** (28 / 20)
    output = unit * (clear * burst + loaded * back) + 0.4 * step
    stimulus = (STIMULUS.replace(f"clear_on {CLEAR_ON}", f"clear_on {CLEAR_ON - shift}")
                .replace(f"clear_off {CLEAR_OFF}", f"clear_off {CLEAR_OFF - shift}"))
    write_conversion(tmp_path, output, time, stimulus)
    figures = measure.bench_conversion(str(tmp_path))
    assert figures["gain_clear_db"] == pytest.approx(27.0, abs=0.01)
    assert figures["gain_drop_db"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("stimulus", [None, "", STIMULUS.replace("tone_on", "tone_start"),
                                      STIMULUS.replace(f"clear_on {CLEAR_ON}\n", ""),
                                      STIMULUS.replace(f"clear_off {CLEAR_OFF}", "clear_off 2.7499us"),
                                      STIMULUS.replace(f"tone {TONE}", "tone 3.162mV"),
                                      STIMULUS.replace(f"tone {TONE}", "tone -3.162e-3"),
                                      STIMULUS + f"tone {TONE}\n",
                                      STIMULUS.replace(f"tone_on {TONE_ON}",
                                                       f"tone_on {GAIN_WINDOW[0] + 1e-7}"),
                                      STIMULUS.replace(f"tone_on {TONE_ON}",
                                                       f"tone_on {RX_START - 1e-7}")])
def test_conversion_without_a_sound_stimulus_fails(tmp_path, stimulus):
    time, output = receive_record(TONE * 10 ** (28 / 20), TONE * 10 ** (28 / 20))
    write_conversion(tmp_path, output, time, stimulus or "")
    if stimulus is None:
        os.remove(tmp_path / "stimulus.txt")
    with pytest.raises(measure.MeasureError):
        measure.bench_conversion(str(tmp_path))


def test_conversion_with_a_garbled_record_fails(tmp_path):
    time, output = receive_record(TONE * 10 ** (28 / 20), TONE * 10 ** (28 / 20))
    write_conversion(tmp_path, output, time)
    path = tmp_path / "conversion.txt"
    lines = path.read_text().splitlines()
    fields = lines[1000].split()
    fields[1] = "1.2.3"
    lines[1000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_conversion(str(tmp_path))


def test_conversion_without_an_i_column_fails(tmp_path):
    time, output = receive_record(TONE * 10 ** (28 / 20), TONE * 10 ** (28 / 20))
    write_conversion(tmp_path, output, time)
    zero = np.zeros_like(time)
    write_columns(str(tmp_path / "conversion.txt"), ["time", "v(ioutp)", "v(qoutp)", "v(qoutn)"],
                  [time, output, output, zero])
    with pytest.raises(measure.MeasureError):
        measure.bench_conversion(str(tmp_path))


def test_conversion_record_that_stops_early_fails(tmp_path):
    time, output = receive_record(TONE * 10 ** (28 / 20), TONE * 10 ** (28 / 20))
    keep = time < SETTLE_AT - 10e-9
    write_conversion(tmp_path, output[keep], time[keep])
    with pytest.raises(measure.MeasureError):
        measure.bench_conversion(str(tmp_path))


@pytest.mark.parametrize("clear_on, clear_off", [
    # the burst starts 0.1 us too late for the fit's 0.2 us margin
    (CLEAR_OFF - TONE_PERIOD - 0.1e-6, CLEAR_OFF),
    # the burst runs 10 ns into receive start
    (CLEAR_ON, RX_START + 10e-9),
    # the burst is shorter than one tone period
    (CLEAR_ON, CLEAR_ON + TONE_PERIOD / 2)])
def test_conversion_clear_window_outside_the_burst_fails(tmp_path, clear_on, clear_off):
    time, output = receive_record(TONE * 10 ** (28 / 20), TONE * 10 ** (28 / 20))
    stimulus = (STIMULUS.replace(f"clear_on {CLEAR_ON}", f"clear_on {clear_on}")
                .replace(f"clear_off {CLEAR_OFF}", f"clear_off {clear_off}"))
    write_conversion(tmp_path, output, time, stimulus)
    with pytest.raises(measure.MeasureError):
        measure.bench_conversion(str(tmp_path))


def test_settle_bench_reads_its_instant(tmp_path):
    time = np.linspace(0, 12.8e-6, 128001)
    step = 9e-3 * (time > SETTLE_AT + 0.5e-6)
    write_columns(str(tmp_path / "settle.txt"), ["time", "v(outp)", "v(outn)"],
                  [time, step, np.zeros_like(time)])
    (tmp_path / "stimulus.txt").write_text(f"rx_start {RX_START + 1e-6}\n")
    assert measure.bench_settle(str(tmp_path))["settle_mv"] == pytest.approx(9.0, abs=1e-3)
    (tmp_path / "stimulus.txt").write_text(f"rx_start {RX_START}\n")
    assert measure.bench_settle(str(tmp_path))["settle_mv"] == pytest.approx(0.0, abs=1e-3)
    (tmp_path / "stimulus.txt").write_text("")
    with pytest.raises(measure.MeasureError):
        measure.bench_settle(str(tmp_path))


def test_floor_of_a_known_interferer():
    # a line 20 dB under the tone, at 1.5 MHz inside the band, on a ramp
    time, value = tone_record(10e-3)
    interferer = 1e-3 * np.sin(2 * math.pi * 1.5e6 * time)
    ramp = 5e-3 * (time - GAIN_WINDOW[0]) / TONE_PERIOD
    floor = measure.floor_below_tone_db(time, value + interferer + ramp, TONE_IF,
                                        *GAIN_WINDOW, *measure.FLOOR_BAND)
    assert floor == pytest.approx(20.0, abs=1.0)


def test_floor_drops_6db_for_a_doubled_interferer():
    time, value = tone_record(10e-3)
    floors = []
    for level in (0.1e-3, 0.2e-3):
        record = value + level * np.sin(2 * math.pi * 1.5e6 * time)
        floors.append(measure.floor_below_tone_db(time, record, TONE_IF,
                                                  *GAIN_WINDOW, *measure.FLOOR_BAND))
    assert floors[0] - floors[1] == pytest.approx(6.02, abs=0.1)


def test_floor_ignores_lines_outside_the_band():
    time, value = tone_record(10e-3)
    near = 1e-3 * np.sin(2 * math.pi * 1.5e6 * time)
    far = 10e-3 * np.sin(2 * math.pi * 5e6 * time)
    floors = [measure.floor_below_tone_db(time, record, TONE_IF,
                                          *GAIN_WINDOW, *measure.FLOOR_BAND)
              for record in (value + near, value + near + far)]
    assert floors[1] == pytest.approx(floors[0], abs=0.5)


def test_floor_without_a_tone_fails():
    time, value = tone_record(10e-3)
    with pytest.raises(measure.MeasureError):
        measure.floor_below_tone_db(time, value * 0, TONE_IF,
                                    *GAIN_WINDOW, *measure.FLOOR_BAND)


# ----------------------------------------------------------------------------
# Frequency-domain figures
# ----------------------------------------------------------------------------

def band_response(low_corner, high_corner):
    frequency = np.logspace(3, 8, 401)
    s = 1j * frequency
    return frequency, 20 * (s / low_corner) / (1 + s / low_corner) / (1 + s / high_corner)


def test_flatness_of_a_known_band():
    # single poles at 10 kHz and 10 MHz: 20 kHz is 0.97 dB down
    frequency, gain = band_response(10e3, 10e6)
    expected = 10 * math.log10(1 + 0.25) - 10 * math.log10(1 + (10e3 / 500e3) ** 2)
    assert measure.flatness_db(frequency, gain, 500e3, 20e3, 2e6) == pytest.approx(expected, abs=0.02)


def test_flatness_finds_the_worse_edge_in_both_orders():
    low_heavy = measure.flatness_db(*band_response(20e3, 100e6), 500e3, 20e3, 2e6)
    high_heavy = measure.flatness_db(*band_response(100, 2e6), 500e3, 20e3, 2e6)
    assert low_heavy == pytest.approx(3.0, abs=0.05)
    assert high_heavy == pytest.approx(3.0 - 10 * math.log10(1 + 0.0625), abs=0.05)


def test_phase_margin_of_two_pole_loop():
    # T = 1000 / ((1 + s/p1)(1 + s/p2)) with p2 placed for 45 degrees
    frequency = np.logspace(0, 9, 2001)
    s = 1j * frequency
    p1, p2 = 1e3, 1e6
    gain = 1000 / ((1 + s / p1) * (1 + s / p2))
    margin, crossing = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(51.8, abs=0.3)
    assert crossing == pytest.approx(0.786e6, rel=0.02)


def test_unstable_loop_reads_negative():
    # three poles at 1 MHz with a DC gain of 100: crossover near 4.5 MHz,
    # about 200 degrees of lag there
    frequency = np.logspace(3, 9, 3001)
    gain = 100 / (1 + 1j * frequency / 1e6) ** 3
    margin, _ = measure.phase_margin(frequency, gain)
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(100 ** (2 / 3) - 1)))
    assert margin == pytest.approx(expected, abs=0.3)
    assert margin < 0
    assert measure.encirclements(gain) == -1


def test_leading_crossing_of_an_ac_coupled_loop():
    # T = s/(s + 1e3) * 100/(1 + s/1e6)^2 rises through one near 10 Hz with
    # 89 degrees of lead (margin 91) and falls through one near 9.95 MHz
    # with 168.5 degrees of lag (margin 11.5), which must be the one taken
    frequency = np.logspace(0, 9, 4001)
    s = 1j * frequency
    gain = s / (s + 1e3) * 1e2 / (1 + s / 1e6) ** 2
    margin, crossing = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(11.5, abs=0.3)
    assert crossing == pytest.approx(9.95e6, rel=0.02)


def test_loop_below_one_has_no_margin():
    frequency = np.logspace(0, 6, 100)
    assert measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3)) is None


def test_sweep_ending_above_one_fails():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 1e4 / (1 + 1j * frequency / 1e3))


def test_probe_reads_return_ratio(tmp_path):
    shutil.copy(os.path.join(CASES, "loop_probe.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "loop_probe.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    volts = measure.read_wrdata(str(tmp_path / "loop_probe_v.txt"))
    amps = measure.read_wrdata(str(tmp_path / "loop_probe_i.txt"))
    frequency = np.real(volts["frequency"])
    gain = measure.loop_gain(volts["fb"], volts["drv"], amps["fb"], amps["drv"])
    omega = 2j * math.pi * frequency
    z_ground = 1 / (1 / 10e3 + omega * 2e-12)
    z_out = 1 / (1 / 100e3 + omega * 10e-12)
    z_node = 1 / (1 / z_out + 1 / (30e3 + z_ground))
    expected = 10e-3 * z_node * z_ground / (30e3 + z_ground)
    assert np.max(np.abs(gain / expected - 1)) < 1e-4


def two_pole(second_pole):
    """DC gain 1000, a pole at 1 kHz and a second one (1 MHz gives about 52 degrees)."""
    frequency = np.logspace(0, 9, 901)
    s = 1j * frequency
    return frequency, 1000 / ((1 + s / 1e3) * (1 + s / second_pole))


def two_pole_loops(fast, slow):
    """Two loops with equal halves; fast has its second pole at 1 MHz, slow at 4 MHz."""
    frequency, fast_gain = two_pole(1e6)
    _, slow_gain = two_pole(4e6)
    return frequency, {fast: fast_gain, slow: slow_gain}


def write_half(columns, names, gain):
    # voltage injection with an ideal driver gives T directly
    columns["v"][0].extend(names)
    columns["v"][1].extend([np.ones_like(gain), -gain])
    columns["i"][0].extend(names)
    columns["i"][1].extend([np.full_like(gain, 1e-12), -np.ones_like(gain)])


def write_loops(folder, frequency, loops, order, n_halves=None):
    """The stability deck's files for the given loops, listed in order.

    Every loop but sc gets an N half, equal to its P half unless n_halves
    gives one.
    """
    shutil.copy(os.path.join(CASES, "points_stability.txt"), folder / "stability_points.txt")
    (folder / "stability_loops.txt").write_text("\n".join(order) + "\n")
    n_halves = n_halves or {}
    for name, gain in loops.items():
        columns = {"v": (["frequency"], [frequency]), "i": (["frequency"], [frequency])}
        write_half(columns, ["fb", "drv"], gain)
        if not name.startswith("sc_"):
            write_half(columns, ["fb_n", "drv_n"], n_halves.get(name, gain))
        for kind, (names, values) in columns.items():
            write_columns(str(folder / f"loop_{name}_{kind}.txt"), names, values)


def test_stability_takes_the_worst_loop_in_both_orders(tmp_path):
    frequency, loops = two_pole_loops("a2_dm_open", "s1_dm_open")
    for order in (list(loops), list(reversed(loops))):
        write_loops(tmp_path, frequency, loops, order)
        figures = measure.bench_stability(str(tmp_path))
        assert figures["pm_min_deg"] == pytest.approx(figures["pm_a2_dm_open_deg"])
        assert figures["pm_a2_dm_open_deg"] < figures["pm_s1_dm_open_deg"]


def test_stability_takes_the_worse_half_in_both_orders(tmp_path):
    frequency, worse = two_pole(1e6)
    _, better = two_pole(4e6)
    for p_half, n_half in ((worse, better), (better, worse)):
        write_loops(tmp_path, frequency, {"s1_cm_open": p_half}, ["s1_cm_open"],
                    n_halves={"s1_cm_open": n_half})
        figures = measure.bench_stability(str(tmp_path))
        assert figures["pm_s1_cm_open_deg"] == pytest.approx(51.8, abs=0.3)
        assert figures["fc_s1_cm_open_mhz"] == pytest.approx(0.786, rel=0.02)


def test_loop_without_its_n_half_fails(tmp_path):
    frequency, gain = two_pole(1e6)
    write_loops(tmp_path, frequency, {"sc_cm_open": gain}, ["sc_cm_open"])
    measure.bench_stability(str(tmp_path))
    os.rename(tmp_path / "loop_sc_cm_open_v.txt", tmp_path / "loop_a2_cm_open_v.txt")
    os.rename(tmp_path / "loop_sc_cm_open_i.txt", tmp_path / "loop_a2_cm_open_i.txt")
    (tmp_path / "stability_loops.txt").write_text("a2_cm_open\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_stability(str(tmp_path))


@pytest.mark.parametrize("side", ["p", "n"])
def test_listed_loop_that_never_crosses_fails(tmp_path, side):
    frequency, crossing = two_pole(1e6)
    low = 0.5 / (1 + 1j * frequency / 1e3)
    loops = {"a2_dm_open": low if side == "p" else crossing, "s1_cm_open": crossing}
    write_loops(tmp_path, frequency, loops, list(loops),
                n_halves={"a2_dm_open": low if side == "n" else crossing})
    with pytest.raises(measure.MeasureError):
        measure.bench_stability(str(tmp_path))


def test_common_mode_of_dc_cancellation_prints_its_peak(tmp_path):
    frequency, crossing = two_pole(1e6)
    low = 0.5 / (1 + 1j * frequency / 1e3)
    higher = 0.8 / (1 + 1j * frequency / 1e3)
    for p_half, n_half in ((low, higher), (higher, low)):
        write_loops(tmp_path, frequency, {"dc_cm_open": p_half, "s1_cm_open": crossing},
                    ["dc_cm_open", "s1_cm_open"], n_halves={"dc_cm_open": n_half})
        figures = measure.bench_stability(str(tmp_path))
        assert figures["tmax_dc_cm_open_db"] == pytest.approx(20 * math.log10(0.8), abs=0.01)
        assert figures["pm_min_deg"] == pytest.approx(51.8, abs=0.3)


def test_unknown_loop_fails(tmp_path):
    frequency, gain = two_pole(1e6)
    write_loops(tmp_path, frequency, {"xx_cm_open": gain}, ["xx_cm_open"])
    with pytest.raises(measure.MeasureError):
        measure.bench_stability(str(tmp_path))


def test_stage_one_bench_reads_only_stage_one_loops(tmp_path):
    # a worse stage-two loop must not set stage one's figure, in either order
    frequency, loops = two_pole_loops("a2_cm_open", "s1_cm_open")
    loops["s1_dm_open"] = loops["s1_cm_open"]
    for order in (list(loops), list(reversed(loops))):
        write_loops(tmp_path, frequency, loops, order)
        whole = measure.bench_stability(str(tmp_path))
        own = measure.BENCHES["stage1_loop"](str(tmp_path))
        assert whole["pm_min_deg"] == pytest.approx(whole["pm_a2_cm_open_deg"])
        assert own["pm_min_deg"] == pytest.approx(whole["pm_s1_cm_open_deg"])
        assert "pm_a2_cm_open_deg" not in own


def test_stage_one_bench_without_stage_one_loops_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "points_stability.txt"), tmp_path / "stability_points.txt")
    (tmp_path / "stability_loops.txt").write_text("a2_cm_open\n")
    with pytest.raises(measure.MeasureError):
        measure.BENCHES["stage1_loop"](str(tmp_path))


def test_bench_without_a_listed_loop_fails(tmp_path):
    # every family of the fixed list must be written; one missing fails
    frequency, gain = two_pole(1e6)
    families = measure.CROSSING_LOOPS + measure.PEAK_LOOPS
    loops = {f"{family}_open": gain for family in families}
    write_loops(tmp_path, frequency, loops, list(loops))
    assert measure.BENCHES["stability"](str(tmp_path))["pm_min_deg"] == pytest.approx(51.8, abs=0.3)
    for missing in ("dc_cm", "s1_dm"):
        kept = {name: value for name, value in loops.items() if not name.startswith(missing)}
        write_loops(tmp_path, frequency, kept, list(kept))
        with pytest.raises(measure.MeasureError):
            measure.BENCHES["stability"](str(tmp_path))
    write_loops(tmp_path, frequency, {"s1_cm_open": gain}, ["s1_cm_open"])
    with pytest.raises(measure.MeasureError):
        measure.BENCHES["stage1_loop"](str(tmp_path))


def test_carrier_loop_counts_in_both_orders(tmp_path):
    # the same loop at the carrier's point has the smaller margin
    frequency, loops = two_pole_loops("a2_cm_closed_carrier", "a2_cm_closed")
    for order in (list(loops), list(reversed(loops))):
        write_loops(tmp_path, frequency, loops, order)
        figures = measure.bench_stability(str(tmp_path))
        assert figures["pm_min_deg"] == pytest.approx(51.8, abs=0.3)
        assert figures["pm_min_deg"] == figures["pm_a2_cm_closed_carrier_deg"]


def test_stability_fails_without_points(tmp_path):
    (tmp_path / "stability_loops.txt").write_text("s1_cm_open\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_stability(str(tmp_path))


# ----------------------------------------------------------------------------
# Operating points of the carrier case
# ----------------------------------------------------------------------------

def test_points_at_the_carrier_pass():
    measure.check_points(os.path.join(CASES, "points_noise.txt"))
    measure.check_points(os.path.join(CASES, "points_stability.txt"))


@pytest.mark.parametrize("case", ["points_lifted_vcm.txt", "points_swapped.txt",
                                  "points_garbled.txt", "points_quiet_only.txt",
                                  "points_no_carrier_dc.txt", "points_ideal_carrier_dc.txt",
                                  "points_garbled_carrier_dc.txt", "no_such_points.txt"])
def test_points_off_the_carrier_fail(case):
    with pytest.raises(measure.MeasureError):
        measure.check_points(os.path.join(CASES, case))


def test_points_follow_the_measured_carrier_dc(tmp_path):
    # 125.1 and 123.8 mV measured, unequal so that a swap is caught
    path = tmp_path / "points.txt"
    points = "quiet 0.45 0.45 0.45 0.45\ncarrier 0.5751 0.3262 0.45 0.45\n"
    path.write_text("carrier_dc 0.1251 0.1238\n" + points)
    measure.check_points(str(path))
    for measured in ("0.1238 0.1251", "0.113 0.113"):
        path.write_text(f"carrier_dc {measured}\n" + points)
        with pytest.raises(measure.MeasureError):
            measure.check_points(str(path))


def test_quiet_points_need_no_carrier_dc(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("quiet 0.45 0.4505 0.45 0.45\n")
    measure.check_points(str(path), cases=("quiet",))
    path.write_text("quiet 0.45 0.4515 0.45 0.45\n")
    with pytest.raises(measure.MeasureError):
        measure.check_points(str(path), cases=("quiet",))


def test_points_tolerance_is_one_millivolt(tmp_path):
    path = tmp_path / "points.txt"
    for error, passes in ((0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)):
        path.write_text(f"carrier_dc 0.113 0.113\nquiet 0.45 0.45 0.45 0.45\n"
                        f"carrier 0.563 {0.337 + error:.6f} 0.45 0.45\n")
        if passes:
            measure.check_points(str(path))
        else:
            with pytest.raises(measure.MeasureError):
                measure.check_points(str(path))


def test_noise_takes_the_larger_case_in_both_orders(tmp_path):
    shutil.copy(os.path.join(CASES, "points_noise.txt"), tmp_path / "noise_points.txt")
    frequency = np.logspace(3, 7, 81)
    for quiet, carrier in ((8e-9, 9e-9), (9e-9, 8e-9)):
        write_columns(str(tmp_path / "noise_quiet.txt"), ["frequency", "inoise_spectrum"],
                      [frequency, np.full_like(frequency, quiet)])
        write_columns(str(tmp_path / "noise_carrier.txt"), ["frequency", "inoise_spectrum"],
                      [frequency, np.full_like(frequency, carrier)])
        assert measure.bench_noise(str(tmp_path))["vn_200k_nv"] == pytest.approx(9.0)


def test_noise_reads_200k_on_sloped_densities(tmp_path):
    # a falling and a rising density, 9 and 8 nV/rtHz at 200 kHz; at 2 MHz
    # the rising one would read 16 nV/rtHz and the falling one 2.8
    shutil.copy(os.path.join(CASES, "points_noise.txt"), tmp_path / "noise_points.txt")
    frequency = np.logspace(3, 7, 81)
    falling = 9e-9 * (200e3 / frequency) ** 0.5
    rising = 8e-9 * (frequency / 200e3) ** 0.3
    for quiet, carrier in ((falling, rising), (rising, falling)):
        write_columns(str(tmp_path / "noise_quiet.txt"), ["frequency", "inoise_spectrum"],
                      [frequency, quiet])
        write_columns(str(tmp_path / "noise_carrier.txt"), ["frequency", "inoise_spectrum"],
                      [frequency, carrier])
        figures = measure.bench_noise(str(tmp_path))
        assert figures["vn_200k_nv"] == pytest.approx(9.0, rel=1e-3)
        assert figures["vn_200k_quiet_nv"] == pytest.approx(9.0 if quiet is falling else 8.0, rel=1e-3)


def test_ac_checks_its_operating_point(tmp_path):
    frequency = np.logspace(3, 8, 401)
    s = 1j * frequency
    gain = 20 * (s / 10e3) / (1 + s / 10e3) / (1 + s / 10e6)
    write_columns(str(tmp_path / "ac.txt"), ["frequency", "v(xrx.i2p)", "v(xrx.i2n)", "v(outp)", "v(outn)"],
                  [frequency, gain / 2, -gain / 2, gain / 2, -gain / 2])
    points = tmp_path / "ac_points.txt"
    points.write_text("quiet 0.45 0.44995 0.45 0.45\n")
    assert measure.bench_ac(str(tmp_path))["gain_500k_db"] == pytest.approx(26.02, abs=0.02)
    for text in ("quiet 0.45 0.4485 0.45 0.45\n", "quiet 0.4515 0.45 0.45 0.45\n", "quiet 0.45 0.45\n"):
        points.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.bench_ac(str(tmp_path))
    os.remove(points)
    with pytest.raises(measure.MeasureError):
        measure.bench_ac(str(tmp_path))


def test_ac_reads_stage_two_and_the_pins_apart(tmp_path):
    frequency = np.logspace(3, 8, 801)
    s = 1j * frequency
    # stage two: 10 kHz high-pass, -0.97 dB at 20 kHz against -0.002 dB at
    # 500 kHz. Pins: the same through a 2 MHz low-pass with Q = 1, +0.26 dB
    # at 500 kHz, so its 20 kHz point sits 1.23 dB under the reference.
    gain = 20 * (s / 10e3) / (1 + s / 10e3)
    low_pass = 1 / (1 + (s / 2e6) + (s / 2e6) ** 2)
    write_columns(str(tmp_path / "ac.txt"), ["frequency", "v(xrx.i2p)", "v(xrx.i2n)", "v(outp)", "v(outn)"],
                  [frequency, gain / 2, -gain / 2, gain * low_pass / 2, -gain * low_pass / 2])
    (tmp_path / "ac_points.txt").write_text("quiet 0.45 0.45 0.45 0.45\n")
    figures = measure.bench_ac(str(tmp_path))
    assert figures["flatness_db"] == pytest.approx(0.967, abs=0.01)
    assert figures["pins_flatness_db"] == pytest.approx(1.228, abs=0.01)


def test_command_fails_on_missing_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "measure.py"), "ac"],
                            cwd=tmp_path, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
