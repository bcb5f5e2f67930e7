import re
from pathlib import Path

from rakiq_meas.data import MeasureError

TIMESCALES = {"1 ps": 1e-12, "1 ns": 1e-9, "1 fs": 1e-15}


def read_vcd(path):
    # scalar wires only: the name's final value and the times at which it changed, in seconds
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text()
    timescale = re.search(r"\$timescale\s+(.*?)\s*\$end", text, re.S)
    if not timescale or timescale.group(1) not in TIMESCALES:
        raise MeasureError(f"{path}: no timescale of {', '.join(TIMESCALES)}")
    unit = TIMESCALES[timescale.group(1)]
    names = {}
    for width, code, name in re.findall(r"\$var\s+wire\s+(\d+)\s+(\S+)\s+(\S+)\s+\$end", text):
        if width != "1":
            raise MeasureError(f"{path}: {name} is {width} bits wide")
        names[code] = name
    if not names:
        raise MeasureError(f"{path}: no wires")
    body = text.split("$enddefinitions $end", 1)
    if len(body) != 2:
        raise MeasureError(f"{path}: no end of definitions")

    values = {name: None for name in names.values()}
    changes = {name: [] for name in names.values()}
    time = 0.0
    for token in body[1].split():
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            try:
                time = int(token[1:]) * unit
            except ValueError:
                raise MeasureError(f"{path}: bad time {token}") from None
            continue
        value, code = token[0], token[1:]
        if value not in "01xz" or code not in names:
            raise MeasureError(f"{path}: unreadable change {token}")
        name = names[code]
        if values[name] is not None and values[name] != value:
            changes[name].append((time, value))
        values[name] = value
    unset = [name for name, value in values.items() if value is None]
    if unset:
        raise MeasureError(f"{path}: no value for {', '.join(unset)}")
    return values, changes
