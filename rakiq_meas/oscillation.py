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


# the room is read over the end of the record, once the oscillation's amplitude has settled. its halves must agree
# on z's extremes, or the amplitude is still moving and the room is not decided
ROOM_SETTLED_MV = 1.0
ROOM_MIN_POINTS = 200


@dataclass
class SwingRoom:
    room_mv: float
    above_mv: float
    below_mv: float
    swing_mv: float
    centre_mv: float
    drift_mv: float
    comp_rises: int


def swing_room(time, z, reference, comparator, vdd, t0, window_s):
    # how far z's swing passes the comparator's reference on its nearer side; negative when z never reaches it
    if vdd <= 0 or window_s <= 0:
        raise MeasureError("vdd and the window must be positive")
    start = time[-1] - window_s
    if start <= t0:
        raise MeasureError(f"the {window_s:.6g} s window reaches back past test enable at {t0:.6g} s")
    inside = time >= start
    if np.count_nonzero(inside) < ROOM_MIN_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points in the window, need {ROOM_MIN_POINTS}")
    z_in, reference_in, time_in = z[inside], reference[inside], time[inside]
    level = reference_in.mean()
    middle = start + window_s / 2
    halves = [z_in[time_in < middle], z_in[time_in >= middle]]
    drift = 1e3 * max(abs(halves[0].max() - halves[1].max()), abs(halves[0].min() - halves[1].min()))
    if drift > ROOM_SETTLED_MV:
        raise MeasureError(f"z's extremes move {drift:.3g} mV between the window's halves, more than "
                           f"{ROOM_SETTLED_MV:g} mV, so its swing has not settled")
    above, below = 1e3 * (z_in.max() - level), 1e3 * (level - z_in.min())
    rises = rising_edges(time, comparator, vdd / 2)
    return SwingRoom(room_mv=float(min(above, below)), above_mv=float(above), below_mv=float(below),
                     swing_mv=float(above + below), centre_mv=float((above - below) / 2), drift_mv=float(drift),
                     comp_rises=int(np.count_nonzero(rises >= start)))


WAIT_PERIODS = 64
COUNTED_PERIODS = 8
FIRST_COUNT_CYCLES = 4096
DIVIDED_CLOCK = 4
# done follows the rise that closes the count by two to three clock cycles of synchroniser and controller
DONE_DELAY_CYCLES = (1, 4)
CLEAR_CYCLES = 3


@dataclass
class CounterReading:
    expected: float
    error_counts: float
    counter_hz: float
    done_delay_cycles: float


def _first_rise_after(rises, time, clock_s, what):
    later = np.nonzero(rises > time)[0]
    if not len(later):
        raise MeasureError(f"no comparator rise after {what}")
    index = later[0]
    nearest = np.abs(rises - time).min()
    if nearest <= CLEAR_CYCLES * clock_s:
        raise MeasureError(f"a comparator rise falls {nearest / clock_s:.1f} clock cycles from {what}, "
                           f"so the counter may or may not see it")
    return index


def check_counter(edges, code, done_s, sampling_s, clock_s, divided):
    # the window comes from the rises after the synchroniser's first sample, never from done. the 65th rise starts
    # a direct count and the 73rd closes it, and a divided count starts from the first rise after 4096 cycles
    if code <= 0 or clock_s <= 0:
        raise MeasureError("the code and the clock period must be positive")
    first = _first_rise_after(edges, sampling_s, clock_s, "the counter's first sample")
    rises = edges[first:]
    if len(rises) <= WAIT_PERIODS:
        raise MeasureError(f"{len(rises)} comparator rises after the counter's first sample, need "
                           f"{WAIT_PERIODS + COUNTED_PERIODS + 1}")
    start = WAIT_PERIODS
    if divided:
        start = _first_rise_after(rises, rises[WAIT_PERIODS] + FIRST_COUNT_CYCLES * clock_s, clock_s,
                                  "the end of the first count")
    closing = start + COUNTED_PERIODS
    if len(rises) <= closing:
        raise MeasureError(f"{len(rises)} comparator rises after the counter's first sample, need {closing + 1}")

    delay = (done_s - rises[closing]) / clock_s
    low, high = DONE_DELAY_CYCLES
    if not low <= delay <= high:
        raise MeasureError(f"done comes {delay:.1f} clock cycles after comparator rise {closing + 1}, "
                           f"expected {low} to {high}")

    tick = clock_s * (DIVIDED_CLOCK if divided else 1)
    expected = (rises[closing] - rises[start]) / tick
    return CounterReading(expected=float(expected), error_counts=float(code - expected),
                          counter_hz=float(COUNTED_PERIODS / (code * tick)), done_delay_cycles=float(delay))
