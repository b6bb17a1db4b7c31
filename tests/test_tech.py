# ======================================================================
# test_tech.py  Layers, rules and stack read from the kit
# ======================================================================

import re

import pytest

from russet import tech
from russet.tech import KitError


# kit and files

def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        tech.Technology("nokit")


def test_missing_kit_file_is_an_error(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(KitError, match="not found"):
        tech.Technology("ihp-sg13g2", pdk_root=str(tmp_path))


def test_missing_kit_folder_is_an_error(tmp_path):
    with pytest.raises(KitError, match="kit folder"):
        tech.Technology("ihp-sg13g2", pdk_root=str(tmp_path))


# garbled inputs

def test_garbled_rule_row_is_an_error():
    text = "|Rule |Description |Value|\n|M1.a |width |0.16|\n|M1.b |space\n"
    with pytest.raises(KitError, match=":3:"):
        tech.parse_rules(text, "rules")


def test_rule_text_outside_a_table_is_an_error():
    with pytest.raises(KitError, match="not a table row"):
        tech.parse_rules("|M1.a |width |0.16|\nM1.b 0.18\n", "rules")


def test_garbled_stack_line_is_an_error():
    text = "CONDUCTOR Metal1 {THICKNESS=0.42 WMIN=0.16 SMIN=0.18 RPSQ=0.110 }\nCONDUCTOR Metal2 {THICKNESS=0.49\n"
    with pytest.raises(KitError, match=":2: unreadable line"):
        tech.parse_stack(text, "stack")


def test_stack_value_that_is_no_number_is_an_error():
    text = "CONDUCTOR Metal1 {THICKNESS=0.42 WMIN=0.16 SMIN=0.18 RPSQ=abc }\n"
    with pytest.raises(KitError, match="RPSQ='abc' is no number"):
        tech.parse_stack(text, "stack")


def test_stack_field_missing_is_an_error():
    with pytest.raises(KitError, match="RPSQ missing"):
        tech.parse_stack("CONDUCTOR Metal1 {THICKNESS=0.42 WMIN=0.16 SMIN=0.18 }\n", "stack")


def test_garbled_layer_source_is_an_error():
    text = "<layer-properties><properties><name>Activ.drawing</name><source>1-0</source></properties></layer-properties>"
    with pytest.raises(KitError, match="not LAYER/DATATYPE"):
        tech.parse_layers(text, "layers")


def test_layer_table_that_is_no_xml_is_an_error():
    with pytest.raises(KitError, match="not readable as XML"):
        tech.parse_layers("<layer-properties><properties>", "layers")


def test_missing_temperature_coefficient_is_an_error():
    with pytest.raises(KitError, match="TC1RSMET2"):
        tech.parse_temperature_coefficients("TC1RSMET1 ppm/K 3400\n", "spec")


def test_unknown_layer_and_rule_are_errors(technology):
    with pytest.raises(KitError):
        technology.layer("NoSuchLayer")
    with pytest.raises(KitError):
        technology.rule("M9.z")
    with pytest.raises(KitError, match="no numeric value"):
        technology.rule("GFil.i")


# values against a second document of the kit

def test_metal_layers_agree_with_the_stream_map(technology, kit_folder):
    text = (kit_folder / "libs.tech/klayout/tech/sg13g2.map").read_text()
    for name in ("Metal1", "Metal2", "TopMetal1", "TopMetal2"):
        match = re.search(rf"^{name}\s+NET\S*\s+(\d+)\s+(\d+)", text, re.M)
        assert match, name
        assert technology.layer(name) == (int(match.group(1)), int(match.group(2)))
    assert technology.layer("Activ") == (1, 0)


def test_rule_values_agree_with_the_layout_rules(technology, kit_folder):
    text = tech.pdf_text(kit_folder / "libs.doc/doc/SG13G2_os_layout_rules.pdf")
    for name in ("M1.b", "Gat.a1", "TM2.a"):
        match = re.search(rf"^\s*{re.escape(name)}\s+Min\..*?(\d+\.\d+|\d+)\s*$", text, re.M)
        assert match, name
        assert technology.rule(name) == pytest.approx(float(match.group(1)))


def test_top_metal_sheet_resistance_agrees_with_the_process_specification(technology, kit_folder):
    text = tech.pdf_text(kit_folder / "libs.doc/doc/SG13G2_os_process_spec.pdf")
    for name, layer in (("RSTM2", "TopMetal2"), ("RSTM1", "TopMetal1"), ("RSMET1", "Metal1")):
        match = re.search(rf"\b{name}\s+m\S*\s+[\d.]+\s+([\d.]+)", text)
        assert match, name
        assert technology.conductor(layer).sheet_ohm == pytest.approx(float(match.group(1)) * 1e-3)


# temperature coefficients

def test_every_metal_has_its_temperature_coefficient(technology):
    expected = {"Metal1": 3400, "Metal2": 3500, "Metal5": 3500, "TopMetal1": 3700, "TopMetal2": 3800}
    for layer, ppm in expected.items():
        assert technology.conductor(layer).tc1_per_k == pytest.approx(ppm * 1e-6)


def test_resistance_at_125_c_is_one_plus_98_tc1(technology):
    for layer in tech.TC_NAMES:
        conductor = technology.conductor(layer)
        ratio = conductor.sheet_at(125) / conductor.sheet_at(27)
        assert ratio == pytest.approx(1 + 98 * conductor.tc1_per_k, rel=0.01)
        assert conductor.sheet_at(-40) < conductor.sheet_ohm < conductor.sheet_at(125)


def test_oxide_below_the_top_metals():
    stack = tech.load().stack
    height, permittivity = stack.below("TopMetal2")
    assert height == pytest.approx(11.63)
    assert permittivity == pytest.approx(11.63 / (10.79 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85))
    assert stack.below("TopMetal1")[0] == pytest.approx(6.83)


def test_oxide_below_refuses_an_unknown_layer_and_a_bottom_conductor():
    stack = tech.parse_stack("DIELECTRIC ox {THICKNESS=1.0 ER=4.0 }\n"
                             "CONDUCTOR Metal1 {THICKNESS=0.42 WMIN=0.16 SMIN=0.18 RPSQ=0.11 }\n", "stack")
    with pytest.raises(tech.KitError):
        stack.below("Metal1")
    with pytest.raises(tech.KitError):
        stack.below("Metal9")


# gate poly, line width deltas and the contact on GatPoly

def test_gate_poly_takes_the_coefficients_of_rsil(technology):
    poly = technology.conductor("GatPoly")
    assert poly.sheet_ohm == pytest.approx(7.0)
    assert poly.tc1_per_k == pytest.approx(3100e-6)
    assert poly.tc2_per_k2 == pytest.approx(0.3e-6)
    assert poly.sheet_at(125) == pytest.approx(7.0 * (1 + 3100e-6 * 98 + 0.3e-6 * 98 ** 2))


def test_gate_poly_values_agree_with_the_kit_rsil_model(technology, kit_folder):
    text = (kit_folder / "libs.tech/ngspice/models/resistors_mod.lib").read_text()
    block = text[text.index(".subckt rsil"):text.index(".ends rsil")]
    assert float(re.search(r"\+tc1=(\S+)", block).group(1)) == pytest.approx(technology.conductor("GatPoly").tc1_per_k)
    assert float(re.search(r"\+tc2=(\S+)", block).group(1)) == pytest.approx(technology.conductor("GatPoly").tc2_per_k2)
    offset = float(re.search(r"weff=w\+(\S+)", block).group(1)) * 1e6
    assert offset == pytest.approx(technology.conductor("GatPoly").width_delta_um)


def test_line_width_deltas_are_the_targets(technology):
    assert technology.conductor("Metal1").width_delta_um == pytest.approx(-0.024)
    assert technology.conductor("GatPoly").width_delta_um == pytest.approx(0.010)
    assert technology.conductor("Metal2").width_delta_um == 0.0
    # a 0.26 um bar is drawn 24 nm narrower than it prints
    assert technology.conductor("Metal1").resistance(10.0, 0.26) == pytest.approx(0.11 * 10.0 / 0.236)


@pytest.mark.parametrize("text, message", [
    ("DWMET1 nm -64 -24 16\n", "DWRSIL"),
    ("DWMET1 nm -64 -24\nDWRSIL nm -20 10 40\n", "DWMET1"),
    ("DWMET1 nm -64 -24 16\nDWRSIL nm -20 50 40\n", "outside"),
    ("DWMET1 nm -64 -70 16\nDWRSIL nm -20 10 40\n", "outside"),
])
def test_missing_or_garbled_width_delta_is_an_error(text, message):
    with pytest.raises(KitError, match=message):
        tech.parse_width_deltas(text, "spec")


def test_contact_on_gate_poly_agrees_in_both_documents(technology):
    assert technology.contact_ohm() == pytest.approx(15.0)
    assert tech.parse_contact("RCM1NPLY \u03a9/CNT 8 15 20 V = 1 V\n") == pytest.approx(15.0)


@pytest.mark.parametrize("text", ["RCM1NPLY /CNT 8 15\n", "RCM1NSD /CNT 8 17 22\n", "RCM1NPLY /CNT 8 25 20\n"])
def test_missing_or_garbled_contact_is_an_error(text):
    with pytest.raises(KitError, match="RCM1NPLY"):
        tech.parse_contact(text, "spec")


def test_second_order_coefficient_needs_its_own_unit():
    assert tech.parse_temperature_coefficients("TC2NRSIL ppm/K2 0.3\n", "spec", tech.TC2_NAMES, "ppm/K2") \
        == {"GatPoly": pytest.approx(0.3e-6)}
    with pytest.raises(KitError, match="TC2NRSIL"):
        tech.parse_temperature_coefficients("TC2NRSIL ppm/K 0.3\n", "spec", tech.TC2_NAMES, "ppm/K2")


def test_line_without_width_has_no_resistance(technology):
    with pytest.raises(KitError, match="no resistance"):
        technology.conductor("Metal1").resistance(1.0, 0.024)
    with pytest.raises(KitError, match="no resistance"):
        technology.conductor("Metal1").resistance(-1.0, 1.0)
