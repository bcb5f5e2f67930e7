import re
import shutil
import sys
from pathlib import Path

import numpy as np

from rakiq_meas.data import MeasureError, read_params, read_response, read_table
from rakiq_meas.model import CARD, compose, run_ngspice
from rakiq_meas.response import bandpass_peak
from rakiq_meas.spectrum import (HARMONICS, coherent_record, dynamic_range_db, noise_rms, one_percent_amplitude,
                                 thd_pct)

RECORDS = Path("benches/model_records.sp")
SPECTRUM = Path("benches/model_spectrum.sp")
# the nominal Ib of the 100 kHz code over iref, as rakiq_bench's klsb
IB_PER_IREF = 10 * 0.26
LOW_PASS_TONE_HZ = 10e3


def _header_value(header, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", header, re.MULTILINE)
    if not match:
        raise MeasureError(f"the corner header has no {name}")
    return float(match.group(1))


def prepare(run, out):
    # the model bench's run folder holds the corner header, the fitted card and ngspice's settings
    out.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", CARD, ".spiceinit"):
        if not (run / name).is_file():
            raise MeasureError(f"{run / name} is missing; run the model bench first")
        shutil.copy(run / name, out / name)
    header = (run / "header.spice").read_text()
    f0, q, peak_db = bandpass_peak(*read_response(run / "ac_model_bp.txt"))
    ibnom = IB_PER_IREF * _header_value(header, "iref")
    (out / "record.spice").write_text(f".param tone={f0:.8g}\n.param ibnom={ibnom:.8g}\n")
    return header, f0, peak_db, ibnom


def amplitude_records(out, prefix, params):
    records = []
    for k in range(len(params.entries)):
        if f"amp_{k}" not in params:
            break
        path = out / f"tran_{prefix}_{k}.txt"
        time, (current,) = read_table(path, 2)
        records.append((params.positive(f"amp_{k}"), time, current))
    if len(records) < 2:
        raise MeasureError(f"{out}: fewer than two {prefix} records")
    return records


def linearity(run, out):
    header, f0, peak_db, ibnom = prepare(run, out)
    run_ngspice(out, "records", compose(RECORDS, header))
    return dict(summarize_linearity(out, peak_db, ibnom), f0_hz=f0)


def summarize_linearity(out, peak_db, ibnom):
    params = read_params(out / "params.txt")
    periods = params.whole("periods")
    frequency, (density,) = read_table(out / "noise.txt", 2)
    noise = noise_rms(frequency, density)
    gain = 10 ** (peak_db / 20)

    rows, amplitudes, thds = [], [], []
    for (amplitude, time, current), (_, lp_time, lp_current) in zip(amplitude_records(out, "bp", params),
                                                                    amplitude_records(out, "lp", params)):
        bp = thd_pct(time, current, params.positive("tone_hz"), periods)
        lp = thd_pct(lp_time, lp_current, LOW_PASS_TONE_HZ, 4)
        snr = dynamic_range_db(gain, amplitude, noise)
        # signal against noise and harmonics together
        sndr = -10 * np.log10(10 ** (-snr / 10) + (bp / 100) ** 2)
        rows.append((amplitude / ibnom, amplitude, bp, lp, snr, sndr))
        amplitudes.append(amplitude)
        thds.append(bp)

    try:
        one_percent = one_percent_amplitude(amplitudes, thds)
        dr = dynamic_range_db(gain, one_percent, noise)
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        one_percent, dr = None, None
    return {"ibnom_a": ibnom, "noise_rms_a": noise, "rows": rows, "thd1_amp_a": one_percent, "dr_db": dr}


def long_spectrum(run, out):
    header, f0, _, _ = prepare(run, out)
    run_ngspice(out, "spectrum", compose(SPECTRUM, header))
    return dict(summarize_spectrum(out), f0_hz=f0)


def summarize_spectrum(out):
    params = read_params(out / "params.txt")
    periods = params.whole("periods")
    time, (current,) = read_table(out / "tran_long.txt", 2)
    samples = coherent_record(time, current, params.positive("tone_hz"), periods)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / len(samples)
    bins = np.fft.rfftfreq(len(samples), d=periods / params.positive("tone_hz") / len(samples))
    fundamental = spectrum[periods]

    # the output noise that falls in one bin of the record, for the floor under the tones
    frequency, (density,) = read_table(out / "noise_wide.txt", 2)
    width = params.positive("tone_hz") / periods
    floor = density * np.sqrt(width) * np.sqrt(2)
    harmonics = {k: 20 * np.log10(max(spectrum[k * periods], 1e-300) / fundamental) for k in HARMONICS}
    return {"amplitude_a": params.positive("amplitude"), "fundamental_a": fundamental,
            "bins_hz": bins, "spectrum_dbc": 20 * np.log10(np.maximum(spectrum, 1e-300) / fundamental),
            "noise_hz": frequency, "floor_dbc": 20 * np.log10(floor / fundamental), "harmonics_dbc": harmonics,
            "noise_rms_a": noise_rms(frequency, density)}


def plot_spectrum(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.5))
    bins, spectrum = result["bins_hz"][1:], result["spectrum_dbc"][1:]
    axes.semilogx(bins, spectrum, lw=0.8, label="output, coherent record")
    axes.semilogx(result["noise_hz"], result["floor_dbc"], lw=1.2, label="output noise in one bin (.noise)")
    axes.set_xlim(bins[0], bins[-1])
    axes.set_ylim(-200, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB below the fundamental")
    axes.set_title(f"Model band-pass at {result['f0_hz'] / 1e3:.1f} kHz, {result['amplitude_a'] * 1e9:.0f} nA peak")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def print_linearity(corner, result):
    print(f"{corner}: model f0 {result['f0_hz'] / 1e3:.2f} kHz, Ib {result['ibnom_a'] * 1e9:.1f} nA, "
          f"noise {result['noise_rms_a'] * 1e9:.3f} nA rms (1 kHz to 1 MHz)")
    print("| Amplitude (Ib) | Amplitude (nA peak) | BP THD at f0 (%) | LP THD at 10 kHz (%) | SNR (dB) | SNDR (dB) |")
    print("|---|---|---|---|---|---|")
    for fraction, amplitude, bp, lp, snr, sndr in result["rows"]:
        print(f"| {fraction:.2f} | {amplitude * 1e9:.1f} | {bp:.3f} | {lp:.3f} | {snr:.1f} | {sndr:.1f} |")
    if result["dr_db"] is None:
        print("1%-THD amplitude: not reached")
    else:
        print(f"1%-THD amplitude {result['thd1_amp_a'] * 1e9:.1f} nA peak "
              f"({result['thd1_amp_a'] / result['ibnom_a']:.2f} Ib), dynamic range {result['dr_db']:.2f} dB")


def main(argv):
    if len(argv) not in (3, 4) or argv[0] not in ("linearity", "spectrum"):
        print("usage: python3 -m rakiq_meas.records {linearity,spectrum} RUN OUT [PLOT]", file=sys.stderr)
        return 2
    kind, run, out = argv[0], Path(argv[1]), Path(argv[2])
    corner = run.name
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            if kind == "linearity":
                print_linearity(corner, linearity(run, out))
            else:
                result = long_spectrum(run, out)
                print(f"{corner}: model f0 {result['f0_hz'] / 1e3:.2f} kHz, tone {result['amplitude_a'] * 1e9:.1f} nA "
                      f"peak, output noise {result['noise_rms_a'] * 1e9:.3f} nA rms (1 kHz to 1 MHz)")
                print(" ".join(f"H{k} {value:.1f} dBc" for k, value in result["harmonics_dbc"].items()))
                if len(argv) == 4:
                    plot_spectrum(result, argv[3])
    except (MeasureError, FloatingPointError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
