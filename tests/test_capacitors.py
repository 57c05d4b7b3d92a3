import math

import pytest

from sustrim.capacitors import MimModel, evaluate, net_values, read_array, read_mim_model, spice_number

ARRAY = """* two steps
.subckt cdac_array top bot0 bot1 VSS
xc0 top bot0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc1 top bot0 sky130_fd_pr__cap_mim_m3_1
+ w=1.5 l=1.5
xc2 bot0 top sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xc3 top bot1 sky130_fd_pr__cap_mim_m3_1 w=3 l=1.5
cw_top top VSS 0.45p
cw_bot0 bot0 VSS 1.2f
.ends cdac_array
"""

MODELS = """.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1
+ w=1 l=1
+
.param  wc = {w+sw_cap_mim_dw*1e6}
+ lc = {l+sw_cap_mim_dw*1e6}
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}
c1 c0  c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
"""
GLOBAL = """.param
+ sw_mm_vth0 = 3.356e-03 ;  Nmos VT
+ sw_mm_tox = {3.443e-03*sw_tox_lv_nom} ;  defined elsewhere
+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor
"""
CORNER = """.param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""


def header(tmp_path, models=MODELS, global_text=GLOBAL, corner=CORNER, factor="1"):
    names = {"parameters_cap_high.spice": corner, "models_global.spice": global_text,
             "models_capacitors.spice": models}
    for name, text in names.items():
        (tmp_path / name).write_text(text)
    lines = [f".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor={factor}",
             ".param process_mc_factor=1\n.param mismatch_factor=1"]
    lines += [f".include {tmp_path / name}" for name in names]
    path = tmp_path / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_unit_of_the_kit():
    capacitance, sigma = MimModel(2e-15, 0.15, 0.0047).unit(1.5, 1.5)
    assert capacitance == pytest.approx(5.445e-15, rel=1e-9)
    assert sigma == pytest.approx(0.0047 / 1.65, rel=1e-9)


def test_numbers_with_suffixes():
    assert spice_number("0.45p") == pytest.approx(0.45e-12)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3.3e-3") == pytest.approx(3.3e-3)
    with pytest.raises(ValueError):
        spice_number("p12")


def test_the_array_by_net():
    array = read_array(ARRAY)
    assert array.top == "top" and array.ground == "vss"
    assert array.units == {"bot0": [(1.5, 1.5)] * 3, "bot1": [(3.0, 1.5)]}
    assert array.top_wire == pytest.approx(0.45e-12)
    assert array.bottom_wires == {"bot0": pytest.approx(1.2e-15), "bot1": 0.0}


def test_net_values_add_units_and_their_variances():
    model = MimModel(2e-15, 0.0, 0.01)
    values = net_values(read_array(ARRAY), model)
    assert values["bot0"][0] == pytest.approx(3 * 4.5e-15)
    assert values["bot0"][1] == pytest.approx(math.sqrt(3) * 4.5e-15 * 0.01 / 1.5)
    assert values["bot1"][0] == pytest.approx(9e-15)
    assert values["bot1"][1] == pytest.approx(9e-15 * 0.01 / math.sqrt(4.5))


def test_one_unit_size_and_the_counts():
    array = read_array(ARRAY.replace("w=3 l=1.5", "w=1.5 l=1.5"))
    assert array.unit_size() == (1.5, 1.5)
    assert array.unit_counts() == [3, 1]
    with pytest.raises(ValueError):
        read_array(ARRAY).unit_size()


@pytest.mark.parametrize("change", [
    ("w=3 l=1.5", "w=3 l=1.5 m=2"),
    ("xc3 top bot1", "xc3 bot0 bot1"),
    ("cw_bot0 bot0 VSS 1.2f", "rw_bot0 bot0 VSS 10"),
    ("cw_bot0 bot0 VSS", "cw_bot0 bot0 top"),
    (".subckt cdac_array", ".subckt other_array"),
    ("xc3 top bot1 sky130_fd_pr__cap_mim_m3_1 w=3 l=1.5", ""),
    (".ends cdac_array", ""),
])
def test_a_garbled_array_fails(change):
    with pytest.raises(ValueError):
        read_array(ARRAY.replace(*change))


def test_the_kit_model_at_a_high_corner(tmp_path):
    model = read_mim_model(header(tmp_path))
    assert model.area == pytest.approx(2.23e-15)
    assert model.bias_um == pytest.approx(0.245)
    assert model.mismatch_um == pytest.approx(0.0047)


def test_the_mismatch_factor_scales_the_term(tmp_path):
    path = header(tmp_path)
    path.write_text(path.read_text().replace("mismatch_factor=1", "mismatch_factor=2"))
    assert read_mim_model(path).mismatch_um == pytest.approx(0.0094)


def test_a_missing_mismatch_term_fails(tmp_path):
    with pytest.raises(ValueError, match="sw_mm_cmim"):
        read_mim_model(header(tmp_path, global_text=GLOBAL.replace("sw_mm_cmim", "sw_mm_cvpp")))


def test_a_mismatch_term_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(ValueError, match="sw_mm_cmim"):
        read_mim_model(header(tmp_path, global_text=GLOBAL.replace("4.700e-03", "{4.7e-3*nokit_scale}")))


def test_a_model_written_otherwise_fails(tmp_path):
    with pytest.raises(ValueError, match="mismatch"):
        read_mim_model(header(tmp_path, models=MODELS.replace("sqrt(wc*lc*mult)", "(wc*lc*mult)")))


def test_a_header_without_the_model_fails(tmp_path):
    with pytest.raises(ValueError, match="defines"):
        read_mim_model(header(tmp_path, models="* empty\n"))


def test_a_missing_include_fails(tmp_path):
    path = header(tmp_path)
    (tmp_path / "models_global.spice").unlink()
    with pytest.raises(ValueError, match="missing"):
        read_mim_model(path)


def test_expressions():
    assert evaluate("{2e-15+corner_factor*-2.2e-16} + a*GAUSS(0,1,1)", {"corner_factor": 1.0, "a": 1.0}) == \
        pytest.approx(1.78e-15)
    with pytest.raises(ValueError):
        evaluate("__import__('os')", {})
    with pytest.raises(ValueError):
        evaluate("x*2", {})
