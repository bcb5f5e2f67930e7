import math
import re
import sys
from pathlib import Path

import numpy as np

from rakiq_meas import post
from rakiq_meas.data import MeasureError, read_named_table, read_params, read_response, read_table
from rakiq_meas.response import at_frequency, bandpass_peak
from rakiq_meas.spectrum import harmonic_amplitudes, noise_rms, one_percent_amplitude, thd_pct

CORNERS = ("tt", "ss_cold", "ff_hot")
TABLE_CODES = (1, 2, 3, 5, 10, 15, 20, 25, 31)
FUNCTIONS = ("low-pass", "band-pass", "high-pass", "band-stop", "all-pass")
NOISE_POINTS_HZ = (1e3, 1e4, 3e4, 1e5, 3e5, 1e6)
IMPEDANCE_POINTS_HZ = (1e2, 1e3, 1e4, 1e5, 1e6, 1e7)
OUTPUT_POINTS_HZ = (1e3, 1e5, 1e6)
OUTPUT_LEVELS_V = (0.1, 0.2, 0.6, 1.0, 1.2, 1.4)
SUPPLIES_V = ("1.62", "1.8", "1.98")
BOLTZMANN = 1.380649e-23


def _folder(path):
    path = Path(path)
    if not path.is_dir():
        raise MeasureError(f"{path}: missing")
    return path


def run_folder(root, bench, corner, name=None, point=None):
    # signoff sim --out ROOT/NAME.CORNER keeps each run in spec/BENCH/POINT, the point being the corner unless
    # --at adds conditions to it
    return _folder(Path(root) / f"{name or bench}.{corner}" / "spec" / bench / (point or corner))


def _numbered_records(run, params, key, pattern):
    words = params.words(key)
    records = [run / pattern.format(word) for word in words]
    for path in records:
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
    return words, records


def tuning(run):
    # band-pass f0 and q of every code that the run lists
    run = _folder(run)
    params = read_params(run / "params.txt")
    codes, records = _numbered_records(run, params, "codes", "ac_code_{}.txt")
    found = {}
    for code, path in zip(codes, records):
        if not code.isdigit() or int(code) in found:
            raise MeasureError(f"{params.path}: code '{code}' is not a new whole number")
        f0, q, _ = bandpass_peak(*read_response(path))
        found[int(code)] = (f0, q)
    return found


def distortion(run):
    # thd, hd2 and hd3 of each amplitude, amplitudes as fractions of the nominal Ib
    run = _folder(run)
    params = read_params(run / "params.txt")
    tone_hz, periods, ib = params.positive("tone_hz"), params.whole("periods"), params.positive("ib")
    rows = []
    for amplitude, path in post._amplitude_records(run, params):
        time, (iout,) = read_table(path, 2)
        harmonics = harmonic_amplitudes(time, iout, tone_hz, periods)
        if harmonics[1] == 0:
            raise MeasureError(f"{path}: no fundamental")
        rows.append((amplitude / ib, thd_pct(time, iout, tone_hz, periods),
                     100 * harmonics[2] / harmonics[1], 100 * harmonics[3] / harmonics[1], harmonics[1] / amplitude))
    rows.sort()
    one_percent = one_percent_amplitude([row[0] for row in rows], [row[1] for row in rows])
    return rows, one_percent


def input_referred(frequency, output_density, response_frequency, response):
    # the output density over |Iout/Iin| on the same grid, so it is referred to the source's Norton current
    if len(frequency) != len(response_frequency) or not np.allclose(frequency, response_frequency, rtol=1e-6):
        raise MeasureError("the noise and ac records are not on the same frequency grid")
    gain = np.abs(response)
    if np.any(gain == 0):
        raise MeasureError("the response is zero at some frequency")
    return output_density / gain


def noise(run):
    run = _folder(run)
    header, frequency, columns = read_named_table(run / "noise.txt", 3)
    if not header[1].lower().startswith("onoise"):
        raise MeasureError(f"{run / 'noise.txt'}: the second column must be onoise_spectrum, found {header[1]}")
    output_density = columns[0]
    if np.any(output_density <= 0):
        raise MeasureError(f"{run / 'noise.txt'}: output noise density must be positive")
    response_frequency, response = read_response(run / "ac_bp.txt")
    density = input_referred(frequency, output_density, response_frequency, response)
    return frequency, output_density, np.abs(response), density, noise_rms(frequency, output_density)


