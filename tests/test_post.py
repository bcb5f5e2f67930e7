import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rakiq_meas.post import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

INPUTS = {
    "functions": ("functions", ["ac_lp.txt", "ac_bp.txt", "ac_hp.txt", "ac_bs.txt", "ac_ap.txt"]),
    "span": ("span", ["ac_code1.txt", "ac_code31.txt"]),
    "bandpass": ("functions", ["ac_bp.txt"]),
    "thd": ("thd", ["tran_thd.txt", "params.txt"]),
    "dynamic_range": ("dynamic_range", ["noise.txt", "ac_bp.txt", "tran_amp_0.txt", "tran_amp_3.txt", "params.txt",
                                        "noise_devices.txt"]),
    "power": ("power", ["power.txt"]),
    "testmode": ("testmode", ["ac_bp.txt", "tran_test.txt", "params.txt"]),
    "testmode_samples": ("testmode", ["ac_bp.txt", "tran_test.txt", "params.txt"]),
    "testmode_counter": ("testmode_counter", ["tran_test.txt", "params.txt"]),
    "testmode_room": ("testmode_room", ["tran_room.txt", "params.txt"]),
    "loop": ("loop", ["loop_light.txt", "loop_heavy.txt", "params.txt"]),
    "notch": ("functions", ["ac_bp.txt", "ac_bs.txt"]),
}


