import os
import re
import sys
from pathlib import Path

import numpy as np

from rakiq_meas.data import (MeasureError, read_currents, read_loop, read_params, read_response, read_rows,
                             read_table)
from rakiq_meas.gate import check_gate
from rakiq_meas.oscillation import analyse_oscillation, check_counter, rising_edges, swing_room
from rakiq_meas.settling import settle_time
from rakiq_meas.response import (TEMPLATES, bandpass_peak, check_functions, count_working,
                                 notch_depth_db, notch_frequency_near)
from rakiq_meas.spectrum import (device_noise, dynamic_range_db, harmonic_amplitudes, noise_rms,
                                 one_percent_amplitude, thd_pct)
from rakiq_meas.stability import phase_margin
from rakiq_meas.worst import largest, smallest

NAME = re.compile(r"[a-z0-9_]+$")


# each template's level that the mismatch rows hold at 3 sigma
MARGIN_FIGURES = (("lp", "dc_db"), ("hp", "low_db"), ("hp", "high_db"), ("bs", "depth_db"), ("bs", "low_db"),
                  ("bs", "high_db"), ("ap", "ripple_db"))


def functions(run):
    responses = {name: read_response(run / f"ac_{name}.txt") for name in TEMPLATES}
    try:
        f0, _, _ = bandpass_peak(*responses["bp"])
    except MeasureError as error:
        # a band-pass with no peak is a filter that does not work, not a record that cannot be read,
        # and without its f0 no other template can be placed
        print(f"bp misses its template: {error}", file=sys.stderr)
        return [("working", 0)] + [(f"{name}_pass", 0) for name in TEMPLATES]
    results = check_functions(responses, f0)

    for result in results.values():
        if not result.passed:
            print(f"{result.name} misses its template: {'; '.join(result.misses)}", file=sys.stderr)

    figures = [("working", count_working(results)), ("f0_hz", f0)]
    figures += [(f"{name}_pass", int(result.passed)) for name, result in results.items()]
    figures += [(f"{name}_{key}", results[name].figures[key]) for name, key in MARGIN_FIGURES]
    return figures


def span(run):
    lowest, _, _ = bandpass_peak(*read_response(run / "ac_code1.txt"))
    highest, _, _ = bandpass_peak(*read_response(run / "ac_code31.txt"))
    return [("f0_lowest_code_hz", lowest), ("f0_highest_code_hz", highest)]


def bandpass(run):
    f0, q, peak_db = bandpass_peak(*read_response(run / "ac_bp.txt"))
    return [("f0_hz", f0), ("q", q), ("peak_db", peak_db)]


def thd(run):
    params = read_params(run / "params.txt")
    time, (iout,) = read_table(run / "tran_thd.txt", 2)
    return [("thd_pct", thd_pct(time, iout, params.positive("tone_hz"), params.whole("periods")))]


def _amplitude_records(run, params, prefix="tran"):
    indices = sorted(int(name[4:]) for name in params.entries if re.fullmatch(r"amp_\d+", name))
    if not indices:
        raise MeasureError(f"{params.path}: no amp_K entries")
    if indices != list(range(len(indices))):
        raise MeasureError(f"{params.path}: amp_K entries must run 0, 1, 2, ... without gaps")
    extra = run / f"{prefix}_amp_{len(indices)}.txt"
    if extra.exists():
        raise MeasureError(f"{extra} has no amp_{len(indices)} in {params.path}")
    return [(params.positive(f"amp_{k}"), run / f"{prefix}_amp_{k}.txt") for k in indices]


FUNCTION_NAMES = ("lp", "bp", "hp", "bs", "ap")


def function_distortion(run):
    # each function's 1%-THD input, as a fraction of the nominal Ib; fsel numbers the records
    figures = []
    for fsel, name in enumerate(FUNCTION_NAMES):
        params = read_params(run / f"params_f{fsel}.txt")
        tone_hz, periods, ib = params.positive("tone_hz"), params.whole("periods"), params.positive("ib")
        amplitudes, thds = [], []
        for amplitude, path in _amplitude_records(run, params, f"tran_f{fsel}"):
            time, (iout,) = read_table(path, 2)
            amplitudes.append(amplitude / ib)
            thds.append(thd_pct(time, iout, tone_hz, periods))
            print(f"{path.name}: {amplitudes[-1]:.3g} Ib, THD {thds[-1]:.4g}%", file=sys.stderr)
        figures.append((f"{name}_one_percent_ib", one_percent_amplitude(amplitudes, thds)))
    return [("least_one_percent_ib", min(value for _, value in figures))] + figures


