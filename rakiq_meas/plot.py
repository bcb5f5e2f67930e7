import sys
from pathlib import Path

import numpy as np

from rakiq_meas.data import MeasureError, read_response
from rakiq_meas.response import TEMPLATES

LABELS = {"lp": "low-pass", "bp": "band-pass", "hp": "high-pass", "bs": "band-stop", "ap": "all-pass"}


def plot_functions(run, target, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=90)
    for name in TEMPLATES:
        frequency, response = read_response(Path(run) / f"ac_{name}.txt")
        gain.semilogx(frequency, 20 * np.log10(np.abs(response)), label=LABELS[name])
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))), label=LABELS[name])

    gain.set_ylim(-60, 10)
    gain.set_ylabel("|Iout/Iin| (dB)")
    gain.set_title(title)
    gain.legend(fontsize=8, ncol=3)
    gain.grid(True, which="both", alpha=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m rakiq_meas.plot RUN_FOLDER TARGET.png [TITLE]", file=sys.stderr)
        return 2
    title = argv[2] if len(argv) == 3 else "Rakiq, schematic, 100 kHz code, tt"
    try:
        plot_functions(argv[0], argv[1], title)
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