def run(bench, directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = main([bench])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


def copy_case(name, tmp_path):
    target = tmp_path / name
    shutil.copytree(CASES / name, target)
    return target


def passes(bench, directory, monkeypatch, capsys):
    code, figures, err = run(bench, directory, monkeypatch, capsys)
    assert code == 0, err
    return figures


def fails(bench, directory, monkeypatch, capsys):
    code, figures, err = run(bench, directory, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert err.strip()
    return err


def swap_input_and_output(path):
    # values only: the header still names the output first
    lines = path.read_text().splitlines(keepends=True)
    swapped = []
    for line in lines:
        fields = line.split()
        if len(fields) == 7 and not line.startswith("#") and not fields[0].startswith("frequency"):
            line = " ".join([fields[0], fields[3], fields[4], fields[1], fields[2], fields[5], fields[6]]) + "\n"
        swapped.append(line)
    path.write_text("".join(swapped))


def divide_by_pin(path):
    # a deck that writes the pin current where the source current belongs
    lines = path.read_text().splitlines(keepends=True)
    moved = []
    for line in lines:
        fields = line.split()
        if len(fields) == 7 and not line.startswith("#") and not fields[0].startswith("frequency"):
            line = " ".join([fields[0], fields[1], fields[2], fields[5], fields[6], fields[5], fields[6]]) + "\n"
        moved.append(line)
    path.write_text("".join(moved))


# figures on the generated cases

MARGINS = ("lp_dc_db", "hp_low_db", "hp_high_db", "bs_depth_db", "bs_low_db", "bs_high_db", "ap_ripple_db")

def test_functions(monkeypatch, capsys):
    figures = passes("functions", CASES / "functions", monkeypatch, capsys)
    margins = {name: figures.pop(name) for name in MARGINS}
    assert figures == pytest.approx({"working": 5, "f0_hz": 1e5, "lp_pass": 1, "bp_pass": 1, "hp_pass": 1,
                                     "bs_pass": 1, "ap_pass": 1}, rel=1e-3)
    # the ideal biquad at f0/10 and 10 f0: |1 - 0.01| over |0.99 + 0.1j|, and 0.01 or 100 over the same
    stop = 20 * math.log10(0.01 / abs(0.99 + 0.1j))
    band = 20 * math.log10(0.99 / abs(0.99 + 0.1j))
    assert margins == pytest.approx(
        {"lp_dc_db": 20 * math.log10(1 / abs(1 - 1e-4 + 0.01j)), "hp_low_db": stop, "hp_high_db": stop + 40,
         "bs_depth_db": 29.956, "bs_low_db": band, "bs_high_db": band, "ap_ripple_db": 0}, abs=2e-3)


def test_bandpass(monkeypatch, capsys):
    figures = passes("bandpass", CASES / "functions", monkeypatch, capsys)
    assert figures["f0_hz"] == pytest.approx(1e5, rel=1e-3)
    assert figures["q"] == pytest.approx(1.0, rel=1e-2)
    assert figures["peak_db"] == pytest.approx(0.0, abs=0.01)


def test_span(monkeypatch, capsys):
    figures = passes("span", CASES / "span", monkeypatch, capsys)
    assert figures["f0_lowest_code_hz"] == pytest.approx(1e4, rel=1e-3)
    assert figures["f0_highest_code_hz"] == pytest.approx(3.1e5, rel=1e-3)


def test_thd(monkeypatch, capsys):
    figures = passes("thd", CASES / "thd", monkeypatch, capsys)
    assert figures == pytest.approx({"thd_pct": 2.23607}, rel=1e-4)


def test_dynamic_range(monkeypatch, capsys):
    figures = passes("dynamic_range", CASES / "dynamic_range", monkeypatch, capsys)
    noise = 1e-12 * math.sqrt(999e3)
    assert figures["noise_rms_a"] == pytest.approx(noise, rel=1e-4)
    assert figures["thd1_amp_a"] == pytest.approx(5e-7, rel=1e-3)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(5e-7 / math.sqrt(2) / noise), abs=0.02)


def test_power(monkeypatch, capsys):
    figures = passes("power", CASES / "power", monkeypatch, capsys)
    assert figures == pytest.approx({"power_uw": 12.96, "power_lp_uw": 10.98, "power_bp_uw": 11.34,
                                     "power_hp_uw": 12.96, "power_bs_uw": 12.42, "power_ap_uw": 12.6})


def test_testmode(monkeypatch, capsys):
    figures = passes("testmode", CASES / "testmode", monkeypatch, capsys)
    assert figures["f0_hz"] == pytest.approx(1e5, rel=1e-3)
    assert figures["osc_hz"] == pytest.approx(1 / 10.2e-6, rel=1e-5)
    assert figures["start_periods"] == pytest.approx(6.31, rel=2e-3)
    assert figures["freq_error_pct"] == pytest.approx(1.9608, abs=0.01)


def test_testmode_room(monkeypatch, capsys):
    figures = passes("testmode_room", CASES / "testmode_room", monkeypatch, capsys)
    assert figures["room_mv"] == pytest.approx(16.0, abs=0.05)
    assert figures["above_mv"] == pytest.approx(16.0, abs=0.05)
    assert figures["below_mv"] == pytest.approx(24.0, abs=0.05)
    assert figures["centre_mv"] == pytest.approx(-4.0, abs=0.05)
    assert figures["comp_rises"] == 10


def test_testmode_counter(monkeypatch, capsys):
    figures = passes("testmode_counter", CASES / "testmode_counter", monkeypatch, capsys)
    assert figures["code"] == 816
    assert figures["code_expected"] == pytest.approx(816, abs=1e-6)
    assert figures["count_error_counts"] == pytest.approx(0, abs=1e-6)
    assert figures["counter_hz"] == pytest.approx(1 / 10.2e-6, rel=1e-6)
    assert figures["done_us"] == pytest.approx(756.75)
    assert figures["done_delay_cycles"] == pytest.approx(2.5, abs=1e-6)
    assert figures["range"] == 0


# rises of the case after the counter's first sample at 10.3 us: the first at 15 us, five start-up periods, then
# 10.2 us
def case_rise(index):
    start = [13e-6, 12e-6, 11.5e-6, 11e-6, 10.6e-6]
    return 15e-6 + sum(start[:index]) + max(index - len(start), 0) * 10.2e-6


COUNTER_ENTRIES = {"sampling_s": "1.03e-05", "code": "816", "range": "0", "overflow": "0", "timeout": "0",
                   "done_s": "7.5675e-04"}


def write_counter(directory, **changes):
    entries = dict(COUNTER_ENTRIES)
    entries.update(changes)
    entries = {name: value for name, value in entries.items() if value is not None}
    (directory / "counter.txt").write_text("".join(f"{name} {value}\n" for name, value in entries.items()))


def test_case_rises():
    assert case_rise(64) == pytest.approx(674.9e-6)
    assert case_rise(72) == pytest.approx(756.5e-6)


@pytest.mark.parametrize("code, error", [("818", 2), ("408", -408)])
def test_counter_error_has_its_sign(monkeypatch, capsys, tmp_path, code, error):
    directory = copy_case("testmode_counter", tmp_path)
    write_counter(directory, code=code)
    figures = passes("testmode_counter", directory, monkeypatch, capsys)
    assert figures["count_error_counts"] == pytest.approx(error, abs=1e-6)


def test_counter_divided_clock(monkeypatch, capsys, tmp_path):
    # the first count ends at 674.9 + 409.6 us, the next rise (number 106) starts the divided count and rise 114
    # closes it
    directory = copy_case("testmode_counter", tmp_path)
    write_counter(directory, code="204", range="1", done_s=f"{case_rise(113) + 0.25e-6:.6e}")
    figures = passes("testmode_counter", directory, monkeypatch, capsys)
    assert figures["code_expected"] == pytest.approx(204, abs=1e-6)
    assert figures["counter_hz"] == pytest.approx(1 / 10.2e-6, rel=1e-6)


@pytest.mark.parametrize("changes", [{"done_s": "2.79e-04"}, {"done_s": "1e-04"}, {"code": "0"}, {"code": "x"},
                                     {"code": "816.5"}, {"timeout": "1"}, {"overflow": "1"}, {"range": "2"}])
def test_wrong_counter_fails(monkeypatch, capsys, tmp_path, changes):
    # late or early done, no code, an unknown code, timeout or overflow set, a garbled flag
    directory = copy_case("testmode_counter", tmp_path)
    write_counter(directory, **changes)
    fails("testmode_counter", directory, monkeypatch, capsys)


@pytest.mark.parametrize("rise, after_cycles", [(71, 2.5), (73, 2.5), (72, 0.5), (72, 4.5), (72, -1)])
def test_done_on_the_wrong_rise_fails(monkeypatch, capsys, tmp_path, rise, after_cycles):
    # a wait of 63 or 65 periods closes on rise 72 or 74 with a code that matches its own eight periods
    directory = copy_case("testmode_counter", tmp_path)
    write_counter(directory, done_s=f"{case_rise(rise) + after_cycles * 1e-7:.6e}")
    fails("testmode_counter", directory, monkeypatch, capsys)


@pytest.mark.parametrize("sampling_s", [None, "1.49e-05", "1.501e-05", "2e-05"])
def test_counter_first_sample_must_be_clear(monkeypatch, capsys, tmp_path, sampling_s):
    # missing, within three cycles of a rise on either side, or a rise later so that done closes rise 72
    directory = copy_case("testmode_counter", tmp_path)
    write_counter(directory, sampling_s=sampling_s)
    fails("testmode_counter", directory, monkeypatch, capsys)


def test_divided_count_on_the_wrong_rise_fails(monkeypatch, capsys, tmp_path):
    # a divided count closed eight rises after the 65th, as if the first count had not run
    directory = copy_case("testmode_counter", tmp_path)
    write_counter(directory, code="204", range="1", done_s=f"{case_rise(72) + 0.25e-6:.6e}")
    fails("testmode_counter", directory, monkeypatch, capsys)


def test_counter_needs_its_record(monkeypatch, capsys, tmp_path):
    directory = copy_case("testmode_counter", tmp_path)
    (directory / "counter.txt").unlink()
    fails("testmode_counter", directory, monkeypatch, capsys)


def test_testmode_quiet_reads_as_testmode(monkeypatch, capsys):
    figures = passes("testmode_quiet", CASES / "testmode", monkeypatch, capsys)
    assert figures["start_periods"] == pytest.approx(6.31, rel=2e-3)
    assert figures["osc_hz"] == pytest.approx(1 / 10.2e-6, rel=1e-5)


def test_loop(monkeypatch, capsys):
    figures = passes("loop", CASES / "loop", monkeypatch, capsys)
    assert figures["pm_heavy_deg"] == pytest.approx(45.057, abs=0.1)
    assert figures["pm_light_deg"] == pytest.approx(71.64, abs=0.1)
    assert figures["phase_margin_deg"] == figures["pm_heavy_deg"]


def test_notch(monkeypatch, capsys):
    figures = passes("notch", CASES / "functions", monkeypatch, capsys)
    assert figures["depth_db"] == pytest.approx(29.956, abs=0.02)


# errors that change the answer

def test_inverted_lowpass_is_counted_out(monkeypatch, capsys, tmp_path):
    directory = copy_case("functions", tmp_path)
    shutil.copy(CASES / "inverted_lp" / "ac_lp.txt", directory / "ac_lp.txt")
    code, figures, err = run("functions", directory, monkeypatch, capsys)
    assert code == 0
    assert figures["working"] == 4
    assert figures["lp_pass"] == 0
    assert "lp misses its template" in err


@pytest.mark.parametrize("name", ["ac_lp.txt", "ac_hp.txt", "ac_bs.txt", "ac_ap.txt"])
def test_swapped_columns_fail_the_function(monkeypatch, capsys, tmp_path, name):
    directory = copy_case("functions", tmp_path)
    swap_input_and_output(directory / name)
    figures = passes("functions", directory, monkeypatch, capsys)
    assert figures["working"] == 4
    assert figures[name[3:5] + "_pass"] == 0


def test_swapped_bandpass_columns_fail(monkeypatch, capsys, tmp_path):
    directory = copy_case("functions", tmp_path)
    swap_input_and_output(directory / "ac_bp.txt")
    assert "no band-pass peak" in fails("bandpass", directory, monkeypatch, capsys)


def test_swapped_bandpass_columns_count_no_function(monkeypatch, capsys, tmp_path):
    directory = copy_case("functions", tmp_path)
    swap_input_and_output(directory / "ac_bp.txt")
    code, figures, err = run("functions", directory, monkeypatch, capsys)
    assert code == 0
    assert figures["working"] == 0
    assert "no band-pass peak" in err


def test_pin_current_as_reference_moves_f0_and_q(monkeypatch, capsys, tmp_path):
    directory = copy_case("functions", tmp_path)
    figures = passes("bandpass", directory, monkeypatch, capsys)
    assert figures["f0_hz"] == pytest.approx(1e5, rel=2e-3)
    assert figures["q"] == pytest.approx(1.0, rel=1e-2)

    divide_by_pin(directory / "ac_bp.txt")
    figures = passes("bandpass", directory, monkeypatch, capsys)
    assert abs(figures["f0_hz"] / 1e5 - 1) > 0.01 or abs(figures["q"] - 1) > 0.03


def test_pin_current_as_reference_fails_the_highpass(monkeypatch, capsys, tmp_path):
    directory = copy_case("functions", tmp_path)
    divide_by_pin(directory / "ac_hp.txt")
    figures = passes("functions", directory, monkeypatch, capsys)
    assert figures["hp_pass"] == 0


def test_swapped_span_files_change_the_answer(monkeypatch, capsys, tmp_path):
    directory = tmp_path / "span"
    directory.mkdir()
    shutil.copy(CASES / "span" / "ac_code1.txt", directory / "ac_code31.txt")
    shutil.copy(CASES / "span" / "ac_code31.txt", directory / "ac_code1.txt")
    figures = passes("span", directory, monkeypatch, capsys)
    assert figures["f0_lowest_code_hz"] == pytest.approx(3.1e5, rel=1e-3)


def test_doubled_amplitudes_double_the_answer(monkeypatch, capsys, tmp_path):
    directory = copy_case("dynamic_range", tmp_path)
    params = directory / "params.txt"
    lines = [line.replace(line.split()[1], f"{2 * float(line.split()[1]):g}") if line.startswith("amp_") else line
             for line in params.read_text().splitlines()]
    params.write_text("\n".join(lines) + "\n")
    figures = passes("dynamic_range", directory, monkeypatch, capsys)
    assert figures["thd1_amp_a"] == pytest.approx(1e-6, rel=1e-3)
    assert figures["dr_db"] == pytest.approx(50.97 + 6.02, abs=0.03)


@pytest.mark.parametrize("order", ["cases light heavy", "cases heavy light"])
def test_loop_worst_in_both_orders(monkeypatch, capsys, tmp_path, order):
    directory = copy_case("loop", tmp_path)
    (directory / "params.txt").write_text(order + "\n")
    figures = passes("loop", directory, monkeypatch, capsys)
    assert figures["phase_margin_deg"] == pytest.approx(45.057, abs=0.1)


def test_loop_extra_case_is_printed_but_not_picked(monkeypatch, capsys, tmp_path):
    directory = copy_case("loop", tmp_path)
    (directory / "params.txt").write_text("cases light\nextra heavy\n")
    figures = passes("loop", directory, monkeypatch, capsys)
    assert figures["phase_margin_deg"] == pytest.approx(71.64, abs=0.1)
    assert figures["pm_heavy_deg"] == pytest.approx(45.057, abs=0.1)


@pytest.mark.parametrize("swap", [("lp", "hp"), ("hp", "lp")])
def test_power_worst_in_both_orders(monkeypatch, capsys, tmp_path, swap):
    directory = tmp_path / "power"
    directory.mkdir()
    currents = {"lp": "-6.1e-6", "bp": "-6.3e-6", "hp": "-6.2e-6", "bs": "-6.0e-6", "ap": "-5.9e-6"}
    currents[swap[0]] = "-8.0e-6"
    (directory / "power.txt").write_text("".join(f"{name} {current} 1.8\n" for name, current in currents.items()))
    figures = passes("power", directory, monkeypatch, capsys)
    assert figures["power_uw"] == pytest.approx(14.4)
    assert figures[f"power_{swap[0]}_uw"] == pytest.approx(14.4)


# inputs that must stop the script

@pytest.mark.parametrize("bench, name", [(bench, name) for bench, (_, names) in INPUTS.items() for name in names])
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "truncated", "nan"])
def test_damaged_input_fails(monkeypatch, capsys, tmp_path, bench, name, damage):
    directory = copy_case(INPUTS[bench][0], tmp_path)
    path = directory / name
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        lines = text.splitlines(keepends=True)
        if name == "params.txt":
            lines[-1] = lines[-1].split()[0] + "\n"
        else:
            middle = len(lines) // 2
            lines[middle] = lines[middle].replace("e", "E#", 1)
        path.write_text("".join(lines))
    elif damage == "truncated":
        # a cut inside the last number still parses as a number, as 1.732 does
        path.write_text(text[:text.rindex("e", 0, len(text) // 2) - 4])
    else:
        lines = text.splitlines()
        fields = lines[-1].split()
        fields[-1] = "nan"
        path.write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")
    fails(bench, directory, monkeypatch, capsys)


@pytest.mark.parametrize("bench, text", [
    ("thd", "tone_hz 1e4\nperiods 4\n"),
    ("thd", "tone_hz 2e4\nperiods 5\n"),
    ("thd", "tone_hz 1e4\n"),
    ("testmode", "vdd 1.8\n"),
    ("testmode", "vdd 4.0\nt0 1e-05\n"),
    ("loop", "cases light heavy light\n"),
    ("loop", "cases light Heavy-1\n"),
    ("loop", "cases light other\n"),
    ("dynamic_range", "tone_hz 1e5\nperiods 4\namp_0 1e-7\namp_1 2e-7\namp_2 4e-7\n"),
    ("dynamic_range", "tone_hz 1e5\nperiods 4\namp_0 1e-7\namp_1 2e-7\namp_2 4e-7\namp_3 8e-7\namp_5 1e-6\n"),
    ("dynamic_range", "tone_hz 1e5\nperiods 4\namp_0 1e-7\namp_1 2e-7\namp_2 4e-7\namp_3 -8e-7\n"),
])
def test_wrong_params_fail(monkeypatch, capsys, tmp_path, bench, text):
    directory = copy_case(INPUTS[bench][0], tmp_path)
    (directory / "params.txt").write_text(text)
    fails(bench, directory, monkeypatch, capsys)


@pytest.mark.parametrize("text", [
    "lp -6e-6 1.8\nbp -6e-6 1.8\nhp -6e-6 1.8\nbs -6e-6 1.8\n",
    "lp -6e-6 1.8\nbp -6e-6 1.8\nhp -6e-6 1.8\nbs -6e-6 1.8\nap -6e-6 1.8\nap -7e-6 1.8\n",
    "lp -6e-6 1.8\nbp -6e-6 1.8\nhp -6e-6 1.8\nbs -6e-6 1.8\nxx -6e-6 1.8\n",
    "lp -6e-6 1.8\nbp 0 1.8\nhp -6e-6 1.8\nbs -6e-6 1.8\nap -6e-6 1.8\n",
    "lp -6e-6 1.8\nbp -6e-6\nhp -6e-6 1.8\nbs -6e-6 1.8\nap -6e-6 1.8\n",
    "iavg = -6e-6\n",
])
def test_wrong_power_rows_fail(monkeypatch, capsys, tmp_path, text):
    (tmp_path / "power.txt").write_text(text)
    fails("power", tmp_path, monkeypatch, capsys)


def test_extra_amplitude_file_fails(monkeypatch, capsys, tmp_path):
    directory = copy_case("dynamic_range", tmp_path)
    shutil.copy(directory / "tran_amp_3.txt", directory / "tran_amp_4.txt")
    fails("dynamic_range", directory, monkeypatch, capsys)


def test_amplitudes_without_crossing_fail(monkeypatch, capsys, tmp_path):
    directory = copy_case("dynamic_range", tmp_path)
    (directory / "tran_amp_3.txt").unlink()
    params = directory / "params.txt"
    params.write_text("".join(line + "\n" for line in params.read_text().splitlines() if not line.startswith("amp_3")))
    assert "does not cross" in fails("dynamic_range", directory, monkeypatch, capsys)


def test_usage(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["nonsense"]) == 2
    assert main([]) == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    assert main(["thd"]) == 2
    assert capsys.readouterr().out == ""


# the entry point as signoff starts it

def test_entry_point_prints_only_figures():
    result = subprocess.run([sys.executable, "-m", "rakiq_meas.post", "thd"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(CASES / "thd"), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert result.stdout == "thd_pct = 2.23607\n"


def test_entry_point_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rakiq_meas.post", "bandpass"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ac_bp.txt: missing" in result.stderr


def test_band_pass_with_no_peak_counts_no_function(monkeypatch, capsys, tmp_path):
    directory = copy_case("functions", tmp_path)
    shutil.copy(directory / "ac_lp.txt", directory / "ac_bp.txt")
    code, figures, err = run("functions", directory, monkeypatch, capsys)
    assert code == 0
    assert figures["working"] == 0
    assert figures["bp_pass"] == 0
    assert "bp misses its template" in err