def dynamic_range(run):
    params = read_params(run / "params.txt")
    tone_hz, periods = params.positive("tone_hz"), params.whole("periods")
    frequency, (density,) = read_table(run / "noise.txt", 2)
    _, _, peak_db = bandpass_peak(*read_response(run / "ac_bp.txt"))

    amplitudes, thds = [], []
    for amplitude, path in _amplitude_records(run, params):
        time, (iout,) = read_table(path, 2)
        amplitudes.append(amplitude)
        thds.append(thd_pct(time, iout, tone_hz, periods))
        print(f"{path.name}: {amplitude:.4g} A peak, THD {thds[-1]:.4g}%", file=sys.stderr)

    noise = noise_rms(frequency, density)
    total, shares = device_noise(run / "noise_devices.txt")
    print(f"noise by device, {total:.4g} A rms in all:", file=sys.stderr)
    for name, share in list(shares.items())[:15]:
        print(f"  {share:6.2f}%  {name}", file=sys.stderr)
    amplitude = one_percent_amplitude(amplitudes, thds)
    return [("noise_rms_a", noise), ("thd1_amp_a", amplitude),
            ("dr_db", dynamic_range_db(10 ** (peak_db / 20), amplitude, noise))]


def power(run):
    path = run / "power.txt"
    powers = {}
    for name, (current, vdd) in read_rows(path, 3):
        if name not in TEMPLATES:
            raise MeasureError(f"{path}: unknown function '{name}'")
        if name in powers:
            raise MeasureError(f"{path}: '{name}' given twice")
        if current == 0 or vdd <= 0:
            raise MeasureError(f"{path}: '{name}' has current {current:g} A at {vdd:g} V")
        # ngspice reports a supply's current as negative when it delivers power
        powers[name] = abs(current) * vdd * 1e6
    missing = [name for name in TEMPLATES if name not in powers]
    if missing:
        raise MeasureError(f"{path}: no row for {', '.join(missing)}")

    _, worst = largest(powers)
    return [("power_uw", worst)] + [(f"power_{name}_uw", powers[name]) for name in TEMPLATES]


def _oscillation(run):
    params = read_params(run / "params.txt")
    f0, _, _ = bandpass_peak(*read_response(run / "ac_bp.txt"))
    time, (comparator,) = read_table(run / "tran_test.txt", 2)
    vdd = params.positive("vdd")
    oscillation = analyse_oscillation(time, comparator, vdd, params.number("t0"), f0)
    figures = [("f0_hz", f0), ("osc_hz", oscillation.osc_hz), ("start_periods", oscillation.start_periods),
               ("freq_error_pct", oscillation.freq_error_pct)]
    return figures, rising_edges(time, comparator, vdd / 2)


def testmode(run):
    return _oscillation(run)[0]


def testmode_room(run):
    # read from z's waveform alone, so a comparator that never toggles still gives its room
    params = read_params(run / "params.txt")
    time, (comparator, z, reference) = read_table(run / "tran_room.txt", 4)
    room = swing_room(time, z, reference, comparator, params.positive("vdd"), params.number("t0"),
                      params.positive("window_s"))
    return [("room_mv", room.room_mv), ("above_mv", room.above_mv), ("below_mv", room.below_mv),
            ("swing_mv", room.swing_mv), ("centre_mv", room.centre_mv), ("drift_mv", room.drift_mv),
            ("comp_rises", room.comp_rises)]