def impedance(path, voltage, current, sign=1):
    # sign -1 turns a meter that reads the current out of the node into one that reads it in
    header, frequency, columns = read_named_table(path, 5)
    names = [name.lower() for name in header[1:]]
    if not (names[0].startswith(voltage) and names[1].startswith(voltage)
            and names[2].startswith(current) and names[3].startswith(current)):
        raise MeasureError(f"{path}: columns must be {voltage}...) then {current}...), found {' '.join(header[1:])}")
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive")
    flowing = sign * (columns[2] + 1j * columns[3])
    if np.any(flowing == 0):
        raise MeasureError(f"{path}: current is zero")
    return frequency, (columns[0] + 1j * columns[1]) / flowing


def input_impedance(run):
    run = _folder(run)
    params = read_params(run / "params.txt")
    codes, records = _numbered_records(run, params, "codes", "zin_code_{}.txt")
    return {int(code): impedance(path, "v(iin", "i(vin") for code, path in zip(codes, records)}


def output(run):
    # i(vout) flows from the pin into the load, so the current into the pin is its negative
    run = _folder(run)
    params = read_params(run / "params.txt")
    frequency, zout = impedance(run / "zout.txt", "v(outd", "i(vout", sign=-1)
    level, (current,) = read_table(run / "iout_dc.txt", 2)
    return {"bias_a": params.positive("bias_a"), "diode_v": params.positive("diode_v"),
            "frequency": frequency, "zout": zout, "level": level, "current": current}


def power(run):
    # rows of code, fsel, test_en, the supply's current and its voltage
    path = _folder(run) / "power.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    powers = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 5")
        try:
            code, fsel, test = (int(field) for field in fields[:3])
            current, vdd = float(fields[3]), float(fields[4])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not code, fsel, test_en, current and voltage")
        if not (math.isfinite(current) and math.isfinite(vdd)) or current == 0 or vdd <= 0:
            raise MeasureError(f"{path}:{number}: current {current:g} A at {vdd:g} V")
        if (code, fsel, test) in powers:
            raise MeasureError(f"{path}:{number}: code {code}, fsel {fsel}, test_en {test} given twice")
        # ngspice reports a supply's current as negative when it delivers power
        powers[code, fsel, test] = -current * vdd * 1e6
    if not powers:
        raise MeasureError(f"{path}: no rows")
    return powers


EXITED = re.compile(r"Command exited with non-zero status (\d+)$")


def cpu_times(folder):
    # /usr/bin/time's user, system and elapsed seconds for each run, after its note of a non-zero exit
    times = {}
    for path in sorted(_folder(folder).glob("*.txt")):
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
        status = 0
        if lines and EXITED.match(lines[0]):
            status = int(EXITED.match(lines.pop(0)).group(1))
        try:
            user, system, elapsed = (float(field) for field in " ".join(lines).split())
        except ValueError:
            raise MeasureError(f"{path}: expected 'user system elapsed'")
        times[path.stem] = (user, system, elapsed, status)
    if not times:
        raise MeasureError(f"{folder}: no cpu times")
    return times


def _complex_at(frequency, values, hz):
    return complex(at_frequency(frequency, values.real, hz), at_frequency(frequency, values.imag, hz))


def _hz(value):
    if value >= 1e6:
        return f"{value / 1e6:g} MHz"
    return f"{value / 1e3:g} kHz" if value >= 1e3 else f"{value:g} Hz"


def _ohm(value):
    if abs(value) >= 1e6:
        return f"{value / 1e6:.3g} MOhm"
    return f"{value / 1e3:.3g} kOhm" if abs(value) >= 1e3 else f"{value:.3g} Ohm"


def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def _figures(measure, run):
    return dict(measure(run))


