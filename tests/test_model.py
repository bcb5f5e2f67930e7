import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from make_cases import biquad, sweep, write_table  # noqa: E402

from rakiq_meas import model, records  # noqa: E402
from rakiq_meas.data import MeasureError  # noqa: E402
from rakiq_meas.extract import (core_parameters, follower_parameters, fstage_harmonics, group_noise,  # noqa: E402
                                noise_densities, nonnegative_least_squares, pair_current, pair_shape,
                                read_complex, read_noise_listing, single_pole)

FREQUENCY = sweep(1e3, 1e6, 20)

# a core of known parameters, as the model's equations give its node admittances with f, z and out held
CORE = {"rf": 24e3, "taux": 200e-9, "kz": 0.98, "kzc": 0.97, "gm": 11e-6, "taug": 70e-9, "czf": 3e-12,
        "cf": 7.5e-12, "gf": 0.3e-6, "cz": 0.4e-12, "gz": 0.4e-9, "cout": 0.2e-12, "gout": 20e-9}


def admittances(core, frequency=FREQUENCY, fit_hz=1e5, with_rest=True):
    s = 2j * math.pi * frequency
    sensed = 1 / core["rf"] / (1 + s * core["taux"])
    # the f node's loss is frequency-dependent in the block, and the fit takes it at one frequency
    rest = (core["gf"] * (frequency / fit_hz) ** 2 if with_rest else 0) + s * core["cf"]
    return {"ff": sensed + rest + s * core["czf"],
            "zf": core["kz"] * sensed - s * core["czf"],
            "of": core["kzc"] * sensed,
            "fz": -core["gm"] / (1 + s * core["taug"]) - s * core["czf"],
            "zz": core["gz"] + s * (core["cz"] + core["czf"]),
            "oo": core["gout"] + s * core["cout"]}


def test_single_pole_known_answer():
    omega = 2 * math.pi * 1e5
    gain, tau = single_pole(2.0 / (1 + 1j * omega * 150e-9), omega)
    assert gain == pytest.approx(2.0, rel=1e-9)
    assert tau == pytest.approx(150e-9, rel=1e-9)


def test_core_parameters_known_answer():
    found = core_parameters(FREQUENCY, admittances(CORE))
    # the low-frequency conductance is held in rf, so rf, kz and kzc carry gf's share at 1 kHz (1e-4 of it)
    for name, value in CORE.items():
        assert found[name] == pytest.approx(value, rel=2e-3, abs=1e-15), name


@pytest.mark.parametrize("name, factor", [("gm", 2), ("kz", 0.5), ("czf", 2), ("rf", 2), ("taux", 2)])
def test_core_parameters_follow_a_factor_of_two(name, factor):
    changed = dict(CORE, **{name: CORE[name] * factor})
    found = core_parameters(FREQUENCY, admittances(changed))
    assert found[name] == pytest.approx(CORE[name] * factor, rel=5e-3)


def test_core_reversed_z_copy_reads_negative():
    found = core_parameters(FREQUENCY, admittances(dict(CORE, kz=-CORE["kz"])))
    assert found["kz"] == pytest.approx(-CORE["kz"], rel=2e-3)


def test_core_swapped_pair_fails():
    with pytest.raises(MeasureError, match="transconductance|leads"):
        core_parameters(FREQUENCY, admittances(dict(CORE, gm=-CORE["gm"])))


def test_core_lead_fails():
    with pytest.raises(MeasureError, match="leads"):
        core_parameters(FREQUENCY, admittances(dict(CORE, taux=-CORE["taux"])))


def test_core_sweep_above_low_frequency_fails():
    frequency = sweep(1e4, 1e6, 20)
    with pytest.raises(MeasureError, match="starts at"):
        core_parameters(frequency, admittances(CORE, frequency))


def follower(frequency=FREQUENCY, rin=2e3, lin=0.13e-3, ports=(("1", 1.0, 30e-9), ("3", 1.0, 100e-9))):
    s = 2j * math.pi * frequency
    pin = np.full(len(frequency), 0.999 + 0j)
    voltage = pin * (rin + s * lin)
    return voltage, pin, {suffix: pin * gain / (1 + s * tau) for suffix, gain, tau in ports}


