# ============================================================================
# model.py : block runs, the channel model and its transistor reference
# ============================================================================

import csv
import math
import os
import subprocess
import sys

import numpy as np

# The project root goes first, so that model is the package and not this
# script.
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import measure                                  # noqa: E402
from measure import MeasureError                # noqa: E402
from model import channel, residual             # noqa: E402
from model.channel import ModelError            # noqa: E402

# the model's own tag tone: -40 dBm (peak volts at the pin), 500 kHz from the LO
TONE        = 3.162e-3
TONE_OFFSET = 500e3

# mixer IF averaged over the last 40 ns of its 100 ns run (36 LO periods)
MIXER_WINDOW = (60e-9, 100e-9)

# the window ends and S1 and S2 open at 50 ns in the stages' transient
BEFORE_OPENING = (10e-9, 45e-9)
AFTER_OPENING  = (0.9e-6, 1.0e-6)

# one tone period, after the tone's start-up has passed
REFERENCE_WINDOW = (0.5e-6, 2.5e-6)

# deck, the project's files that go in front of it, and what it writes
DECKS = {
    "mixer":     (["benches/lo.inc"],
                  ["mixer_if.txt"]),
    "stages":    (["cells/stage2.spice"],
                  ["stages_quiet_op.txt", "stages_carrier_op.txt",
                   "stages_quiet_ac.txt", "stages_carrier_ac.txt",
                   "stages_quiet_noise1.txt", "stages_carrier_noise1.txt",
                   "stages_quiet_noise.txt", "stages_carrier_noise.txt",
                   "mixer_noise.txt", "stages_opening.txt"]),
    "reference": (["cells/stage2.spice", "cells/channel.spice", "benches/lo.inc"],
                  ["reference.txt"]),
    "filter":    ([],
                  ["filter_op.txt", "filter_ac.txt", "filter_noise.txt"]),
}

# The filter cell, included from the project where it is not a listed cell.
# The ideal stand-in serves the tests alone.
FILTER_CELL     = "bessel"
FILTER_FILE     = "cells/bessel.spice"
FILTER_STAND_IN = "tests/cases/bessel_ideal.spice"

# the channel's settling residual under mismatch, from a sign-off run
RESIDUAL_FILE = "model/channel_residual.csv"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
            ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12))


