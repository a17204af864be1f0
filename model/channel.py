# ============================================================================
# channel.py : gain, noise, offset and sensitivity of the channel
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
# Levels are peak volts at the RF pin as into 50 ohm, so -5 dBm is 178 mV
# and -70 dBm is 100 uV.

SOURCE_OHMS   = 50.0
CARRIER_DBM   = -5.0
CHANNEL_BAND  = (75e3, 325e3)      # 250 kHz around the 200 kHz noise spot
SNR_DB        = 10.0
NOISE_SPOT    = 200e3
GAIN_SPOT     = 500e3

# LO phase noise of a fractional-N synthesizer for a 900 MHz reader, from
# "A 1.8V CMOS Direct Conversion Receiver for a 900MHz RFID Reader Chip",
# Section 4: -80 dBc/Hz in its 60 kHz band, -110 dBc/Hz at 1 MHz and
# -132 dBc/Hz at 10 MHz, interpolated in log frequency.
PHASE_NOISE = ((60e3, -80.0), (1e6, -110.0), (10e6, -132.0))

# The leaked carrier is the transmitted LO, delayed, so its phase noise is
# mostly common to both and cancels at baseband, as the same paper notes in
# Section 2. The 2 ns delay is assumed for a leak close to the chip. A
# reflection from an antenna a metre of cable away returns about 10 ns
# late, so the sensitivity is also given at the longer delays.
LEAKAGE_DELAY  = 2e-9
LEAKAGE_DELAYS = (2e-9, 5e-9, 10e-9, 20e-9)


