import math

import numpy as np
import pytest

from rakiq_meas.data import MeasureError
from rakiq_meas.datasheet import (cpu_times, distortion, input_impedance, input_referred, main, noise, output,
                                  power, tuning)


def write_table(path, names, columns):
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def sweep(start, stop, per_decade=40):
    return start * 10 ** (np.arange(round(math.log10(stop / start) * per_decade) + 1) / per_decade)


def write_response(path, frequency, response):
    # the pin current lags the source, so only a reader that divides by the source finds f0 and q
    source = 1e-6 * np.exp(0.5j) * np.ones_like(frequency)
    pin = source / (1 + 2j * math.pi * frequency * 1e-6)
    output = response * source
    write_table(path, ["frequency", "i(vout)", "i(vout)", "i(vnorton)", "i(vnorton)", "i(vin)", "i(vin)"],
                [frequency, output.real, output.imag, source.real, source.imag, pin.real, pin.imag])


def bandpass(frequency, f0, q):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return -s * w0 / q / (s * s + s * w0 / q + w0 * w0)


def test_tuning_reads_each_code(tmp_path):
    frequency = sweep(100, 1e7)
    write_response(tmp_path / "ac_code_1.txt", frequency, bandpass(frequency, 1e4, 0.9))
    write_response(tmp_path / "ac_code_10.txt", frequency, bandpass(frequency, 9.5e4, 1.1))
    (tmp_path / "params.txt").write_text("codes 1 10\n")
    found = tuning(tmp_path)
    assert sorted(found) == [1, 10]
    assert found[1][0] == pytest.approx(1e4, rel=2e-3)
    assert found[1][1] == pytest.approx(0.9, rel=5e-3)
    assert found[10][0] == pytest.approx(9.5e4, rel=2e-3)
    assert found[10][1] == pytest.approx(1.1, rel=5e-3)


def test_tuning_missing_code_fails(tmp_path):
    frequency = sweep(100, 1e7)
    write_response(tmp_path / "ac_code_1.txt", frequency, bandpass(frequency, 1e4, 1.0))
    (tmp_path / "params.txt").write_text("codes 1 2\n")
    with pytest.raises(MeasureError, match="ac_code_2"):
        tuning(tmp_path)


def test_tuning_garbled_record_fails(tmp_path):
    frequency = sweep(100, 1e7)
    write_response(tmp_path / "ac_code_1.txt", frequency, bandpass(frequency, 1e4, 1.0))
    path = tmp_path / "ac_code_1.txt"
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    (tmp_path / "params.txt").write_text("codes 1\n")
    with pytest.raises(MeasureError):
        tuning(tmp_path)


TONE_HZ = 1e4
IB = 6.5e-7


def write_tone(path, amplitude, hd2, periods=4, per_period=1000):
    time = 2e-4 + np.arange(periods * per_period + 1) / (per_period * TONE_HZ)
    phase = 2 * math.pi * TONE_HZ * time
    # the low-pass inverts, so the output is the negative of the input tone
    signal = 5e-7 - amplitude * np.sin(phase) + hd2 * amplitude * np.cos(2 * phase + 0.3)
    write_table(path, ["time", "i(vout)"], [time, signal])


def test_distortion_of_known_harmonics(tmp_path):
    params = ["tone_hz 10000", "periods 4", f"ib {IB}"]
    for k, (fraction, hd2) in enumerate(((1.0, 0.02), (0.2, 0.001), (0.5, 0.005))):
        write_tone(tmp_path / f"tran_amp_{k}.txt", fraction * IB, hd2)
        params.append(f"amp_{k} {fraction * IB}")
    (tmp_path / "params.txt").write_text("\n".join(params) + "\n")
    rows, one_percent = distortion(tmp_path)
    assert [row[0] for row in rows] == pytest.approx([0.2, 0.5, 1.0])
    assert [row[1] for row in rows] == pytest.approx([0.1, 0.5, 2.0], rel=1e-3)
    assert [row[2] for row in rows] == pytest.approx([0.1, 0.5, 2.0], rel=1e-3)
    assert [row[4] for row in rows] == pytest.approx([1.0, 1.0, 1.0], rel=1e-4)
    # thd rises as the square of the amplitude between 0.5 and 1.0 Ib, so 1% falls at 0.5 sqrt(2)
    assert one_percent == pytest.approx(0.5 * math.sqrt(2), rel=1e-3)


def test_distortion_missing_record_fails(tmp_path):
    write_tone(tmp_path / "tran_amp_0.txt", 0.3 * IB, 0.001)
    (tmp_path / "params.txt").write_text(f"tone_hz 10000\nperiods 4\nib {IB}\namp_0 {0.3 * IB}\namp_1 {IB}\n")
    with pytest.raises(MeasureError, match="tran_amp_1"):
        distortion(tmp_path)


def test_input_referred_divides_by_the_gain():
    frequency = sweep(1e3, 1e6)
    density = input_referred(frequency, np.full(len(frequency), 2e-12), frequency,
                             np.full(len(frequency), -0.5 + 0j))
    assert density == pytest.approx(np.full(len(frequency), 4e-12))


def test_input_referred_needs_one_grid():
    frequency = sweep(1e3, 1e6)
    with pytest.raises(MeasureError, match="grid"):
        input_referred(frequency, np.ones(len(frequency)), frequency * 1.01, np.ones(len(frequency)))


def write_noise(directory, names):
    frequency = sweep(1e3, 1e6)
    response = bandpass(frequency, 1e5, 1.0)
    write_response(directory / "ac_bp.txt", frequency, response)
    output_density = np.full(len(frequency), 3e-12)
    write_table(directory / "noise.txt", ["frequency"] + names,
                [frequency, output_density, output_density / np.abs(response)])
    return frequency, response