def _tuning_table(root):
    tuned = {corner: tuning(run_folder(root, "tuning", corner)) for corner in CORNERS}
    rows = []
    for code in TABLE_CODES:
        missing = [corner for corner in CORNERS if code not in tuned[corner]]
        if missing:
            raise MeasureError(f"tuning at {', '.join(missing)} has no code {code}")
        rows.append([str(code), str(10 * code)] + [f"{tuned[corner][code][0] / 1e3:.1f}" for corner in CORNERS]
                    + [f"{tuned[corner][code][1]:.3f}" for corner in CORNERS])
    head = ["Code", "Nominal (kHz)"] + [f"f0 {corner} (kHz)" for corner in CORNERS]
    head += [f"Q {corner}" for corner in CORNERS]
    return "f0 and Q against code (tuning)\n\n" + _table(head, rows), tuned


def _distortion_table(root):
    rows, one_percent = distortion(run_folder(root, "distortion", "tt"))
    text = _table(["Amplitude (Ib peak)", "THD (%)", "HD2 (%)", "HD3 (%)", "abs(Iout/Iin)"],
                  [[f"{row[0]:.2f}", f"{row[1]:.3g}", f"{row[2]:.3g}", f"{row[3]:.3g}", f"{row[4]:.4f}"]
                   for row in rows])
    return (f"Low-pass THD against amplitude, 10 kHz, code 10, tt (distortion)\n\n{text}\n\n"
            f"1%-THD amplitude: {one_percent:.3f} Ib peak"), (rows, one_percent)


FUNCTION_TONES = {"lp": "10 kHz", "bp": "100 kHz", "hp": "300 kHz", "bs": "10 kHz", "ap": "100 kHz"}


def function_distortion_table(root, corners=("tt", "ss_cold", "ff_hot")):
    # the make target's layout: ROOT/CORNER holds signoff sim's folder for that corner
    found = {}
    for corner in corners:
        run = _folder(Path(root) / corner / "spec" / "function_distortion" / corner)
        found[corner] = dict(post.function_distortion(run))
    rows = [[name, FUNCTION_TONES[name]] + [f"{found[corner][f'{name}_one_percent_ib']:.2f}" for corner in corners]
            for name in post.FUNCTION_NAMES]
    return ("1%-THD input of each function, Ib peak, code 10 (function_distortion)\n\n"
            + _table(["Function", "Tone"] + list(corners), rows))


def _noise_table(root):
    result = noise(run_folder(root, "noise", "tt"))
    frequency, output_density, gain, density, total = result
    source = math.sqrt(4 * BOLTZMANN * (27 + 273.15) / 1e6)
    rows = [[_hz(hz), f"{1e12 * at_frequency(frequency, output_density, hz):.3g}",
             f"{at_frequency(frequency, gain, hz):.3g}", f"{1e12 * at_frequency(frequency, density, hz):.3g}"]
            for hz in NOISE_POINTS_HZ]
    text = _table(["Frequency", "Output (pA/rtHz)", "abs(Iout/Iin)", "Input-referred (pA/rtHz)"], rows)
    return (f"Band-pass noise, code 10, tt (noise)\n\n{text}\n\nOutput noise from 1 kHz to 1 MHz: "
            f"{total * 1e9:.3g} nA rms. The source's 1 MOhm alone gives {source * 1e12:.3g} pA/rtHz at the input."), result


def _power_table(root):
    powers = power(run_folder(root, "power_modes", "tt"))
    wanted = [(code, fsel, 0) for code in (1, 10, 31) for fsel in range(len(FUNCTIONS))]
    wanted += [(10, 5, 0), (0, 1, 0), (10, 1, 1)]
    missing = [case for case in wanted if case not in powers]
    if missing:
        raise MeasureError(f"power_modes has no row for (code, fsel, test_en) {missing[0]}")
    rows = [[name, f"{fsel:03b}"] + [f"{powers[code, fsel, 0]:.2f}" for code in (1, 10, 31)]
            for fsel, name in enumerate(FUNCTIONS)]
    other = [["mute, code 10", "101", "0", f"{powers[10, 5, 0]:.2f}"],
             ["code 0", "001", "0", f"{powers[0, 1, 0]:.2f}"],
             ["test mode, code 10", "001", "1", f"{powers[10, 1, 1]:.2f}"]]
    return ("Supply power (uW), test_en low, tt (power_modes)\n\n"
            + _table(["Function", "fsel", "Code 1", "Code 10", "Code 31"], rows) + "\n\n"
            + _table(["Case", "fsel", "test_en", "Power (uW)"], other))


