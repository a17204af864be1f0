# ============================================================================
# measure.py : figures from the benches' ngspice data files
# ============================================================================

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Complex vectors come as two columns, which are joined again.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")

    # a complex vector takes two columns under the same name
    if width != len(header):
        raise MeasureError(f"{path}: {width} columns for {len(header)} names")
    columns = {header[0].lower(): data[:, 0]}
    index = 1
    while index < width:
        name = header[index].lower()
        if name in columns:
            raise MeasureError(f"{path}: column {name} twice")
        if index + 1 < width and header[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name):
    key = name.lower()
    if key not in columns:
        raise MeasureError(f"no column {name}")
    return columns[key]


# ----------------------------------------------------------------------------
# Transient figures
# ----------------------------------------------------------------------------

def _window(time, value, start, stop):
    """Samples inside [start, stop], with both ends interpolated exactly."""
    if stop <= start:
        raise MeasureError("empty window")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few samples in the window")
    ends = np.interp([start, stop], time, value)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[ends[0]], value[inside], [ends[1]]])
    return t, v


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal."""
    t, v = _window(time, value, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def _least_squares(time, value, frequency, start, stop):
    """Samples of the window, the basis (offset, slope, curvature, cos and
    sin of the tone) and the weighted least-squares solution."""
    t, v = _window(time, value, start, stop)
    # trapezoid weights, so uneven samples count by the time they cover
    weight = np.zeros_like(t)
    weight[1:] += np.diff(t) / 2
    weight[:-1] += np.diff(t) / 2
    phase = 2 * math.pi * frequency * t
    middle = (t - (start + stop) / 2) / (stop - start)
    basis = np.column_stack([np.ones_like(t), middle, middle ** 2, np.cos(phase), np.sin(phase)])
    root = np.sqrt(weight)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)
    return t, v, basis, solution


def _tone_fit(time, value, frequency, start, stop, at=None):
    """Least-squares fit of offset, slope, curvature and the tone.

    Returns the tone's peak amplitude, the uniform time grid of the window
    and the residual on it, and the polynomial's value at the instant at
    (None without one). The polynomial takes up the slow settling drift
    under the tone, so it does not leak into the amplitude. The window
    should hold a whole number of periods.
    """
    t, v, basis, solution = _least_squares(time, value, frequency, start, stop)
    step = np.median(np.diff(t))
    grid = np.arange(start, stop, step)
    residual = np.interp(grid, t, v - basis @ solution)
    drift = None
    if at is not None:
        if not start <= at <= stop:
            raise MeasureError(f"instant {at:g} s outside the fit's window")
        where = (at - (start + stop) / 2) / (stop - start)
        drift = float(solution[0] + solution[1] * where + solution[2] * where ** 2)
    return math.hypot(solution[3], solution[4]), grid, residual, drift


def fourier_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the component at frequency over [start, stop]."""
    return _tone_fit(time, value, frequency, start, stop)[0]


def drift_at(time, value, frequency, start, stop, at):
    """The fit's offset, slope and curvature evaluated at the instant at, without the tone."""
    return _tone_fit(time, value, frequency, start, stop, at)[3]


def band_rms(grid, residual, low, high):
    """Rms of a uniformly sampled record in the band [low, high] Hz.

    A Hann window keeps the slow remainder of the drift out of the band;
    its power loss is divided out.
    """
    count = len(residual)
    if count < 16:
        raise MeasureError("too few samples for a spectrum")
    step = (grid[-1] - grid[0]) / (count - 1)
    taper = np.hanning(count)
    spectrum = np.fft.rfft(residual * taper)
    frequency = np.fft.rfftfreq(count, step)
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise MeasureError(f"no spectral line between {low:g} and {high:g} Hz")
    # one-sided power of each line, with the window's mean square divided out
    power = 2 * np.abs(spectrum[band]) ** 2 / count ** 2 / np.mean(taper ** 2)
    return math.sqrt(float(np.sum(power)))


def floor_below_tone_db(time, value, frequency, start, stop, low, high):
    """How far the residual in [low, high] Hz lies under the tone, in dB.

    In a transient the devices make no noise, so what stays in the tone's
    band after the fit is the simulator's own numerical error.
    """
    amplitude, grid, residual, _ = _tone_fit(time, value, frequency, start, stop)
    floor = band_rms(grid, residual, low, high)
    if amplitude <= 0:
        raise MeasureError("no tone at the output")
    if floor <= 0:
        raise MeasureError("residual exactly zero, which no simulation gives")
    return 20 * math.log10(amplitude / math.sqrt(2) / floor)


