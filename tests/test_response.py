import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from make_cases import biquad, sweep  # noqa: E402

from rakiq_meas.data import MeasureError  # noqa: E402
from rakiq_meas.response import (TEMPLATES, bandpass_peak, check_functions, count_working,  # noqa: E402
                                 notch_depth_db, notch_frequency)

FREQUENCY = sweep(1e3, 1e7, 50)


# a sharper peak needs a finer sweep, as Q = 3 at 20 points a decade reads 1.3% low
@pytest.mark.parametrize("f0, q, per_decade", [
    (1e5, 1.0, 20), (1e5, 1.0, 50), (5e4, 1.0, 100), (1.37e5, 0.85, 20), (2.2e4, 1.15, 20),
    (1.9e5, 0.85, 50), (7.3e4, 3.0, 50), (7.3e4, 3.0, 100),
])
def test_bandpass_f0_and_q(f0, q, per_decade):
    frequency = sweep(1e3, 1e7, per_decade)
    measured_f0, measured_q, peak_db = bandpass_peak(frequency, biquad("bp", frequency, f0, q))
    assert measured_f0 == pytest.approx(f0, rel=2e-3)
    assert measured_q == pytest.approx(q, rel=1e-2)
    assert peak_db == pytest.approx(0, abs=0.05)


def test_bandpass_peak_follows_gain():
    _, _, peak_db = bandpass_peak(FREQUENCY, 0.5 * biquad("bp", FREQUENCY))
    assert peak_db == pytest.approx(-6.02, abs=0.02)


def test_bandpass_catches_half_f0():
    f0, _, _ = bandpass_peak(FREQUENCY, biquad("bp", FREQUENCY, f0=5e4))
    assert f0 != pytest.approx(1e5, rel=0.1)


def test_swapped_input_and_output_has_no_peak():
    with pytest.raises(MeasureError, match="no band-pass peak"):
        bandpass_peak(FREQUENCY, 1 / biquad("bp", FREQUENCY))


def test_half_power_point_outside_sweep():
    frequency = sweep(8e4, 1e7, 50)
    with pytest.raises(MeasureError, match="-3 dB"):
        bandpass_peak(frequency, biquad("bp", frequency))


def test_peak_at_sweep_edge():
    frequency = sweep(1e5, 1e7, 50)
    with pytest.raises(MeasureError):
        bandpass_peak(frequency, biquad("bp", frequency, f0=9e4))


def responses(**changes):
    chosen = {kind: (FREQUENCY, biquad(kind, FREQUENCY)) for kind in TEMPLATES}
    chosen.update(changes)
    return chosen


@pytest.mark.parametrize("q", [0.85, 1.0, 1.15])
def test_all_functions_pass(q):
    chosen = {kind: (FREQUENCY, biquad(kind, FREQUENCY, q=q)) for kind in TEMPLATES}
    results = check_functions(chosen, 1e5)
    assert {name: result.misses for name, result in results.items()} == {name: [] for name in TEMPLATES}
    assert count_working(results) == 5


@pytest.mark.parametrize("kind", list(TEMPLATES))
def test_inverted_function_fails(kind):
    results = check_functions(responses(**{kind: (FREQUENCY, -biquad(kind, FREQUENCY))}), 1e5)
    assert not results[kind].passed
    assert count_working(results) == 4


@pytest.mark.parametrize("kind, wrong", [("lp", "hp"), ("hp", "lp"), ("bp", "ap"), ("bs", "ap"), ("ap", "bs"),
                                          ("bp", "lp"), ("ap", "lp"), ("bs", "hp")])
def test_wrong_function_fails(kind, wrong):
    results = check_functions(responses(**{kind: (FREQUENCY, biquad(wrong, FREQUENCY))}), 1e5)
    assert not results[kind].passed


@pytest.mark.parametrize("kind", list(TEMPLATES))
def test_swapped_input_and_output_fails(kind):
    results = check_functions(responses(**{kind: (FREQUENCY, 1 / biquad(kind, FREQUENCY))}), 1e5)
    assert not results[kind].passed


# the high-pass template looks only a decade either side, so it cannot see f0 off by 2
@pytest.mark.parametrize("kind", ["lp", "bp", "bs"])
def test_double_f0_fails(kind):
    results = check_functions(responses(**{kind: (FREQUENCY, biquad(kind, FREQUENCY, f0=2e5))}), 1e5)
    assert not results[kind].passed


def test_shallow_notch_fails():
    results = check_functions(responses(bs=(FREQUENCY, biquad("bs", FREQUENCY, notch_q=5))), 1e5)
    assert not results["bs"].passed
    assert results["bs"].figures["depth_db"] == pytest.approx(20 * np.log10(5), abs=0.2)


def test_allpass_with_left_half_plane_zeros_fails():
    flat = biquad("ap", FREQUENCY) * 0 + 1
    results = check_functions(responses(ap=(FREQUENCY, flat)), 1e5)
    assert not results["ap"].passed


def test_templates_need_the_decade_either_side():
    frequency = sweep(2e4, 1e7, 50)
    chosen = {kind: (frequency, biquad(kind, frequency)) for kind in TEMPLATES}
    with pytest.raises(MeasureError, match="outside the sweep"):
        check_functions(chosen, 1e5)


@pytest.mark.parametrize("notch_q, depth", [(10 ** 1.5, 30.0), (100.0, 40.0), (10.0, 20.0)])
def test_notch_depth(notch_q, depth):
    response = biquad("bs", FREQUENCY, notch_q=notch_q)
    f0 = notch_frequency(FREQUENCY, response)
    assert f0 == pytest.approx(1e5, rel=0.03)
    passband = 20 * np.log10(abs(biquad("bs", np.array([1e4]), notch_q=notch_q)[0]))
    assert notch_depth_db(FREQUENCY, response, f0) == pytest.approx(depth + passband, abs=0.05)


def test_notch_outside_window_is_not_counted():
    response = biquad("bs", FREQUENCY, f0=5e5)
    depth = notch_depth_db(FREQUENCY, response, 1e5)
    assert depth < 10


def test_notch_at_sweep_edge():
    with pytest.raises(MeasureError, match="no notch"):
        notch_frequency(FREQUENCY, biquad("lp", FREQUENCY))
