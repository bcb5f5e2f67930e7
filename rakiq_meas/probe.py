import re
import subprocess
import sys
from pathlib import Path

from rakiq_meas.data import MeasureError
from rakiq_meas.post import command_environment, loop, print_figures

CELL = "rakiq_ccfta"
PROBED = "rakiq_ccfta_probe"
NET = "tsp"
DRIVE = "tsp_drive"


def _joined_lines(text):
    # ngspice continuation lines start with '+'
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_sensor_net(netlist, cell=CELL, net=NET, drive=DRIVE, probed=PROBED):
    # the devices whose drain or source sits on the net move to the drive side, so a probe can be placed
    # between the drivers and the gates they drive. the probed copy gets the drive side as an extra port
    lines = _joined_lines(netlist)
    header = re.compile(rf"\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE)
    starts = [k for k, line in enumerate(lines) if header.match(line.strip())]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} definitions of {cell} in the netlist")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if lines[k].strip().lower().startswith(".ends")]
    if not ends:
        raise MeasureError(f"{cell} has no .ends")
    end = ends[0]

    ports = lines[start].split()[2:]
    if net not in ports:
        raise MeasureError(f"{net} is not a port of {cell}")
    body, moved = [], 0
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "x" and len(tokens) > 5 and "fet" in tokens[5].lower():
            for terminal in (1, 3):
                if tokens[terminal] == net:
                    tokens[terminal] = drive
                    moved += 1
            line = " ".join(tokens)
        body.append(line)
    if moved == 0:
        raise MeasureError(f"no transistor of {cell} has a drain or source on {net}")
    text = "\n".join([f".subckt {probed} {' '.join(ports)} {drive}"] + body + [f".ends {probed}"]) + "\n"
    return text, moved


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m rakiq_meas.probe DECK", file=sys.stderr)
        return 2
    environment = command_environment("probe")
    if environment is None:
        return 2
    directory, header, netlist = environment
    deck = Path(argv[0]).read_text().splitlines()

    try:
        probed, moved = split_sensor_net(netlist)
    except MeasureError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    print(f"probe: {moved} terminals moved from {NET} to {DRIVE}", file=sys.stderr)

    # title line, corner header, the cell and its probed copy, then the bench
    run = directory / "run.sp"
    run.write_text("\n".join([deck[0], header, netlist, probed] + deck[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(run)], cwd=directory, capture_output=True, text=True)
    (directory / "ngspice.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE)
    if failed:
        print(f"probe: ngspice failed, see {directory / 'ngspice.log'}", file=sys.stderr)
        return 1

    return print_figures("probe", loop, directory)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
