# ============================================================================
# test_model.py : known answers for the channel model
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))

from model import channel  # noqa: E402

BOLTZMANN = 1.380649e-23


def thermal(ohms, kelvin=300.0):
    return math.sqrt(4 * BOLTZMANN * kelvin * ohms)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def test_level_convention():
    # peak volts at the pin as into 50 ohm
    assert channel.dbm_from_peak(0.178) == pytest.approx(-5.0, abs=0.02)
    assert channel.peak_from_dbm(-70) == pytest.approx(100e-6, rel=1e-6)
    assert channel.dbm_from_peak(channel.peak_from_dbm(-33.3)) == pytest.approx(-33.3)


# ----------------------------------------------------------------------------
# Mixer
# ----------------------------------------------------------------------------

def test_mixer_gain_from_both_phases():
    assert channel.mixer_gain(3e-3, 4e-3, 5e-3) == pytest.approx(1.0)
    assert channel.mixer_gain(-4e-3, 3e-3, 5e-3) == pytest.approx(1.0)


def test_mixer_gain_out_of_range_fails():
    with pytest.raises(channel.ModelError):
        channel.mixer_gain(12e-3, 0, 5e-3)
    with pytest.raises(channel.ModelError):
        channel.mixer_gain(1e-3, 0, 0)


def test_duty_of_known_switching():
    # 4/pi at 50 % and 2 sin(0.4 pi) / (0.4 pi) at 40 %
    assert channel.duty_from_gain(4 / math.pi) == pytest.approx(0.5, abs=1e-9)
    gain_40 = 2 * math.sin(0.4 * math.pi) / (0.4 * math.pi)
    assert channel.duty_from_gain(gain_40) == pytest.approx(0.4, abs=1e-9)


def test_fifty_ohm_source_alone():
    # ideal 50 % switches, no switch resistance, noiseless stages:
    # 2 x 4kT 50 / 0.5 at the IF, over (4/pi)^2, is (pi/2) sqrt(4kT 50)
    gain = 4 / math.pi
    duty = channel.duty_from_gain(gain)
    folded = channel.mixer_noise(thermal(50), duty, gain)
    assert folded == pytest.approx(1.4297e-9, rel=1e-3)
    total = channel.input_noise(folded, 0.0, gain)
    assert total == pytest.approx(folded)


def test_stage_noise_divides_by_the_mixer_gain():
    # 8 nV at the IF behind a conversion factor of 2 is 4 nV at the pin
    assert channel.input_noise(0.0, 8e-9, 2.0) == pytest.approx(4e-9)
    assert channel.input_noise(3e-9, 8e-9, 2.0) == pytest.approx(5e-9)


def test_stage_two_noise_from_the_chain():
    # 5 nV chain, 3 nV of it from stage one, behind a stage-one gain of 4
    assert channel.stage2_noise(5e-9, 3e-9, 4.0) == pytest.approx(16e-9)
    with pytest.raises(channel.ModelError):
        channel.stage2_noise(3e-9, 5e-9, 4.0)


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

def test_highpass_corner_of_a_first_order_section():
    frequency = np.logspace(2, 8, 121)
    gain = 20 * (1j * frequency / 5e3) / (1 + 1j * frequency / 5e3)
    assert channel.highpass_corner(frequency, gain) == pytest.approx(5e3, rel=0.01)


def test_value_between_sweep_points():
    frequency = np.array([1e5, 1e6])
    assert channel.at_frequency(frequency, np.array([1.0, 3.0]), math.sqrt(1e11)) == pytest.approx(2.0)
    with pytest.raises(channel.ModelError):
        channel.at_frequency(frequency, np.array([1.0, 3.0]), 2e6)


# ----------------------------------------------------------------------------
# Carrier and sensitivity
# ----------------------------------------------------------------------------

def test_reciprocal_noise_at_one_megahertz():
    # -110 dBc/Hz, 2 ns delay, 178 mV: 0.178 sqrt(2e-11 x 4 sin^2(pi 1e6 2e-9))
    expected = 0.178 * math.sqrt(2e-11 * 4 * math.sin(math.pi * 2e-3) ** 2)
    assert expected == pytest.approx(10.0e-9, rel=0.01)
    assert channel.reciprocal_noise(1e6, 0.178) == pytest.approx(expected, rel=1e-6)


