import pytest

from rakiq_meas.data import MeasureError
from rakiq_meas.matching import TERMS, main, summarize


def write_sample(bench_dir, number, values, corner="tt"):
    folder = bench_dir / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "No. of Data Rows : 1"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def runs(tmp_path, spread):
    for number, step in enumerate(spread, 1):
        write_sample(tmp_path, number, {name: index + step for index, name in enumerate(TERMS)})
    return tmp_path


def test_mean_and_sigma(tmp_path):
    table = summarize(runs(tmp_path, [1.0, 3.0, 2.0]), "tt", 3)
    assert table["m_pct"] == pytest.approx((2.0, 1.0))
    assert table["iin_offset_mv"] == pytest.approx((len(TERMS) - 1 + 2.0, 1.0))


def test_sigma_is_not_halved_or_doubled(tmp_path):
    _, sigma = summarize(runs(tmp_path, [0.0, 4.0]), "tt", 2)["e_pct"]
    assert sigma == pytest.approx(2 ** 1.5)


def test_missing_sample_fails(tmp_path):
    with pytest.raises(MeasureError, match="samples 4 missing"):
        summarize(runs(tmp_path, [1.0, 2.0, 3.0]), "tt", 4)


def test_other_corner_is_not_read(tmp_path):
    runs(tmp_path, [1.0, 2.0])
    with pytest.raises(MeasureError, match="missing at ss_cold"):
        summarize(tmp_path, "ss_cold", 2)


def test_garbled_value_fails(tmp_path):
    runs(tmp_path, [1.0, 2.0])
    log = tmp_path / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("a2_pct = 4.0", "a2_pct = 4.0e"))
    with pytest.raises(MeasureError, match="not a number"):
        summarize(tmp_path, "tt", 2)


def test_missing_term_fails(tmp_path):
    runs(tmp_path, [1.0, 2.0])
    log = tmp_path / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("c_pct", "cc_pct"))
    with pytest.raises(MeasureError, match="no c_pct"):
        summarize(tmp_path, "tt", 2)


def test_void_run_fails(tmp_path):
    runs(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_1" / "run.log").unlink()
    assert main(["matching", str(tmp_path), "tt", "2"]) == 1
