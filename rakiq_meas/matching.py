import math
import re
import sys
from pathlib import Path

from rakiq_meas.data import MeasureError, _number

TERMS = ("m_pct", "a1_pct", "a2_pct", "a3_pct", "a3_a2_pct", "d_pct", "kz_pct", "c_pct", "kzc_kz_pct", "e_pct", "iin_offset_mv")
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        found = FIGURE.match(line)
        if not found:
            continue
        name, token = found.groups()
        value = _number(path, number, token)
        if name in figures:
            raise MeasureError(f"{path}: {name} printed twice")
        figures[name] = value
    missing = [name for name in TERMS if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def sample_folders(bench_dir, corner, count):
    bench_dir = Path(bench_dir)
    found = {}
    for folder in bench_dir.glob(f"{corner}_sample_*"):
        number = SAMPLE.search(folder.name)
        if number:
            found[int(number.group(1))] = folder
    wanted = range(1, count + 1)
    missing = [str(number) for number in wanted if number not in found]
    if missing:
        raise MeasureError(f"{bench_dir}: samples {', '.join(missing)} missing at {corner}")
    return [found[number] for number in wanted]


def statistics(values):
    if len(values) < 2:
        raise MeasureError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def summarize(bench_dir, corner, count):
    samples = [read_figures(folder / "run.log") for folder in sample_folders(bench_dir, corner, count)]
    return {name: statistics([sample[name] for sample in samples]) for name in TERMS}


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m rakiq_meas.matching BENCH_DIR CORNER SAMPLES", file=sys.stderr)
        return 2
    bench_dir, corner, count = argv[1], argv[2], int(argv[3])
    try:
        table = summarize(bench_dir, corner, count)
    except MeasureError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1
    print(f"{'term':<16}{'mean':>10}{'sigma':>10}   ({count} samples at {corner}, {bench_dir})")
    for name, (mean, sigma) in table.items():
        print(f"{name:<16}{mean:>10.3f}{sigma:>10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