def test_phase_noise_between_table_entries():
    # 300 kHz lies between 60 kHz (-80) and 1 MHz (-110), 0.572 of the way
    # in log frequency; linear frequency would put it at 0.255
    expected = -80 - 30 * math.log10(300e3 / 60e3) / math.log10(1e6 / 60e3)
    assert expected == pytest.approx(-97.16, abs=0.01)
    assert channel.phase_noise_dbc(300e3) == pytest.approx(expected, abs=1e-6)
    assert channel.phase_noise_dbc(3e6) == pytest.approx(-110 - 22 * math.log10(3), abs=1e-6)
    assert channel.phase_noise_dbc(20e3) == pytest.approx(-80.0)


def test_reciprocal_noise_between_table_entries():
    # 300 kHz at 2 ns and 5 ns, 178 mV
    for delay in (2e-9, 5e-9):
        phase = 2 * 10 ** (-97.16 / 10)
        expected = 0.178 * math.sqrt(phase * 4 * math.sin(math.pi * 300e3 * delay) ** 2)
        assert channel.reciprocal_noise(300e3, 0.178, delay) == pytest.approx(expected, rel=2e-3)


def test_sensitivity_of_a_flat_density():
    # 12 nV/rtHz over 250 kHz is 6 uV rms; 10 dB above it is 26.8 uV peak,
    # -81.43 dBm in the 50 ohm convention
    frequency = np.logspace(3, 7, 81)
    density = np.full_like(frequency, 12e-9)
    assert channel.sensitivity_dbm(frequency, density) == pytest.approx(-81.43, abs=0.01)
    doubled = channel.sensitivity_dbm(frequency, 2 * density)
    assert doubled - channel.sensitivity_dbm(frequency, density) == pytest.approx(6.02, abs=0.01)


def test_band_outside_the_sweep_fails():
    frequency = np.logspace(5, 7, 41)
    with pytest.raises(channel.ModelError):
        channel.band_power(frequency, np.full_like(frequency, 1e-9))


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def test_offset_adds_with_signs_in_both_orders():
    assert channel.output_offset(2e-3, -0.5e-3) == pytest.approx(1.5e-3)
    assert channel.output_offset(-0.5e-3, 2e-3) == pytest.approx(1.5e-3)
    assert channel.output_offset(-2e-3, -0.5e-3) == pytest.approx(-2.5e-3)


# ----------------------------------------------------------------------------
# Whole channel
# ----------------------------------------------------------------------------

def blocks(stage1_scale=1.0, servo_residual=2e-3, opening_step=-0.5e-3, q_scale=None,
           carrier_scale=1.0, chain_noise=None, carrier_noise=None, held=None, filter=None):
    """A channel of known parts: mixer 4/pi, stage one 4 above 1 kHz, stage
    two 5 above 300 Hz. Under the carrier stage one's gain is carrier_scale
    times the quiet one. Noise densities are functions of frequency, and
    stage one makes three quarters of the chain's."""
    ac = np.logspace(2, 8, 121)
    noise = np.logspace(3, 7, 81)
    highpass = (1j * ac / 1e3) / (1 + 1j * ac / 1e3)
    servo = (1j * ac / 300) / (1 + 1j * ac / 300)
    gmix = 4 / math.pi
    tone = 3.162e-3
    chain_noise = chain_noise or (lambda f: np.full_like(f, 8e-9))
    carrier_noise = carrier_noise or chain_noise
    held = held or (lambda f: np.full_like(f, thermal(75)))
    return channel.Blocks(
        tone=tone, if_no_tone=1e-4, if_in_phase=1e-4 + gmix * tone, if_quadrature=1e-4,
        ac_frequency=ac,
        stage1_quiet=4 * stage1_scale * highpass, stage2_quiet=5 * servo,
        stage1_carrier=4 * stage1_scale * carrier_scale * highpass, stage2_carrier=5 * servo,
        noise_frequency=noise,
        held=held(noise),
        stage1_noise_quiet=0.75 * chain_noise(noise),
        chain_noise_quiet=chain_noise(noise),
        stage1_noise_carrier=0.75 * carrier_noise(noise),
        chain_noise_carrier=carrier_noise(noise),
        servo_residual=servo_residual, opening_step=opening_step,
        # the Q mixer converts the tone that is in quadrature with the I LO
        **({} if q_scale is None else
           {"q_if_no_tone": -2e-4, "q_if_in_phase": -2e-4,
            "q_if_quadrature": -2e-4 - q_scale * gmix * tone}),
        **(filter or {}))