def test_follower_known_answer():
    voltage, pin, ports = follower()
    found = follower_parameters(FREQUENCY, voltage, pin, ports)
    assert found["rin"] == pytest.approx(2e3, rel=1e-6)
    assert found["lin"] == pytest.approx(0.13e-3, rel=1e-6)
    assert found["a1"] == pytest.approx(1.0, rel=1e-3)
    assert found["tau1"] == pytest.approx(30e-9, rel=1e-3)
    assert found["tau3"] == pytest.approx(100e-9, rel=1e-3)


def test_follower_doubled_port():
    voltage, pin, ports = follower(ports=(("1x", 2.0, 40e-9),))
    found = follower_parameters(FREQUENCY, voltage, pin, ports)
    assert found["a1x"] == pytest.approx(2.0, rel=1e-3)


def test_follower_inverted_port_fails():
    voltage, pin, ports = follower(ports=(("1", -1.0, 30e-9),))
    with pytest.raises(MeasureError, match="not positive"):
        follower_parameters(FREQUENCY, voltage, pin, ports)


def test_follower_capacitive_input_fails():
    s = 2j * math.pi * FREQUENCY
    voltage, pin, ports = follower()
    with pytest.raises(MeasureError, match="capacitive"):
        follower_parameters(FREQUENCY, pin * 2e3 / (1 + s * 2e3 * 5e-12), pin, ports)


def lagged(signal, rate, tau):
    spectrum = np.fft.rfft(signal)
    frequency = np.fft.rfftfreq(len(signal), 1 / rate)
    return np.fft.irfft(spectrum / (1 + 2j * math.pi * frequency * tau), len(signal))


def test_fstage_harmonics_known_answer():
    rf, vq, h2, q2, tau, kzc, amplitude = 24e3, 0.043, -9e-6, 23e-12, 200e-9, 0.98, 0.02
    periods, per_period = 4, 2000
    rate = 1e5 * per_period
    time = np.arange(periods * per_period + 1) / rate
    v = amplitude * np.sin(2 * math.pi * 1e5 * time)
    source = vq * np.sinh(v / vq) / rf + h2 * v ** 2 + q2 * 2 * v * amplitude * 2 * math.pi * 1e5 * np.cos(
        2 * math.pi * 1e5 * time)
    current = kzc * np.append(lagged(source[:-1], rate, tau), 0)
    current[-1] = current[0]
    found = fstage_harmonics(time, current, amplitude, periods, rf, kzc, tau)
    # sinh's fifth-order term adds about 1% to the third harmonic
    assert found["vq"] == pytest.approx(vq, rel=0.01)
    assert found["h2"] == pytest.approx(h2, rel=0.01)
    assert found["q2"] == pytest.approx(q2, rel=0.01)

    reversed_even = fstage_harmonics(time, kzc * np.append(lagged(
        vq * np.sinh(v[:-1] / vq) / rf - h2 * v[:-1] ** 2, rate, tau), 0), amplitude, periods, rf, kzc, tau)
    assert reversed_even["h2"] == pytest.approx(-h2, rel=0.02)


def test_fstage_record_of_wrong_length_fails():
    time = np.linspace(0, 3.5e-5, 1001)
    with pytest.raises(MeasureError, match="periods"):
        fstage_harmonics(time, np.sin(2 * math.pi * 1e5 * time), 0.02, 4, 24e3, 0.98, 200e-9)


def test_pair_shape_known_answer():
    v = np.linspace(-0.22, 0.22, 221)
    found = pair_shape(v, pair_current(v, 11e-6, 0.072, 0.050) + 3e-9)
    assert found["vs"] == pytest.approx(0.072, rel=1e-3)
    assert found["vo"] == pytest.approx(0.050, rel=1e-3)


def test_pair_reversed_fails():
    v = np.linspace(-0.22, 0.22, 221)
    with pytest.raises(MeasureError, match="does not rise"):
        pair_shape(v, -pair_current(v, 11e-6, 0.072, 0.050))


def test_pair_short_sweep_fails():
    v = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(MeasureError, match="does not cover"):
        pair_shape(v, pair_current(v, 11e-6, 0.072, 0.050))


