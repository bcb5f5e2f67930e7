import numpy as np
import pytest

from rakiq_meas.data import MeasureError
from rakiq_meas.oscillation import analyse_oscillation, rising_edges, swing_room

VDD = 1.8
T0 = 10e-6
F0 = 1e5
START = [13e-6, 12e-6, 11.5e-6, 11e-6, 10.6e-6]


def square(periods, first_edge=15e-6, ramp=50e-9, sampled=False):
    points = [(0.0, 0.0)]
    edge = first_edge
    for period in periods:
        for t, v in ((edge - ramp / 2, 0.0), (edge + ramp / 2, VDD),
                     (edge + period / 2 - ramp / 2, VDD), (edge + period / 2 + ramp / 2, 0.0)):
            points.append((t, v))
        edge += period
    points.append((edge, 0.0))
    time, voltage = np.array(points).T
    if sampled:
        grid = np.arange(0, edge, 10e-9)
        return grid, np.interp(grid, time, voltage)
    return time, voltage


def test_edges_by_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 0.6, 1.8, 0.0, 1.2])
    assert np.allclose(rising_edges(time, voltage, 0.9), [1.25, 3.75])


def test_settling_and_frequency():
    result = analyse_oscillation(*square(START + [10.2e-6] * 30), VDD, T0, F0)
    assert result.osc_hz == pytest.approx(1 / 10.2e-6, rel=1e-6)
    assert result.start_periods == pytest.approx((15e-6 + sum(START) - T0) * F0, rel=1e-6)
    assert result.freq_error_pct == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-6)


def test_sampled_waveform():
    result = analyse_oscillation(*square(START + [10.2e-6] * 30, sampled=True), VDD, T0, F0)
    assert result.start_periods == pytest.approx(6.31, abs=0.01)
    assert result.osc_hz == pytest.approx(1 / 10.2e-6, rel=1e-4)


def test_period_just_inside_two_percent_counts_as_settled():
    result = analyse_oscillation(*square(START + [10.3e-6] + [10.2e-6] * 30), VDD, T0, F0)
    assert result.start_periods == pytest.approx((15e-6 + sum(START) - T0) * F0, rel=1e-3)


def test_double_frequency_error():
    result = analyse_oscillation(*square([5e-6] * 40), VDD, T0, F0)
    assert result.freq_error_pct == pytest.approx(100.0, rel=1e-6)
    assert result.start_periods == pytest.approx(0.5, rel=1e-6)


def test_edges_before_enable_are_ignored():
    # the first edge after enable at 31 us is at 32 us
    early = analyse_oscillation(*square([10e-6] * 30, first_edge=2e-6), VDD, 31e-6, F0)
    assert early.start_periods == pytest.approx(0.1, rel=1e-6)


def test_too_few_periods():
    with pytest.raises(MeasureError, match="need 12"):
        analyse_oscillation(*square([10e-6] * 11), VDD, T0, F0)


def test_never_settles():
    periods = list(10e-6 * (1 + 0.05 * (-1) ** np.arange(30)))
    with pytest.raises(MeasureError, match="stay within"):
        analyse_oscillation(*square(periods), VDD, T0, F0)


def test_wrong_threshold_finds_nothing():
    with pytest.raises(MeasureError):
        analyse_oscillation(*square([10e-6] * 30), 2 * 1.8 * 1.2, T0, F0)


def test_enable_outside_record():
    with pytest.raises(MeasureError, match="outside"):
        analyse_oscillation(*square([10e-6] * 30), VDD, 1.0, F0)


def room_record(centre=-0.004, amplitude=0.02, level=0.94, growth=0.0, periods=25, f=1e5):
    # a sine on z about level + centre, and a comparator that follows z against the level
    time = np.arange(0, (periods + 1) / f, 1 / (f * 400))
    envelope = amplitude * (1 + growth * time * f)
    z = level + centre + envelope * np.sin(2 * np.pi * f * time)
    reference = np.full_like(time, level)
    comparator = np.where(z > level, VDD, 0.0)
    return time, z, reference, comparator


def test_room_is_the_nearer_side():
    time, z, reference, comparator = room_record()
    room = swing_room(time, z, reference, comparator, VDD, T0, 10e-5)
    assert room.room_mv == pytest.approx(16.0, abs=0.01)
    assert room.above_mv == pytest.approx(16.0, abs=0.01)
    assert room.below_mv == pytest.approx(24.0, abs=0.01)
    assert room.swing_mv == pytest.approx(40.0, abs=0.01)
    assert room.centre_mv == pytest.approx(-4.0, abs=0.01)
    assert room.comp_rises == 10


def test_room_is_negative_when_z_never_reaches_the_reference():
    time, z, reference, comparator = room_record(centre=0.025)
    room = swing_room(time, z, reference, comparator, VDD, T0, 10e-5)
    assert room.room_mv == pytest.approx(-5.0, abs=0.01)
    assert room.comp_rises == 0


def test_room_refuses_a_growing_swing():
    time, z, reference, comparator = room_record(growth=0.01)
    with pytest.raises(MeasureError, match="not settled"):
        swing_room(time, z, reference, comparator, VDD, T0, 10e-5)


def test_room_window_must_follow_enable():
    time, z, reference, comparator = room_record()
    with pytest.raises(MeasureError, match="past test enable"):
        swing_room(time, z, reference, comparator, VDD, T0, time[-1] - T0 / 2)