def lowpass(corner=1e6, scale=1.0, noise=0.0, offset=0.0):
    """A first-order filter block run: 1/sqrt(1.25) (-0.97 dB) at 500 kHz for
    a 1 MHz corner, flat output noise."""
    ac = np.logspace(2, 8, 121)
    spectrum = np.logspace(3, 7, 81)
    return {"filter_frequency": ac, "filter_response": scale / (1 + 1j * ac / corner),
            "filter_noise_frequency": spectrum, "filter_noise": np.full_like(spectrum, noise),
            "filter_dc_gain": scale, "filter_offset": offset}


def test_whole_channel_known_gain():
    figures = channel.evaluate(blocks())
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4 / math.pi * 20), abs=0.01)
    assert figures["mixer_duty"] == pytest.approx(0.5, abs=1e-6)
    assert figures["gain_drop_db"] == pytest.approx(0.0, abs=1e-9)
    # two first-order corners at 1 kHz and 300 Hz meet near 1.08 kHz
    assert figures["highpass_khz"] == pytest.approx(1.08, rel=0.01)
    assert figures["stage1_corner_khz"] == pytest.approx(1.0, rel=0.01)
    assert figures["servo_corner_khz"] == pytest.approx(0.3, rel=0.01)


def test_whole_channel_gain_off_by_two():
    doubled = channel.evaluate(blocks(stage1_scale=2.0))["gain_db"]
    assert doubled - channel.evaluate(blocks())["gain_db"] == pytest.approx(6.02, abs=0.01)


def test_whole_channel_noise_and_offset():
    figures = channel.evaluate(blocks())
    folded = math.pi / 2 * thermal(75)
    chain = 8e-9 / (4 / math.pi)
    assert figures["vn_200k_nv"] == pytest.approx(math.hypot(folded, chain) * 1e9, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(1.5, rel=1e-6)
    swapped = channel.evaluate(blocks(servo_residual=-0.5e-3, opening_step=2e-3))
    assert swapped["offset_mv"] == pytest.approx(1.5, rel=1e-6)


def test_q_path_gain_and_imbalance_in_both_orders():
    for q_scale, imbalance in ((1.0, 0.0), (0.5, 6.02), (1.4, 2.92)):
        figures = channel.evaluate(blocks(q_scale=q_scale))
        i_gain = 20 * math.log10(4 / math.pi * 20)
        assert figures["gain_db"] == pytest.approx(i_gain, abs=0.01)
        assert figures["q_gain_db"] == pytest.approx(i_gain + 20 * math.log10(q_scale), abs=0.01)
        assert figures["iq_imbalance_db"] == pytest.approx(imbalance, abs=0.01)


def test_channel_without_q_mixer_prints_no_q_figures():
    assert "q_gain_db" not in channel.evaluate(blocks())


def test_loaded_figures_come_from_the_carrier_runs():
    # under the carrier stage one loses 1 dB and the chain's noise doubles
    figures = channel.evaluate(blocks(carrier_scale=10 ** (-1 / 20),
                                      carrier_noise=lambda f: np.full_like(f, 16e-9)))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4 / math.pi * 20), abs=0.01)
    assert figures["gain_carrier_db"] == pytest.approx(figures["gain_db"] - 1, abs=0.01)
    assert figures["gain_drop_db"] == pytest.approx(1.0, abs=0.01)
    folded = math.pi / 2 * thermal(75)
    assert figures["vn_200k_nv"] == pytest.approx(math.hypot(folded, 16e-9 / (4 / math.pi)) * 1e9, rel=1e-3)
    assert figures["vn_200k_quiet_nv"] == pytest.approx(math.hypot(folded, 8e-9 / (4 / math.pi)) * 1e9,
                                                        rel=1e-3)


def test_noise_is_read_at_200k_on_a_sloped_density():
    # a chain density falling as 1/sqrt(f), 8 nV/rtHz at 200 kHz, 2.5 at 2 MHz
    figures = channel.evaluate(blocks(chain_noise=lambda f: 8e-9 * np.sqrt(200e3 / f)))
    folded = math.pi / 2 * thermal(75)
    assert figures["vn_200k_nv"] == pytest.approx(math.hypot(folded, 8e-9 / (4 / math.pi)) * 1e9,
                                                  rel=2e-3)