def testmode_counter(run):
    # no f0 here: the counter's code is checked against the comparator's own periods
    params = read_params(run / "params.txt")
    vdd = params.positive("vdd")
    time, (comparator,) = read_table(run / "tran_test.txt", 2)
    edges = rising_edges(time, comparator, vdd / 2)
    edges = edges[edges >= params.number("t0")]

    # written by the counter's wrapper at its first comparator sample and when done rises
    counter = read_params(run / "counter.txt")
    flags = {name: counter.whole(name) for name in ("range", "overflow", "timeout")}
    for name, value in flags.items():
        if value not in (0, 1):
            raise MeasureError(f"counter.txt: {name} must be 0 or 1, got {value}")
    for name in ("timeout", "overflow"):
        if flags[name]:
            raise MeasureError(f"the counter ends with {name} set")
    code = counter.whole("code")
    done_s = counter.positive("done_s")
    reading = check_counter(edges, code, done_s, counter.positive("sampling_s"), params.positive("clock_s"),
                            flags["range"])
    return [("code", code), ("range", flags["range"]), ("code_expected", reading.expected),
            ("count_error_counts", reading.error_counts), ("counter_hz", reading.counter_hz),
            ("done_us", 1e6 * done_s), ("done_delay_cycles", reading.done_delay_cycles)]


def testmode_samples(run):
    return _oscillation(run)[0]


def loop(run):
    # the worst is taken over the cases; extra cases (other source capacitances) are printed beside it
    params = read_params(run / "params.txt")
    cases = params.words("cases")
    extra = params.words("extra") if "extra" in params.entries else []
    for case in cases + extra:
        if not NAME.match(case):
            raise MeasureError(f"{params.path}: case name '{case}' must be lower-case letters, digits and _")
    if len(set(cases + extra)) != len(cases + extra):
        raise MeasureError(f"{params.path}: a case is listed twice")

    margins = {}
    for case in cases + extra:
        _, margins[case] = phase_margin(*read_loop(run / f"loop_{case}.txt"))
    _, worst = smallest({case: margins[case] for case in cases})
    figures = [("phase_margin_deg", worst)]

    # a group_NAME entry gives the smallest margin of its cases, for rows beside the locked one
    for entry in sorted(name for name in params.entries if name.startswith("group_")):
        members = params.words(entry)
        unknown = [case for case in members if case not in margins]
        if unknown or not NAME.match(entry):
            raise MeasureError(f"{params.path}: {entry} names unknown cases {' '.join(unknown)}")
        figures.append((f"pm_{entry[6:]}_deg", smallest({case: margins[case] for case in members})[1]))

    # the loop gain's magnitude at one frequency of one case, as a figure
    if "gain_case" in params:
        case, = params.words("gain_case")
        if case not in margins:
            raise MeasureError(f"{params.path}: gain_case '{case}' is not a case")
        frequency, loop_gain = read_loop(run / f"loop_{case}.txt")
        figures.append(("loop_gain_100k", float(np.abs(_at(frequency, loop_gain, 1e5)))))
    return figures + [(f"pm_{case}_deg", margins[case]) for case in cases + extra]


def notch(run):
    # the notch is searched around the band-pass f0, since far above f0 the follower's roll-off can dip lower
    f0, _, _ = bandpass_peak(*read_response(run / "ac_bp.txt"))
    frequency, response = read_response(run / "ac_bs.txt")
    return [("depth_db", notch_depth_db(frequency, response, f0)), ("notch_hz", notch_frequency_near(frequency, response, f0))]


def temperature(run):
    # the drift is the largest departure of f0 from its value at the temperature nearest 27 C
    params = read_params(run / "params.txt")
    temperatures = params.words("temperatures")
    if len(temperatures) < 2 or len(set(temperatures)) != len(temperatures):
        raise MeasureError(f"{params.path}: need two or more distinct temperatures")
    f0 = {}
    for celsius in temperatures:
        if not re.fullmatch(r"-?\d+", celsius):
            raise MeasureError(f"{params.path}: temperature '{celsius}' is not a whole number")
        f0[int(celsius)], _, _ = bandpass_peak(*read_response(run / f"ac_temp_{celsius}.txt"))
    reference = f0[min(f0, key=lambda celsius: abs(celsius - 27))]
    drift = 100 * max(abs(value / reference - 1) for value in f0.values())
    span = 100 * (max(f0.values()) - min(f0.values())) / reference
    return [("f0_drift_pct", drift), ("f0_span_pct", span)] + [(f"f0_{celsius}c_hz".replace("-", "minus"), f0[celsius]) for celsius in f0]


