from dataclasses import dataclass

import numpy as np

from rakiq_meas.data import MeasureError
from rakiq_meas.oscillation import rising_edges

# a gated pulse belongs to the clock edge it follows within this time
MATCH_WINDOW = 5e-9
RUNT_FRACTION = 0.9


@dataclass
class GateCheck:
    expected: int
    passed: int
    missing: int
    extra: int
    runts: int

    @property
    def errors(self):
        return self.missing + self.extra + self.runts


def falling_edges(time, voltage, threshold):
    return rising_edges(time, -voltage, -threshold)


def pulse_widths(time, voltage, threshold):
    rises = rising_edges(time, voltage, threshold)
    falls = falling_edges(time, voltage, threshold)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        widths.append(later[0] - rise if len(later) else np.nan)
    return rises, np.array(widths)


def check_gate(time, clock, enable, gated, vdd):
    # a pulse is expected at every clock rise while enable is high; a latch-based gate passes it whole and
    # passes nothing else, whatever the phase at which enable moves
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    threshold = vdd / 2
    clock_rises, clock_widths = pulse_widths(time, clock, threshold)
    if len(clock_rises) < 2:
        raise MeasureError(f"{len(clock_rises)} clock rises in the record")
    enabled = np.interp(clock_rises, time, enable) > threshold
    if not enabled.any() or enabled.all():
        raise MeasureError("enable must be high for some clock rises and low for others")

    gated_rises, gated_widths = pulse_widths(time, gated, threshold)
    matched = np.zeros(len(gated_rises), dtype=bool)
    missing = runts = passed = 0
    for rise, width, expected in zip(clock_rises, clock_widths, enabled):
        near = np.nonzero((gated_rises >= rise) & (gated_rises < rise + MATCH_WINDOW))[0]
        matched[near] = True
        if expected and not len(near):
            missing += 1
        for index in near:
            passed += 1
            if not gated_widths[index] >= RUNT_FRACTION * width:
                runts += 1
    extra = int((~matched).sum()) + sum(1 for rise, expected in zip(clock_rises, enabled) if not expected
                                         and ((gated_rises >= rise) & (gated_rises < rise + MATCH_WINDOW)).any())
    return GateCheck(expected=int(enabled.sum()), passed=passed, missing=missing, extra=extra, runts=runts)