def _impedance_table(root):
    zin = input_impedance(run_folder(root, "input_impedance", "tt"))
    rows = []
    for hz in IMPEDANCE_POINTS_HZ:
        row = [_hz(hz)]
        for code in sorted(zin):
            value = _complex_at(*zin[code], hz)
            row.append(f"{_ohm(abs(value))}, {math.degrees(np.angle(value)):.0f} deg")
        rows.append(row)
    text = _table(["Frequency"] + [f"Code {code}" for code in sorted(zin)], rows)
    return f"Input impedance at iin, band-pass, tt (input_impedance)\n\n{text}", zin


def _output_tables(root):
    rows, levels = [], []
    for corner in CORNERS:
        result = output(run_folder(root, "output", corner))
        compliance = _figures(post.compliance, run_folder(root, "compliance", corner))
        row = [corner, f"{result['bias_a'] * 1e9:.0f}", f"{result['diode_v']:.3f}"]
        row += [_ohm(abs(_complex_at(result["frequency"], result["zout"], hz))) for hz in OUTPUT_POINTS_HZ]
        row.append(f"{compliance['gain_change_pct']:.2f}")
        rows.append(row)
        if result["level"][0] > min(OUTPUT_LEVELS_V) or result["level"][-1] < max(OUTPUT_LEVELS_V):
            raise MeasureError(f"output at {corner}: the dc sweep does not cover {OUTPUT_LEVELS_V}")
        levels.append([corner] + [f"{1e9 * np.interp(level, result['level'], result['current']):.0f}"
                                  for level in OUTPUT_LEVELS_V])
    head = ["Corner", "Bias (nA)", "Diode level (V)"] + [f"abs(Zout) at {_hz(hz)}" for hz in OUTPUT_POINTS_HZ]
    head.append("Peak-gain change, 0.2 to 1.4 V (%)")
    return ("Output iout, band-pass, code 10 (output, compliance)\n\n" + _table(head, rows)
            + "\n\nOutput bias current (nA) with iout held at a level (output)\n\n"
            + _table(["Corner"] + [f"{level:g} V" for level in OUTPUT_LEVELS_V], levels))


def _drift_table(root):
    run = run_folder(root, "temperature", "tt")
    temperature = _figures(post.temperature, run)
    rows = []
    for celsius in (0, 27, 70):
        _, q, _ = bandpass_peak(*read_response(run / f"ac_temp_{celsius}.txt"))
        rows.append([f"{celsius} C, 1.8 V, PTAT iref", f"{temperature[f'f0_{celsius}c_hz'] / 1e3:.1f}", f"{q:.3f}"])
    for vdd in SUPPLIES_V:
        figures = _figures(post.bandpass, run_folder(root, "bandpass", "tt", name="supply", point=f"tt_vdd_{vdd}"))
        rows.append([f"27 C, {vdd} V", f"{figures['f0_hz'] / 1e3:.1f}", f"{figures['q']:.3f}"])
    return ("f0 at code 10 over temperature and supply, tt (temperature, supply)\n\n"
            + _table(["Condition", "f0 (kHz)", "Q"], rows)
            + f"\n\nSpan over temperature: {temperature['f0_span_pct']:.2f}%")


def _startup_table(root):
    rows = []
    for corner in CORNERS:
        settle = _figures(post.powerup, run_folder(root, "powerup", corner))
        test = _figures(post.testmode, run_folder(root, "testmode", corner))
        rows.append([corner] + [f"{settle[f'settle_iout_code{code}_us']:.0f}" for code in (1, 10, 31)]
                    + [f"{settle['settle_us']:.0f}", f"{test['start_periods']:.2f}", f"{test['osc_hz'] / 1e3:.2f}",
                       f"{test['f0_hz'] / 1e3:.2f}", f"{test['freq_error_pct']:.2f}"])
    quiet = _figures(post.testmode_quiet, run_folder(root, "testmode_quiet", "tt"))
    head = ["Corner", "iout settled, code 1 (us)", "code 10 (us)", "code 31 (us)", "Every node, every code (us)",
            "Test-mode start (periods)", "Oscillation (kHz)", "BP f0 (kHz)", "Error (%)"]
    return ("Start-up (powerup, testmode, testmode_quiet)\n\n" + _table(head, rows)
            + f"\n\nFrom a 1 nA kick at the test-mode operating point, tt: {quiet['start_periods']:.1f} periods, "
            f"{quiet['osc_hz'] / 1e3:.2f} kHz, {quiet['freq_error_pct']:.2f}% from band-pass f0")


