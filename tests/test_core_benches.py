import shutil
from pathlib import Path

import pytest

from rakiq_meas.data import MeasureError
from rakiq_meas.post import main
from rakiq_meas.probe import split_sensor_net

CASES = Path(__file__).resolve().parent / "cases"


def run(bench, directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = main([bench])
    out, err = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines()))
    return code, figures, err


def case(name, tmp_path):
    target = tmp_path / name
    shutil.copytree(CASES / name, target)
    return target


def test_temperature_drift_is_the_largest_departure_from_27c(tmp_path, monkeypatch, capsys):
    code, figures, err = run("temperature", case("temperature", tmp_path), monkeypatch, capsys)
    assert code == 0, err
    assert figures["f0_drift_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["f0_span_pct"] == pytest.approx(4.5, abs=0.05)
    assert figures["f0_0c_hz"] == pytest.approx(97e3, rel=2e-3)
    assert figures["f0_70c_hz"] == pytest.approx(101.5e3, rel=2e-3)


def test_temperature_missing_record_fails(tmp_path, monkeypatch, capsys):
    directory = case("temperature", tmp_path)
    (directory / "ac_temp_70.txt").unlink()
    code, figures, err = run("temperature", directory, monkeypatch, capsys)
    assert code != 0 and figures == {} and "ac_temp_70" in err


def test_temperature_garbled_list_fails(tmp_path, monkeypatch, capsys):
    directory = case("temperature", tmp_path)
    (directory / "params.txt").write_text("temperatures 0 warm 70\n")
    code, figures, err = run("temperature", directory, monkeypatch, capsys)
    assert code != 0 and figures == {}


def test_core_harmonics(tmp_path, monkeypatch, capsys):
    code, figures, err = run("core", case("core", tmp_path), monkeypatch, capsys)
    assert code == 0, err
    assert figures["hd2_pct"] == pytest.approx(0.5, rel=1e-3)
    assert figures["hd3_pct"] == pytest.approx(0.2, rel=1e-3)
    assert figures["f0_hz"] == pytest.approx(1e5, rel=2e-3)


def test_core_short_record_fails(tmp_path, monkeypatch, capsys):
    directory = case("core", tmp_path)
    lines = (directory / "tran_core.txt").read_text().splitlines(keepends=True)
    (directory / "tran_core.txt").write_text("".join(lines[:len(lines) // 2]))
    code, figures, err = run("core", directory, monkeypatch, capsys)
    assert code != 0 and figures == {} and "periods" in err


def test_compliance_change_against_the_largest_gain(tmp_path, monkeypatch, capsys):
    code, figures, err = run("compliance", case("compliance", tmp_path), monkeypatch, capsys)
    assert code == 0, err
    assert figures["gain_change_pct"] == pytest.approx(100 * 0.06 / 1.02, rel=2e-3)
    assert figures["gain_low_level"] == pytest.approx(0.96, rel=2e-3)


def test_compliance_record_without_a_level_fails(tmp_path, monkeypatch, capsys):
    directory = case("compliance", tmp_path)
    shutil.copy(directory / "ac_level_0.txt", directory / "ac_level_3.txt")
    code, figures, err = run("compliance", directory, monkeypatch, capsys)
    assert code != 0 and figures == {} and "ac_level_3" in err


CORE = """* core
.subckt rakiq_ccfta vdd vss f z out ib1 ib2 vz tsn tsp
xms dn tsp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=5
xmc tsp vbc dn vdd sky130_fd_pr__pfet_01v8 w=20
+ l=0.5
xmf tsp r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5
cwtsp tsp vss 10f
.ends
"""


def test_probe_moves_the_drivers_of_tsp():
    text, moved = split_sensor_net(CORE)
    assert moved == 2
    lines = text.splitlines()
    assert lines[0] == ".subckt rakiq_ccfta_probe vdd vss f z out ib1 ib2 vz tsn tsp tsp_drive"
    assert "xms dn tsp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=5" in lines
    assert "xmc tsp_drive vbc dn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5" in lines
    assert "xmf tsp_drive r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5" in lines
    assert "cwtsp tsp vss 10f" in lines
    assert lines[-1] == ".ends rakiq_ccfta_probe"


def test_probe_without_the_cell_or_a_driver_fails():
    with pytest.raises(MeasureError):
        split_sensor_net(CORE.replace("rakiq_ccfta", "rakiq_other"))
    with pytest.raises(MeasureError):
        split_sensor_net(CORE.replace("xmc tsp ", "xmc dn2 ").replace("xmf tsp ", "xmf dn3 "))