# ----------------------------------------------------------------------------
# Frequency-domain figures
# ----------------------------------------------------------------------------

def interpolate_log(frequency, value, at):
    """Value at frequency `at`, linear in log frequency."""
    if at < frequency[0] or at > frequency[-1]:
        raise MeasureError(f"{at:g} Hz outside the sweep")
    return np.interp(math.log10(at), np.log10(frequency), value)


def flatness_db(frequency, gain, reference, low, high):
    """Largest deviation in dB of |gain| from its value at reference, low to high."""
    magnitude = 20 * np.log10(np.abs(gain))
    level = interpolate_log(frequency, magnitude, reference)
    band = (frequency >= low) & (frequency <= high)
    if frequency[0] > low or frequency[-1] < high or not np.any(band):
        raise MeasureError("band outside the sweep")
    edges = [interpolate_log(frequency, magnitude, f) for f in (low, high)]
    deviations = np.concatenate([magnitude[band], edges]) - level
    return float(np.max(np.abs(deviations)))


def loop_gain(v_drive, v_return, i_forward, i_return):
    """Loop gain from Middlebrook's double injection.

    Voltage injection: v_drive is the node voltage on the feedback-network
    side of the probe, v_return the one on the amplifier-output side.
    Current injection: i_forward and i_return are the currents in the
    broken wire on the feedback-network side and on the amplifier-output
    side, both counted in the direction of the signal (amplifier output
    towards feedback network).
    """
    tv = -v_return / v_drive
    ti = -i_return / i_forward
    return (tv * ti - 1) / (2 + tv + ti)


def encirclements(gain):
    """Net turns of T around -1 over the sweep, counter-clockwise positive.

    Zero for a loop that is stable on its own and closes stable. A
    clockwise turn means the closed loop has a right-half-plane pole unless
    the opened loop has one of its own.
    """
    angle = np.unwrap(np.angle(gain + 1))
    return int(round((angle[-1] - angle[0]) / (2 * math.pi)))


def phase_margin(frequency, gain):
    """Smallest phase margin in degrees over every unity crossing of |T|.

    T is a negative feedback loop's gain. At each crossing the margin is the
    angle between T and -1, so a loop whose gain rises through one with a
    leading phase (an AC-coupled loop) reads correctly. A clockwise
    encirclement of -1 makes the margin negative. Returns (margin, crossing
    frequency), or None where |T| stays below one over the whole sweep. A
    sweep that ends with |T| still above one is an error.
    """
    magnitude = np.abs(gain)
    above = magnitude >= 1
    if above[-1]:
        raise MeasureError("loop gain above one at the highest frequency")
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        return None
    phase = np.unwrap(np.angle(gain))
    worst = None
    for k in crossings:
        lm = np.log10(magnitude[k:k + 2])
        lf = np.log10(frequency[k:k + 2])
        share = (0 - lm[0]) / (lm[1] - lm[0])
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        wrapped = (math.degrees(crossing_phase) + 180) % 360 - 180
        margin = 180 - abs(wrapped)
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(10 ** (lf[0] + share * (lf[1] - lf[0]))))
    if encirclements(gain) < 0:
        worst = (-worst[0], worst[1])
    return worst


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

# The settling row's instant after receive start
SETTLE_DELAY = 8e-6
FLOOR_BAND   = (0.3e6, 2e6)
# Without a tone the output is averaged over nine LO periods centred on the
# instant, which takes out the LO's ripple.
SETTLE_SPAN  = 10e-9
# The clear fit starts at least this long after the burst before receive
# start. The tone's onset steps the I path's output. At tt, fits that
# started 0.15 and 0.2 us after it read 0.018 and 0.004 dB above one that
# started 0.25 us after it.
CLEAR_LEAD   = 0.2e-6


