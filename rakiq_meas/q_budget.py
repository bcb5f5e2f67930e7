import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from rakiq_meas.data import MeasureError
from rakiq_meas.extract import read_complex
from rakiq_meas.model import SPICEINIT, check_osdi, run_ngspice
from rakiq_meas.response import bandpass_peak

REFERENCE = "tt"
CORNERS = ("ss_cold", "ff_hot")
CARD = "model_card.spice"
HEADER = "header.spice"
FIGURES = "command.log"

# parameter groups of the model card, moved one at a time from the reference corner to another
GROUPS = (
    ("capacitors C1 and C2", ("c1", "c2")),
    ("Rf and gm (Ib2/Ib1 and the loop's slope)", ("rf", "gm")),
    ("z and zc copy gains", ("kz", "kzc")),
    ("sensor and transconductor lags", ("taux", "taug")),
    ("z to f compensation capacitor czf", ("czf",)),
    ("other node capacitances and conductances", ("cf", "gf", "cz", "gz", "cout", "gout")),
    ("follower port gains and lags", ("a1", "a1x", "a2", "a3", "tau1", "tau1x", "tau2", "tau3", "ibq")),
    ("follower input impedance", ("rin", "lin")),
    ("large-signal curves and output level", ("vq", "h2", "q2", "vs", "vo", "iout_dc", "vout_dc")),
)
NOISE_PREFIX = "noise_"

# parameters whose log sensitivity of Q is taken, by a central difference of +-1%
SENSITIVE = ("rf", "gm", "kz", "kzc", "c1", "c2", "czf", "cf", "taux", "taug", "a1", "rin")
STEP = 0.01

# weak-inversion slope factor for every device, which bounds g/I from above; devices in moderate inversion
# have less, so the current terms below err high
SLOPE_N = 1.3
BOLTZMANN_OVER_Q = 8.617333e-5

QUAD_N = [f"rakiq_ccfta.xmn1{k}" for k in "abcd"]
QUAD_P = [f"rakiq_ccfta.xmp2{k}" for k in "abcd"]
C1_UNITS = [f"rakiq_caps.xc1_{k}" for k in range(1, 17)]
C2_UNITS = [f"rakiq_caps.xc2_{k}" for k in range(1, 5)]
IB1_UNITS = [f"rakiq_dac.xmpib1{k}" for k in range(6)]
IB2_UNITS = [f"rakiq_dac.xmpib2{k}" for k in range(7)]

