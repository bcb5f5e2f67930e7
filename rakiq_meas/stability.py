import numpy as np

from rakiq_meas.data import MeasureError

# T is the return ratio of a negative-feedback loop, so the closed loop goes as 1/(1 + T) and T is
# positive at low frequency. The margin is 180 degrees less the phase lag of T where |T| falls through 1.
LOW_FREQUENCY_PHASE_LIMIT_DEG = 100.0


def phase_margin(frequency, loop_gain):
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] < 1:
        raise MeasureError(f"|T| starts below 1 ({magnitude[0]:.3g} at {frequency[0]:.6g} Hz)")
    if abs(phase[0]) > LOW_FREQUENCY_PHASE_LIMIT_DEG:
        raise MeasureError(f"T starts at {phase[0]:.1f} deg, so it is not a negative-feedback return ratio")

    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0:
        raise MeasureError("|T| never falls through 1")
    k = falling[0]

    log_f = np.log10(frequency[k:k + 2])
    log_t = np.log10(magnitude[k:k + 2])
    fraction = -log_t[0] / (log_t[1] - log_t[0])
    crossover = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    crossover_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(crossover), float(180 + crossover_phase)
