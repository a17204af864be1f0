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

def blocks(stage1_scale=1.0, servo_residual=2e-3, opening_step=-0.5e-3, q_scale=None):
    """A channel of known parts: mixer 4/pi, stage one 4 above 1 kHz, stage
    two 5 above 300 Hz."""
    ac = np.logspace(2, 8, 121)
    noise = np.logspace(3, 7, 81)
    highpass = (1j * ac / 1e3) / (1 + 1j * ac / 1e3)
    servo = (1j * ac / 300) / (1 + 1j * ac / 300)
    gmix = 4 / math.pi
    tone = 3.162e-3
    return channel.Blocks(
        tone=tone, if_no_tone=1e-4, if_in_phase=1e-4 + gmix * tone, if_quadrature=1e-4,
        ac_frequency=ac,
        stage1_quiet=4 * stage1_scale * highpass, stage2_quiet=5 * servo,
        stage1_carrier=4 * stage1_scale * highpass, stage2_carrier=5 * servo,
        noise_frequency=noise,
        held=np.full_like(noise, thermal(75)),
        stage1_noise_quiet=np.full_like(noise, 6e-9),
        chain_noise_quiet=np.full_like(noise, 8e-9),
        stage1_noise_carrier=np.full_like(noise, 6e-9),
        chain_noise_carrier=np.full_like(noise, 8e-9),
        servo_residual=servo_residual, opening_step=opening_step,
        # the Q mixer converts the tone that is in quadrature with the I LO
        **({} if q_scale is None else
           {"q_if_no_tone": -2e-4, "q_if_in_phase": -2e-4,
            "q_if_quadrature": -2e-4 - q_scale * gmix * tone}))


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