# ----------------------------------------------------------------------------
# Sensitivity from end to end
# ----------------------------------------------------------------------------
# The known answers below are integrated on a fine linear grid from the
# formulas, apart from the model's own sampling and interpolation.

CARRIER = channel.peak_from_dbm(-5)


def expected_sensitivity(density, delay=2e-9, carrier=CARRIER, snr_db=10.0):
    frequency = np.linspace(75e3, 325e3, 20001)
    # the band lies between the 60 kHz and 1 MHz points of the phase-noise table
    dbc = -80 - 30 * np.log10(frequency / 60e3) / math.log10(1e6 / 60e3)
    reciprocal = carrier ** 2 * 2 * 10 ** (dbc / 10) * 4 * np.sin(math.pi * frequency * delay) ** 2
    power = np.trapezoid(density(frequency) ** 2 + reciprocal, frequency)
    return 10 * math.log10(10 ** (snr_db / 10) * power / 50 / 1e-3)


def test_sensitivity_end_to_end():
    # chain noise falling as 1/sqrt(f) and the folded source; the carrier's
    # phase noise dominates at 2 ns
    chain = lambda f: 16e-9 * np.sqrt(200e3 / f)  # noqa: E731
    figures = channel.evaluate(blocks(chain_noise=chain))
    folded = math.pi / 2 * thermal(75)
    pin = lambda f: np.sqrt(folded ** 2 + (chain(f) / (4 / math.pi)) ** 2)  # noqa: E731
    assert figures["sensitivity_dbm"] == pytest.approx(expected_sensitivity(pin), abs=0.05)
    clean = expected_sensitivity(pin, delay=1e-30)
    assert figures["sensitivity_clean_dbm"] == pytest.approx(clean, abs=0.05)
    assert figures["sensitivity_dbm"] - figures["sensitivity_clean_dbm"] > 3


def test_sensitivity_against_leakage_delay():
    chain = lambda f: 16e-9 * np.sqrt(200e3 / f)  # noqa: E731
    figures = channel.evaluate(blocks(chain_noise=chain))
    folded = math.pi / 2 * thermal(75)
    pin = lambda f: np.sqrt(folded ** 2 + (chain(f) / (4 / math.pi)) ** 2)  # noqa: E731
    assert figures["sensitivity_delay_ns"] == pytest.approx(2.0)
    assert figures["sensitivity_2ns_dbm"] == pytest.approx(figures["sensitivity_dbm"])
    for delay in (2, 5, 10, 20):
        expected = expected_sensitivity(pin, delay=delay * 1e-9)
        assert figures[f"sensitivity_{delay}ns_dbm"] == pytest.approx(expected, abs=0.05)
    # the phase noise alone rises as sin(pi f tau): 7.9 dB from 2 to 5 ns
    silent = channel.evaluate(blocks(chain_noise=lambda f: np.full_like(f, 1e-12),
                                     held=lambda f: np.zeros_like(f)))
    assert silent["sensitivity_5ns_dbm"] - silent["sensitivity_2ns_dbm"] == pytest.approx(7.9, abs=0.1)


