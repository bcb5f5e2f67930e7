import numpy as np
import pytest

from rakiq_meas.data import MeasureError
from rakiq_meas.gate import check_gate, pulse_widths
from rakiq_meas.post import main

VDD = 1.8
PERIOD = 100e-9
EDGE = 1e-9


def trapezoids(starts, width):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + EDGE, VDD), (start + width - EDGE, VDD), (start + width, 0.0)]
    points.append((starts[-1] + PERIOD, 0.0))
    return np.array(points).T


def waves(enable_windows, gated_starts=None, gated_width=PERIOD / 2, cut=None):
    grid = np.arange(0, 4e-6, 0.1e-9)
    starts = np.arange(39) * PERIOD
    clock = np.interp(grid, *trapezoids(starts, PERIOD / 2))
    enable = np.zeros_like(grid)
    for rise, fall in enable_windows:
        enable[(grid >= rise) & (grid < fall)] = VDD
    if gated_starts is None:
        # an ideal latch-based gate: the enable seen at each clock rise
        gated_starts = [start for start in starts if any(rise <= start < fall for rise, fall in enable_windows)]
    gated = np.interp(grid, *trapezoids(np.array(gated_starts) + 0.3e-9, gated_width)) if len(gated_starts) else 0 * grid
    if cut is not None:
        gated[(grid > cut) & (grid < cut + PERIOD / 2)] = 0
    return grid, clock, enable, gated


def test_ideal_gate_passes_whole_pulses():
    # enable rises in a low phase and falls in a high one, so the pulse at 2.0 us is still whole
    check = check_gate(*waves([(1.0737e-6, 2.0213e-6)]), VDD)
    assert (check.expected, check.passed, check.errors) == (10, 10, 0)


def test_widths():
    rises, widths = pulse_widths(*trapezoids(np.array([1e-6, 2e-6]), 40e-9), VDD / 2)
    assert np.allclose(rises, [1e-6 + EDGE / 2, 2e-6 + EDGE / 2])
    assert np.allclose(widths, 40e-9 - EDGE)


def test_cut_pulse_is_a_runt():
    # a plain and gate cuts the pulse under a falling enable
    check = check_gate(*waves([(1.0737e-6, 2.0213e-6)], cut=2.0213e-6), VDD)
    assert check.runts == 1
    assert check.errors == 1


def test_missing_and_extra_pulses():
    time, clock, enable, gated = waves([(1.0737e-6, 2.0213e-6)],
                                       gated_starts=[k * PERIOD for k in range(13, 21)] + [3.0e-6])
    check = check_gate(time, clock, enable, gated, VDD)
    assert (check.missing, check.extra) == (2, 1)
    assert check.errors == 3


def test_late_pulse_is_extra():
    # a pulse that starts when enable rises inside a high phase is no clock pulse
    time, clock, enable, gated = waves([(1.0737e-6, 2.0213e-6)],
                                       gated_starts=[k * PERIOD for k in range(11, 21)] + [2.5237e-6], gated_width=26e-9)
    check = check_gate(time, clock, enable, gated, VDD)
    assert check.extra == 1


@pytest.mark.parametrize("windows", [[], [(0, 5e-6)]])
def test_enable_that_never_moves_fails(windows):
    with pytest.raises(MeasureError):
        check_gate(*waves(windows, gated_starts=[]), VDD)


def write_case(directory, **params):
    time, clock, enable, gated = waves([(1.0737e-6, 2.0213e-6)])
    with open(directory / "tran_gate.txt", "w") as handle:
        handle.write(" time v(clk) v(ten) v(gated)\n")
        for row in zip(time, clock, enable, gated):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    entries = {"vdd": "1.8", "clock_hz": "1e7", "filter_power": "1.2e-07", "clock_pin_charge": "-3.6e-14"}
    entries.update(params)
    (directory / "params.txt").write_text("".join(f"{name} {value}\n" for name, value in entries.items()))


def run_post(directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = main(["clock_gate"])
    out, _ = capsys.readouterr()
    return code, dict((name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines()))


def test_post(monkeypatch, capsys, tmp_path):
    write_case(tmp_path)
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["pulse_errors"] == 0
    assert figures["filter_power_uw"] == pytest.approx(0.12)
    # 36 fC delivered on a 1.8 V edge is 20 fF
    assert figures["clock_pin_cap_ff"] == pytest.approx(20.0)
    assert figures["clock_driver_power_uw"] == pytest.approx(20e-15 * 1.8 ** 2 * 1e7 * 1e6)


@pytest.mark.parametrize("params", [{"filter_power": "-1e-7"}, {"clock_hz": "0"}, {"vdd": "x"},
                                    {"clock_pin_charge": "3.6e-14"}])
def test_post_wrong_params_fail(monkeypatch, capsys, tmp_path, params):
    write_case(tmp_path, **params)
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and figures == {}
