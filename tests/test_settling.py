import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rakiq_meas import post
from rakiq_meas.data import MeasureError
from rakiq_meas.settling import settle_time

CASES = Path(__file__).resolve().parent / "cases"


def decay(tau, step=1e-6, length=1e-3):
    time = np.arange(0, length + step / 2, step)
    return time, 1 + np.exp(-time / tau), np.ones_like(time)


def test_relative_settling_of_a_decay():
    time, ramped, steady = decay(5e-5)
    assert settle_time(time, ramped, steady, 0.02, relative=True) == pytest.approx(5e-5 * math.log(50), abs=1e-6)


def test_absolute_settling_scales_with_tolerance():
    time, ramped, steady = decay(5e-5)
    assert settle_time(time, ramped, steady, 0.01) == pytest.approx(5e-5 * math.log(100), abs=1e-6)
    assert settle_time(time, ramped, steady, 0.1) == pytest.approx(5e-5 * math.log(10), abs=1e-6)


def test_a_trace_that_never_settles_gets_the_record_length():
    time, ramped, steady = decay(5e-5)
    assert settle_time(time, ramped + 0.05, steady, 0.02, relative=True) == pytest.approx(time[-1])


def test_a_late_excursion_counts():
    time, ramped, steady = decay(5e-5)
    ramped[500] += 0.5
    assert settle_time(time, ramped, steady, 0.02, relative=True) == pytest.approx(time[501])


def test_refuses_bad_inputs():
    time, ramped, steady = decay(5e-5)
    with pytest.raises(MeasureError):
        settle_time(time, ramped[:-1], steady, 0.02)
    with pytest.raises(MeasureError):
        settle_time(time, ramped, steady, 0)
    with pytest.raises(MeasureError):
        settle_time(time, ramped, 0 * steady, 0.02, relative=True)


def run_powerup(directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = post.main(["powerup"])
    out, err = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in out.splitlines()))
    return code, figures, err


def test_powerup_case(monkeypatch, capsys):
    code, figures, err = run_powerup(CASES / "powerup", monkeypatch, capsys)
    assert code == 0, err
    # the slowest, code 1 with 400 us, sets the worst: its current reaches 2% at 400 ln 50 = 1565 us
    assert figures["settle_iout_code1_us"] == pytest.approx(400 * math.log(50), abs=10)
    assert figures["settle_f_code1_us"] == pytest.approx(400 * math.log(25), abs=10)
    assert figures["settle_iout_code31_us"] == pytest.approx(10 * math.log(50), abs=10)
    assert figures["settle_us"] == pytest.approx(figures["settle_iout_code1_us"])
    # every ramped copy starts at twice its steady 1 uA
    assert figures["out_peak_code10_ua"] == pytest.approx(2.0)
    assert figures["out_final_code10_ua"] == pytest.approx(1.0)
    assert figures["out_peak_ratio"] == pytest.approx(2.0)


@pytest.mark.parametrize("tall", [0, 2])
def test_powerup_peak_takes_the_worst_code(monkeypatch, capsys, tmp_path, tall):
    directory = tmp_path / "powerup"
    shutil.copytree(CASES / "powerup", directory)
    path = directory / "powerup_iout.txt"
    lines = path.read_text().splitlines(keepends=True)
    column = 1 + 2 * tall
    for number, line in enumerate(lines):
        fields = line.split()
        if line.startswith("#") or not fields[0][0].isdigit():
            continue
        fields[column] = repr(-15 * float(fields[column]))
        lines[number] = " " + " ".join(fields) + "\n"
    path.write_text("".join(lines))
    code, figures, err = run_powerup(directory, monkeypatch, capsys)
    assert code == 0, err
    assert figures["out_peak_ratio"] == pytest.approx(30.0)
    assert figures[f"out_peak_ratio_code{(1, 10, 31)[tall]}"] == pytest.approx(30.0)


def test_powerup_refuses_a_missing_record(monkeypatch, capsys, tmp_path):
    directory = tmp_path / "powerup"
    shutil.copytree(CASES / "powerup", directory)
    (directory / "powerup_z.txt").unlink()
    code, _, err = run_powerup(directory, monkeypatch, capsys)
    assert code == 1
    assert "powerup_z.txt: missing" in err


def test_powerup_refuses_a_missing_code(monkeypatch, capsys, tmp_path):
    directory = tmp_path / "powerup"
    shutil.copytree(CASES / "powerup", directory)
    (directory / "params.txt").write_text("ramp_end 1e-05\ncodes 1 10\n")
    code, _, err = run_powerup(directory, monkeypatch, capsys)
    assert code == 1
    assert "columns" in err