def test_nonnegative_least_squares():
    matrix = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
    assert nonnegative_least_squares(matrix, matrix @ [2.0, 3.0]) == pytest.approx([2.0, 3.0])
    # unconstrained the second would be negative
    assert nonnegative_least_squares(matrix, np.array([1.0, -1.0, 0.0])) == pytest.approx([1 / 2, 0.0])


def test_noise_densities_known_answer():
    frequency = sweep(1e3, 1e6, 20)
    shape_a = 1e-12 * np.ones(len(frequency))
    shape_b = 1e-12 * frequency / 1e5
    bench = 0.5e-12 * np.ones(len(frequency))
    total = np.sqrt(bench ** 2 + shape_a ** 2 + shape_b ** 2)
    units = {"a": 1e-24, "b": 1e-24}
    groups = {"one": 4 * shape_a ** 2, "two": 9 * shape_b ** 2, "bench": bench ** 2}
    members = {"one": ("a", "b"), "two": ("b",), "bench": ()}
    densities, fitted, error = noise_densities(groups, total, {"a": shape_a, "b": shape_b}, units, members)
    assert densities["a"] == pytest.approx(4e-24, rel=1e-6)
    assert densities["b"] == pytest.approx(9e-24, rel=1e-6)
    assert error == pytest.approx(0, abs=1e-9)