def core(run):
    params = read_params(run / "params.txt")
    tone_hz, periods = params.positive("tone_hz"), params.whole("periods")
    f0, _, _ = bandpass_peak(*read_response(run / "ac_core.txt"))
    time, (iout,) = read_table(run / "tran_core.txt", 2)
    amplitude = harmonic_amplitudes(time, iout, tone_hz, periods)
    return [("f0_hz", f0), ("hd2_pct", 100 * amplitude[2] / amplitude[1]),
            ("hd3_pct", 100 * amplitude[3] / amplitude[1]), ("thd_pct", thd_pct(time, iout, tone_hz, periods))]


def compliance(run):
    # the change of the band-pass peak gain over the held iout levels, against the largest
    params = read_params(run / "params.txt")
    levels = params.words("levels")
    if len(levels) < 2:
        raise MeasureError(f"{params.path}: need two or more levels")
    gains = []
    for k, level in enumerate(levels):
        _, _, peak_db = bandpass_peak(*read_response(run / f"ac_level_{k}.txt"))
        gains.append(10 ** (peak_db / 20))
        print(f"iout at {level} V: peak gain {gains[-1]:.5g}", file=sys.stderr)
    extra = run / f"ac_level_{len(levels)}.txt"
    if extra.exists():
        raise MeasureError(f"{extra} has no level in {params.path}")
    return [("gain_change_pct", 100 * (max(gains) - min(gains)) / max(gains)),
            ("gain_low_level", gains[0]), ("gain_high_level", gains[-1])]


# ramped output current within 2% and node voltages within 2 mV of the copies powered from the start
SETTLE_TOLERANCES = {"iout": (0.02, True), "f": (2e-3, False), "z": (2e-3, False)}


def powerup(run):
    params = read_params(run / "params.txt")
    ramp_end = params.positive("ramp_end")
    codes = params.words("codes")
    figures, worst = [], 0.0
    for quantity, (tolerance, relative) in SETTLE_TOLERANCES.items():
        time, traces = read_table(run / f"powerup_{quantity}.txt", 1 + 2 * len(codes))
        for k, code in enumerate(codes):
            settled = settle_time(time, traces[2 * k], traces[2 * k + 1], tolerance, relative)
            settle_us = 1e6 * max(settled - ramp_end, 0.0)
            figures.append((f"settle_{quantity}_code{code}_us", settle_us))
            worst = max(worst, settle_us)

    # the output's largest excursion against its settled value, as a next stage sees it
    time, traces = read_table(run / "powerup_iout.txt", 1 + 2 * len(codes))
    ratios = []
    for k, code in enumerate(codes):
        final = abs(traces[2 * k + 1][-1])
        if final == 0:
            raise MeasureError(f"powerup_iout.txt: code {code} settles at zero output current")
        peak = float(np.abs(traces[2 * k]).max())
        ratios.append(peak / final)
        figures += [(f"out_peak_code{code}_ua", 1e6 * peak), (f"out_final_code{code}_ua", 1e6 * final),
                    (f"out_peak_ratio_code{code}", peak / final)]
    return [("settle_us", worst), ("out_peak_ratio", max(ratios))] + figures


def testmode_quiet(run):
    # started from the test-mode operating point, so the start counts the growth from a small kick
    return _oscillation(run)[0]


def clock_gate(run):
    params = read_params(run / "params.txt")
    vdd = params.positive("vdd")
    time, (clock, enable, gated) = read_table(run / "tran_gate.txt", 4)
    check = check_gate(time, clock, enable, gated, vdd)
    # the pin's charge for one rising edge, as a capacitance, is what the chip's clock driver pays for; ngspice
    # counts a source's delivered current as negative
    filter_power = params.positive("filter_power")
    clock_hz = params.positive("clock_hz")
    clock_pin_cap = -params.number("clock_pin_charge") / vdd
    if clock_pin_cap <= 0:
        raise MeasureError("the clock source must deliver charge on its rising edge")
    return [("pulse_errors", check.errors), ("expected_pulses", check.expected), ("passed_pulses", check.passed),
            ("missing_pulses", check.missing), ("extra_pulses", check.extra), ("runt_pulses", check.runts),
            ("filter_power_uw", 1e6 * filter_power), ("clock_pin_cap_ff", 1e15 * clock_pin_cap),
            ("clock_driver_power_uw", 1e6 * clock_pin_cap * vdd ** 2 * clock_hz)]


