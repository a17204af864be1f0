# ============================================================================
# test_plots.py : the datasheet generator's readers of the record runs
# ============================================================================

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import plots  # noqa: E402

CASES = os.path.join(HERE, "cases")


def test_figures_of_a_command_log():
    figures = plots.read_figures(os.path.join(CASES, "plots_command.log"))
    assert figures["sensitivity_dbm"] == pytest.approx(-78.9)
    assert figures["carrier_dbm"] == pytest.approx(-4.99)


@pytest.mark.parametrize("name", ["plots_garbled.log", "none.log"])
def test_bad_command_log_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_figures(os.path.join(CASES, name))


def test_sweep_points_sorted_by_carrier(tmp_path):
    # folders named so that their order differs from the carrier's
    for folder, carrier, sensitivity in (("tt_carrier_355m", 1.0, -73.4),
                                         ("tt_carrier_31.6m", -20.0, -86.5),
                                         ("tt_carrier_178m", -5.0, -78.9)):
        run = tmp_path / "spec" / "model_blocks" / folder
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"carrier_dbm = {carrier}\nsensitivity_dbm = {sensitivity}\n")
    points = plots.sweep_points(str(tmp_path), "tt")
    assert [carrier for carrier, _ in points] == [-20.0, -5.0, 1.0]
    assert points[0][1] == pytest.approx(-86.5)


def test_sweep_without_runs_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.sweep_points(str(tmp_path), "tt")


def test_group_delay_of_a_first_order_low_pass():
    # 1 / (1 + s tau) delays by tau at low frequency and tau / 2 at its pole
    frequency = np.logspace(3, 8, 2001)
    tau = 1 / (2 * np.pi * 1e6)
    middle, delay = plots.group_delay(frequency, 1 / (1 + 2j * np.pi * frequency * tau))
    assert np.interp(10e3, middle, delay) == pytest.approx(tau, rel=1e-3)
    assert np.interp(1e6, middle, delay) == pytest.approx(tau / 2, rel=1e-2)
    assert np.all(delay > 0)
