from dataclasses import dataclass

import numpy as np

from rakiq_meas.data import MeasureError

MIN_PERIODS = 12
SETTLED_PERIODS = 8
SETTLED_TOLERANCE = 0.02


@dataclass
class Oscillation:
    osc_hz: float
    start_periods: float
    freq_error_pct: float


def rising_edges(time, voltage, threshold):
    below = voltage[:-1] < threshold
    crossing = np.nonzero(below & (voltage[1:] >= threshold))[0]
    fraction = (threshold - voltage[crossing]) / (voltage[crossing + 1] - voltage[crossing])
    return time[crossing] + fraction * (time[crossing + 1] - time[crossing])


def analyse_oscillation(time, voltage, vdd, t0, f0):
    if vdd <= 0 or f0 <= 0:
        raise MeasureError("vdd and f0 must be positive")
    if not time[0] <= t0 < time[-1]:
        raise MeasureError(f"test enable at {t0:.6g} s is outside the record")

    edges = rising_edges(time, voltage, vdd / 2)
    edges = edges[edges >= t0]
    periods = np.diff(edges)
    if len(periods) < MIN_PERIODS:
        raise MeasureError(f"{len(periods)} comparator periods after test enable, need {MIN_PERIODS}")

    settled = periods[-SETTLED_PERIODS:].mean()
    off = np.nonzero(np.abs(periods / settled - 1) > SETTLED_TOLERANCE)[0]
    first_steady = off[-1] + 1 if len(off) else 0
    if len(periods) - first_steady < SETTLED_PERIODS:
        raise MeasureError(f"only {len(periods) - first_steady} periods at the end stay within "
                           f"{100 * SETTLED_TOLERANCE:g}% of {settled:.6g} s")

    osc_hz = 1 / settled
    return Oscillation(
        osc_hz=float(osc_hz),
        start_periods=float((edges[first_steady] - t0) * f0),
        freq_error_pct=float(100 * abs(osc_hz - f0) / f0),
    )


COUNTED_PERIODS = 8
DIVIDED_CLOCK = 4
DONE_LATENCY_CYCLES = 8


@dataclass
class CounterReading:
    expected: float
    error_counts: float
    counter_hz: float


def check_counter(edges, code, done_s, clock_s, divided):
    # the counted window ends on the last comparator edge before done; done follows it by the synchroniser's
    # few cycles, far less than a period
    if code <= 0 or clock_s <= 0:
        raise MeasureError("the code and the clock period must be positive")
    before = edges[edges < done_s]
    if len(before) < COUNTED_PERIODS + 1:
        raise MeasureError(f"{len(before)} comparator edges before done, need {COUNTED_PERIODS + 1}")
    if done_s - before[-1] > DONE_LATENCY_CYCLES * clock_s:
        raise MeasureError(f"done comes {(done_s - before[-1]) / clock_s:.1f} clock cycles after the last "
                           f"comparator edge, more than {DONE_LATENCY_CYCLES}")

    tick = clock_s * (DIVIDED_CLOCK if divided else 1)
    expected = (before[-1] - before[-1 - COUNTED_PERIODS]) / tick
    return CounterReading(expected=float(expected), error_counts=float(code - expected),
                          counter_hz=float(COUNTED_PERIODS / (code * tick)))