def test_sensitivity_against_delay_in_the_order_given():
    frequency = np.logspace(3, 7, 81)
    density = np.full_like(frequency, 5e-9)
    forward = channel.sensitivity_against_delay(frequency, density, CARRIER, (2e-9, 20e-9))
    backward = channel.sensitivity_against_delay(frequency, density, CARRIER, (20e-9, 2e-9))
    assert forward == pytest.approx(backward[::-1])
    assert forward[1] > forward[0] + 10
    with pytest.raises(channel.ModelError):
        channel.sensitivity_against_delay(frequency, density, CARRIER, (0.0,))


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def test_receiver_gain_is_channel_times_filter():
    figures = channel.evaluate(blocks(q_scale=0.5, filter=lowpass()))
    loss = -10 * math.log10(1.25)
    assert figures["filter_gain_db"] == pytest.approx(loss, abs=0.01)
    assert figures["filter_dc_gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["receiver_gain_db"] == pytest.approx(figures["gain_db"] + loss, abs=0.01)
    assert figures["q_receiver_gain_db"] == pytest.approx(figures["q_gain_db"] + loss, abs=0.01)
    halved = channel.evaluate(blocks(filter=lowpass(scale=0.5)))
    assert figures["receiver_gain_db"] - halved["receiver_gain_db"] == pytest.approx(6.02, abs=0.01)
    assert halved["filter_dc_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_filter_noise_is_referred_through_the_whole_path():
    # 120 nV/rtHz at the filter's output behind 20 x 4/pi and the filter's
    # 0.981 at 200 kHz is 4.80 nV/rtHz at the pin
    figures = channel.evaluate(blocks(filter=lowpass(noise=120e-9)))
    path = 20 * 4 / math.pi / math.sqrt(1 + 0.2 ** 2)
    assert figures["filter_noise_nv"] == pytest.approx(120, rel=1e-6)
    assert figures["filter_noise_input_nv"] == pytest.approx(120 / path, rel=2e-3)
    assert figures["vn_200k_receiver_nv"] == pytest.approx(
        math.hypot(figures["vn_200k_nv"], 120 / path), rel=2e-3)


def test_filter_noise_refers_through_the_loaded_gain():
    # under the carrier stage one loses 6 dB, so the filter's noise counts twice
    figures = channel.evaluate(blocks(carrier_scale=0.5, filter=lowpass(noise=120e-9)))
    path = 10 * 4 / math.pi / math.sqrt(1 + 0.2 ** 2)
    assert figures["filter_noise_input_nv"] == pytest.approx(120 / path, rel=2e-3)


def test_sensitivity_through_the_filter():
    noiseless = channel.evaluate(blocks(filter=lowpass()))
    alone = channel.evaluate(blocks())
    assert noiseless["sensitivity_dbm"] == pytest.approx(alone["sensitivity_dbm"], abs=1e-6)
    assert noiseless["sensitivity_channel_dbm"] == pytest.approx(alone["sensitivity_dbm"], abs=1e-6)
    # a filter whose own noise, at the pin, equals the channel's raises the
    # clean figure by 3 dB across a band where both are nearly flat
    flat = lambda f: np.full_like(f, 8e-9)  # noqa: E731
    quiet = channel.evaluate(blocks(held=lambda f: np.zeros_like(f), chain_noise=flat,
                                    filter=lowpass(corner=1e9)))
    noisy = channel.evaluate(blocks(held=lambda f: np.zeros_like(f), chain_noise=flat,
                                    filter=lowpass(corner=1e9, noise=8e-9 * 20)))
    assert noisy["sensitivity_clean_dbm"] - quiet["sensitivity_clean_dbm"] == pytest.approx(3.01, abs=0.02)
    # with the carrier, the filter's share adds to the phase noise as well
    pin = lambda f: np.full_like(f, math.sqrt(2) * 8e-9 / (4 / math.pi))  # noqa: E731
    assert noisy["sensitivity_dbm"] == pytest.approx(expected_sensitivity(pin), abs=0.05)
    assert noisy["sensitivity_channel_dbm"] == pytest.approx(quiet["sensitivity_dbm"], abs=1e-6)


def test_receiver_offset_adds_with_signs_in_both_orders():
    # 1.5 mV from the channel through a DC gain of 0.9, and -2 mV of the filter's own
    figures = channel.evaluate(blocks(filter=lowpass(scale=0.9, offset=-2e-3)))
    assert figures["offset_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["filter_offset_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["receiver_offset_mv"] == pytest.approx(0.65, rel=1e-6)
    assert channel.receiver_offset(-2e-3, 0.9, 1.5e-3) == pytest.approx(-0.3e-3)
    assert channel.receiver_offset(1.5e-3, 0.9, 2e-3) == pytest.approx(3.35e-3)


def test_offset_bound_adds_magnitudes():
    assert channel.offset_bound(3.25e-3, 0.9, -2e-3) == pytest.approx(4.925e-3)
    assert channel.offset_bound(3.25e-3, 0.9, 2e-3) == pytest.approx(4.925e-3)
    assert channel.offset_bound(2e-3, 1.0, 3.25e-3) == pytest.approx(5.25e-3)
    with pytest.raises(channel.ModelError):
        channel.offset_bound(-1e-3, 1.0, 0.0)


def test_filter_without_its_noise_fails():
    parts = lowpass()
    parts["filter_noise"] = None
    with pytest.raises(channel.ModelError):
        channel.evaluate(blocks(filter=parts))


def test_channel_without_filter_prints_no_receiver_figures():
    figures = channel.evaluate(blocks())
    assert "receiver_gain_db" not in figures
    assert "receiver_offset_mv" not in figures
