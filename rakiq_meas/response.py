from dataclasses import dataclass, field

import numpy as np

from rakiq_meas.data import MeasureError

HALF_POWER_DB = 10 * np.log10(2)

# template tolerances
PASSBAND_DB = 1.0
ALLPASS_RIPPLE_DB = 1.5
PHASE_DEG = 20.0
# above f0 the follower's own lag grows (about 10 deg at f0 and 100 deg at 10 f0 on the schematic), so the
# sign and shape of HP and AP are judged against the ideal response at 3 f0 and at f0, where a wrong sign is
# still 180 deg away, and the magnitude alone at 10 f0
SHAPE_PHASE_DEG = 45.0
ALLPASS_F0_PHASE_DEG = 30.0
SHAPE_RATIO = 3.0
LP_HP_STOPBAND_DB = -30.0
BP_SKIRT_DB = -15.0
NOTCH_MIN_DEPTH_DB = 20.0
NOTCH_TEMPLATE_RATIO = 1.5
DECADE = 10.0


def ideal_phase_deg(kind, ratio, q=1.0):
    s = 1j * ratio
    denominator = s * s + s / q + 1
    numerator = {"hp": s * s, "ap": s * s - s / q + 1}[kind]
    return float(np.degrees(np.angle(numerator / denominator)))


def magnitude_db(response):
    return 20 * np.log10(np.abs(response))


def phase_deg(response):
    return np.degrees(np.unwrap(np.angle(response)))


def phase_error_deg(measured, target):
    return abs((measured - target + 180.0) % 360.0 - 180.0)


