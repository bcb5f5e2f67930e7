import numpy as np

from rakiq_meas.data import MeasureError


def settle_time(time, ramped, steady, tolerance, relative=False):
    """Time from which the ramped trace stays within tolerance of the steady one to the end of the record.

    A trace still outside the tolerance in the last tenth of the record has not settled, and gets the record's
    length, so a limit below that length fails it.
    """
    if len(time) != len(ramped) or len(time) != len(steady):
        raise MeasureError("settling traces differ in length")
    if tolerance <= 0:
        raise MeasureError("settling tolerance must be positive")
    error = np.abs(ramped - steady)
    if relative:
        if np.any(steady[time > time[-1] * 0.9] == 0):
            raise MeasureError("steady trace is zero, so a relative error is undefined")
        error = error / np.abs(steady)
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if time[last] > time[-1] * 0.9:
        return float(time[-1])
    return float(time[last + 1])