FOLLOWER_PORTS = ("p1", "p2", "p3")


def _at(frequency, values, hz):
    if not frequency[0] <= hz <= frequency[-1]:
        raise MeasureError(f"{hz:g} Hz is outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    return np.interp(np.log(hz), np.log(frequency), values)


def follower(run):
    # electrode-to-port figures divide by the Norton current, the copy chain's by the pin current
    params = read_params(run / "params.txt")
    tone_hz, periods = params.positive("tone_hz"), params.whole("periods")
    figures, electrode, copy = [], {}, {}
    for port in FOLLOWER_PORTS:
        frequency, currents = read_currents(run / f"ac_{port}.txt")
        if np.any(currents["source"] == 0) or np.any(currents["pin"] == 0):
            raise MeasureError(f"ac_{port}.txt: source or pin current is zero")
        response = currents["output"] / currents["source"]
        gain = 20 * np.log10(np.abs(response))
        phase = np.degrees(np.unwrap(np.angle(response)))
        chain = 20 * np.log10(np.abs(currents["output"] / currents["pin"]))
        electrode[port] = (_at(frequency, gain, 1e5), _at(frequency, phase, 1e5), _at(frequency, gain, 1e6))
        copy[port] = _at(frequency, chain, 1e6)
        figures += [(f"{port}_gain_100k_db", electrode[port][0]), (f"{port}_phase_100k_deg", electrode[port][1]),
                    (f"{port}_gain_1m_db", electrode[port][2]), (f"{port}_copy_gain_1m_db", copy[port])]

    hd2 = {}
    for case in ("source", "bare"):
        time, columns = read_table(run / f"tran_{case}.txt", 1 + len(FOLLOWER_PORTS))
        for port, current in zip(FOLLOWER_PORTS, columns):
            amplitude = harmonic_amplitudes(time, current, tone_hz, periods)
            if amplitude[1] == 0:
                raise MeasureError(f"tran_{case}.txt: {port} carries no fundamental")
            hd2[case, port] = 100 * amplitude[2] / amplitude[1]
            figures.append((f"{port}_hd2_{case}_pct", hd2[case, port]))

    # the rows hold the largest departure of any port from unit gain and zero phase
    worst = [("phase_error_100k_deg", max(abs((values[1] + 180) % 360 - 180) for values in electrode.values())),
             ("gain_error_100k_db", max(abs(values[0]) for values in electrode.values())),
             ("gain_error_1m_db", max(abs(values[2]) for values in electrode.values())),
             ("copy_gain_error_1m_db", max(abs(value) for value in copy.values())),
             ("hd2_pct", max(hd2["source", port] for port in FOLLOWER_PORTS)),
             ("copy_hd2_pct", max(hd2["bare", port] for port in FOLLOWER_PORTS))]
    return worst + figures


BENCHES = {bench.__name__: bench for bench in
           (functions, span, bandpass, thd, dynamic_range, power, testmode, loop, notch,
            temperature, core, compliance, powerup, testmode_quiet, testmode_samples, testmode_counter,
            follower, clock_gate, function_distortion, testmode_room)}


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rakiq_meas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    if not os.environ.get("SIGNOFF_DIR"):
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    return print_figures(f"post {bench}", BENCHES[bench], Path(os.environ["SIGNOFF_DIR"]))


def command_environment(label):
    # a command bench's folder, corner header and netlist, as signoff hands them over
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except KeyError as error:
        print(f"{label}: {error.args[0]} is not set", file=sys.stderr)
        return None


def print_figures(label, measure, run):
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            figures = measure(run)
    except (MeasureError, FloatingPointError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if not np.isfinite(value):
            print(f"{label}: {name} is not finite", file=sys.stderr)
            return 1
    print("\n".join(f"{name} = {format_value(value)}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
