import math

import numpy as np
import pytest

from rakiq_meas import post
from rakiq_meas.data import MeasureError

IB = 2.6e-7
FRACTIONS = (0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2)
TONES = (1e4, 1e5, 3e5, 1e4, 1e5)


def write_function(run, fsel, crossing, fractions=FRACTIONS):
    # second harmonic growing as the amplitude, so THD is 1% at exactly `crossing` Ib
    tone = TONES[fsel]
    time = np.linspace(0, 4 / tone, 2001)
    lines = [f"tone_hz {tone:g}", "periods 4", f"ib {IB:g}"]
    for k, fraction in enumerate(fractions):
        amplitude = fraction * IB
        second = amplitude * 0.01 * fraction / crossing
        signal = 1e-6 + amplitude * np.sin(2 * math.pi * tone * time) + second * np.sin(4 * math.pi * tone * time)
        rows = "".join(f" {t:.10e} {value:.10e}\n" for t, value in zip(time, signal))
        (run / f"tran_f{fsel}_amp_{k}.txt").write_text(" time i(vout)\n" + rows)
        lines.append(f"amp_{k} {amplitude:g}")
    (run / f"params_f{fsel}.txt").write_text("\n".join(lines) + "\n")


def make_run(tmp_path, crossings):
    for fsel, crossing in enumerate(crossings):
        write_function(tmp_path, fsel, crossing)
    return tmp_path


def test_each_function_crosses_at_its_amplitude(tmp_path):
    figures = dict(post.function_distortion(make_run(tmp_path, (0.9, 0.5, 0.27, 0.35, 0.25))))
    assert figures["lp_one_percent_ib"] == pytest.approx(0.9, rel=2e-3)
    assert figures["hp_one_percent_ib"] == pytest.approx(0.27, rel=2e-3)
    assert figures["ap_one_percent_ib"] == pytest.approx(0.25, rel=2e-3)
    assert figures["least_one_percent_ib"] == pytest.approx(0.25, rel=2e-3)


def test_least_is_found_in_either_order(tmp_path):
    figures = dict(post.function_distortion(make_run(tmp_path, (0.25, 0.5, 0.7, 0.35, 0.9))))
    assert figures["least_one_percent_ib"] == pytest.approx(0.25, rel=2e-3)
    assert figures["lp_one_percent_ib"] == pytest.approx(0.25, rel=2e-3)


def test_a_missing_function_fails(tmp_path):
    run = make_run(tmp_path, (0.9, 0.5, 0.27, 0.35, 0.25))
    (run / "params_f3.txt").unlink()
    with pytest.raises(MeasureError, match="params_f3.txt"):
        post.function_distortion(run)


def test_no_crossing_fails(tmp_path):
    run = make_run(tmp_path, (0.9, 0.5, 0.27, 0.35, 0.25))
    write_function(run, 2, 5.0)
    with pytest.raises(MeasureError, match="does not cross"):
        post.function_distortion(run)