def spice_number(text):
    """A number as SPICE writes it, with an optional scale suffix (178m)."""
    lowered = text.strip().lower()
    for suffix, scale in SUFFIXES:
        if lowered.endswith(suffix):
            lowered, factor = lowered[:-len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        value = float(lowered) * factor
    except ValueError:
        raise BenchError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{text!r} is not finite")
    return value


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def simulate(name, work, parameters, extras=(), outputs=None):
    """Write one deck in front of its body, run ngspice, check its files.

    extras are further files to include, and outputs, where given, the
    files that this run must write in place of the deck's whole list.
    """
    root = os.getcwd()
    includes, written = DECKS[name]
    extras = list(includes) + list(extras)
    outputs = written if outputs is None else outputs
    body = os.path.join(root, "benches", "model", f"{name}.sp")
    with open(body) as handle:
        title, *lines = handle.read().splitlines(keepends=True)

    deck = os.path.join(work, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(title)
        handle.write(f".include {environment('SIGNOFF_HEADER')}\n")
        handle.write(f".include {environment('SIGNOFF_NETLIST')}\n")
        for extra in extras:
            handle.write(f".include {os.path.join(root, extra)}\n")
        for key, value in parameters.items():
            handle.write(f".param {key} = {value:.9g}\n")
        handle.writelines(lines)

    for output in outputs:
        path = os.path.join(work, output)
        if os.path.exists(path):
            os.remove(path)
    log = os.path.join(work, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=work,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}, see {log}")
    check_log(log)
    for output in outputs:
        if not os.path.isfile(os.path.join(work, output)):
            raise BenchError(f"{name} wrote no {output}, see {log}")


def check_log(path):
    """Fails where ngspice fell back to a transient operating point.

    A failed Newton solve does not stop the run but leaves the IF nodes and
    latches wherever the fallback transient ended.
    """
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if "Transient op" in line:
                raise BenchError(f"{path}:{number}: operating point by fallback transient")


# ----------------------------------------------------------------------------
# Reading the block runs
# ----------------------------------------------------------------------------

def read_mixer(work, path=""):
    """Differential IF DC of one path's three mixers: no tone, in phase,
    quadrature. path is "" for I and "q" for Q."""
    data = measure.read_wrdata(os.path.join(work, "mixer_if.txt"))
    time = measure.column(data, "time")
    return [measure.window_mean(time, measure.differential(data, f"v({path}ifp{k})",
                                                           f"v({path}ifn{k})"),
                                *MIXER_WINDOW)
            for k in range(3)]


def read_line(path, label, count):
    """The count numbers after label on the one line that a deck echoed."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != count + 1 or fields[0] != label:
        raise BenchError(f"{path}: not a {label} line of {count} values")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise BenchError(f"{path}: not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: non-finite value")
    return values


def read_op(path, point):
    """Output DC of one operating point, as echoed by the stages deck."""
    return read_line(path, point, 3)[0]


def read_filter_op(path):
    """The filter's output offset and DC gain, from its two operating points."""
    offset, stepped, step, _ = read_line(path, "filter", 4)
    if step <= 0:
        raise BenchError(f"{path}: input step must be positive")
    gain = (stepped - offset) / step
    if gain <= 0:
        raise BenchError(f"{path}: filter DC gain {gain:.3g} is not positive")
    return offset, gain


def filter_includes(netlist, root):
    """What the filter's deck must include beside the cell netlist."""
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == FILTER_CELL:
                return []
    if os.path.isfile(os.path.join(root, FILTER_FILE)):
        return [FILTER_FILE]
    raise BenchError(f"no {FILTER_CELL} cell in the netlist and no {FILTER_FILE}")


def read_spectrum(work, name, column="inoise_spectrum"):
    data = measure.read_wrdata(os.path.join(work, name))
    return np.real(measure.column(data, "frequency")), np.real(measure.column(data, column))


def read_filter(work):
    """Response, output noise, DC gain and offset of the filter alone."""
    offset, dc_gain = read_filter_op(os.path.join(work, "filter_op.txt"))
    data = measure.read_wrdata(os.path.join(work, "filter_ac.txt"))
    frequency = np.real(measure.column(data, "frequency"))
    response = measure.column(data, "h")
    if not np.iscomplexobj(response):
        raise BenchError("filter_ac.txt: the response is not complex")
    noise_frequency, noise = read_spectrum(work, "filter_noise.txt", "onoise_spectrum")
    return {
        "filter_frequency": frequency, "filter_response": response,
        "filter_noise_frequency": noise_frequency, "filter_noise": noise,
        "filter_dc_gain": dc_gain, "filter_offset": offset,
    }


def read_blocks(work):
    no_tone, in_phase, quadrature = read_mixer(work)
    q_no_tone, q_in_phase, q_quadrature = read_mixer(work, "q")

    gains = {}
    for point in ("quiet", "carrier"):
        data = measure.read_wrdata(os.path.join(work, f"stages_{point}_ac.txt"))
        gains[point] = (np.real(measure.column(data, "frequency")),
                        measure.column(data, "g1"), measure.column(data, "g2"))
    frequency = gains["quiet"][0]
    if not np.array_equal(frequency, gains["carrier"][0]):
        raise BenchError("the two ac sweeps differ in frequency")

    spectra = {}
    for name in ("mixer_noise", "stages_quiet_noise1", "stages_quiet_noise",
                 "stages_carrier_noise1", "stages_carrier_noise"):
        spectra[name] = read_spectrum(work, f"{name}.txt")
    noise_frequency = spectra["mixer_noise"][0]
    for name, (f, _) in spectra.items():
        if not np.array_equal(f, noise_frequency):
            raise BenchError(f"{name}: noise sweep differs from the others")

    opening = measure.read_wrdata(os.path.join(work, "stages_opening.txt"))
    time = measure.column(opening, "time")
    output = measure.differential(opening, "v(outp)", "v(outn)")
    step = (measure.window_mean(time, output, *AFTER_OPENING)
            - measure.window_mean(time, output, *BEFORE_OPENING))

    return channel.Blocks(
        tone=TONE,
        if_no_tone=no_tone, if_in_phase=in_phase, if_quadrature=quadrature,
        ac_frequency=frequency,
        stage1_quiet=gains["quiet"][1], stage2_quiet=gains["quiet"][2],
        stage1_carrier=gains["carrier"][1], stage2_carrier=gains["carrier"][2],
        noise_frequency=noise_frequency,
        held=spectra["mixer_noise"][1],
        stage1_noise_quiet=spectra["stages_quiet_noise1"][1],
        chain_noise_quiet=spectra["stages_quiet_noise"][1],
        stage1_noise_carrier=spectra["stages_carrier_noise1"][1],
        chain_noise_carrier=spectra["stages_carrier_noise"][1],
        servo_residual=read_op(os.path.join(work, "stages_quiet_op.txt"), "quiet"),
        opening_step=step,
        q_if_no_tone=q_no_tone, q_if_in_phase=q_in_phase, q_if_quadrature=q_quadrature,
        **read_filter(work),
    )


def read_reference(work):
    """Channel gain at 500 kHz on transistors, in dB."""
    data = measure.read_wrdata(os.path.join(work, "reference.txt"))
    time = measure.column(data, "time")
    output = measure.differential(data, "v(outp)", "v(outn)")
    amplitude = measure.fourier_amplitude(time, output, TONE_OFFSET, *REFERENCE_WINDOW)
    if amplitude <= 0:
        raise BenchError("no tone at the reference's output")
    return 20 * math.log10(amplitude / TONE)


# ----------------------------------------------------------------------------
# Curves for the records
# ----------------------------------------------------------------------------

def write_curves(work, blocks, figures):
    """Gain and pin-referred noise against frequency, at this corner."""
    gmix = 10 ** (figures["mixer_gain_db"] / 20)
    gain = channel.channel_gain(gmix, blocks.stage1_quiet, blocks.stage2_quiet)
    mixer_density = channel.mixer_noise(blocks.held, figures["mixer_duty"], gmix)
    density = channel.input_noise(mixer_density, blocks.chain_noise_carrier, gmix)
    with open(os.path.join(work, "model_gain.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "gain_db"])
        for f, g in zip(blocks.ac_frequency, gain):
            writer.writerow([f"{f:.6g}", f"{20 * math.log10(abs(g)):.4f}"])
    with open(os.path.join(work, "model_noise.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "noise_nv"])
        for f, n in zip(blocks.noise_frequency, density):
            writer.writerow([f"{f:.6g}", f"{n * 1e9:.4f}"])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def offset_bench(work, filter_extras):
    """Offset at the receiver's pins for this run's mismatch sample.

    The filter's operating point runs under the sample's seed. The channel's
    residual is the worst of the settle samples recorded from a sign-off
    run, whose sign is not kept, so the two add as magnitudes.
    """
    samples = residual.read_residual(RESIDUAL_FILE)
    simulate("filter", work, {"dc_only": 1}, extras=filter_extras, outputs=["filter_op.txt"])
    offset, dc_gain = read_filter_op(os.path.join(work, "filter_op.txt"))
    worst = max(samples) * 1e-3
    return {
        "channel_residual_mv": worst * 1e3,
        "filter_offset_mv": abs(offset) * 1e3,
        "filter_dc_gain_db": 20 * math.log10(dc_gain),
        "receiver_offset_mv": channel.offset_bound(worst, dc_gain, offset) * 1e3,
    }


def main(argv):
    mode = argv[1] if len(argv) == 2 else ""
    if len(argv) > 2 or mode not in ("", "blocks", "offset"):
        raise BenchError(f"unknown arguments {argv[1:]}")
    work = environment("SIGNOFF_DIR")
    filter_extras = filter_includes(environment("SIGNOFF_NETLIST"), os.getcwd())

    if mode == "offset":
        figures = offset_bench(work, filter_extras)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    # carrier peak volts at the pin, from a sweep's parameter where there is one
    level = os.environ.get("SIGNOFF_CARRIER")
    carrier = spice_number(level) if level else channel.peak_from_dbm(channel.CARRIER_DBM)
    if carrier <= 0:
        raise BenchError("carrier level must be positive")

    simulate("mixer", work, {"tone": TONE})
    no_tone, in_phase, quadrature = read_mixer(work)
    gmix = channel.mixer_gain(in_phase - no_tone, quadrature - no_tone, TONE)

    # the carrier's DC at each IF node, at the phase that gives the most
    simulate("stages", work, {"carrier_if": gmix * carrier / 2})
    simulate("filter", work, {"dc_only": 0}, extras=filter_extras)
    blocks = read_blocks(work)
    figures = channel.evaluate(blocks, carrier=carrier)
    write_curves(work, blocks, figures)

    if not mode:
        simulate("reference", work, {"tone": TONE, "tone_offset": TONE_OFFSET})
        figures["transistor_gain_db"] = read_reference(work)
        figures["gain_error_db"] = abs(figures["gain_db"] - figures["transistor_gain_db"])

    figures["carrier_dbm"] = channel.dbm_from_peak(carrier)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, MeasureError, ModelError, residual.ResidualError) as error:
        sys.exit(f"model: {error}")
