import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from censlew import model_fit  # noqa: E402
from censlew.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases"


# read_sweep

def test_read_sweep_columns():
    sweep, current = model_fit.read_sweep(CASES / "model_sweep.txt", "i(vdrain)")
    assert sweep.tolist() == [0.0, 0.5, 1.0, 0.0, 0.5, 1.0]
    assert current[4] == pytest.approx(-2e-3)


def test_read_sweep_garbled_fails():
    with pytest.raises(MeasureError, match="not a number"):
        model_fit.read_sweep(CASES / "model_sweep_garbled.txt", "i(vdrain)")


def test_read_sweep_wrong_vector_fails():
    with pytest.raises(MeasureError, match="expected columns"):
        model_fit.read_sweep(CASES / "model_sweep.txt", "i(vgate)")


def test_read_sweep_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_fit.read_sweep(tmp_path / "none.txt", "i(vdrain)")


# drain_grid

def test_drain_grid_outer_sweep():
    gate = np.tile([0.0, 0.5, 1.0], 3)
    drain = model_fit.drain_grid(gate, 1.0, 0.5, 2)
    assert drain.tolist() == [0.0, 0.0, 0.0, 0.5, 0.5, 0.5, 1.0, 1.0, 1.0]


def test_drain_grid_short_fails():
    with pytest.raises(MeasureError, match="expected 3 x 3"):
        model_fit.drain_grid(np.tile([0.0, 0.5, 1.0], 2), 1.0, 0.5, 2)


def test_drain_grid_swapped_order_fails():
    # drain inside and gate outside gives the right count but the wrong pattern
    with pytest.raises(MeasureError, match="do not repeat"):
        model_fit.drain_grid(np.repeat([0.0, 0.5, 1.0], 3), 1.0, 0.5, 2)


# level_for

def test_level_for_interpolates():
    assert model_fit.level_for(8e-3, [0.6, 0.8, 1.0], [2e-3, 6e-3, 10e-3]) == pytest.approx(0.9)


def test_level_for_never_reached_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        model_fit.level_for(20e-3, [0.6, 0.8, 1.0], [2e-3, 6e-3, 10e-3])


def test_level_for_above_at_start_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        model_fit.level_for(1e-3, [0.6, 0.8, 1.0], [2e-3, 6e-3, 10e-3])


# slope_at

def test_slope_of_known_charge():
    # 50 fF above 0.2 V and 130 fF below it, against a falling record
    volts = np.linspace(1.8, 0.0, 181)
    charge = np.where(volts > 0.2, 50e-15 * (volts - 0.2) + 130e-15 * 0.2, 130e-15 * volts)
    slopes = model_fit.slope_at([0.1, 1.0], volts, charge, 0.05)
    assert slopes[0] == pytest.approx(130e-15, rel=1e-6)
    assert slopes[1] == pytest.approx(50e-15, rel=1e-6)


def test_slope_sign_follows_the_curve():
    volts = np.linspace(0.0, 1.0, 11)
    assert model_fit.slope_at([0.5], volts, -2.0 * volts, 0.1)[0] == pytest.approx(-2.0)


def test_slope_of_short_record_fails():
    with pytest.raises(MeasureError, match="too short"):
        model_fit.slope_at([0.5], [0.5], [1.0], 0.1)


# saturating_conductance

def test_conductance_of_a_known_device():
    g, isat = 5e-3, 3e-3
    points = [(x, g * x / (1 + g * x / isat)) for x in (0.72, 0.27)]
    found_g, found_isat = model_fit.saturating_conductance(*points)
    assert found_g == pytest.approx(g)
    assert found_isat == pytest.approx(isat)
    # the same points in the other order
    assert model_fit.saturating_conductance(*reversed(points))[0] == pytest.approx(g)


def test_conductance_of_a_resistor_has_no_limit():
    g, isat = model_fit.saturating_conductance((0.5, 1e-3), (0.25, 0.5e-3))
    assert g == pytest.approx(2e-3)
    assert isat == float("inf")


def test_conductance_with_falling_current_fails():
    with pytest.raises(MeasureError, match="no positive conductance"):
        model_fit.saturating_conductance((0.5, 1e-3), (0.25, 2e-3))


def test_conductance_with_a_negative_current_fails():
    with pytest.raises(MeasureError):
        model_fit.saturating_conductance((0.5, -1e-3), (0.25, 0.5e-3))


# line

def test_line_through_trip_points():
    # a static trip of 0.78 V and a delay of 2 ns, seen at two ramp rates
    offset, slope = model_fit.line((0.025, 0.83), (0.1, 0.98))
    assert offset == pytest.approx(0.78)
    assert slope == pytest.approx(2.0)
    assert model_fit.line((0.1, 0.98), (0.025, 0.83)) == pytest.approx((offset, slope))


def test_line_at_one_abscissa_fails():
    with pytest.raises(MeasureError):
        model_fit.line((0.1, 0.8), (0.1, 0.9))


# worst_error_pct

def test_worst_error_in_both_orders():
    pairs = [(22.0, 20.0), (27.0, 30.0)]
    assert model_fit.worst_error_pct(pairs) == pytest.approx(10.0)
    assert model_fit.worst_error_pct(list(reversed(pairs))) == pytest.approx(10.0)


def test_worst_error_is_relative_to_the_reference():
    # model 2 ns fast against 40 ns is 5%, not 2/38
    assert model_fit.worst_error_pct([(38.0, 40.0)]) == pytest.approx(5.0)


def test_worst_error_without_points_fails():
    with pytest.raises(MeasureError):
        model_fit.worst_error_pct([])


def test_worst_error_with_a_missing_value_fails():
    with pytest.raises(MeasureError):
        model_fit.worst_error_pct([(float("nan"), 20.0)])
    with pytest.raises(MeasureError):
        model_fit.worst_error_pct([(-1.0, 20.0)])


# even_spread

def test_even_spread_of_a_uniform_pulse():
    # 10 fC delivered evenly over 6 ns has its centroid at 3 ns: moment 30 fC ns
    assert model_fit.even_spread([10.0], [30.0]) == pytest.approx(6.0)


def test_even_spread_of_a_decay():
    # an exponential with tau 5 ns: charge Q, centroid at tau, so twice tau
    assert model_fit.even_spread([4.0, 6.0], [4.0 * 5, 6.0 * 5]) == pytest.approx(10.0)
    # an early and a late injection weigh by their charge, in either order
    assert model_fit.even_spread([1.0, 3.0], [1.0, 3.0 * 5]) == pytest.approx(2 * 16 / 4)
    assert model_fit.even_spread([3.0, 1.0], [3.0 * 5, 1.0]) == pytest.approx(2 * 16 / 4)


def test_even_spread_without_charge_fails():
    with pytest.raises(MeasureError):
        model_fit.even_spread([0.0, 0.0], [0.0, 0.0])
    with pytest.raises(MeasureError):
        model_fit.even_spread([-2.0], [4.0])


def test_even_spread_garbled_fails():
    with pytest.raises(MeasureError):
        model_fit.even_spread([], [])
    with pytest.raises(MeasureError):
        model_fit.even_spread([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        model_fit.even_spread([1.0, float("nan")], [1.0, 2.0])
