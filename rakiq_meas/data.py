import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def _content_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})")
    if text.strip() and not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, the last line has no end")

    # leading '#' lines let generated test inputs name their generator; ngspice never writes them
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    while lines and lines[0][1][0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path}: empty")
    return path, lines


def _number(path, number, token):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}:{number}: '{token}' is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: '{token}' is not finite")
    return value


def read_named_table(path, width):
    path, lines = _content_lines(path)

    header_number, header = lines[0]
    if len(header) != width:
        raise MeasureError(f"{path}: header has {len(header)} columns, expected {width}")
    for token in header:
        try:
            float(token)
        except ValueError:
            continue
        raise MeasureError(f"{path}:{header_number}: header line is missing")

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        rows.append([_number(path, number, token) for token in tokens])
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows of data, too few")

    table = np.array(rows)
    x = table[:, 0]
    if np.any(np.diff(x) <= 0):
        step = int(np.argmax(np.diff(x) <= 0))
        raise MeasureError(f"{path}: axis does not increase after {x[step]:.6g}")
    return header, x, [table[:, k] for k in range(1, width)]


def read_table(path, width):
    _, x, columns = read_named_table(path, width)
    return x, columns


# an ac record holds the output, the source's Norton current and the pin current, each as real and imaginary
# columns, in this order and under these meter names
CURRENTS = (("output", "i(vout"), ("source", "i(vnorton"), ("pin", "i(vin"))


def read_currents(path):
    header, frequency, columns = read_named_table(path, 1 + 2 * len(CURRENTS))
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive")
    currents = {}
    for k, (role, meter) in enumerate(CURRENTS):
        names = header[1 + 2 * k:3 + 2 * k]
        if not all(name.lower().startswith(meter) for name in names):
            raise MeasureError(f"{path}: columns {2 + 2 * k} and {3 + 2 * k} must be the {role} current "
                               f"{meter}...), found {' '.join(names)}")
        currents[role] = columns[2 * k] + 1j * columns[2 * k + 1]
    return frequency, currents


def read_response(path):
    # transfer figures are referred to the source's Norton current; the pin current has already lost the share
    # that the source capacitance takes
    frequency, currents = read_currents(path)
    if np.any(currents["source"] == 0):
        raise MeasureError(f"{path}: source current is zero")
    response = currents["output"] / currents["source"]
    if np.any(response == 0):
        raise MeasureError(f"{path}: output current is zero")
    return frequency, response


def read_loop(path):
    frequency, (real, imaginary) = read_table(path, 3)
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive")
    return frequency, real + 1j * imaginary


class Params:
    def __init__(self, path, entries):
        self.path = path
        self.entries = entries

    def __contains__(self, name):
        return name in self.entries

    def words(self, name):
        if name not in self.entries:
            raise MeasureError(f"{self.path}: '{name}' is missing")
        return self.entries[name][1]

    def number(self, name):
        words = self.words(name)
        if len(words) != 1:
            raise MeasureError(f"{self.path}: '{name}' needs exactly one value")
        return _number(self.path, self.entries[name][0], words[0])

    def positive(self, name):
        value = self.number(name)
        if value <= 0:
            raise MeasureError(f"{self.path}: '{name}' must be positive, got {value:g}")
        return value

    def whole(self, name):
        value = self.number(name)
        if value != round(value):
            raise MeasureError(f"{self.path}: '{name}' must be a whole number, got {value:g}")
        return int(round(value))


def read_params(path):
    path, lines = _content_lines(path)
    params = {}
    for number, tokens in lines:
        if len(tokens) < 2:
            raise MeasureError(f"{path}:{number}: expected a name and a value")
        name = tokens[0]
        if name in params:
            raise MeasureError(f"{path}:{number}: '{name}' given twice")
        params[name] = (number, tokens[1:])
    return Params(path, params)


def read_rows(path, width):
    path, lines = _content_lines(path)
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} fields, expected {width}")
        rows.append((tokens[0], [_number(path, number, token) for token in tokens[1:]]))
    return rows
