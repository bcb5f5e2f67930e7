import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from rakiq_meas.data import MeasureError, read_named_table, read_params, read_response, read_table
from rakiq_meas.extract import (core_parameters, follower_parameters, fstage_harmonics, group_noise,
                                noise_densities, pair_shape, read_complex, read_noise_listing)
from rakiq_meas.post import command_environment, print_figures
from rakiq_meas.response import at_frequency, bandpass_peak, phase_deg, phase_error_deg
from rakiq_meas.spectrum import noise_rms

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path("build/model/rakiq.osdi")
SOURCE = Path("model/rakiq.va")
BLOCKS = Path("benches/model_blocks.sp")
CURVES = Path("benches/model_curves.sp")
TRANSISTORS = Path("benches/bandpass.sp")
FILTER = Path("benches/model_filter.sp")
NOISE = Path("benches/model_noise.sp")
CARD = "model_card.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
osdi '{osdi}'
"""

# the model's parameters in the order of the card, with the unit and scale that each is printed in
PRINTED = (
    ("rf", "rf_kohm", 1e-3), ("gm", "gm_us", 1e6), ("kz", "kz", 1), ("kzc", "kzc", 1),
    ("taux", "taux_ns", 1e9), ("taug", "taug_ns", 1e9), ("vq", "vq_mv", 1e3),
    ("h2", "h2_ua_per_v2", 1e6), ("q2", "q2_pas_per_v2", 1e12), ("vs", "vs_mv", 1e3), ("vo", "vo_mv", 1e3),
    ("cf", "cf_pf", 1e12), ("gf", "gf_ns", 1e9), ("cz", "cz_pf", 1e12), ("gz", "gz_ns", 1e9),
    ("czf", "czf_pf", 1e12), ("cout", "cout_pf", 1e12), ("gout", "gout_ns", 1e9),
    ("c1", "c1_pf", 1e12), ("c2", "c2_pf", 1e12), ("iout_dc", "iout_dc_ua", 1e6), ("vout_dc", "vout_dc_v", 1),
    ("rin", "rin_kohm", 1e-3), ("lin", "lin_mh", 1e3),
    ("a1", "a1", 1), ("a1x", "a1x", 1), ("a2", "a2", 1), ("a3", "a3", 1),
    ("tau1", "tau1_ns", 1e9), ("tau1x", "tau1x_ns", 1e9), ("tau2", "tau2_ns", 1e9), ("tau3", "tau3_ns", 1e9),
    ("ibq", "ibq_ua", 1e6),
)

# unit densities of the noise sources, near the level each is expected at, and their names in the model
NOISE_UNITS = {"noise_pin": 1e-24, "noise_vin": 1e-16, "noise_fstage": 1e-24, "noise_f": 1e-24,
               "noise_z": 1e-24, "noise_out": 1e-24, "noise_flicker": 1e-20}
NOISE_NAMES = {"noise_pin": "follower_current", "noise_vin": "follower_voltage", "noise_fstage": "fstage",
               "noise_f": "node_f", "noise_z": "node_z", "noise_out": "output", "noise_flicker": "output_flicker"}
# the transistors' devices by block, and the model sources that stand for each block's noise
NOISE_GROUPS = {"follower": r"\.xfollower\.", "core": r"\.xcore\.", "test": r"\.xtest\.",
                "bias": r"\.xdac\.|^xbp\.r(ref|c\d|f\d|ten)$", "bench": r"^xbp\.(xload|rsrc|rvcm)$"}
NOISE_MEMBERS = {"follower": ("noise_pin", "noise_vin"),
                 "core": ("noise_fstage", "noise_f", "noise_z", "noise_out", "noise_flicker"),
                 "bias": ("noise_fstage", "noise_f", "noise_z", "noise_out", "noise_flicker"),
                 "test": ("noise_f", "noise_z"), "bench": ()}
NOISE_PRINTED = {"noise_pin": ("noise_pin_pa", 1e12), "noise_vin": ("noise_vin_nv", 1e9),
                 "noise_fstage": ("noise_fstage_pa", 1e12), "noise_f": ("noise_f_pa", 1e12),
                 "noise_z": ("noise_z_pa", 1e12), "noise_out": ("noise_out_pa", 1e12),
                 "noise_flicker": ("noise_flicker_pa", 1e12)}

# block records: the vectors each file holds, in order
FOLLOWER_VECTORS = ("v(x{f}.iin)", "i(v.x{f}.vnorton)", "i(v.x{f}.vin)", "i(v.x{f}.xb.vport1)",
                    "i(v.x{f}.xb.vport2)", "i(v.x{f}.xb.vport3)")
DRIVES = {"f": ("i(vdrive_ff)", "i(vdrive_fz)", "i(vdrive_fo)"),
          "z": ("i(vdrive_zf)", "i(vdrive_zz)", "i(vdrive_zo)"),
          "out": ("i(vdrive_of)", "i(vdrive_oz)", "i(vdrive_oo)")}
# f carries a 20 mV sine from 10 us, kept from 20 us for four periods; z is swept from 14 to 58 us
SINE_V = 0.02
SINE_S = (20e-6, 60e-6)
SINE_PERIODS = 4
SWEEP_Z_S = (14e-6, 58e-6)


class SimulationError(MeasureError):
    pass


def compose(deck, header="", netlist=""):
    # title line, the corner and the cells, then the deck with its project includes made absolute
    lines = Path(ROOT / deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and (ROOT / match.group(1)).is_file():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return "\n".join([lines[0], header, netlist] + body) + "\n"


def run_ngspice(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(output)
    failed = re.search(r"^\s*(Error|.*simulation\(s\) aborted|.*Timestep too small|.*is not available)", output,
                       re.MULTILINE | re.IGNORECASE)
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {name}.sp, see {directory / (name + '.log')}")
    return output


def block_parameters(directory):
    levels = read_params(directory / "levels.txt")
    parameters = {name: levels.number(name) for name in ("vout_dc", "iout_dc")}
    parameters.update({name: levels.positive(name) for name in ("c1", "c2", "ibq")})

    admittance = {}
    for driven, vectors in DRIVES.items():
        frequency, currents = read_complex(directory / f"drive_{driven}.txt", vectors)
        for node, vector in zip(("f", "z", "out"), vectors):
            # current into the circuit at a node is the meter's current reversed
            admittance[node[0] + driven[0]] = -currents[vector]
    parameters.update(core_parameters(frequency, admittance))

    # port 1 in band-pass, port 2 in low-pass, the doubled port 1 and port 3 in all-pass
    records = {}
    for function in ("bp", "lp", "ap"):
        vectors = [vector.format(f=function) for vector in FOLLOWER_VECTORS]
        frequency, values = read_complex(directory / f"follower_{function}.txt", vectors)
        records[function] = frequency, dict(zip(("voltage", "norton", "pin", "p1", "p2", "p3"),
                                                (values[vector] for vector in vectors)))
    frequency, bp = records["bp"]
    parameters.update(follower_parameters(frequency, bp["voltage"], bp["pin"], {"1": bp["p1"]}))
    for function, ports in (("lp", {"2": "p2"}), ("ap", {"1x": "p1", "3": "p3"})):
        frequency, values = records[function]
        found = follower_parameters(frequency, values["voltage"], values["pin"],
                                    {suffix: values[port] for suffix, port in ports.items()})
        parameters.update({name: value for name, value in found.items() if name not in ("rin", "lin")})

    time, (out_current,) = read_table(directory / "sine.txt", 2)
    kept = (time >= SINE_S[0] * (1 - 1e-9)) & (time <= SINE_S[1] * (1 + 1e-9))
    # the out meter's current reversed is what the zc copy removes from out
    parameters.update(fstage_harmonics(time[kept], -out_current[kept], SINE_V, SINE_PERIODS, parameters["rf"],
                                       parameters["kzc"], parameters["taux"]))

    time, (v_z, i_zf) = read_table(directory / "sweep.txt", 3)
    ramp = (time >= SWEEP_Z_S[0]) & (time <= SWEEP_Z_S[1])
    # with f held the meter takes what the transconductor drives into f
    shape = pair_shape(v_z[ramp], i_zf[ramp])
    parameters.update(vs=shape["vs"], vo=shape["vo"])
    return parameters


def model_card(parameters, noise, name="rakiq_corner"):
    entries = [f"+ {key}={parameters[key]:.8g}" for key, _, _ in PRINTED]
    entries += [f"+ {key}={noise[key]:.8g}" for key in NOISE_UNITS if key in noise]
    return "\n".join([f".model {name} rakiq"] + entries) + "\n"


def size_noise(directory):
    frequency, spectra = read_noise_listing(directory / "noise_transistors.raw")
    groups = group_noise(spectra, NOISE_GROUPS)
    header, model_frequency, columns = read_named_table(directory / "noise_model.txt", 2 + len(NOISE_UNITS))
    expected = ["onoise_spectrum"] + [f"onoise_nunit_{NOISE_NAMES[key]}" for key in NOISE_UNITS]
    if [name.lower() for name in header[1:]] != expected:
        raise MeasureError(f"noise_model.txt: columns must be {' '.join(expected)}")
    if len(model_frequency) != len(frequency) or np.any(np.abs(model_frequency / frequency - 1) > 1e-6):
        raise MeasureError("the model's noise sweep and the transistors' differ")
    sources = dict(zip(NOISE_UNITS, columns[1:]))
    densities, fitted, error = noise_densities(groups, columns[0], sources, NOISE_UNITS, NOISE_MEMBERS)
    transistors = np.sqrt(sum(groups.values()))
    return densities, {"model_noise_rms_na": 1e9 * noise_rms(frequency, fitted),
                       "transistor_noise_rms_na": 1e9 * noise_rms(frequency, transistors),
                       "model_noise_fit_error_pct": 100 * error}


def figures(directory, parameters, noise, noise_figures):
    f0_transistor, q_transistor, _ = bandpass_peak(*read_response(directory / "ac_bp.txt"))
    f0_model, q_model, _ = bandpass_peak(*read_response(directory / "ac_model_bp.txt"))
    frequency, allpass = read_response(directory / "ac_model_ap.txt")
    # the phase is unwrapped from the sweep's start, where the all-pass is near 0 deg
    ap_phase = at_frequency(frequency, phase_deg(allpass), f0_model)
    result = [("f0_error_pct", 100 * abs(f0_model - f0_transistor) / f0_transistor),
              ("ap_phase_error_deg", phase_error_deg(ap_phase, -180)),
              ("model_f0_hz", f0_model), ("transistor_f0_hz", f0_transistor),
              ("model_q", q_model), ("transistor_q", q_transistor), ("model_ap_phase_deg", ap_phase)]
    result += list(noise_figures.items())
    result += [(f"model_{label}", parameters[key] * scale) for key, label, scale in PRINTED]
    # noise densities printed as rms per root hertz (the flicker term at 1 Hz)
    return result + [(f"model_{label}", np.sqrt(noise[key]) * scale) for key, (label, scale) in NOISE_PRINTED.items()]


def check_osdi(root=ROOT):
    osdi, source = root / OSDI, root / SOURCE
    if not osdi.is_file():
        raise MeasureError(f"{osdi} is missing; make model builds it")
    if osdi.stat().st_mtime < source.stat().st_mtime:
        raise MeasureError(f"{osdi} is older than {source}; make model rebuilds it")
    return osdi


def measure(directory, header, netlist):
    osdi = check_osdi()
    (directory / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))

    run_ngspice(directory, "blocks", compose(BLOCKS, header, netlist))
    run_ngspice(directory, "curves", compose(CURVES, header, netlist))
    parameters = block_parameters(directory)
    (directory / CARD).write_text(model_card(parameters, {}) + model_card(parameters, NOISE_UNITS, "rakiq_unit"))

    run_ngspice(directory, "transistors", compose(TRANSISTORS, header, netlist))
    run_ngspice(directory, "noise", compose(NOISE, header, netlist))
    run_ngspice(directory, "model", compose(FILTER, header))

    # the card left behind carries the noise sources, for the records that use it
    noise, noise_figures = size_noise(directory)
    (directory / CARD).write_text(model_card(parameters, noise))
    return figures(directory, parameters, noise, noise_figures)


def main(argv):
    if argv:
        print("usage: python3 -m rakiq_meas.model", file=sys.stderr)
        return 2
    environment = command_environment("model")
    if environment is None:
        return 2
    directory, header, netlist = environment

    try:
        return print_figures("model", lambda run: measure(run, header, netlist), directory)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model: {used.ru_utime + used.ru_stime:.1f} s of simulator time", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
