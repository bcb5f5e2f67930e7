from pathlib import Path

import numpy as np
import pytest

from rakiq_meas.data import read_response
from rakiq_meas.response import TEMPLATES, bandpass_peak, check_functions

CASES = Path(__file__).resolve().parent / "cases" / "functions_deck"
TOLERANCE = {"db": 0.02, "deg": 0.2}


def template_figures(responses):
    f0, _, _ = bandpass_peak(*responses["bp"])
    figures = {"f0_hz": f0}
    for name, result in check_functions(responses, f0).items():
        figures[f"{name}_passed"] = result.passed
        figures.update({f"{name}_{key}": value for key, value in result.figures.items()})
    return figures


def differences(reference, figures):
    assert reference.keys() == figures.keys()
    misses = []
    for key, value in reference.items():
        unit = key.rsplit("_", 1)[-1]
        if unit in TOLERANCE:
            if abs(figures[key] - value) > TOLERANCE[unit]:
                misses.append(f"{key} {value:.4f} against {figures[key]:.4f}")
        elif unit == "hz":
            if abs(figures[key] / value - 1) > 1e-4:
                misses.append(f"{key} {value:.6g} against {figures[key]:.6g}")
        elif figures[key] != value:
            misses.append(f"{key} {value} against {figures[key]}")
    return misses


def load(folder):
    return {name: read_response(CASES / folder / f"ac_{name}.txt") for name in TEMPLATES}


def test_one_instance_keeps_every_template_figure():
    five = template_figures(load("five_instances"))
    one = template_figures(load("one_instance"))
    assert len(five) > 20
    assert differences(five, one) == []


@pytest.mark.parametrize("name, scale", [("ap", 10 ** (0.03 / 20)), ("hp", 2.0), ("lp", -1.0)])
def test_a_changed_record_is_told_apart(name, scale):
    responses = load("one_instance")
    frequency, response = responses[name]
    responses[name] = (frequency, response * scale)
    assert differences(template_figures(load("five_instances")), template_figures(responses))


def test_a_phase_shift_is_told_apart():
    responses = load("one_instance")
    frequency, response = responses["ap"]
    responses["ap"] = (frequency, response * np.exp(1j * np.radians(0.3)))
    misses = differences(template_figures(load("five_instances")), template_figures(responses))
    assert any("phase" in miss for miss in misses)