def test_noise_is_referred_to_the_source(tmp_path):
    frequency, response = write_noise(tmp_path, ["onoise_spectrum", "inoise_spectrum"])
    found, output_density, gain, density, total = noise(tmp_path)
    assert gain == pytest.approx(np.abs(response), rel=1e-6)
    assert density == pytest.approx(3e-12 / np.abs(response), rel=1e-6)
    assert total == pytest.approx(3e-12 * math.sqrt(1e6 - 1e3), rel=1e-6)


def test_noise_with_swapped_columns_fails(tmp_path):
    write_noise(tmp_path, ["inoise_spectrum", "onoise_spectrum"])
    with pytest.raises(MeasureError, match="onoise"):
        noise(tmp_path)


def write_impedance(path, names, frequency, impedance, current):
    write_table(path, ["frequency"] + names,
                [frequency, (impedance * current).real, (impedance * current).imag, current.real, current.imag])


def test_input_impedance_of_a_parallel_rc(tmp_path):
    # 1 kOhm against 1 nF: 707 Ohm at -45 deg at the corner
    frequency = sweep(100, 1e7)
    impedance = 1e3 / (1 + 2j * math.pi * frequency * 1e3 * 1e-9)
    current = 1e-6 * np.exp(1j * frequency / 1e7)
    write_impedance(tmp_path / "zin_code_10.txt", ["v(iin)", "v(iin)", "i(vin)", "i(vin)"], frequency, impedance,
                    current)
    (tmp_path / "params.txt").write_text("codes 10\n")
    found, value = input_impedance(tmp_path)[10]
    corner = int(np.argmin(np.abs(found - 1 / (2 * math.pi * 1e-6))))
    assert abs(value[corner]) == pytest.approx(1e3 / math.sqrt(1 + (found[corner] / 159154.94) ** 2), rel=1e-6)
    assert np.degrees(np.angle(value[0])) == pytest.approx(-math.degrees(math.atan(100 / 159154.94)), abs=1e-3)
    assert np.degrees(np.angle(value[-1])) == pytest.approx(-90, abs=1.0)


def test_input_impedance_with_swapped_columns_fails(tmp_path):
    frequency = sweep(100, 1e7)
    write_impedance(tmp_path / "zin_code_10.txt", ["i(vin)", "i(vin)", "v(iin)", "v(iin)"], frequency,
                    np.full(len(frequency), 1e3 + 0j), np.full(len(frequency), 1e-6 + 0j))
    (tmp_path / "params.txt").write_text("codes 10\n")
    with pytest.raises(MeasureError, match="columns"):
        input_impedance(tmp_path)


def test_output_resistance_is_positive_for_a_current_sink(tmp_path):
    # the meter reads the current out of the pin into the load, which falls by 1 V / 50 MOhm as the pin rises
    frequency = sweep(100, 1e7)
    write_impedance(tmp_path / "zout.txt", ["v(outd)", "v(outd)", "i(vout)", "i(vout)"], frequency,
                    np.full(len(frequency), -50e6 + 0j), np.full(len(frequency), 2e-8 + 0j))
    level = np.arange(0, 1.85, 0.05)
    write_table(tmp_path / "iout_dc.txt", ["v-sweep", "i(vout)"], [level, 5.4e-7 - level / 50e6])
    (tmp_path / "params.txt").write_text("diode_v 0.59\nbias_a 5.4e-07\n")
    result = output(tmp_path)
    assert result["zout"].real == pytest.approx(np.full(len(frequency), 50e6))
    assert result["bias_a"] == pytest.approx(5.4e-7)
    assert np.interp(1.0, result["level"], result["current"]) == pytest.approx(5.2e-7)


def test_power_of_each_case(tmp_path):
    (tmp_path / "power.txt").write_text("# code fsel test_en current_a vdd_v\n"
                                        "10 4 0 -1.3e-05 1.8\n10 1 1 -1.45e-05 1.8\n0 1 0 -2.5e-07 1.62\n")
    powers = power(tmp_path)
    assert powers[10, 4, 0] == pytest.approx(23.4)
    assert powers[10, 1, 1] == pytest.approx(26.1)
    assert powers[0, 1, 0] == pytest.approx(0.405)


@pytest.mark.parametrize("text", ["10 4 0 -1.3e-05\n", "10 4 0 -1.3e-05 1.8\n10 4 0 -1.2e-05 1.8\n",
                                  "10 4 0 nan 1.8\n", "# no rows\n", "10 four 0 -1e-5 1.8\n"])
def test_power_garbled_fails(tmp_path, text):
    (tmp_path / "power.txt").write_text(text)
    with pytest.raises(MeasureError):
        power(tmp_path)


def test_power_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        power(tmp_path)


def test_cpu_times_keep_the_exit_status(tmp_path):
    (tmp_path / "tuning.tt.txt").write_text("45.5 0.5 47.0\n")
    (tmp_path / "temperature.tt.txt").write_text("Command exited with non-zero status 1\n7.0 0.5 8.0\n")
    assert cpu_times(tmp_path) == {"temperature.tt": (7.0, 0.5, 8.0, 1), "tuning.tt": (45.5, 0.5, 47.0, 0)}


@pytest.mark.parametrize("text", ["", "45.5 0.5\n", "Command terminated by signal 9\n1 2 3\n"])
def test_cpu_times_garbled_fails(tmp_path, text):
    (tmp_path / "tuning.tt.txt").write_text(text)
    with pytest.raises(MeasureError, match="tuning.tt"):
        cpu_times(tmp_path)


def test_main_without_runs_fails(tmp_path, capsys):
    assert main([str(tmp_path / "runs"), str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
