import math
import re
from pathlib import Path

import numpy as np

from rakiq_meas.data import MeasureError, read_named_table
from rakiq_meas.spectrum import coherent_record

# the nominal f0 of the 100 kHz code, where the frequency-dependent block figures are taken
FIT_HZ = 100e3
# gains and copy ratios are read at the sweep's first point, which must lie at or below this
LOW_HZ = 1.5e3

# the transconductor's curve is fitted over its whole swing
PAIR_SPAN_V = 0.2


def read_complex(path, names):
    # columns after the frequency are real and imaginary pairs under the given vector names, in this order
    header, frequency, columns = read_named_table(path, 1 + 2 * len(names))
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive")
    values = {}
    for k, name in enumerate(names):
        found = header[1 + 2 * k:3 + 2 * k]
        if any(column.lower() != name.lower() for column in found):
            raise MeasureError(f"{path}: columns {2 + 2 * k} and {3 + 2 * k} must be {name}, found {' '.join(found)}")
        values[name] = columns[2 * k] + 1j * columns[2 * k + 1]
    return frequency, values


def at(frequency, values, hz):
    if not frequency[0] * (1 - 1e-6) <= hz <= frequency[-1] * (1 + 1e-6):
        raise MeasureError(f"{hz:.6g} Hz is outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    log_f = np.log10(frequency)
    return complex(np.interp(math.log10(hz), log_f, values.real), np.interp(math.log10(hz), log_f, values.imag))


def low(frequency, values):
    if frequency[0] > LOW_HZ:
        raise MeasureError(f"the sweep starts at {frequency[0]:.6g} Hz, above {LOW_HZ:g} Hz")
    return complex(values[0])


def single_pole(response, omega):
    # gain and time constant of g / (1 + s tau) through one complex point; a negative g keeps its sign
    tau = math.tan(-math.atan2(response.imag, response.real)) / omega
    return math.copysign(abs(response) * math.sqrt(1 + (omega * tau) ** 2), response.real), tau


def _lag(name, tau):
    if tau < 0:
        raise MeasureError(f"{name} leads ({tau * 1e9:.3g} ns), so it is not a lag")
    return tau


def core_parameters(frequency, admittance, fit_hz=FIT_HZ):
    """Rf, gm, copy gains and node parasitics from the node admittances of the held filter.

    admittance maps 'ff', 'zf', 'of', 'fz', 'zz', 'oo' (current into the circuit at the first node per volt on
    the second) to arrays over frequency.
    """
    omega = 2 * math.pi * fit_hz
    y = {key: at(frequency, values, fit_hz) for key, values in admittance.items()}
    y_low = {key: low(frequency, values) for key, values in admittance.items()}

    # at low frequency every conductance at f is taken as the f-stage's, since the terminals cannot tell apart
    # what the x terminal carries and what the transconductor's and ports' outputs leak
    total = y_low["ff"].real
    if total <= 0:
        raise MeasureError(f"conductance at f is {total:.4g} S, not positive")
    kz = y_low["zf"].real / total
    kzc = y_low["of"].real / total
    if kzc == 0:
        raise MeasureError("the zc copy carries nothing")

    # the sensed current is what the zc copy sees; the z copy sees the same one plus the capacitor from z to f
    sensed = y["of"] / kzc
    conductance, taux = single_pole(sensed, omega)
    czf = -(y["zf"] - kz * sensed).imag / omega
    rest_f = y["ff"] - sensed - 1j * omega * czf
    transfer = -(y["fz"] + 1j * omega * czf)
    gm, taug = single_pole(transfer, omega)
    if gm <= 0:
        raise MeasureError(f"transconductance {gm:.4g} S is not positive")
    rest_z = y["zz"] - 1j * omega * czf

    return {"rf": 1 / conductance, "taux": _lag("the sensed current", taux), "kz": kz, "kzc": kzc,
            "gm": gm, "taug": _lag("the transconductor", taug), "czf": czf,
            "cf": rest_f.imag / omega, "gf": rest_f.real, "cz": rest_z.imag / omega, "gz": rest_z.real,
            "cout": y["oo"].imag / omega, "gout": y["oo"].real}


def follower_parameters(frequency, voltage, pin, ports, fit_hz=FIT_HZ):
    """Input impedance and each port's gain and lag against the pin current.

    ports maps a parameter suffix ('1', '1x', '2', '3') to the port current of the function that uses it.
    """
    omega = 2 * math.pi * fit_hz
    if np.any(pin == 0):
        raise MeasureError("pin current is zero")
    impedance = at(frequency, voltage / pin, fit_hz)
    if impedance.real <= 0:
        raise MeasureError(f"input resistance {impedance.real:.4g} Ohm is not positive")
    parameters = {"rin": impedance.real, "lin": max(impedance.imag / omega, 0.0)}
    if impedance.imag < 0:
        raise MeasureError(f"input impedance is capacitive ({impedance.imag:.4g} Ohm at {fit_hz:g} Hz)")

    for suffix, current in ports.items():
        ratio = current / pin
        gain = low(frequency, ratio).real
        if gain <= 0:
            raise MeasureError(f"port {suffix} gain {gain:.4g} is not positive")
        _, tau = single_pole(at(frequency, ratio, fit_hz), omega)
        parameters[f"a{suffix}"] = gain
        parameters[f"tau{suffix}"] = _lag(f"port {suffix}", tau)
    return parameters


def levenberg_marquardt(residual, start, steps=200, tolerance=1e-12):
    x = np.array(start, dtype=float)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            h = 1e-7 * max(abs(x[k]), 1e-9)
            shifted = x.copy()
            shifted[k] += h
            jacobian[:, k] = (residual(shifted) - r) / h
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = x + step
            # a wild trial step can overflow under the callers' errstate, so it counts as a rejected step
            try:
                trial_r = residual(trial)
                trial_cost = float(trial_r @ trial_r) if np.all(np.isfinite(trial_r)) else math.inf
            except FloatingPointError:
                trial_cost = math.inf
            if trial_cost < cost:
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return x, cost
        improvement = cost - trial_cost
        x, r, cost = trial, trial_r, trial_cost
        if improvement <= tolerance * max(cost, 1e-300):
            break
    return x, cost


def pair_current(v, gm, vs, vo):
    return gm * vs * np.cosh(vo / vs) ** 2 / 2 * (np.tanh((v - vo) / vs) + np.tanh((v + vo) / vs))


def _centred(v, i, span):
    # the ramp's displacement current is a constant, so the curve is taken through its own zero
    order = np.argsort(v)
    v, i = v[order], i[order]
    if np.any(np.diff(v) <= 0):
        raise MeasureError("the sweep repeats a level")
    if v[0] > -span or v[-1] < span:
        raise MeasureError(f"the sweep {v[0]:.4g} to {v[-1]:.4g} V does not cover +-{span:g} V")
    inside = np.abs(v) <= span
    if inside.sum() < 8:
        raise MeasureError("too few points in the sweep")
    return v[inside], i[inside] - np.interp(0.0, v, i)


def fstage_harmonics(time, current, amplitude, periods, rf, kzc, taux, fit_hz=FIT_HZ):
    """vq, h2 and q2 of the f-stage from the zc copy's current under a sine of the given amplitude on f.

    The sensed current is vq sinh(v/vq)/rf + h2 v^2 + q2 d(v^2)/dt behind the lag taux, and the copy carries kzc
    of it. The sine is sin(wt) from the record's start.
    """
    samples = coherent_record(time, current, fit_hz, periods)
    phasors = np.fft.rfft(samples - samples.mean()) * 2 / len(samples)
    omega = 2 * math.pi * fit_hz
    second = phasors[2 * periods] * (1 + 2j * omega * taux) / kzc
    third = abs(phasors[3 * periods] * (1 + 3j * omega * taux) / kzc)
    if abs(phasors[periods]) == 0 or third == 0:
        raise MeasureError("the f-stage's record carries no fundamental or no third harmonic")

    # v^2 gives -a^2/2 at 2w, d(v^2)/dt gives -j a^2 w, and v^3 gives j a^3/4 at 3w
    even = -2 * second / amplitude ** 2
    vq = math.sqrt(amplitude ** 3 / (24 * rf * third))
    return {"vq": vq, "h2": even.real, "q2": even.imag / (2 * omega)}


def pair_shape(v, i, span=PAIR_SPAN_V):
    """vs and vo of the transconductor's doublet; the scale (gm) is taken from the ac run."""
    v, i = _centred(v, i, span)
    slope = np.polyfit(v[np.abs(v) <= span / 8], i[np.abs(v) <= span / 8], 1)[0]
    if slope <= 0:
        raise MeasureError("the transconductor's current does not rise with v(z)")
    scale = np.abs(i).max()

    def residual(x):
        gm, vs, vo = x
        if not (vs > 0 and vo >= 0):
            return np.full(len(v), np.inf)
        return (pair_current(v, gm, vs, vo) - i) / scale

    best = None
    for vo in (0.0, span / 8, span / 4):
        x, cost = levenberg_marquardt(residual, [slope, span / 3, vo])
        if best is None or cost < best[1]:
            best = (x, cost)
    x, cost = best
    if not np.isfinite(cost):
        raise MeasureError("the transconductor's curve cannot be fitted")
    return {"vs": x[1], "vo": abs(x[2]), "fit_rms": math.sqrt(cost / len(v))}


def nonnegative_least_squares(matrix, target, steps=100):
    # Lawson and Hanson's active-set method
    columns = matrix.shape[1]
    x = np.zeros(columns)
    free = np.zeros(columns, dtype=bool)
    for _ in range(steps):
        gradient = matrix.T @ (target - matrix @ x)
        candidates = ~free & (gradient > 1e-12 * np.abs(gradient).max(initial=1e-300))
        if not np.any(candidates):
            return x
        free[np.argmax(np.where(candidates, gradient, -np.inf))] = True
        while True:
            trial = np.zeros(columns)
            trial[free] = np.linalg.lstsq(matrix[:, free], target, rcond=None)[0]
            if np.all(trial[free] > 0):
                x = trial
                break
            blocked = free & (trial <= 0) & (x > trial)
            if not np.any(blocked):
                raise MeasureError("the noise fit does not settle")
            alpha = np.min(x[blocked] / (x[blocked] - trial[blocked]))
            x = x + alpha * (trial - x)
            free &= x > 1e-30
            x[~free] = 0
    raise MeasureError("the noise fit does not settle")


def noise_densities(groups, total, sources, units, members):
    """Densities of the model's noise sources that give each device group's share of the transistors' noise.

    groups maps a group to its power spectrum at the output (A^2/Hz), and members a group to the model sources
    that stand for it; a group with none is the bench's own, which the model carries itself. total is the model's
    output density (A/rtHz) with every source at its unit density, sources maps each source to its share of it.
    """
    shares = {name: sources[name] ** 2 for name in units}
    bench = total ** 2 - sum(shares.values())
    scale = dict.fromkeys(units, 0.0)
    for group, power in groups.items():
        names = members[group]
        if not names:
            continue
        if np.any(power <= 0):
            raise MeasureError(f"the {group} group's noise is not positive")
        weight = 1 / power
        matrix = np.array([shares[name] for name in names]).T * weight[:, None]
        for name, value in zip(names, nonnegative_least_squares(matrix, power * weight)):
            scale[name] += value
    fitted = np.sqrt(np.maximum(bench + sum(scale[name] * shares[name] for name in units), 0))
    transistors = np.sqrt(sum(groups.values()))
    error = float(np.sqrt(np.mean((fitted / transistors - 1) ** 2)))
    return {name: scale[name] * units[name] for name in units}, fitted, error


def read_noise_listing(path):
    """Frequency and every device's output noise density from an ngspice ascii raw file of a noise1 plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text()
    head, marker, values = text.partition("\nValues:\n")
    if not marker:
        raise MeasureError(f"{path}: no values")
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(\S*)$", head, re.MULTILINE))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count")
    names = re.findall(r"^\t\d+\t(\S+)\t", head.partition("\nVariables:\n")[2], re.MULTILINE)
    if len(names) != count or names[0] != "frequency":
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} expected, frequency first")
    try:
        table = np.array(values.split(), dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number")
    if table.size != points * (count + 1):
        raise MeasureError(f"{path}: {table.size} numbers, expected {points * (count + 1)}")
    table = table.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)):
        raise MeasureError(f"{path}: points out of order")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table[:, 1], dict(zip(names[1:], table[:, 2:].T))


DEVICE_TOTAL = re.compile(r"^onoise\.m\.(\S+)\.msky130_fd_pr__[a-z0-9_]+$|^onoise_r\.(\S+)$")
DEVICE_PART = re.compile(r"^onoise\.m\.\S+\.msky130_fd_pr__[a-z0-9_]+\.\w+$|^onoise_r\.\S+_(thermal|1overf)$")


def group_noise(spectra, groups):
    """Power spectra summed by device group; groups maps a name to a pattern that a device's path matches.

    Every device must fall in exactly one group, and the groups must add up to the listing's total.
    """
    summed = {name: 0.0 for name in groups}
    for vector, density in spectra.items():
        if vector in ("onoise_spectrum", "inoise_spectrum") or DEVICE_PART.match(vector):
            continue
        device = DEVICE_TOTAL.match(vector)
        if not device:
            raise MeasureError(f"noise vector {vector} is neither a device's total nor one of its parts")
        path = device.group(1) or device.group(2)
        found = [name for name, pattern in groups.items() if re.search(pattern, path)]
        if len(found) != 1:
            raise MeasureError(f"device {path} falls in {len(found)} noise groups")
        summed[found[0]] = summed[found[0]] + density ** 2
    if "onoise_spectrum" not in spectra:
        raise MeasureError("the listing has no onoise_spectrum")
    total = sum(summed.values())
    if np.any(np.abs(total / spectra["onoise_spectrum"] ** 2 - 1) > 0.01):
        raise MeasureError("the device groups do not add up to the total output noise")
    return summed