def _cpu_table(root):
    times = cpu_times(Path(root) / "cpu")
    rows = [[name, f"{user + system:.0f}", f"{elapsed:.0f}", str(status)]
            for name, (user, system, elapsed, status) in times.items()]
    cpu = sum(user + system for user, system, _, _ in times.values())
    return ("CPU time of the runs\n\n" + _table(["Run", "CPU (s)", "Elapsed (s)", "Exit"], rows)
            + f"\n\nTotal: {cpu / 60:.1f} CPU minutes")


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# 600 by 400 pixels
SIZE = dict(figsize=(6.0, 4.0), dpi=100)
NOTE = "extracted core"


def plot_tuning(tuned, target):
    plt = _figure()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]}, **SIZE)
    for corner in CORNERS:
        codes = sorted(tuned[corner])
        top.plot(codes, [tuned[corner][code][0] / 1e3 for code in codes], marker=".", label=corner)
        bottom.plot(codes, [tuned[corner][code][1] for code in codes], marker=".", label=corner)
    top.set_ylabel("band-pass f0 (kHz)")
    top.set_title(f"Band-pass f0 and Q against code, {NOTE}", fontsize=9)
    top.legend(fontsize=8)
    bottom.set_ylabel("Q")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_distortion(result, target):
    rows, one_percent = result
    plt = _figure()
    figure, axis = plt.subplots(**SIZE)
    amplitude = [row[0] for row in rows]
    for column, label in ((1, "THD"), (2, "HD2"), (3, "HD3")):
        axis.semilogy(amplitude, [row[column] for row in rows], marker=".", label=label)
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.axvline(one_percent, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("input amplitude (Ib peak)")
    axis.set_ylabel("distortion (%)")
    axis.set_title(f"Low-pass distortion, 10 kHz, code 10, tt, {NOTE}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_noise(result, target):
    frequency, output_density, _, density, _ = result
    plt = _figure()
    figure, axis = plt.subplots(**SIZE)
    axis.loglog(frequency, output_density * 1e12, label="output, at iout")
    axis.loglog(frequency, density * 1e12, label="input-referred, Norton current")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (pA/rtHz)")
    axis.set_title(f"Band-pass noise, code 10, tt, {NOTE}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_impedance(zin, target):
    plt = _figure()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, **SIZE)
    for code in sorted(zin):
        frequency, value = zin[code]
        width = 2.0 if code == 10 else 1.0
        top.loglog(frequency, np.abs(value), linewidth=width, label=f"code {code}")
        bottom.semilogx(frequency, np.degrees(np.angle(value)), linewidth=width, label=f"code {code}")
    top.set_ylabel("abs(Zin) (Ohm)")
    top.set_title(f"Input impedance at iin, band-pass, tt, {NOTE}", fontsize=9)
    top.legend(fontsize=8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def write(root, doc):
    doc = _folder(doc)
    tuning_text, tuned = _tuning_table(root)
    distortion_text, distortion_result = _distortion_table(root)
    noise_text, noise_result = _noise_table(root)
    impedance_text, zin = _impedance_table(root)
    sections = [tuning_text, distortion_text, noise_text, _power_table(root), impedance_text, _output_tables(root),
                _drift_table(root), _startup_table(root), _cpu_table(root)]

    plot_tuning(tuned, doc / "datasheet_tuning.png")
    plot_distortion(distortion_result, doc / "datasheet_distortion.png")
    plot_noise(noise_result, doc / "datasheet_noise.png")
    plot_impedance(zin, doc / "datasheet_input.png")
    return "\n\n".join(sections) + "\n"


def main(argv):
    if len(argv) == 2 and argv[0] == "function_distortion":
        try:
            with np.errstate(divide="raise", over="raise", invalid="raise"):
                print(function_distortion_table(argv[1]))
        except (MeasureError, FloatingPointError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2:
        print("usage: python3 -m rakiq_meas.datasheet RUNS_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            text = write(argv[0], argv[1])
    except (MeasureError, FloatingPointError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