def write_listing(path, vectors, points=3, count=None):
    names = ["frequency"] + list(vectors)
    lines = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {count or len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{1e3 * 10 ** point:.15e}")
        lines += [f"\t{values[point]:.15e}" for values in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


NOISE = {"onoise.m.xbp.xdut.xfilter.xcore.x0.msky130_fd_pr__nfet_01v8_lvt": [3e-12, 3e-12, 3e-12],
         "onoise.m.xbp.xdut.xfilter.xcore.x0.msky130_fd_pr__nfet_01v8_lvt.id": [3e-12, 3e-12, 3e-12],
         "onoise.m.xbp.xdut.xfilter.xfollower.xload.msky130_fd_pr__nfet_01v8_lvt": [4e-12, 4e-12, 4e-12],
         "onoise_r.xbp.rsrc": [0, 0, 0], "onoise_r.xbp.rsrc_thermal": [0, 0, 0],
         "onoise_spectrum": [5e-12, 5e-12, 5e-12]}
GROUPS = {"core": r"\.xcore\.", "follower": r"\.xfollower\.", "bench": r"^xbp\.rsrc$"}


def test_noise_listing_and_groups(tmp_path):
    write_listing(tmp_path / "n.raw", NOISE)
    frequency, spectra = read_noise_listing(tmp_path / "n.raw")
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    groups = group_noise(spectra, GROUPS)
    assert groups["core"] == pytest.approx(9e-24)
    assert groups["follower"] == pytest.approx(16e-24)


def test_noise_groups_must_add_up(tmp_path):
    write_listing(tmp_path / "n.raw", dict(NOISE, onoise_spectrum=[10e-12] * 3))
    with pytest.raises(MeasureError, match="add up"):
        group_noise(read_noise_listing(tmp_path / "n.raw")[1], GROUPS)


def test_noise_device_outside_groups_fails(tmp_path):
    write_listing(tmp_path / "n.raw", NOISE)
    with pytest.raises(MeasureError, match="0 noise groups"):
        group_noise(read_noise_listing(tmp_path / "n.raw")[1], {"core": r"\.xcore\.", "bench": r"rsrc"})


def test_noise_listing_garbled_or_missing(tmp_path):
    write_listing(tmp_path / "n.raw", NOISE, count=9)
    with pytest.raises(MeasureError, match="variables"):
        read_noise_listing(tmp_path / "n.raw")
    text = (tmp_path / "n.raw").read_text().replace("No. Variables: 9", "No. Variables: 7")
    (tmp_path / "n.raw").write_text(text.replace("3.000000000000000e-12", "three", 1))
    with pytest.raises(MeasureError, match="not a number"):
        read_noise_listing(tmp_path / "n.raw")
    with pytest.raises(MeasureError, match="missing"):
        read_noise_listing(tmp_path / "none.raw")


def write_ac(path, frequency, response):
    write_table(path, ["frequency", "i(vout_x)", "i(vout_x)", "i(vnorton_x)", "i(vnorton_x)", "i(vin_x)",
                       "i(vin_x)"],
                [frequency, response.real, response.imag, np.ones(len(frequency)), np.zeros(len(frequency)),
                 0.9 * np.ones(len(frequency)), np.zeros(len(frequency))])


def model_run(tmp_path, transistor_f0=1e5, model_f0=1.02e5, ap_lag_deg=12.0):
    frequency = sweep(1e3, 1e7, 40)
    write_ac(tmp_path / "ac_bp.txt", frequency, biquad("bp", frequency, f0=transistor_f0))
    write_ac(tmp_path / "ac_model_bp.txt", frequency, biquad("bp", frequency, f0=model_f0))
    lag = np.exp(-1j * np.radians(ap_lag_deg) * frequency / model_f0)
    write_ac(tmp_path / "ac_model_ap.txt", frequency, biquad("ap", frequency, f0=model_f0) * lag)
    return tmp_path


def figure_values(directory):
    parameters = {key: 1.0 for key, _, _ in model.PRINTED}
    noise = {key: 1e-24 for key in model.NOISE_UNITS}
    return dict(model.figures(directory, parameters, noise, {}))


def test_model_figures_known_answer(tmp_path):
    found = figure_values(model_run(tmp_path))
    assert found["f0_error_pct"] == pytest.approx(2.0, abs=0.02)
    assert found["ap_phase_error_deg"] == pytest.approx(12.0, abs=0.2)
    assert found["model_ap_phase_deg"] == pytest.approx(-192.0, abs=0.2)


def test_model_figures_catch_double_f0(tmp_path):
    found = figure_values(model_run(tmp_path, model_f0=2e5))
    assert found["f0_error_pct"] == pytest.approx(100.0, abs=0.5)


def test_model_figures_inverted_allpass(tmp_path):
    directory = model_run(tmp_path, ap_lag_deg=0.0)
    frequency = sweep(1e3, 1e7, 40)
    write_ac(directory / "ac_model_ap.txt", frequency, -biquad("ap", frequency, f0=1.02e5))
    assert figure_values(directory)["ap_phase_error_deg"] == pytest.approx(180.0, abs=0.2)


def test_model_figures_missing_record(tmp_path):
    directory = model_run(tmp_path)
    (directory / "ac_model_ap.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        figure_values(directory)


def test_read_complex_checks_names(tmp_path):
    write_ac(tmp_path / "ac.txt", FREQUENCY, np.ones(len(FREQUENCY)))
    with pytest.raises(MeasureError, match="must be"):
        read_complex(tmp_path / "ac.txt", ["i(vout_x)", "i(vin_x)", "i(vnorton_x)"])


@pytest.mark.parametrize("line", ["xq a b nosuch", "r2 a 0 1k"])
def test_ngspice_error_or_missing_vector_fails(tmp_path, line):
    with pytest.raises(model.SimulationError):
        model.run_ngspice(tmp_path, "broken", f"broken\nr1 a 0 1k\n{line}\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")


def test_command_without_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_model_library(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "rakiq.va").write_text("")
    with pytest.raises(MeasureError, match="make model"):
        model.check_osdi(tmp_path)


def write_tone(path, tone_hz, periods, amplitude, hd2, points=400):
    time = np.arange(periods * points + 1) / (points * tone_hz)
    phase = 2 * math.pi * tone_hz * time
    current = 5e-7 + amplitude * (np.cos(phase) + hd2 * np.cos(2 * phase))
    write_table(path, ["time", "i(vout_bp)"], [time, current])


def linearity_run(tmp_path, amplitudes=(1e-7, 2e-7, 4e-7), bp_hd2=(0.005, 0.008, 0.02)):
    lines = ["tone_hz 100000", "periods 4"] + [f"amp_{k} {a}" for k, a in enumerate(amplitudes)]
    (tmp_path / "params.txt").write_text("\n".join(lines) + "\n")
    for k, (amplitude, hd2) in enumerate(zip(amplitudes, bp_hd2)):
        write_tone(tmp_path / f"tran_bp_{k}.txt", 1e5, 4, amplitude, hd2)
        write_tone(tmp_path / f"tran_lp_{k}.txt", 1e4, 4, amplitude, hd2 / 10)
    frequency = sweep(1e3, 1e6, 20)
    write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, np.full(len(frequency), 1e-12)])
    return tmp_path


def test_linearity_known_answer(tmp_path):
    found = records.summarize_linearity(linearity_run(tmp_path), 0.0, 6.5e-7)
    bp = [row[2] for row in found["rows"]]
    lp = [row[3] for row in found["rows"]]
    assert bp == pytest.approx([0.5, 0.8, 2.0], rel=1e-3)
    assert lp == pytest.approx([0.05, 0.08, 0.2], rel=1e-3)
    # 1 pA/rtHz over 1 kHz to 1 MHz, and the 1% point between 0.8% at 200 nA and 2% at 400 nA
    assert found["noise_rms_a"] == pytest.approx(1e-12 * math.sqrt(999e3), rel=1e-6)
    assert found["thd1_amp_a"] == pytest.approx(2e-7 * 2 ** (math.log(1 / 0.8) / math.log(2 / 0.8)), rel=1e-6)
    assert found["dr_db"] == pytest.approx(20 * math.log10(found["thd1_amp_a"] / math.sqrt(2) / found["noise_rms_a"]))
    assert found["rows"][0][4] == pytest.approx(20 * math.log10(1e-7 / math.sqrt(2) / found["noise_rms_a"]))


def test_linearity_gain_scales_the_range(tmp_path):
    plain = records.summarize_linearity(linearity_run(tmp_path), 0.0, 6.5e-7)["dr_db"]
    doubled = records.summarize_linearity(tmp_path, 20 * math.log10(2), 6.5e-7)["dr_db"]
    assert doubled - plain == pytest.approx(6.02, abs=0.01)


def test_linearity_missing_or_garbled_record(tmp_path):
    directory = linearity_run(tmp_path)
    (directory / "tran_lp_1.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        records.summarize_linearity(directory, 0.0, 6.5e-7)
    write_tone(directory / "tran_lp_1.txt", 1e4, 4, 2e-7, 0.01)
    (directory / "noise.txt").write_text("frequency onoise_spectrum\n1e3 1e-12\n1e4 loud\n1e6 1e-12\n")
    with pytest.raises(MeasureError, match="not a number"):
        records.summarize_linearity(directory, 0.0, 6.5e-7)


def test_spectrum_harmonics_known_answer(tmp_path):
    (tmp_path / "params.txt").write_text("tone_hz 100000\nperiods 16\namplitude 3e-7\n")
    write_tone(tmp_path / "tran_long.txt", 1e5, 16, 3e-7, 0.01, points=64)
    frequency = sweep(10, 1e8, 20)
    write_table(tmp_path / "noise_wide.txt", ["frequency", "onoise_spectrum"],
                [frequency, np.full(len(frequency), 1e-12)])
    found = records.summarize_spectrum(tmp_path)
    assert found["harmonics_dbc"][2] == pytest.approx(-40.0, abs=0.01)
    assert found["harmonics_dbc"][3] < -200
    # a bin is f0/16 wide, and the floor is the noise's peak amplitude in it against the tone's
    assert found["floor_dbc"][0] == pytest.approx(20 * math.log10(1e-12 * math.sqrt(2 * 1e5 / 16) / 3e-7), abs=0.01)


def test_fit_rejects_a_step_that_overflows():
    from rakiq_meas.extract import levenberg_marquardt

    # a square-root residual makes the first step from -60 land at 66, where it overflows as cosh does
    def residual(x):
        if x[0] > 50:
            raise FloatingPointError("overflow encountered in cosh")
        return np.array([np.sign(x[0] - 3.0) * np.sqrt(abs(x[0] - 3.0))])

    with np.errstate(over="raise"):
        x, _ = levenberg_marquardt(residual, [-60.0])
    assert abs(x[0] - 3.0) < 63.0
