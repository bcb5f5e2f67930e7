import numpy as np
import pytest

from rakiq_meas.data import MeasureError, read_params, read_response, read_rows, read_table

GOOD = """ time              i(vout)
 0.0000000000e+00  1.0000000000e-06
 1.0000000000e-06  2.0000000000e-06
 2.0000000000e-06  3.0000000000e-06
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_columns(tmp_path):
    x, (y,) = read_table(write(tmp_path, GOOD), 2)
    assert np.allclose(x, [0, 1e-6, 2e-6])
    assert np.allclose(y, [1e-6, 2e-6, 3e-6])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time i(vout)\n",
    GOOD.replace(" time              i(vout)\n", ""),
    GOOD + " 3.0000000000e-06  4.0\n 4.0e-06\n",
    GOOD + " 3.0000000000e-06  4.00000e",
    GOOD + " 3.0000000000e-06  4.1",
    GOOD.replace("2.0000000000e-06  3", "2.0000000000e-06  x"),
    GOOD.replace("2.0000000000e-06  3.0000000000e-06", "2.0000000000e-06  nan"),
    GOOD.replace("2.0000000000e-06  3.0000000000e-06", "2.0000000000e-06  inf"),
    GOOD.replace(" time              i(vout)", " time i(vout) i(vout)"),
    GOOD.replace(" 2.0000000000e-06  3", " 1.0000000000e-06  3"),
    GOOD.replace(" 2.0000000000e-06  3", " 0.5000000000e-06  3"),
    "\x00\x01\x02garbage\n" * 5,
])
def test_refuses_bad_tables(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text), 2)


def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "absent.txt", 2)


def test_refuses_binary_file(tmp_path):
    path = tmp_path / "data.txt"
    path.write_bytes(b"\xff\xfe\x00\x81" * 20)
    with pytest.raises(MeasureError):
        read_table(path, 2)


HEADER = " frequency i(vout) i(vout) i(vnorton) i(vnorton) i(vin) i(vin)\n"


def test_response_divides_output_by_source_not_pin(tmp_path):
    # the pin column differs from the source in magnitude and phase at every point
    text = (HEADER +
            " 1e3 2 0 0 1 0 0.5\n"
            " 2e3 0 4 2 0 1 1\n"
            " 4e3 1 1 1 -1 0.3 -0.2\n")
    frequency, response = read_response(write(tmp_path, text))
    assert np.allclose(frequency, [1e3, 2e3, 4e3])
    assert np.allclose(response, [-2j, 2j, 1j])


@pytest.mark.parametrize("header", [
    " frequency i(vout) i(vout) i(vin) i(vin) i(vnorton) i(vnorton)\n",
    " frequency i(vnorton) i(vnorton) i(vout) i(vout) i(vin) i(vin)\n",
    " frequency i(a) i(a) i(b) i(b) i(c) i(c)\n",
])
def test_response_refuses_other_columns(tmp_path, header):
    text = header + " 1e3 1 0 1 0 1 0\n 2e3 1 0 1 0 1 0\n 3e3 1 0 1 0 1 0\n"
    with pytest.raises(MeasureError, match="must be the"):
        read_response(write(tmp_path, text))


def test_response_refuses_the_old_two_current_record(tmp_path):
    text = " frequency i(vout) i(vout) i(vin) i(vin)\n 1e3 1 0 1 0\n 2e3 1 0 1 0\n 3e3 1 0 1 0\n"
    with pytest.raises(MeasureError, match="columns"):
        read_response(write(tmp_path, text))


def test_response_refuses_zero_input(tmp_path):
    text = HEADER + " 1e3 1 0 1 0 1 0\n 2e3 1 0 0 0 1 0\n 3e3 1 0 1 0 1 0\n"
    with pytest.raises(MeasureError, match="zero"):
        read_response(write(tmp_path, text))


def test_params(tmp_path):
    params = read_params(write(tmp_path, "# generated\ntone_hz 1e4\nperiods 5\ncases a b\n"))
    assert params.positive("tone_hz") == 1e4
    assert params.whole("periods") == 5
    assert params.words("cases") == ["a", "b"]
    with pytest.raises(MeasureError):
        params.number("t0")
    with pytest.raises(MeasureError):
        params.number("cases")


@pytest.mark.parametrize("text", ["tone_hz\n", "tone_hz 1\ntone_hz 2\n", "periods 4.5\n", "periods -4\n", ""])
def test_params_refuse_nonsense(tmp_path, text):
    params_path = write(tmp_path, text)
    with pytest.raises(MeasureError):
        params = read_params(params_path)
        params.whole("periods")
        params.positive("periods")


def test_rows(tmp_path):
    rows = read_rows(write(tmp_path, "lp -1e-6 1.8\nbp -2e-6 1.8\n"), 3)
    assert rows == [("lp", [-1e-6, 1.8]), ("bp", [-2e-6, 1.8])]
    with pytest.raises(MeasureError):
        read_rows(write(tmp_path, "lp -1e-6\n"), 3)
