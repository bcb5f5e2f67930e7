import math

import pytest

from rakiq_meas import q_budget
from rakiq_meas.data import MeasureError

RATIOS = {"ib1": 0.65e-6, "ib2": 0.70e-6, "c1": 60e-12, "c2": 15e-12}


def ideal_q(card):
    return 0.5 * math.sqrt((card["ib2"] / card["ib1"]) * (card["c1"] / card["c2"]))


def evaluate_ideal(cards):
    return [ideal_q(card) for card in cards]


def test_sensitivity_of_ideal_q_to_each_ratio():
    base, result = q_budget.sensitivities(evaluate_ideal, RATIOS, names=("ib1", "ib2", "c1", "c2"))
    assert base == pytest.approx(0.5 * math.sqrt(0.70 / 0.65 * 4), rel=1e-12)
    assert result == pytest.approx({"ib1": -0.5, "ib2": 0.5, "c1": 0.5, "c2": -0.5}, abs=1e-9)


def test_sensitivity_catches_a_factor_of_two():
    # Q = 0.5 (Ib2/Ib1)(C1/C2) without the root reads 1, twice the biquad's 0.5
    _, result = q_budget.sensitivities(lambda cards: [ideal_q(card) ** 2 for card in cards], RATIOS,
                                       names=("ib2",))
    assert result["ib2"] == pytest.approx(1.0, abs=1e-9)
    assert abs(result["ib2"] - 0.5) > 0.4


def test_sensitivity_of_a_missing_parameter_fails():
    with pytest.raises(MeasureError):
        q_budget.sensitivities(evaluate_ideal, RATIOS, names=("gm",))


def test_systematic_terms_add_up_for_separable_groups():
    corner = dict(RATIOS, ib2=RATIOS["ib2"] * 1.1, c1=RATIOS["c1"] * 1.2)
    groups = (("bias", ("ib1", "ib2")), ("capacitors", ("c1", "c2")))
    base, result = q_budget.systematic_terms(evaluate_ideal, RATIOS, {"hot": corner}, groups)
    terms = dict(result["hot"]["terms"])
    assert terms["bias"] == pytest.approx(math.sqrt(1.1) - 1, rel=1e-9)
    assert terms["capacitors"] == pytest.approx(math.sqrt(1.2) - 1, rel=1e-9)
    assert result["hot"]["together"] == pytest.approx(math.sqrt(1.1 * 1.2) - 1, rel=1e-9)


DEVICES = {"cell.xa": ("sky130_fd_pr__nfet_01v8_lvt", 30.0, 5.0),
           "cell.xb": ("sky130_fd_pr__nfet_01v8_lvt", 30.0, 5.0),
           "cell.xc": ("sky130_fd_pr__nfet_01v8_lvt", 15.0, 5.0),
           "cell.xp": ("sky130_fd_pr__pfet_01v8", 15.0, 5.0)}
COEFFICIENTS = {"sky130_fd_pr__nfet_01v8_lvt": 5.456e-3, "sky130_fd_pr__pfet_01v8": 5.856e-3}
SCALES = {"current": 30.0, "pair": 8.0, "mim": 1.0}


def test_mismatch_of_a_copy_pair_known_answer():
    term = (("copy", "xa to xb", (("kz", 0.5, "current", ["cell.xa"]), ("kz", -0.5, "current", ["cell.xb"]))),)
    (label, _, three_sigma), = q_budget.mismatch_terms({"kz": 0.5}, DEVICES, COEFFICIENTS, SCALES, term)
    # half the copy's error reaches kz, and Q takes half of kz
    expected = 3 * 0.5 * 0.5 * 30.0 * 5.456e-3 * math.sqrt(2 / 150)
    assert three_sigma == pytest.approx(expected, rel=1e-9)


def test_mismatch_of_a_parallel_group_uses_its_whole_area():
    sigma, model = q_budget.group_sigma(DEVICES, COEFFICIENTS, ["cell.xa", "cell.xb"])
    assert sigma == pytest.approx(5.456e-3 / math.sqrt(300), rel=1e-9)
    assert model == "sky130_fd_pr__nfet_01v8_lvt"


def test_shared_device_weights_add_before_the_root():
    # the same device entered twice with opposite signs cancels; a root sum of the two would not
    term = (("shared", "xc", (("gm", 1.0, "current", ["cell.xc"]), ("gm", -1.0, "current", ["cell.xc"]))),)
    (_, _, three_sigma), = q_budget.mismatch_terms({"gm": 0.7}, DEVICES, COEFFICIENTS, SCALES, term)
    assert three_sigma == 0


def test_missing_device_or_mixed_group_fails():
    with pytest.raises(MeasureError):
        q_budget.group_sigma(DEVICES, COEFFICIENTS, ["cell.xmissing"])
    with pytest.raises(MeasureError):
        q_budget.group_sigma(DEVICES, COEFFICIENTS, ["cell.xa", "cell.xp"])


def test_card_reading_and_missing_inputs(tmp_path):
    card = tmp_path / "card.spice"
    names = [name for _, group in q_budget.GROUPS for name in group]
    card.write_text(".model rakiq_corner rakiq\n" + "".join(f"+ {name}=1.5e-3\n" for name in names) +
                    "+ noise_pin=1e-24\n.model rakiq_unit rakiq\n+ rf=9\n")
    parameters = q_budget.read_card(card)
    assert parameters["rf"] == 1.5e-3 and parameters["noise_pin"] == 1e-24
    q_budget.check_groups(parameters)

    del parameters["czf"]
    with pytest.raises(MeasureError):
        q_budget.check_groups(parameters)
    with pytest.raises(MeasureError):
        q_budget.check_groups(dict(parameters, czf=1.0, stray=2.0))
    with pytest.raises(MeasureError):
        q_budget.read_card(tmp_path / "none.spice")
    card.write_text(".model rakiq_corner rakiq\n+ rf=abc\n")
    with pytest.raises(MeasureError):
        q_budget.read_card(card)


def test_devices_and_kit_coefficients_are_read(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\nxm1 a b b b sky130_fd_pr__pfet_01v8 w=15 l=5 ad=1 $ sensor\n"
                       "xc1 a b sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3\n.ends\n")
    devices = q_budget.read_devices([netlist])
    assert devices["cell.xm1"] == ("sky130_fd_pr__pfet_01v8", 15.0, 5.0)
    assert devices["cell.xc1"] == ("sky130_fd_pr__cap_mim_m3_1", 43.3, 43.3)

    kit = tmp_path / "globals.spice"
    kit.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n+ sw_mm_cmim = 4.700e-03\n")
    coefficients = q_budget.read_kit_coefficients(kit)
    assert coefficients["sky130_fd_pr__pfet_01v8"] == 5.856e-3
    assert coefficients[q_budget.MIM] == 4.7e-3
    kit.write_text(".param\n")
    with pytest.raises(MeasureError):
        q_budget.read_kit_coefficients(kit)


def test_samples_need_every_q(tmp_path):
    for k, q in enumerate((1.01, 1.03, 0.99), 1):
        folder = tmp_path / f"tt_sample_{k}"
        folder.mkdir()
        (folder / "post.log").write_text(f"f0_hz = 98000\nq = {q}\npeak_db = 0.9\n")
    assert list(q_budget.read_samples(tmp_path)) == [1.01, 1.03, 0.99]
    (tmp_path / "tt_sample_2" / "post.log").write_text("f0_hz = 98000\n")
    with pytest.raises(MeasureError):
        q_budget.read_samples(tmp_path)
