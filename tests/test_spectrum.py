import math

import numpy as np
import pytest

from pathlib import Path

from rakiq_meas.data import MeasureError
from rakiq_meas.spectrum import (coherent_record, device_noise, dynamic_range_db, harmonic_amplitudes, noise_rms,
                                 one_percent_amplitude, thd_pct)

TONE_HZ = 1e4


CASES = Path(__file__).parent / "cases"


def tone(periods=5, per_period=100, harmonics=None, amplitude=3e-7, endpoint=True, start=1e-3):
    count = periods * per_period + (1 if endpoint else 0)
    time = start + np.arange(count) / (per_period * TONE_HZ)
    phase = 2 * math.pi * TONE_HZ * time
    signal = 2e-6 + amplitude * np.sin(phase + 0.4)
    for k, ratio in (harmonics or {}).items():
        signal += ratio * amplitude * np.cos(k * phase - 0.2 * k)
    return time, signal


@pytest.mark.parametrize("endpoint", [True, False])
def test_thd_of_known_harmonics(endpoint):
    time, signal = tone(harmonics={2: 0.02, 3: 0.01}, endpoint=endpoint)
    assert thd_pct(time, signal, TONE_HZ, 5) == pytest.approx(100 * math.sqrt(0.02 ** 2 + 0.01 ** 2), rel=1e-4)


def test_thd_counts_ninth_but_not_tenth_harmonic():
    time, signal = tone(harmonics={9: 0.03, 10: 0.5})
    assert thd_pct(time, signal, TONE_HZ, 5) == pytest.approx(3.0, rel=1e-4)


def test_fundamental_amplitude():
    time, signal = tone(amplitude=4e-7)
    assert harmonic_amplitudes(time, signal, TONE_HZ, 5)[1] == pytest.approx(4e-7, rel=1e-6)


def test_uneven_step_is_resampled():
    time, signal = tone(periods=4, per_period=400, harmonics={3: 0.01})
    keep = np.ones(len(time), bool)
    keep[1:-1:3] = False
    assert thd_pct(time[keep], signal[keep], TONE_HZ, 4) == pytest.approx(1.0, rel=2e-2)


def test_pure_tone_reads_near_zero():
    time, signal = tone()
    assert thd_pct(time, signal, TONE_HZ, 5) < 1e-6


@pytest.mark.parametrize("tone_hz, periods", [(2 * TONE_HZ, 5), (TONE_HZ / 2, 5), (TONE_HZ, 4), (TONE_HZ, 6)])
def test_record_must_match_tone_and_periods(tone_hz, periods):
    time, signal = tone(harmonics={2: 0.02})
    with pytest.raises(MeasureError, match="periods"):
        thd_pct(time, signal, tone_hz, periods)


def test_fraction_of_a_period_is_refused():
    time, signal = tone()
    with pytest.raises(MeasureError):
        thd_pct(time[:-3], signal[:-3], TONE_HZ, 5)


def test_too_few_periods():
    time, signal = tone(periods=3)
    with pytest.raises(MeasureError, match="at least 4"):
        thd_pct(time, signal, TONE_HZ, 3)


def test_too_few_samples_for_ninth_harmonic():
    time, signal = tone(per_period=16)
    with pytest.raises(MeasureError, match="samples a period"):
        thd_pct(time, signal, TONE_HZ, 5)


def test_silent_record():
    time, _ = tone()
    with pytest.raises(MeasureError, match="no fundamental"):
        thd_pct(time, np.full_like(time, 1e-6), TONE_HZ, 5)


def test_coherent_record_drops_repeated_end():
    time, signal = tone(periods=4, per_period=10)
    assert len(coherent_record(time, signal, TONE_HZ, 4)) == 40


def test_one_percent_amplitude_log_log():
    amplitudes = [1e-7, 2e-7, 4e-7, 8e-7]
    thds = [0.04, 0.16, 0.64, 2.56]
    assert one_percent_amplitude(amplitudes, thds) == pytest.approx(5e-7, rel=1e-9)
    assert one_percent_amplitude(amplitudes[::-1], thds[::-1]) == pytest.approx(5e-7, rel=1e-9)


def test_one_percent_amplitude_takes_first_crossing():
    assert one_percent_amplitude([1e-7, 2e-7, 4e-7, 8e-7], [0.5, 2.0, 0.5, 2.0]) == pytest.approx(1.41421e-7, rel=1e-5)


def test_one_percent_amplitude_catches_double_amplitude():
    found = one_percent_amplitude([2e-7, 4e-7, 8e-7, 16e-7], [0.04, 0.16, 0.64, 2.56])
    assert found == pytest.approx(1e-6, rel=1e-9)
    assert found != pytest.approx(5e-7, rel=0.1)


@pytest.mark.parametrize("thds", [[0.1, 0.2, 0.5, 0.9], [1.1, 2.0, 3.0, 4.0], [0.1, 0.2, 0.0, 2.0]])
def test_one_percent_amplitude_not_bracketed(thds):
    with pytest.raises(MeasureError):
        one_percent_amplitude([1e-7, 2e-7, 4e-7, 8e-7], thds)


def test_one_percent_amplitude_needs_distinct_amplitudes():
    with pytest.raises(MeasureError):
        one_percent_amplitude([1e-7, 1e-7], [0.5, 2.0])


def test_noise_rms_flat():
    frequency = np.logspace(2, 7, 101)
    assert noise_rms(frequency, np.full(101, 2e-12)) == pytest.approx(2e-12 * math.sqrt(999e3), rel=1e-9)


def test_noise_rms_of_sloped_density_between_grid_points():
    frequency = np.linspace(500, 2e6, 4001)
    density = np.sqrt(frequency) * 1e-15
    expected = 1e-15 * math.sqrt((1e6 ** 2 - 1e3 ** 2) / 2)
    assert noise_rms(frequency, density) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(2e3, 1e7), (1e2, 5e5)])
def test_noise_band_not_covered(start, stop):
    frequency = np.logspace(math.log10(start), math.log10(stop), 50)
    with pytest.raises(MeasureError, match="does not cover"):
        noise_rms(frequency, np.full(50, 1e-12))


def test_dynamic_range():
    assert dynamic_range_db(1.0, math.sqrt(2) * 1e-6, 1e-8) == pytest.approx(40.0)
    assert dynamic_range_db(0.5, math.sqrt(2) * 1e-6, 1e-8) == pytest.approx(40.0 - 20 * math.log10(2))
    with pytest.raises(MeasureError):
        dynamic_range_db(1.0, 1e-6, 0.0)


def test_device_noise_shares(tmp_path):
    total, shares = device_noise(CASES / "dynamic_range" / "noise_devices.txt")
    assert total == pytest.approx(1e-9)
    assert list(shares) == ["xbp.xdut.xdac.xmpiob0", "xbp.xdut.xcore.xm1"]
    assert shares["xbp.xdut.xdac.xmpiob0"] == pytest.approx(64.0)
    assert shares["xbp.xdut.xcore.xm1"] == pytest.approx(36.0)


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-9\n", "onoise_total = abc\n",
                                  "onoise_total.m.x.xm1.msky130_fd_pr__pfet_01v8 = 1e-10\n"])
def test_device_noise_refuses_incomplete_listing(tmp_path, text):
    path = tmp_path / "noise_devices.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        device_noise(path)
