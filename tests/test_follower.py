import math
import shutil
from pathlib import Path

import pytest

from rakiq_meas.post import main

CASES = Path(__file__).resolve().parent / "cases" / "follower"


def run(directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = main(["follower"])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


@pytest.fixture
def case(tmp_path):
    target = tmp_path / "follower"
    shutil.copytree(CASES, target)
    return target


def test_known_ports(case, monkeypatch, capsys):
    code, figures, err = run(case, monkeypatch, capsys)
    assert code == 0, err

    # one pole at 1 MHz on port 1: -5.71 deg and -0.043 dB at 100 kHz, -3.01 dB at 1 MHz
    assert figures["p1_phase_100k_deg"] == pytest.approx(-math.degrees(math.atan(0.1)), abs=0.05)
    assert figures["p1_gain_100k_db"] == pytest.approx(-10 * math.log10(1.01), abs=0.005)
    assert figures["p1_gain_1m_db"] == pytest.approx(-10 * math.log10(2), abs=0.02)
    assert figures["p3_phase_100k_deg"] == pytest.approx(-math.degrees(math.atan(0.025)), abs=0.05)

    # the copy chain is referred to the pin, which carries 0.9 of the electrode current
    assert figures["p1_copy_gain_1m_db"] == pytest.approx(-10 * math.log10(2) - 20 * math.log10(0.9), abs=0.02)

    assert figures["phase_error_100k_deg"] == pytest.approx(5.71, abs=0.05)
    assert figures["gain_error_1m_db"] == pytest.approx(3.01, abs=0.02)
    assert figures["hd2_pct"] == pytest.approx(0.8, abs=0.01)
    assert figures["copy_hd2_pct"] == pytest.approx(0.25, abs=0.01)
    assert figures["p2_hd2_source_pct"] == pytest.approx(0.3, abs=0.01)


def test_inverted_port_reads_as_a_large_phase_error(case, monkeypatch, capsys):
    path = case / "ac_p2.txt"
    lines = path.read_text().splitlines()
    flipped = []
    for line in lines:
        tokens = line.split()
        if tokens and not tokens[0].startswith("#") and not tokens[0].startswith("frequency"):
            tokens[1:3] = [f"{-float(token):.10e}" for token in tokens[1:3]]
            line = " " + " ".join(tokens)
        flipped.append(line)
    path.write_text("\n".join(flipped) + "\n")

    code, figures, err = run(case, monkeypatch, capsys)
    assert code == 0, err
    assert figures["phase_error_100k_deg"] == pytest.approx(180 - math.degrees(math.atan(0.05)), abs=0.1)


@pytest.mark.parametrize("name", ["tran_bare.txt", "ac_p3.txt", "params.txt"])
def test_missing_record_fails(case, monkeypatch, capsys, name):
    (case / name).unlink()
    code, figures, err = run(case, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert name in err


def test_garbled_record_fails(case, monkeypatch, capsys):
    path = case / "tran_source.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = run(case, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def test_pin_and_source_swapped_fails(case, monkeypatch, capsys):
    path = case / "ac_p1.txt"
    text = path.read_text().replace("i(vnorton_s)", "i(tmp)").replace("i(vin_s)", "i(vnorton_s)")
    path.write_text(text.replace("i(tmp)", "i(vin_s)"))
    code, figures, err = run(case, monkeypatch, capsys)
    assert code != 0
    assert figures == {}


def loop_case(tmp_path, params):
    target = tmp_path / "loop"
    shutil.copytree(CASES.parent / "loop", target)
    (target / "params.txt").write_text(params)
    return target


def test_loop_group_and_gain(tmp_path, monkeypatch, capsys):
    directory = loop_case(tmp_path, "cases light\nextra heavy\ngroup_both light heavy\ngain_case heavy\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    assert main(["loop"]) == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr()[0].splitlines())}

    # heavy: 1414.9 / ((1 + j100)(1 + j0.1)) at 100 kHz, and the smaller margin of the two
    assert figures["loop_gain_100k"] == pytest.approx(math.sqrt(2e6 + 2) / (math.hypot(1, 100) * math.hypot(1, 0.1)),
                                                      rel=1e-3)
    assert figures["pm_both_deg"] == pytest.approx(figures["pm_heavy_deg"])
    assert figures["pm_both_deg"] < figures["pm_light_deg"]


@pytest.mark.parametrize("params", ["cases light\ngroup_both light other\n", "cases light\ngain_case other\n"])
def test_loop_unknown_case_fails(tmp_path, monkeypatch, capsys, params):
    directory = loop_case(tmp_path, params)
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    assert main(["loop"]) != 0
    assert "other" in capsys.readouterr()[1]