def dbm_from_peak(volts):
    return 10 * math.log10(volts ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def peak_from_dbm(dbm):
    return math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


# ----------------------------------------------------------------------------
# Mixer
# ----------------------------------------------------------------------------

def mixer_gain(in_phase, quadrature, tone):
    """Conversion factor from pin peak volts to differential IF volts.

    in_phase and quadrature are the IF DC shifts caused by a tone of peak
    amplitude tone at exactly the LO frequency, in phase and in quadrature
    with the LO. A tone at a small offset turns through both, so its IF
    amplitude is their root sum of squares.
    """
    if tone <= 0:
        raise ModelError("tone amplitude must be positive")
    gain = math.hypot(in_phase, quadrature) / tone
    if not 0 < gain < 2:
        raise ModelError(f"mixer conversion factor {gain:.3f} outside 0 to 2")
    return gain


def duty_from_gain(gain):
    """Share of the LO period during which each switch conducts.

    Each IF node holds the average of RF over its switch's on-time, so a
    tone converts by sin(pi D) / (pi D) on each side and twice that
    differentially. The relation falls from 2 at D = 0 to 0 at D = 1.
    """
    if not 0 < gain < 2:
        raise ModelError(f"mixer conversion factor {gain:.3f} outside 0 to 2")
    low, high = 1e-9, 1.0
    for _ in range(100):
        duty = (low + high) / 2
        if 2 * math.sin(math.pi * duty) / (math.pi * duty) > gain:
            low = duty
        else:
            high = duty
    return (low + high) / 2


def mixer_noise(held, duty, gain):
    """Folded source and switch noise, referred to the pin.

    held is the noise density at one IF node with its switch held on (the
    50 ohm source and the switch, 4kTR). Switched with duty D into the hold
    capacitor, the node carries 4kTR / D, which is the white noise of every
    odd LO harmonic folded down. The two sides conduct at different times,
    so their noise adds in power.
    """
    if duty <= 0 or gain <= 0:
        raise ModelError("duty and conversion factor must be positive")
    return np.sqrt(2 * np.asarray(held) ** 2 / duty) / gain


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

def at_frequency(frequency, values, at):
    """Value at frequency at, linear in log frequency (complex allowed)."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if at < frequency[0] or at > frequency[-1]:
        raise ModelError(f"{at:g} Hz outside the sweep")
    position = np.log10(frequency)
    if np.iscomplexobj(values):
        return complex(np.interp(math.log10(at), position, values.real)
                       + 1j * np.interp(math.log10(at), position, values.imag))
    return float(np.interp(math.log10(at), position, values))


def channel_gain(mixer, stage1, stage2):
    """G(f) = Gmix G1(f) G2(f)."""
    return mixer * np.asarray(stage1) * np.asarray(stage2)


def highpass_corner(frequency, gain, reference=GAIN_SPOT):
    """Lowest frequency at which |G| reaches 1/sqrt(2) of its value at reference."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    level = abs(at_frequency(frequency, magnitude, reference)) / math.sqrt(2)
    below = np.nonzero((magnitude < level) & (frequency < reference))[0]
    if len(below) == 0:
        raise ModelError("no high-pass corner inside the sweep")
    k = below[-1]
    if k + 1 >= len(frequency):
        raise ModelError("high-pass corner at the end of the sweep")
    lm = np.log10(magnitude[k:k + 2])
    lf = np.log10(frequency[k:k + 2])
    share = (math.log10(level) - lm[0]) / (lm[1] - lm[0])
    return float(10 ** (lf[0] + share * (lf[1] - lf[0])))


def input_noise(mixer_density, chain_density, mixer):
    """Pin-referred noise density: the folded mixer noise and the stages'
    noise, which the mixer's conversion factor divides."""
    return np.sqrt(np.asarray(mixer_density) ** 2 + (np.asarray(chain_density) / mixer) ** 2)


def stage2_noise(chain_density, stage1_density, stage1_gain):
    """Stage two's own input noise from the chain's and stage one's, both
    referred to the chain input."""
    excess = np.asarray(chain_density) ** 2 - np.asarray(stage1_density) ** 2
    if np.any(excess < 0):
        raise ModelError("chain quieter than stage one alone")
    return np.sqrt(excess) * np.abs(stage1_gain)


# ----------------------------------------------------------------------------
# Carrier
# ----------------------------------------------------------------------------

def phase_noise_dbc(offset):
    """Single-sideband LO phase noise in dBc/Hz, flat below the first point."""
    points = np.array(PHASE_NOISE)
    offset = np.asarray(offset, dtype=float)
    return np.interp(np.log10(offset), np.log10(points[:, 0]), points[:, 1])


def reciprocal_noise(frequency, carrier, delay=LEAKAGE_DELAY):
    """Pin-referred noise of the carrier's residual phase noise.

    The leaked carrier and the LO carry the same phase noise, delayed, so
    the difference left is |1 - exp(-j 2 pi f delay)|^2 = 4 sin^2(pi f
    delay) of it. The worst carrier phase puts it all into this channel.
    """
    frequency = np.asarray(frequency, dtype=float)
    phase_psd = 2 * 10 ** (phase_noise_dbc(frequency) / 10)
    residual = 4 * np.sin(math.pi * frequency * delay) ** 2
    return carrier * np.sqrt(phase_psd * residual)


def band_power(frequency, density, band=CHANNEL_BAND):
    """Integral of density^2 over the band, trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if frequency[0] > low or frequency[-1] < high:
        raise ModelError("channel band outside the noise sweep")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.interp(np.log10(grid), np.log10(frequency), density ** 2)
    return float(np.trapezoid(values, grid))


def with_carrier(frequency, density, carrier, delay=LEAKAGE_DELAY):
    """Pin-referred density with the carrier's reciprocal-mixing noise added."""
    return np.sqrt(np.asarray(density) ** 2 + reciprocal_noise(frequency, carrier, delay) ** 2)


def sensitivity_dbm(frequency, density, snr_db=SNR_DB, band=CHANNEL_BAND):
    """Tone level whose converted power stands snr_db above the noise in the band.

    A tone of peak amplitude A at the pin has power A^2 / 2 in the same
    units as the pin-referred noise density squared.
    """
    noise = band_power(frequency, density, band)
    if noise <= 0:
        raise ModelError("no noise in the channel band")
    amplitude = math.sqrt(2 * 10 ** (snr_db / 10) * noise)
    return dbm_from_peak(amplitude)


def sensitivity_against_delay(frequency, density, carrier, delays=LEAKAGE_DELAYS):
    """Sensitivity in dBm at each leakage delay, in the order given.

    density is the pin-referred noise without the carrier's phase noise.
    """
    if any(delay <= 0 for delay in delays):
        raise ModelError("leakage delays must be positive")
    return [sensitivity_dbm(frequency, with_carrier(frequency, density, carrier, delay))
            for delay in delays]


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def at_each(frequency, values, points):
    """Values at every point of points, linear in log frequency."""
    return np.array([at_frequency(frequency, values, at) for at in points])


def receiver_noise(density, filter_noise, path_gain):
    """Pin-referred density at the receiver's pins.

    The filter's own output noise is referred to the RF pin through the
    whole path's gain G(f) H(f) and added in power to the channel's.
    """
    magnitude = np.abs(np.asarray(path_gain))
    if np.any(magnitude <= 0):
        raise ModelError("path gain of zero where the filter's noise is referred")
    return np.sqrt(np.asarray(density) ** 2 + (np.asarray(filter_noise) / magnitude) ** 2)


def receiver_offset(channel_offset, filter_dc_gain, filter_offset):
    """Differential offset at the receiver's pins, signed.

    The channel's residual passes the filter at its DC gain, and the
    filter's own output offset adds to it.
    """
    return channel_offset * filter_dc_gain + filter_offset


def offset_bound(channel_magnitude, filter_dc_gain, filter_offset):
    """Largest offset at the receiver's pins for a channel residual known
    only by its magnitude: both parts add with the same sign."""
    if channel_magnitude < 0:
        raise ModelError("the channel's residual is a magnitude")
    return channel_magnitude * abs(filter_dc_gain) + abs(filter_offset)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def output_offset(servo_residual, opening_step):
    """Untrimmed differential output offset as the receive phase begins.

    servo_residual is what the servo leaves at DC with S1 and S2 open (its
    own offset, which reaches the output at unity); opening_step is the
    output's jump when S1 and S2 open and their channel charge lands on Cf
    and C2. Both are signed.
    """
    return servo_residual + opening_step


# ----------------------------------------------------------------------------
# Whole channel
# ----------------------------------------------------------------------------

@dataclass
class Blocks:
    """Results of the block runs at one corner."""
    tone: float                  # pin peak volts of the mixer runs
    if_no_tone: float            # differential IF DC, no tone
    if_in_phase: float           # with the tone in phase with the LO
    if_quadrature: float         # with the tone in quadrature
    ac_frequency: np.ndarray
    stage1_quiet: np.ndarray     # complex G1 and G2 at the quiescent point
    stage2_quiet: np.ndarray
    stage1_carrier: np.ndarray   # and at the carrier's point
    stage2_carrier: np.ndarray
    noise_frequency: np.ndarray
    held: np.ndarray             # IF node noise with its switch held on
    stage1_noise_quiet: np.ndarray     # chain-input-referred, differential
    chain_noise_quiet: np.ndarray
    stage1_noise_carrier: np.ndarray
    chain_noise_carrier: np.ndarray
    servo_residual: float        # output DC, quiescent, S1 and S2 open
    opening_step: float          # output step as S1 and S2 open
    q_if_no_tone: float = None   # the Q mixer's differential IF DC on the
    q_if_in_phase: float = None  # same pins, where the receiver has one
    q_if_quadrature: float = None
    filter_frequency: np.ndarray = None  # the filter alone, differential
    filter_response: np.ndarray = None   # complex H(f)
    filter_noise_frequency: np.ndarray = None
    filter_noise: np.ndarray = None      # output density
    filter_dc_gain: float = None
    filter_offset: float = None          # output DC, signed


def evaluate(blocks, carrier=None):
    """Every figure of the model at one corner, in the units it prints."""
    if carrier is None:
        carrier = peak_from_dbm(CARRIER_DBM)
    gmix = mixer_gain(blocks.if_in_phase - blocks.if_no_tone,
                      blocks.if_quadrature - blocks.if_no_tone, blocks.tone)
    duty = duty_from_gain(gmix)

    quiet = channel_gain(gmix, blocks.stage1_quiet, blocks.stage2_quiet)
    loaded = channel_gain(gmix, blocks.stage1_carrier, blocks.stage2_carrier)
    gain = abs(at_frequency(blocks.ac_frequency, quiet, GAIN_SPOT))
    gain_carrier = abs(at_frequency(blocks.ac_frequency, loaded, GAIN_SPOT))

    frequency = blocks.noise_frequency
    mixer_density = mixer_noise(blocks.held, duty, gmix)
    density_quiet = input_noise(mixer_density, blocks.chain_noise_quiet, gmix)
    density_carrier = input_noise(mixer_density, blocks.chain_noise_carrier, gmix)
    channel_offset = output_offset(blocks.servo_residual, blocks.opening_step)

    stage1_at_noise = np.array([at_frequency(blocks.ac_frequency, blocks.stage1_quiet, f)
                                for f in frequency])
    stage2_density = stage2_noise(blocks.chain_noise_quiet, blocks.stage1_noise_quiet,
                                  stage1_at_noise)

    def spot(values):
        return at_frequency(frequency, values, NOISE_SPOT) * 1e9

    figures = {
        "gain_db": 20 * math.log10(gain),
        "gain_carrier_db": 20 * math.log10(gain_carrier),
        "gain_drop_db": abs(20 * math.log10(gain_carrier / gain)),
        "mixer_gain_db": 20 * math.log10(gmix),
        "mixer_duty": duty,
        "highpass_khz": highpass_corner(blocks.ac_frequency, quiet) / 1e3,
        "servo_corner_khz": highpass_corner(blocks.ac_frequency, blocks.stage2_quiet) / 1e3,
        "stage1_corner_khz": highpass_corner(blocks.ac_frequency, blocks.stage1_quiet) / 1e3,
        "vn_200k_nv": spot(density_carrier),
        "vn_200k_quiet_nv": spot(density_quiet),
        "mixer_noise_nv": spot(mixer_density),
        "stage1_noise_nv": spot(blocks.stage1_noise_quiet),
        "stage2_noise_nv": spot(stage2_density),
        "reciprocal_noise_nv": spot(reciprocal_noise(frequency, carrier)),
        "offset_mv": abs(channel_offset) * 1e3,
    }

    # Q path: its own mixer on the same pin, the same stages
    if blocks.q_if_no_tone is not None:
        gmix_q = mixer_gain(blocks.q_if_in_phase - blocks.q_if_no_tone,
                            blocks.q_if_quadrature - blocks.q_if_no_tone, blocks.tone)
        q_gain = abs(at_frequency(blocks.ac_frequency,
                                  channel_gain(gmix_q, blocks.stage1_quiet, blocks.stage2_quiet),
                                  GAIN_SPOT))
        figures["q_mixer_gain_db"] = 20 * math.log10(gmix_q)
        figures["q_gain_db"] = 20 * math.log10(q_gain)
        figures["iq_imbalance_db"] = abs(figures["gain_db"] - figures["q_gain_db"])

    # filter at the end of each path, whose outputs are the receiver's pins
    receiver_carrier = density_carrier
    if blocks.filter_response is not None:
        parts = (blocks.filter_frequency, blocks.filter_noise_frequency, blocks.filter_noise,
                 blocks.filter_dc_gain, blocks.filter_offset)
        if any(part is None for part in parts):
            raise ModelError("filter response without its noise, DC gain or offset")
        response = blocks.filter_response
        response_500k = abs(at_frequency(blocks.filter_frequency, response, GAIN_SPOT))
        filter_noise = at_each(blocks.filter_noise_frequency, blocks.filter_noise, frequency)
        path_gain = (at_each(blocks.ac_frequency, loaded, frequency)
                     * at_each(blocks.filter_frequency, response, frequency))
        receiver_carrier = receiver_noise(density_carrier, filter_noise, path_gain)
        offset = receiver_offset(channel_offset, blocks.filter_dc_gain, blocks.filter_offset)
        figures.update({
            "filter_dc_gain_db": 20 * math.log10(abs(blocks.filter_dc_gain)),
            "filter_gain_db": 20 * math.log10(response_500k),
            "receiver_gain_db": figures["gain_db"] + 20 * math.log10(response_500k),
            "filter_noise_nv": spot(filter_noise),
            "filter_noise_input_nv": spot(filter_noise / np.abs(path_gain)),
            "vn_200k_receiver_nv": spot(receiver_carrier),
            "filter_offset_mv": abs(blocks.filter_offset) * 1e3,
            "receiver_offset_mv": abs(offset) * 1e3,
        })
        if "q_gain_db" in figures:
            figures["q_receiver_gain_db"] = figures["q_gain_db"] + 20 * math.log10(response_500k)
        figures["sensitivity_channel_dbm"] = sensitivity_dbm(
            frequency, with_carrier(frequency, density_carrier, carrier))

    # sensitivity at the receiver's pins, with the delay that it assumes
    figures["sensitivity_dbm"] = sensitivity_dbm(frequency, with_carrier(frequency, receiver_carrier,
                                                                         carrier))
    figures["sensitivity_clean_dbm"] = sensitivity_dbm(frequency, receiver_carrier)
    figures["sensitivity_delay_ns"] = LEAKAGE_DELAY * 1e9
    for delay, value in zip(LEAKAGE_DELAYS,
                            sensitivity_against_delay(frequency, receiver_carrier, carrier)):
        figures[f"sensitivity_{delay * 1e9:g}ns_dbm"] = value
    return figures