# matched groups: (parameter, coefficient, kind, instances). An entry moves the parameter by coefficient times
# the mean threshold shift of its instances, scaled by g/I ("current") or by the doublet's slope ("pair"), or by
# the mean relative capacitance shift ("mim"). Signs follow which way each device moves the parameter.
MISMATCH = (
    ("translinear quad (loop offset into Rf)", "xmn1a-d, xmn2, xmp1, xmp2a-d", (
        ("rf", -0.5, "current", QUAD_N), ("rf", 0.5, "current", ["rakiq_ccfta.xmn2"]),
        ("rf", -0.5, "current", ["rakiq_ccfta.xmp1"]), ("rf", 0.5, "current", QUAD_P))),
    ("z copy (sensor to copy, both halves)", "xms to xmzp, xmsn to xmzn", (
        ("kz", 0.5, "current", ["rakiq_ccfta.xms"]), ("kz", -0.5, "current", ["rakiq_ccfta.xmzp"]),
        ("kz", 0.5, "current", ["rakiq_ccfta.xmsn"]), ("kz", -0.5, "current", ["rakiq_ccfta.xmzn"]))),
    ("zc copy (sensor to copy, both halves)", "xms to xmcp, xmsn to xmcn", (
        ("kzc", 0.5, "current", ["rakiq_ccfta.xms"]), ("kzc", -0.5, "current", ["rakiq_ccfta.xmcp"]),
        ("kzc", 0.5, "current", ["rakiq_ccfta.xmsn"]), ("kzc", -0.5, "current", ["rakiq_ccfta.xmcn"]))),
    ("transconductor pair (offset between the doublet's halves)", "xm1a, xm2a, xm1b, xm2b", (
        ("gm", -1.0, "pair", ["rakiq_ccfta.xm1a"]), ("gm", 1.0, "pair", ["rakiq_ccfta.xm2a"]),
        ("gm", 1.0, "pair", ["rakiq_ccfta.xm1b"]), ("gm", -1.0, "pair", ["rakiq_ccfta.xm2b"]))),
    ("transconductor load mirror", "xmld to xmlo", (
        ("gm", 0.5, "current", ["rakiq_ccfta.xmld"]), ("gm", -0.5, "current", ["rakiq_ccfta.xmlo"]))),
    ("Ib2 tails against the Ib2 diode", "xmb2 to xmt, xmt2", (
        ("gm", 1.0, "current", ["rakiq_ccfta.xmb2"]), ("gm", -0.5, "current", ["rakiq_ccfta.xmt"]),
        ("gm", -0.5, "current", ["rakiq_ccfta.xmt2"]))),
    ("DAC outputs ib1 and ib2", "xmpib10-15 to xmpib20-26", (
        ("rf", 1.0, "current", IB1_UNITS), ("gm", -1.0, "current", IB2_UNITS))),
    ("follower port 1 copy (band-pass port)", "xcopy_diode to xcopy_p1, xmirror_diode to xmirror_copy", (
        ("a1", 1.0, "current", ["rakiq_follower.xcopy_diode"]), ("a1", -1.0, "current", ["rakiq_follower.xcopy_p1"]),
        ("a1", -1.0, "current", ["rakiq_follower.xmirror_diode"]),
        ("a1", 1.0, "current", ["rakiq_follower.xmirror_copy"]))),
    ("MIM pair C1, C2 and the z to f capacitor", "xc1_1-16, xc2_1-4, xcx", (
        ("c1", 1.0, "mim", C1_UNITS), ("c2", 1.0, "mim", C2_UNITS), ("czf", 1.0, "mim", ["rakiq_ccfta.xcx"]))),
)
SPICE = ("spice/rakiq_ccfta.spice", "spice/rakiq_dac.spice", "spice/rakiq_follower.spice", "spice/rakiq_top.spice")
KIT_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def read_card(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    card, seen = {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith(".model"):
            # the first card is the corner's own; a second one (unit noise) ends it
            if seen:
                break
            seen = True
            continue
        if seen and line.startswith("+"):
            match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise MeasureError(f"{path}:{number}: unreadable parameter line")
            try:
                card[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{match.group(2)}' is not a number")
    if not card:
        raise MeasureError(f"{path}: no model card")
    return card


def check_groups(card):
    grouped = [name for _, names in GROUPS for name in names]
    missing = [name for name in grouped if name not in card]
    if missing:
        raise MeasureError(f"model card lacks {', '.join(missing)}")
    loose = [name for name in card if name not in grouped and not name.startswith(NOISE_PREFIX)]
    if loose:
        raise MeasureError(f"model card parameters in no group: {', '.join(loose)}")


def sensitivities(evaluate, card, names=SENSITIVE, step=STEP):
    # log sensitivity d ln Q / d ln p by a central difference
    variants = [card]
    for name in names:
        if name not in card:
            raise MeasureError(f"no parameter {name} to take the sensitivity of Q to")
        variants += [dict(card, **{name: card[name] * (1 + step)}), dict(card, **{name: card[name] * (1 - step)})]
    q = evaluate(variants)
    span = math.log((1 + step) / (1 - step))
    result = {name: math.log(q[1 + 2 * k] / q[2 + 2 * k]) / span for k, name in enumerate(names)}
    return q[0], result


def systematic_terms(evaluate, reference, corners, groups=GROUPS):
    # each group moved alone from the reference corner's value to the corner's, then all of them together
    variants = [reference]
    for card in corners.values():
        for _, names in groups:
            variants.append(dict(reference, **{name: card[name] for name in names}))
        variants.append(dict(reference, **{name: card[name] for _, names in groups for name in names}))
    q = evaluate(variants)
    base = q[0]
    result, k = {}, 1
    for corner in corners:
        terms = []
        for label, _ in groups:
            terms.append((label, q[k] / base - 1))
            k += 1
        result[corner] = {"terms": terms, "together": q[k] / base - 1}
        k += 1
    return base, result


def read_devices(paths):
    devices = {}
    for path in paths:
        cell = None
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            tokens = line.split("$")[0].split()
            if not tokens:
                continue
            head = tokens[0].lower()
            if head == ".subckt":
                cell = tokens[1]
            elif head.startswith(".ends"):
                cell = None
            elif head.startswith("x") and cell:
                kit = [token for token in tokens if token.startswith("sky130_fd_pr__")]
                values = dict(token.split("=", 1) for token in tokens if "=" in token)
                if len(kit) != 1 or "w" not in values or "l" not in values:
                    continue
                try:
                    devices[f"{cell}.{tokens[0]}"] = (kit[0], float(values["w"]), float(values["l"]))
                except ValueError:
                    raise MeasureError(f"{path}:{number}: unreadable w or l")
    if not devices:
        raise MeasureError("no kit devices found in the netlists")
    return devices


def read_kit_coefficients(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing, so the kit's mismatch coefficients cannot be read")
    text = path.read_text()
    coefficients = {f"sky130_fd_pr__{name}": float(value)
                    for name, value in re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", text)}
    mim = re.search(r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)", text)
    if not coefficients or not mim:
        raise MeasureError(f"{path}: no threshold or MIM mismatch coefficients")
    coefficients[MIM] = float(mim.group(1))
    return coefficients


def group_sigma(devices, coefficients, instances):
    # a group of parallel instances moves as the mean of independent draws: the coefficient over the root of
    # the summed area (um); for the MIM the result is relative, for transistors in volts
    models = set()
    area = 0.0
    for instance in instances:
        if instance not in devices:
            raise MeasureError(f"device {instance} is not in the netlists")
        model, width, length = devices[instance]
        models.add(model)
        area += width * length
    if len(models) != 1:
        raise MeasureError(f"group {', '.join(instances)} mixes device types")
    model = models.pop()
    if model not in coefficients:
        raise MeasureError(f"no mismatch coefficient for {model}")
    return coefficients[model] / math.sqrt(area), model


def mismatch_terms(sensitivity, devices, coefficients, scales, terms=MISMATCH):
    rows = []
    for label, members, entries in terms:
        weights = {}
        for parameter, coefficient, kind, instances in entries:
            if parameter not in sensitivity:
                raise MeasureError(f"no sensitivity of Q to {parameter}")
            if kind not in scales:
                raise MeasureError(f"unknown mismatch kind {kind}")
            key = tuple(instances)
            weights[key] = weights.get(key, 0.0) + sensitivity[parameter] * coefficient * scales[kind]
        variance = 0.0
        for instances, weight in weights.items():
            sigma, _ = group_sigma(devices, coefficients, list(instances))
            variance += (weight * sigma) ** 2
        rows.append((label, members, 3 * math.sqrt(variance)))
    return rows


def scales_at(card, celsius=27.0):
    thermal = BOLTZMANN_OVER_Q * (celsius + 273.15)
    return {"current": 1 / (SLOPE_N * thermal),
            "pair": math.tanh(card["vo"] / card["vs"]) / card["vs"],
            "mim": 1.0}


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


# model runs: every variant is its own band-pass bench in one deck
BENCH = """vcm_{k} vcm_{k} 0 {{vcm}}
rvcm_{k} vcm_{k} vcmp_{k} 10k
rsrc_{k} src_{k} vcm_{k} 1meg
csrc_{k} src_{k} vcm_{k} 50p
isig_{k} vcm_{k} norton_{k} dc 0 ac 1
vnorton_{k} norton_{k} src_{k} 0
n{k} src_{k} vcmp_{k} out_{k} 0 qvariant_{k} fsel=1
vout_{k} out_{k} d_{k} 0
xload_{k} d_{k} d_{k} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def model_deck(header, cards):
    lines = ["q_budget: band-pass of the Verilog-A model for each variant of the card", header]
    for k, card in enumerate(cards):
        lines.append(f".model qvariant_{k} rakiq")
        lines += [f"+ {name}={value:.10g}" for name, value in card.items() if not name.startswith(NOISE_PREFIX)]
    lines += [BENCH.format(k=k) for k in range(len(cards))]
    vectors = " ".join(f"i(vout_{k}) i(vnorton_{k})" for k in range(len(cards)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "ac dec 500 10k 1meg", f"wrdata q_budget_ac.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class ModelRunner:
    def __init__(self, directory, header):
        self.directory = Path(directory)
        self.header = header
        self.runs = 0

    def __call__(self, cards):
        self.directory.mkdir(parents=True, exist_ok=True)
        (self.directory / ".spiceinit").write_text(SPICEINIT.format(osdi=check_osdi()))
        name = f"variants_{self.runs}"
        self.runs += 1
        run_ngspice(self.directory, name, model_deck(self.header, cards))
        vectors = [vector for k in range(len(cards)) for vector in (f"i(vout_{k})", f"i(vnorton_{k})")]
        frequency, values = read_complex(self.directory / "q_budget_ac.txt", vectors)
        (self.directory / "q_budget_ac.txt").rename(self.directory / f"{name}.txt")
        q = []
        for k in range(len(cards)):
            _, quality, _ = bandpass_peak(frequency, values[f"i(vout_{k})"] / values[f"i(vnorton_{k})"])
            q.append(quality)
        return q


def read_figures(path, names):
    # the model bench prints its figures as name = value lines
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    found = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def read_samples(path, corner=REFERENCE):
    # q of every mismatch sample of the bandpass bench, from each sample folder's post log
    path = Path(path)
    if not path.is_dir():
        raise MeasureError(f"{path}: missing")
    values = []
    for folder in sorted(path.glob(f"{corner}_sample_*")):
        log = folder / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log}: missing")
        match = re.search(r"^q = (\S+)$", log.read_text(), re.MULTILINE)
        if not match:
            raise MeasureError(f"{log}: no q")
        values.append(float(match.group(1)))
    if len(values) < 2:
        raise MeasureError(f"{path}: {len(values)} samples with q, too few")
    return np.array(values)


def percent(value, digits=2):
    return f"{100 * value:+.{digits}f}"


SYSTEMATIC_BUDGET = 0.05
MISMATCH_BUDGET = 0.07


def tables(base, systematic, corner_q, sensitivity, mismatch, samples):
    low, high = CORNERS
    out = ["| Group | " + " | ".join(f"{corner} (%)" for corner in systematic) +
           f" | Spread {high} less {low} (%) | Of the 5% budget (%) |",
           "|---|" + "---|" * (len(systematic) + 2)]
    for k, (label, _) in enumerate(GROUPS):
        shifts = [systematic[c]["terms"][k][1] for c in systematic]
        spread = systematic[high]["terms"][k][1] - systematic[low]["terms"][k][1]
        out.append(f"| {label} | " + " | ".join(percent(value) for value in shifts) +
                   f" | {percent(spread)} | {100 * abs(spread) / SYSTEMATIC_BUDGET:.0f} |")

    def row(label, values):
        spread = values[-1] - values[0]
        return (f"| {label} | " + " | ".join(percent(value) for value in values) +
                f" | {percent(spread)} | {100 * abs(spread) / SYSTEMATIC_BUDGET:.0f} |")

    sums = [sum(value for _, value in systematic[c]["terms"]) for c in systematic]
    together = [systematic[c]["together"] for c in systematic]
    out.append(row("sum of the groups", sums))
    out.append(row("all groups together", together))
    out.append(row("model bench at the corner", [corner_q[c]["model_q"] / corner_q[REFERENCE]["model_q"] - 1
                                                 for c in systematic]))
    out.append(row("transistors, extracted core", [corner_q[c]["transistor_q"] / corner_q[REFERENCE]["transistor_q"] - 1
                                                   for c in systematic]))
    out += ["", f"Model Q at tt in this run {base:.4f}; model bench Q " +
            ", ".join(f"{corner_q[c]['model_q']:.4f}" for c in corner_q) + "; transistor Q " +
            ", ".join(f"{corner_q[c]['transistor_q']:.4f}" for c in corner_q) + f" ({', '.join(corner_q)}).",
            "", "| Parameter | d ln Q / d ln p | Ideal |", "|---|---|---|"]
    ideal = {"rf": 0.5, "gm": 0.5, "kz": 0.5, "c1": 0.5, "c2": -0.5}
    for name, value in sensitivity.items():
        out.append(f"| {name} | {value:+.3f} | {ideal.get(name, 0):+.1f} |")

    total = root_sum_square(value for _, _, value in mismatch)
    out += ["", "| Group | Devices | 3 sigma of Q (%) | Of the 7% budget's variance (%) |", "|---|---|---|---|"]
    for label, members, value in mismatch:
        out.append(f"| {label} | {members} | {100 * value:.2f} | {100 * (value / MISMATCH_BUDGET) ** 2:.0f} |")
    out.append(f"| root sum of squares | | {100 * total:.2f} | {100 * (total / MISMATCH_BUDGET) ** 2:.0f} |")
    mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
    out.append(f"| bandpass bench, {len(samples)} samples at tt | | {100 * 3 * sigma / mean:.2f} | "
               f"{100 * (3 * sigma / mean / MISMATCH_BUDGET) ** 2:.0f} |")
    out += ["", f"Samples at tt: mean Q {mean:.4f}, sigma {sigma:.4f}, mean +- 3 sigma {mean - 3 * sigma:.4f} "
            f"to {mean + 3 * sigma:.4f}."]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m rakiq_meas.q_budget MODEL_RUNS BANDPASS_RUN TABLES", file=sys.stderr)
        return 2
    runs, bandpass, target = Path(argv[0]), Path(argv[1]), Path(argv[2])
    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise MeasureError("PDK_ROOT is not set")
        folders = {corner: runs / corner / "spec" / "model" / corner for corner in (REFERENCE,) + CORNERS}
        cards = {corner: read_card(folder / CARD) for corner, folder in folders.items()}
        for card in cards.values():
            check_groups(card)
        corner_q = {corner: read_figures(folder / FIGURES, ("model_q", "transistor_q"))
                    for corner, folder in folders.items()}
        header = (folders[REFERENCE] / HEADER).read_text()
        evaluate = ModelRunner(runs / "budget", header)

        reference = cards[REFERENCE]
        base, systematic = systematic_terms(evaluate, reference, {c: cards[c] for c in CORNERS})
        _, sensitivity = sensitivities(evaluate, reference)
        devices = read_devices(SPICE)
        coefficients = read_kit_coefficients(Path(pdk) / KIT_GLOBALS)
        mismatch = mismatch_terms(sensitivity, devices, coefficients, scales_at(reference))
        samples = read_samples(bandpass / "spec" / "bandpass")
    except (MeasureError, OSError) as error:
        print(f"q_budget: {error}", file=sys.stderr)
        return 1

    text = tables(base, systematic, corner_q, sensitivity, mismatch, samples)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
