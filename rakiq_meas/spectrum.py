import math
import re
from pathlib import Path

import numpy as np

from rakiq_meas.data import MeasureError

MIN_PERIODS = 4
HARMONICS = range(2, 10)
RECORD_TOLERANCE = 1e-3
THD_LIMIT_PCT = 1.0
NOISE_BAND_HZ = (1e3, 1e6)


def coherent_record(time, signal, tone_hz, periods):
    if periods < MIN_PERIODS or periods != int(periods):
        raise MeasureError(f"{periods} periods, need a whole number of at least {MIN_PERIODS}")
    record = periods / tone_hz
    step = (time[-1] - time[0]) / (len(time) - 1)

    # the record may or may not repeat its first phase as its last sample
    if abs(time[-1] - time[0] - record) <= RECORD_TOLERANCE * record:
        count = len(time) - 1
    elif abs(time[-1] - time[0] + step - record) <= RECORD_TOLERANCE * record:
        count = len(time)
    else:
        found = (time[-1] - time[0]) * tone_hz
        raise MeasureError(f"record holds {found:.4f} periods of {tone_hz:.6g} Hz, expected {periods}")

    # a tran without linearize leaves an uneven step, so resample on an even grid
    grid = time[0] + np.arange(count) * (record / count)
    return np.interp(grid, time, signal)


def harmonic_amplitudes(time, signal, tone_hz, periods):
    samples = coherent_record(time, signal, tone_hz, periods)
    if len(samples) // 2 <= max(HARMONICS) * periods:
        raise MeasureError(f"{len(samples) / periods:.1f} samples a period, too few for harmonic {max(HARMONICS)}")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / len(samples)
    return {k: spectrum[k * periods] for k in (1, *HARMONICS)}


def thd_pct(time, signal, tone_hz, periods):
    amplitude = harmonic_amplitudes(time, signal, tone_hz, periods)
    if amplitude[1] == 0:
        raise MeasureError("no fundamental in the record")
    return 100 * np.sqrt(sum(amplitude[k] ** 2 for k in HARMONICS)) / amplitude[1]


def one_percent_amplitude(amplitudes, thds):
    amplitudes = np.asarray(amplitudes, dtype=float)
    thds = np.asarray(thds, dtype=float)
    if len(amplitudes) < 2 or np.any(amplitudes <= 0) or np.any(thds <= 0):
        raise MeasureError("need two or more positive amplitudes with positive THD")
    order = np.argsort(amplitudes)
    amplitudes, thds = amplitudes[order], thds[order]
    if np.any(np.diff(amplitudes) == 0):
        raise MeasureError("an amplitude is given twice")

    for k in range(len(amplitudes) - 1):
        if thds[k] < THD_LIMIT_PCT <= thds[k + 1]:
            slope = np.log(amplitudes[k + 1] / amplitudes[k]) / np.log(thds[k + 1] / thds[k])
            return float(amplitudes[k] * np.exp(slope * np.log(THD_LIMIT_PCT / thds[k])))
    raise MeasureError(f"THD does not cross {THD_LIMIT_PCT}% between {amplitudes[0]:.3g} and {amplitudes[-1]:.3g}")


def noise_rms(frequency, density, band=NOISE_BAND_HZ):
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(
            f"noise sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[np.interp(low, frequency, power)], power[inside], [np.interp(high, frequency, power)]])
    return float(np.sqrt(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))))


def dynamic_range_db(gain, input_peak, output_noise_rms):
    if gain <= 0 or input_peak <= 0 or output_noise_rms <= 0:
        raise MeasureError("gain, amplitude and noise must be positive")
    return float(20 * np.log10(gain * input_peak / np.sqrt(2) / output_noise_rms))


LISTING_LINE = re.compile(r"^([io]noise_total[a-z0-9_.]*)\s*=\s*(\S+)$")
DEVICE = re.compile(r"^onoise_total\.m\.(\S+?)\.msky130_fd_pr__[a-z0-9_]+$")


def device_noise(path):
    # ngspice's integrated listing: the total, then each device's share and its parts (.id, .1overf, ...)
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text()
    if text.strip() and not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, the last line has no end")

    total, devices = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = LISTING_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        name, value = match.group(1), _value(path, number, match.group(2))
        if name == "onoise_total":
            total = value
        device = DEVICE.match(name)
        if device:
            devices[device.group(1)] = value

    if total is None or total <= 0:
        raise MeasureError(f"{path}: no positive onoise_total")
    if not devices:
        raise MeasureError(f"{path}: no device contributions")
    shares = {name: 100 * (value / total) ** 2 for name, value in devices.items()}
    return total, dict(sorted(shares.items(), key=lambda item: -item[1]))


def _value(path, number, token):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}:{number}: '{token}' is not a number")
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{path}:{number}: '{token}' is not a finite non-negative number")
    return value