def read_stimulus(folder, names):
    """The stimulus that a deck wrote to stimulus.txt, one `name value` a line.

    Values are open-circuit source volts, seconds and hertz. Every name
    asked for must be there, once, positive and finite.
    """
    path = os.path.join(folder, "stimulus.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no stimulus")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] in values:
                raise MeasureError(f"{path}:{number}: not a single name and value")
            try:
                value = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"{path}:{number}: {fields[0]} is not positive")
            values[fields[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: values[name] for name in names}


def differential(columns, positive, negative):
    return column(columns, positive) - column(columns, negative)


def gain_window(frequency, at):
    """One tone period that ends at the instant at, for a gain fit."""
    return at - 1 / frequency, at


def settle_mv(time, output, frequency, at):
    """Output at the instant under the tone, from the gain fit's drift terms."""
    return abs(drift_at(time, output, frequency, *gain_window(frequency, at), at)) * 1e3


def settle_quiet_mv(time, output, at):
    """Output at the instant without a tone, a short mean centred on it."""
    return abs(window_mean(time, output, at - SETTLE_SPAN / 2, at + SETTLE_SPAN / 2)) * 1e3


def gain_db(time, output, tone, frequency, at):
    amplitude = fourier_amplitude(time, output, frequency, *gain_window(frequency, at))
    if amplitude <= 0:
        raise MeasureError("no tone at the output")
    return 20 * math.log10(amplitude / tone)


def conversion_windows(stimulus):
    """The clear fit's window inside the burst before receive start, and the
    loaded fit's window that ends at the settling instant."""
    frequency = stimulus["tone_offset"]
    clear = gain_window(frequency, stimulus["clear_off"])
    loaded = gain_window(frequency, stimulus["rx_start"] + SETTLE_DELAY)
    if stimulus["clear_off"] > stimulus["rx_start"]:
        raise MeasureError("the clear burst runs past receive start")
    if clear[0] < stimulus["clear_on"] + CLEAR_LEAD:
        raise MeasureError("the clear burst does not cover the clear window and its lead")
    if stimulus["tone_on"] < stimulus["rx_start"]:
        raise MeasureError("the tone returns before receive start")
    if stimulus["tone_on"] > loaded[0]:
        raise MeasureError("the tone starts inside the gain window")
    return clear, loaded


def bench_conversion(folder):
    stimulus = read_stimulus(folder, ("tone", "tone_offset", "clear_on", "clear_off",
                                      "rx_start", "tone_on"))
    tone = stimulus["tone"]
    frequency = stimulus["tone_offset"]
    clear, loaded = conversion_windows(stimulus)
    data = read_wrdata(os.path.join(folder, "conversion.txt"))
    time = column(data, "time")
    outputs = {"": differential(data, "v(ioutp)", "v(ioutn)"),
               "q_": differential(data, "v(qoutp)", "v(qoutn)")}

    # each path's clear and loaded gain from its own record
    figures = {}
    for prefix, output in outputs.items():
        gain = gain_db(time, output, tone, frequency, loaded[1])
        gain_clear = gain_db(time, output, tone, frequency, clear[1])
        figures[prefix + "gain_db"] = gain
        figures[prefix + "gain_clear_db"] = gain_clear
        figures[prefix + "gain_drop_db"] = abs(gain - gain_clear)
        figures[prefix + "settle_mv"] = settle_mv(time, output, frequency, loaded[1])

    in_phase = outputs[""]
    figures["floor_carrier_db"] = floor_below_tone_db(time, in_phase, frequency, *loaded, *FLOOR_BAND)
    figures["floor_clear_db"] = floor_below_tone_db(time, in_phase, frequency, *clear, *FLOOR_BAND)
    return figures


def bench_settle(folder):
    at = read_stimulus(folder, ("rx_start",))["rx_start"] + SETTLE_DELAY
    data = read_wrdata(os.path.join(folder, "settle.txt"))
    time = column(data, "time")
    return {"settle_mv": settle_quiet_mv(time, differential(data, "v(outp)", "v(outn)"), at)}


def bench_ac(folder):
    check_points(os.path.join(folder, "ac_points.txt"), cases=("quiet",))
    data = read_wrdata(os.path.join(folder, "ac.txt"))
    frequency = np.real(column(data, "frequency"))
    gain = column(data, "v(xrx.i2p)") - column(data, "v(xrx.i2n)")
    pins = column(data, "v(outp)") - column(data, "v(outn)")
    level = interpolate_log(frequency, 20 * np.log10(np.abs(gain)), 500e3)
    return {
        "gain_500k_db": level,
        "flatness_db": flatness_db(frequency, gain, 500e3, 20e3, 2e6),
        "pins_flatness_db": flatness_db(frequency, pins, 500e3, 20e3, 2e6),
    }


# how close a bench's operating point must come to its targets
POINT_TOLERANCE = 1e-3


def check_points(path, cases=("quiet", "carrier")):
    """Operating points that a bench wrote, one a line.

    Each point line holds the case, optionally a state, then IFP, IFN, VCM
    and the quiescent VCM in volts. IFP and IFN must sit at the quiescent
    VCM (quiet) or at the carrier's DC about it, and VCM at the quiescent
    VCM, each within the tolerance. The carrier's DC is the one that the
    deck measured on its own mixer, on a line `carrier_dc IFP-VCM VCM-IFN`.
    Every case must appear.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no operating points")
    carrier_dc = None
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "carrier_dc" and len(fields) == 3:
                try:
                    carrier_dc = tuple(float(field) for field in fields[1:])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number") from None
                if not all(0 < value < 1 for value in carrier_dc):
                    raise MeasureError(f"{path}:{number}: carrier DC out of range")
                continue
            if fields[0] not in cases or len(fields) not in (5, 6):
                raise MeasureError(f"{path}:{number}: not an operating point")
            try:
                values = [float(field) for field in fields[-4:]]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            points.append((number, fields, values))
    if "carrier" in cases and carrier_dc is None:
        raise MeasureError(f"{path}: no measured carrier DC")
    seen = set()
    for number, fields, (ifp, ifn, vcm, quiet) in points:
        high, low = carrier_dc if fields[0] == "carrier" else (0.0, 0.0)
        targets = {"IFP": (ifp, quiet + high), "IFN": (ifn, quiet - low), "VCM": (vcm, quiet)}
        for name, (value, target) in targets.items():
            if not abs(value - target) <= POINT_TOLERANCE:
                raise MeasureError(f"{path}:{number}: {' '.join(fields[:-4])} "
                                   f"{name} at {value:.4f} V, not {target:.4f} V")
        seen.add(fields[0])
    missing = sorted(set(cases) - seen)
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} point")


def bench_noise(folder):
    check_points(os.path.join(folder, "noise_points.txt"))
    figures = {}
    worst = None
    for case in ("quiet", "carrier"):
        data = read_wrdata(os.path.join(folder, f"noise_{case}.txt"))
        frequency = column(data, "frequency")
        density = column(data, "inoise_spectrum")
        value = interpolate_log(frequency, np.log10(np.abs(density)), 200e3)
        nv = 10 ** value * 1e9
        figures[f"vn_200k_{case}_nv"] = nv
        worst = nv if worst is None else max(worst, nv)
    figures["vn_200k_nv"] = worst
    return figures


# Loops by name and mode that must reach unity gain in every state. The
# common-mode halves of the DC cancellation (dc_cm) and of the servo (sv_cm)
# stay below one and print their peak gain.
CROSSING_LOOPS = ("s1_cm", "s1_dm", "a2_cm", "a2_dm", "dc_dm", "sv_dm", "sc_cm",
                  "f1_cm", "f1_dm", "f2_cm", "f2_dm", "f3_cm", "f3_dm", "f4_cm", "f4_dm")
PEAK_LOOPS     = ("dc_cm", "sv_cm")


def _halves(folder, loop):
    """Loop gain of each half that the deck wrote, with its frequency."""
    volts = read_wrdata(os.path.join(folder, f"loop_{loop}_v.txt"))
    amps = read_wrdata(os.path.join(folder, f"loop_{loop}_i.txt"))
    frequency = np.real(column(volts, "frequency"))
    other = np.real(column(amps, "frequency"))
    if frequency.shape != other.shape or not np.allclose(frequency, other):
        raise MeasureError(f"{loop}: sweeps differ")
    halves = {"p": loop_gain(column(volts, "fb"), column(volts, "drv"),
                             column(amps, "fb"), column(amps, "drv"))}
    if "fb_n" in volts or "fb_n" in amps:
        halves["n"] = loop_gain(column(volts, "fb_n"), column(volts, "drv_n"),
                                column(amps, "fb_n"), column(amps, "drv_n"))
    return frequency, halves


def bench_stability(folder, prefix="", required=()):
    """Every loop in stability_loops.txt whose name starts with prefix.

    Each pair is read on both halves and the worse margin is kept. Every
    loop family in required must be listed at least once.
    """
    check_points(os.path.join(folder, "stability_points.txt"))
    listing = os.path.join(folder, "stability_loops.txt")
    if not os.path.isfile(listing):
        raise MeasureError(f"{listing}: no list of loops")
    with open(listing) as handle:
        loops = [line.split()[0] for line in handle if line.strip()]
    loops = [loop for loop in loops if loop.startswith(prefix)]
    if not loops:
        raise MeasureError(f"no loops{' ' + prefix + '*' if prefix else ''} listed")
    absent = [family for family in required
              if not any(loop.startswith(family + "_") for loop in loops)]
    if absent:
        raise MeasureError(f"no {', '.join(absent)} loop written")
    figures = {}
    for loop in loops:
        family = "_".join(loop.split("_")[:2])
        if family not in CROSSING_LOOPS + PEAK_LOOPS:
            raise MeasureError(f"{loop}: not a known loop")
        frequency, halves = _halves(folder, loop)
        if family != "sc_cm" and "n" not in halves:
            raise MeasureError(f"{loop}: no N half written")
        results = {side: phase_margin(frequency, gain) for side, gain in halves.items()}
        crossed = [result for result in results.values() if result is not None]
        if family in CROSSING_LOOPS and len(crossed) != len(results):
            missing = " and ".join(side.upper() for side, result in results.items() if result is None)
            raise MeasureError(f"{loop}: {missing} half never reaches unity gain")
        if not crossed:
            # no crossover: the loop cannot ring, so its peak gain is printed
            peak = max(np.max(np.abs(gain)) for gain in halves.values())
            figures[f"tmax_{loop}_db"] = float(20 * np.log10(peak))
            continue
        side, (margin, crossing) = min(((side, result) for side, result in results.items()
                                        if result is not None), key=lambda item: item[1][0])
        figures[f"pm_{loop}_deg"] = margin
        figures[f"fc_{loop}_mhz"] = crossing / 1e6
        turns = encirclements(halves[side])
        if turns:
            figures[f"turns_{loop}"] = turns
    margins = [value for key, value in figures.items() if key.startswith("pm_")]
    if not margins:
        raise MeasureError("no loop has a unity-gain crossing")
    figures["pm_min_deg"] = min(margins)
    return figures


# ----------------------------------------------------------------------------
# Quadrature receiver
# ----------------------------------------------------------------------------

def tone_phase_deg(time, output, frequency, start, stop):
    """Lag of the tone against cos(2 pi f t), in degrees, in (-180, 180].

    The output is fitted as A cos(2 pi f t - phase). A tone above the LO
    reaches the Q path a quarter LO period later than the I path, where its
    IF has advanced by 90 degrees, so phase(I) - phase(Q) is +90.
    """
    solution = _least_squares(time, output, frequency, start, stop)[3]
    if math.hypot(solution[3], solution[4]) <= 0:
        raise MeasureError("no tone at the output")
    return wrap_deg(math.degrees(math.atan2(solution[4], solution[3])))


def wrap_deg(angle):
    """An angle in degrees brought into (-180, 180]."""
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180:
        wrapped += 360
    elif wrapped > 180:
        wrapped -= 360
    return wrapped


def iq_figures(time, in_phase, quadrature, tone, frequency, window):
    i_amplitude = fourier_amplitude(time, in_phase, frequency, *window)
    q_amplitude = fourier_amplitude(time, quadrature, frequency, *window)
    if i_amplitude <= 0 or q_amplitude <= 0:
        raise MeasureError("no tone at an output")
    i_gain = 20 * math.log10(i_amplitude / tone)
    q_gain = 20 * math.log10(q_amplitude / tone)
    difference = (tone_phase_deg(time, in_phase, frequency, *window)
                  - tone_phase_deg(time, quadrature, frequency, *window))
    return {
        "i_gain_db": i_gain,
        "q_gain_db": q_gain,
        "iq_imbalance_db": abs(i_gain - q_gain),
        "iq_phase_error_deg": abs(wrap_deg(difference - 90)),
    }


def bench_iq(folder):
    """Gain and phase of both paths over the tone period that ends at fit_end."""
    stimulus = read_stimulus(folder, ("tone", "tone_offset", "tone_on", "fit_end"))
    frequency = stimulus["tone_offset"]
    window = (stimulus["fit_end"] - 1 / frequency, stimulus["fit_end"])
    if stimulus["tone_on"] > window[0]:
        raise MeasureError("the tone starts inside the fit window")
    data = read_wrdata(os.path.join(folder, "iq.txt"))
    time = column(data, "time")
    return iq_figures(time, differential(data, "v(ioutp)", "v(ioutn)"),
                      differential(data, "v(qoutp)", "v(qoutn)"),
                      stimulus["tone"], frequency, window)


# The overlap bench's last four LO periods, after the hold capacitors have
# taken the carrier's DC
LO_PERIOD      = 1 / 900e6
OVERLAP_WINDOW = (30e-9 - 4 * LO_PERIOD, 30e-9)
# LO phases in their order, with the IF node that each one's switch drives
LO_PHASES      = (("loip", "ifip"), ("loqp", "ifqp"), ("loin", "ifin"), ("loqn", "ifqn"))


def read_thresholds(path):
    """Switch thresholds in volts, LOIP, LOQP, LOIN and LOQN in that order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no thresholds")
    with open(path) as handle:
        fields = handle.read().split()
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if len(values) != len(LO_PHASES) or not all(0 < value < 2 for value in values):
        raise MeasureError(f"{path}: not four thresholds")
    return values


def conduction_overlap(time, gates, sources, thresholds, window):
    """Adjacent-phase conduction, worst over the four pairs.

    A switch conducts while its gate stands more than its threshold above
    its source, the lower of RF and its IF node. Returns the time per LO
    period in which two adjacent switches both conduct, and the smallest
    time from one switch's turn-off to the next one's turn-on (negative
    where they overlap), both in seconds.
    """
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise MeasureError("too few samples in the overlap window")
    t = time[inside]
    step = np.median(np.diff(t))
    periods = (stop - start) / LO_PERIOD
    on = [(gate[inside] - source[inside]) > threshold
          for gate, source, threshold in zip(gates, sources, thresholds)]
    if not all(np.any(state) and not np.all(state) for state in on):
        raise MeasureError("a switch never turns on or never turns off")
    overlap = 0.0
    gap = None
    for k in range(len(on)):
        first, second = on[k], on[(k + 1) % len(on)]
        overlap = max(overlap, np.count_nonzero(first & second) * step / periods)
        falls = t[1:][first[:-1] & ~first[1:]]
        rises = t[1:][~second[:-1] & second[1:]]
        for fall in falls:
            nearest = rises[np.argmin(np.abs(rises - fall))] if len(rises) else None
            if nearest is None:
                continue
            if gap is None or nearest - fall < gap:
                gap = nearest - fall
    if gap is None:
        raise MeasureError("no turn-off followed by a turn-on")
    return overlap, gap


def bench_overlap(folder):
    data = read_wrdata(os.path.join(folder, "overlap.txt"))
    thresholds = read_thresholds(os.path.join(folder, "overlap_vth.txt"))
    time = column(data, "time")
    figures = {}
    for pin, case in (("0", "quiet"), ("1", "carrier")):
        rf = column(data, f"v(rf{pin})")
        gates = [column(data, f"v({gate}{pin})") for gate, _ in LO_PHASES]
        sources = [np.minimum(rf, column(data, f"v({node}{pin})")) for _, node in LO_PHASES]
        overlap, gap = conduction_overlap(time, gates, sources, thresholds, OVERLAP_WINDOW)
        figures[f"overlap_{case}_ps"] = overlap * 1e12
        figures[f"gap_{case}_ps"] = gap * 1e12
    return figures


BENCHES = {
    "conversion": bench_conversion,
    "settle": bench_settle,
    "ac": bench_ac,
    "noise": bench_noise,
    "stability": lambda folder: bench_stability(folder, required=CROSSING_LOOPS + PEAK_LOOPS),
    # stage one's own loops, from the same runs of the stability deck
    "stage1_loop": lambda folder: bench_stability(folder, prefix="s1_",
                                                  required=("s1_cm", "s1_dm")),
    "iq": bench_iq,
    "overlap": bench_overlap,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure: {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