def at_frequency(frequency, values, target):
    # ngspice prints eight digits, so an end point may round just inside the sweep
    low, high = frequency[0] * (1 - 1e-6), frequency[-1] * (1 + 1e-6)
    if not low <= target <= high:
        raise MeasureError(
            f"{target:.6g} Hz is outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def _parabola_vertex(x, y):
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return x[1], y[1]
    vertex = -b / (2 * a)
    return vertex, np.polyval([a, b, c], vertex)


def _crossing(log_f, level_db, i, j, level):
    return 10 ** (log_f[i] + (level - level_db[i]) * (log_f[j] - log_f[i]) / (level_db[j] - level_db[i]))


def bandpass_peak(frequency, response):
    level_db = magnitude_db(response)
    log_f = np.log10(frequency)
    top = int(np.argmax(level_db))
    if top == 0 or top == len(frequency) - 1:
        raise MeasureError(f"no band-pass peak inside the sweep (largest |H| at {frequency[top]:.6g} Hz)")

    log_f0, peak_db = _parabola_vertex(log_f[top - 1:top + 2], level_db[top - 1:top + 2])
    f0 = 10 ** log_f0
    edge_db = peak_db - HALF_POWER_DB

    below = np.nonzero(level_db[:top] < edge_db)[0]
    above = np.nonzero(level_db[top + 1:] < edge_db)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError(f"a -3 dB point of the peak at {f0:.6g} Hz is outside the sweep")
    low = below[-1]
    high = top + 1 + above[0]
    f_low = _crossing(log_f, level_db, low, low + 1, edge_db)
    f_high = _crossing(log_f, level_db, high - 1, high, edge_db)

    return f0, f0 / (f_high - f_low), float(peak_db)


def notch_frequency(frequency, response):
    bottom = int(np.argmin(np.abs(response)))
    if bottom == 0 or bottom == len(frequency) - 1:
        raise MeasureError(f"no notch inside the sweep (smallest |H| at {frequency[bottom]:.6g} Hz)")
    return float(frequency[bottom])


def notch_frequency_near(frequency, response, f0, ratio=2.0):
    window = (frequency >= f0 / ratio) & (frequency <= f0 * ratio)
    if not np.any(window):
        raise MeasureError(f"no sample between {f0 / ratio:.6g} and {f0 * ratio:.6g} Hz")
    inside = np.nonzero(window)[0]
    return float(frequency[inside[np.argmin(np.abs(response[inside]))]])


def notch_depth_db(frequency, response, f0, ratio=2.0):
    level_db = magnitude_db(response)
    passband_db = (at_frequency(frequency, level_db, f0 / DECADE)
                   + at_frequency(frequency, level_db, f0 * DECADE)) / 2
    window = (frequency >= f0 / ratio) & (frequency <= f0 * ratio)
    if not np.any(window):
        raise MeasureError(f"no sample between {f0 / ratio:.6g} and {f0 * ratio:.6g} Hz")
    return float(passband_db - level_db[window].min())


@dataclass
class TemplateResult:
    name: str
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.misses

    def require(self, condition, text):
        if not condition:
            self.misses.append(text)


def _sweep_levels(frequency, response, f0):
    level_db = magnitude_db(response)
    phase = phase_deg(response)
    at = {}
    for label, target in (("low", f0 / DECADE), ("f0", f0), ("high", f0 * DECADE)):
        at[label] = (at_frequency(frequency, level_db, target), at_frequency(frequency, phase, target))
    return level_db, phase, at


def check_lowpass(frequency, response, f0):
    result = TemplateResult("lp")
    level_db, phase, at = _sweep_levels(frequency, response, f0)
    dc_db, dc_phase = level_db[0], phase[0]
    result.figures.update(dc_db=dc_db, dc_phase_deg=dc_phase, high_db=at["high"][0])

    result.require(abs(dc_db) <= PASSBAND_DB, f"dc gain {dc_db:.2f} dB")
    result.require(phase_error_deg(dc_phase, 180) <= PHASE_DEG, f"dc phase {dc_phase:.1f} deg, not inverting")
    result.require(at["high"][0] <= LP_HP_STOPBAND_DB, f"{at['high'][0]:.1f} dB at 10 f0")
    return result


def check_bandpass(frequency, response, f0):
    result = TemplateResult("bp")
    _, _, at = _sweep_levels(frequency, response, f0)
    result.figures.update(f0_phase_deg=at["f0"][1], low_db=at["low"][0], high_db=at["high"][0])
    try:
        _, _, peak_db = bandpass_peak(frequency, response)
    except MeasureError as error:
        result.require(False, str(error))
    else:
        result.figures["peak_db"] = peak_db
        result.require(abs(peak_db) <= PASSBAND_DB, f"peak {peak_db:.2f} dB")
    result.require(phase_error_deg(at["f0"][1], 180) <= PHASE_DEG, f"phase {at['f0'][1]:.1f} deg at f0")
    result.require(at["low"][0] <= BP_SKIRT_DB, f"{at['low'][0]:.1f} dB at f0/10")
    result.require(at["high"][0] <= BP_SKIRT_DB, f"{at['high'][0]:.1f} dB at 10 f0")
    return result


def check_highpass(frequency, response, f0):
    result = TemplateResult("hp")
    _, _, at = _sweep_levels(frequency, response, f0)
    result.figures.update(high_db=at["high"][0], high_phase_deg=at["high"][1], low_db=at["low"][0])

    shape_phase = at_frequency(frequency, phase_deg(response), f0 * SHAPE_RATIO)
    result.figures["shape_phase_deg"] = shape_phase
    target = ideal_phase_deg("hp", SHAPE_RATIO)

    result.require(abs(at["high"][0]) <= PASSBAND_DB, f"{at['high'][0]:.2f} dB at 10 f0")
    result.require(phase_error_deg(shape_phase, target) <= SHAPE_PHASE_DEG,
                   f"phase {shape_phase:.1f} deg at {SHAPE_RATIO:g} f0, ideal {target:.1f}")
    result.require(at["low"][0] <= LP_HP_STOPBAND_DB, f"{at['low'][0]:.1f} dB at f0/10")
    return result


def check_bandstop(frequency, response, f0):
    result = TemplateResult("bs")
    _, _, at = _sweep_levels(frequency, response, f0)
    depth = notch_depth_db(frequency, response, f0, NOTCH_TEMPLATE_RATIO)
    result.figures.update(low_db=at["low"][0], low_phase_deg=at["low"][1], high_db=at["high"][0], depth_db=depth)

    result.require(abs(at["low"][0]) <= PASSBAND_DB, f"{at['low'][0]:.2f} dB at f0/10")
    result.require(abs(at["high"][0]) <= PASSBAND_DB, f"{at['high'][0]:.2f} dB at 10 f0")
    # the notch alone cannot see an inverted output, so the passband phase is held too
    result.require(phase_error_deg(at["low"][1], 0) <= PHASE_DEG, f"phase {at['low'][1]:.1f} deg at f0/10")
    result.require(depth >= NOTCH_MIN_DEPTH_DB, f"notch {depth:.1f} dB deep")
    return result


def check_allpass(frequency, response, f0):
    result = TemplateResult("ap")
    level_db, phase, at = _sweep_levels(frequency, response, f0)
    inside = (frequency >= f0 / DECADE) & (frequency <= f0 * DECADE)
    levels = np.concatenate([level_db[inside], [at["low"][0], at["high"][0]]])
    ripple = float(np.abs(levels).max())
    drop = at["low"][1] - at_frequency(frequency, phase, f0 * SHAPE_RATIO)
    ideal_drop = ideal_phase_deg("ap", 1 / DECADE) - (ideal_phase_deg("ap", SHAPE_RATIO) - 360)
    result.figures.update(ripple_db=ripple, low_phase_deg=at["low"][1], f0_phase_deg=at["f0"][1], drop_deg=drop)

    result.require(ripple <= ALLPASS_RIPPLE_DB, f"|H| departs {ripple:.2f} dB from 0 dB")
    result.require(phase_error_deg(at["low"][1], 0) <= PHASE_DEG, f"phase {at['low'][1]:.1f} deg at f0/10")
    result.require(phase_error_deg(at["f0"][1], -180) <= ALLPASS_F0_PHASE_DEG, f"phase {at['f0'][1]:.1f} deg at f0")
    result.require(abs(drop - ideal_drop) <= SHAPE_PHASE_DEG,
                   f"phase drops {drop:.1f} deg from f0/10 to {SHAPE_RATIO:g} f0, ideal {ideal_drop:.1f}")
    return result


TEMPLATES = {
    "lp": check_lowpass,
    "bp": check_bandpass,
    "hp": check_highpass,
    "bs": check_bandstop,
    "ap": check_allpass,
}


def check_functions(responses, f0):
    return {name: TEMPLATES[name](*responses[name], f0) for name in TEMPLATES}


def count_working(results):
    return sum(1 for result in results.values() if result.passed)
