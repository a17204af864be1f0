# ============================================================================
# filter_measure.py : response figures of the Bessel filter bench
# ============================================================================

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, interpolate_log, read_wrdata  # noqa: E402

# group delay is referred to its value here and judged up to DELAY_HIGH
DELAY_REFERENCE = 100e3
DELAY_HIGH      = 1.5e6
REJECTION_AT    = 10e6
HALF_POWER_DB   = 10 * math.log10(2)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _check_sweep(frequency, gain):
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise MeasureError("frequency and gain differ in shape or are too short")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency not positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("gain not finite or zero")


def level_db(frequency, gain, at):
    """|gain| in dB at frequency `at`."""
    return float(interpolate_log(frequency, 20 * np.log10(np.abs(gain)), at))


def cutoff_hz(frequency, gain):
    """First frequency at which |gain| is at half power of its value at the sweep's start."""
    _check_sweep(frequency, gain)
    magnitude = 20 * np.log10(np.abs(gain))
    drop = magnitude[0] - magnitude
    below = np.nonzero(drop >= HALF_POWER_DB)[0]
    if len(below) == 0:
        raise MeasureError("gain never falls 3 dB")
    k = below[0]
    if k == 0:
        raise MeasureError("gain 3 dB down at the sweep's start")
    share = (HALF_POWER_DB - drop[k - 1]) / (drop[k] - drop[k - 1])
    low, high = np.log10(frequency[k - 1:k + 1])
    return float(10 ** (low + share * (high - low)))


def rejection_db(frequency, gain, at=REJECTION_AT):
    """How far |gain| at `at` lies below its value at the sweep's start."""
    _check_sweep(frequency, gain)
    return level_db(frequency, gain, frequency[0]) - level_db(frequency, gain, at)


def group_delay(frequency, gain):
    """Group delay in seconds at each point, from the unwrapped phase."""
    _check_sweep(frequency, gain)
    phase = np.unwrap(np.angle(gain))
    return -np.gradient(phase, 2 * math.pi * frequency)


def delay_error_pct(frequency, gain, reference=DELAY_REFERENCE, high=DELAY_HIGH):
    """Largest |tau(f) / tau(reference) - 1| in percent, reference to high."""
    delay = group_delay(frequency, gain)
    if frequency[0] > reference or frequency[-1] < high:
        raise MeasureError("delay band outside the sweep")
    tau = np.interp(math.log10(reference), np.log10(frequency), delay)
    if tau <= 0:
        raise MeasureError("group delay not positive at the reference")
    band = (frequency >= reference) & (frequency <= high)
    edges = [np.interp(math.log10(f), np.log10(frequency), delay) for f in (reference, high)]
    values = np.concatenate([delay[band], edges])
    return float(100 * np.max(np.abs(values / tau - 1)))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench_filter(folder):
    data = read_wrdata(os.path.join(folder, "filter_ac.txt"))
    frequency = np.real(column(data, "frequency"))
    gain = column(data, "gain")
    if not np.iscomplexobj(gain):
        raise MeasureError("gain is not complex")
    return {
        "cutoff_mhz": cutoff_hz(frequency, gain) / 1e6,
        "dc_gain_db": level_db(frequency, gain, frequency[0]),
        "rejection_10m_db": rejection_db(frequency, gain),
        "delay_error_pct": delay_error_pct(frequency, gain),
        "delay_100k_ns": float(np.interp(math.log10(DELAY_REFERENCE), np.log10(frequency),
                                         group_delay(frequency, gain))) * 1e9,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: filter_measure.py", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        figures = bench_filter(folder)
    except MeasureError as error:
        print(f"filter_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"filter_measure: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
