import math

import numpy as np
import pytest

from rakiq_meas.data import MeasureError
from rakiq_meas.stability import phase_margin

FREQUENCY = np.logspace(1, 8, 351)
POLE1, POLE2 = 1e3, 1e6

# with |T(POLE2)| = 1 the crossover sits on the second pole, where that pole lags 45 degrees and the
# first lags atan(1000), so PM = 180 - 45 - 89.9427 = 45.0573 degrees
CROSSING_GAIN = math.sqrt(2) * math.sqrt(1 + (POLE2 / POLE1) ** 2)


def two_pole(gain, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / POLE1) * (1 + s / POLE2))


def test_two_pole_margin_by_hand():
    crossover, margin = phase_margin(FREQUENCY, two_pole(CROSSING_GAIN))
    assert crossover == pytest.approx(POLE2, rel=5e-3)
    assert margin == pytest.approx(45.0573, abs=0.1)


def test_lower_gain_gives_more_margin():
    # x^2 (1 + x^2) = 1/8 at x = f/POLE2 puts the crossover at 335.2 kHz
    crossover, margin = phase_margin(FREQUENCY, two_pole(CROSSING_GAIN / 4))
    assert crossover == pytest.approx(335.2e3, rel=5e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(335.2) + math.atan(0.3352)), abs=0.1)


def test_three_pole_loop_past_180_degrees():
    s = 1j * FREQUENCY
    loop_gain = 1e4 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 2e5))
    _, margin = phase_margin(FREQUENCY, loop_gain)
    assert margin < 0


def test_inverted_return_ratio_is_refused():
    with pytest.raises(MeasureError, match="not a negative-feedback"):
        phase_margin(FREQUENCY, -two_pole(CROSSING_GAIN))


def test_starts_below_one():
    with pytest.raises(MeasureError, match="starts below 1"):
        phase_margin(FREQUENCY, two_pole(0.5))


def test_never_crosses():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(FREQUENCY[:100], two_pole(CROSSING_GAIN, FREQUENCY[:100]))
