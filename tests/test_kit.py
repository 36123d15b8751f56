from pathlib import Path

import pytest

from pincouple import kit
from pincouple.kit import KitError

CASES = Path(__file__).parent / "cases" / "kit"
GOOD = CASES / "header_good.lib"


def edited(tmp_path: Path, old: str, new: str, source: Path = GOOD) -> Path:
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# shipped header

def test_shipped_header():
    header = kit.read_header()
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.technology == "cmos"
    assert header.thresholds["input_threshold_pct_rise"] == 50
    assert header.thresholds["input_threshold_pct_fall"] == 50
    for edge in ("rise", "fall"):
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80
        assert header.slew_span(edge) == pytest.approx(0.6)
        assert header.input_threshold(edge) == pytest.approx(0.5)
    assert (header.time_unit, header.voltage_unit) == ("1ns", "1V")
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.cap_unit_farads == pytest.approx(1e-12)
    assert header.time_unit_seconds == pytest.approx(1e-9)
    assert header.nom_voltage == pytest.approx(1.8)
    assert header.nom_temperature == pytest.approx(25)
    assert header.default_operating_conditions == "tt_025C_1v80"
    assert header.operating_conditions["tt_025C_1v80"]["voltage"] == pytest.approx(1.8)
    assert header.voltage_map["VPWR"] == pytest.approx(1.8)
    assert header.voltage_map["VGND"] == 0


def test_every_shipped_corner_header_reads():
    paths = sorted((kit.library_dir() / "lib").glob(f"{kit.LIBRARY}__*.lib"))
    assert paths
    for path in paths:
        header = kit.read_header(path)
        assert header.library == path.stem.removesuffix("_ccsnoise")
        assert header.default_operating_conditions in header.operating_conditions


# our own headers

def test_good_case_header():
    header = kit.read_header(GOOD)
    assert header.library == "casework_ss_085C_1v20"
    assert header.technology == "cmos"
    assert header.delay_model == "table_lookup"
    assert header.time_unit_seconds == pytest.approx(1e-12)
    assert header.cap_unit_farads == pytest.approx(1e-15)
    assert header.slew_span("rise") == pytest.approx(0.8)
    assert header.slew_span("fall") == pytest.approx(0.4)
    assert header.input_threshold("rise") == pytest.approx(0.4)
    assert header.input_threshold("fall") == pytest.approx(0.6)
    assert header.slew_derate_from_library == 0.5
    assert (header.nom_process, header.nom_temperature, header.nom_voltage) == (1.5, 85, 1.2)
    assert header.operating_conditions == {
        "slow": {"process": 1.5, "voltage": 1.2, "temperature": 85},
        "fast": {"process": 0.5, "voltage": 1.32, "temperature": -40, "tree_type": "best_case_tree"},
    }
    assert header.voltage_map == {"VPWR": 1.2, "VGND": 0}


def test_edge_name_is_checked():
    header = kit.read_header(GOOD)
    with pytest.raises(ValueError, match="up"):
        header.slew_span("up")
    with pytest.raises(ValueError, match="down"):
        header.input_threshold("down")


def test_missing_threshold_fails():
    path = CASES / "header_no_threshold.lib"
    with pytest.raises(KitError, match="slew_upper_threshold_pct_fall") as error:
        kit.read_header(path)
    assert str(path) in str(error.value)


def test_unbalanced_quote_fails_with_line():
    with pytest.raises(KitError, match=r"header_garbled\.lib:6: unbalanced quote"):
        kit.read_header(CASES / "header_garbled.lib")


@pytest.mark.parametrize("key", ["time_unit", "nom_voltage", "delay_model", "default_operating_conditions"])
def test_missing_key_fails(tmp_path, key):
    text = "\n".join(line for line in GOOD.read_text().splitlines() if not line.strip().startswith(key + " "))
    path = tmp_path / "missing.lib"
    path.write_text(text)
    with pytest.raises(KitError, match=f"lacks {key}"):
        kit.read_header(path)


def test_missing_capacitive_load_unit_fails(tmp_path):
    with pytest.raises(KitError, match="lacks capacitive_load_unit"):
        kit.read_header(edited(tmp_path, "    capacitive_load_unit (1, ff) ;\n", ""))


def test_missing_default_condition_group_fails(tmp_path):
    with pytest.raises(KitError, match="operating_conditions group slow"):
        kit.read_header(edited(tmp_path, "operating_conditions (slow)", "operating_conditions (slower)"))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("slew_upper_threshold_pct_rise : 90 ;", "slew_upper_threshold_pct_rise : 100 ;", "outside 0 to 100"),
        ("slew_lower_threshold_pct_rise : 10 ;", "slew_lower_threshold_pct_rise : 0 ;", "outside 0 to 100"),
        ("slew_lower_threshold_pct_fall : 30 ;", "slew_lower_threshold_pct_fall : 70 ;", "not below"),
        ('time_unit : "1ps" ;', 'time_unit : "1ks" ;', "unknown time unit"),
        ("capacitive_load_unit (1, ff) ;", "capacitive_load_unit (1, nf) ;", "capacitive_load_unit"),
        ("nom_voltage : 1.2 ;", "nom_voltage : high ;", "nom_voltage is not a number"),
        ("nom_voltage : 1.2 ;", "nom_voltage : 1.2 ;\n    nom_voltage : 1.2 ;", "given twice"),
        ('operating_conditions ("fast")', "operating_conditions (slow)", "one name used once"),
        ("voltage_map (VPWR, 1.2) ;", "voltage_map (VPWR, vdd) ;", "voltage_map value is not a number"),
        ('library ("casework_ss_085C_1v20")', 'libary ("casework_ss_085C_1v20")', "exactly one library group"),
        ("        voltage : 1.2 ;\n", "", "operating_conditions slow lacks voltage"),
    ],
)
def test_bad_value_fails(tmp_path, old, new, message):
    with pytest.raises(KitError, match=message):
        kit.read_header(edited(tmp_path, old, new))


def test_values_just_inside_limits_read(tmp_path):
    path = edited(tmp_path, "slew_upper_threshold_pct_rise : 90 ;", "slew_upper_threshold_pct_rise : 99.9 ;")
    assert kit.read_header(path).slew_span("rise") == pytest.approx(0.899)
    path = edited(tmp_path, "slew_lower_threshold_pct_fall : 30 ;", "slew_lower_threshold_pct_fall : 69.9 ;")
    assert kit.read_header(path).slew_span("fall") == pytest.approx(0.001)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("nom_voltage : 1.2 ;", "nom_voltage 1.2 ;", r":24: line fits no Liberty form"),
        ("nom_voltage : 1.2 ;", "nom_voltage : 1.2 # ;", r":24: line fits no Liberty form"),
        ("nom_voltage : 1.2 ;", "nom_voltage : 1.2", r":25: line fits no Liberty form"),
        ("        temperature : 85 ;\n    }\n", "        temperature : 85 ;\n    }\n    }\n", r":34: unbalanced '}', the library group closed on line 33"),
        ("index_1 (\"0.1, 0.2\") ;", "index_1 (\"0.1, 0.2\" ;", r":40: garbled argument list"),
        ("/* Library header", "/ * Library header", r":1: line fits no Liberty form"),
    ],
)
def test_garbled_header_fails_with_line(tmp_path, old, new, message):
    with pytest.raises(KitError, match=message):
        kit.read_header(edited(tmp_path, old, new))


def test_unclosed_group_fails(tmp_path):
    path = tmp_path / "open.lib"
    path.write_text((CASES / "header_no_threshold.lib").read_text().rstrip().removesuffix("}"))
    with pytest.raises(KitError, match=r":2: unbalanced '\{', the library group"):
        kit.read_header(path)


def test_unclosed_comment_fails(tmp_path):
    with pytest.raises(KitError, match=r":1: comment is never closed"):
        kit.read_header(edited(tmp_path, "Every value is made up. */", "Every value is made up."))


def test_missing_file_fails(tmp_path):
    with pytest.raises(KitError, match="absent.lib"):
        kit.read_header(tmp_path / "absent.lib")


# cell names

def test_full_name_of_short_and_full_names():
    assert kit.full_name("clkinv_8") == "sky130_fd_sc_hd__clkinv_8"
    assert kit.full_name("sky130_fd_sc_hd__clkinv_8") == "sky130_fd_sc_hd__clkinv_8"


@pytest.mark.parametrize("cell", [
    "sky130_ef_sc_hd__decap_12",
    "sky130_fd_sc_hdll__inv_1",
    "sky130_fd_sc_hd__sky130_ef_sc_hd__decap_12",
])
def test_full_name_of_another_library_fails(cell):
    with pytest.raises(KitError, match=cell):
        kit.full_name(cell)
    with pytest.raises(KitError, match=cell):
        kit.lef_size(cell)


# LEF sizes

def test_lef_size_of_clkinv_8():
    assert kit.lef_size("clkinv_8") == pytest.approx((5.98, 2.72))
    assert kit.lef_size("sky130_fd_sc_hd__clkinv_8") == pytest.approx((5.98, 2.72))


def test_lef_size_of_case_file():
    assert kit.lef_size("casework_good_1", path=CASES / "sizes.lef") == pytest.approx((1.84, 2.72))


@pytest.mark.parametrize(
    "cell, message",
    [
        ("casework_nosize_1", r":7: macro sky130_fd_sc_hd__casework_nosize_1 has no SIZE"),
        ("casework_badsize_1", r":13: cannot parse"),
        ("casework_open_1", r":15: macro sky130_fd_sc_hd__casework_open_1 is never closed"),
        ("casework_absent_1", r"cell sky130_fd_sc_hd__casework_absent_1 is not in"),
    ],
)
def test_lef_size_failures(cell, message):
    with pytest.raises(KitError, match=message):
        kit.lef_size(cell, path=CASES / "sizes.lef")


def test_lef_size_of_unknown_cell_fails():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1"):
        kit.lef_size("sky130_fd_sc_hd__nokit_1")


# shipped pin capacitance, read only for comparison

def test_kit_pin_caps_of_a2bb2oi_1():
    caps = kit.kit_pin_caps("a2bb2oi_1")
    assert list(caps) == ["A1_N", "A2_N", "B1", "B2"]
    for values in caps.values():
        assert set(values) == {"capacitance", "rise_capacitance", "fall_capacitance"}
        assert all(0 < value < 0.05 for value in values.values())
        assert values["rise_capacitance"] != values["fall_capacitance"]


def test_kit_pin_caps_of_unknown_cell_fails():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1"):
        kit.kit_pin_caps("sky130_fd_sc_hd__nokit_1")


def test_kit_pin_caps_of_case_cells():
    caps = kit.kit_pin_caps("casework_ebufn_1", path=GOOD)
    assert caps == {
        "A": {"capacitance": 3.0, "rise_capacitance": 3.25, "fall_capacitance": 2.75},
        "TE_B": {"capacitance": 1.5, "rise_capacitance": 1.25, "fall_capacitance": 1.75},
        "Z": {"capacitance": 0.5, "rise_capacitance": 0.5, "fall_capacitance": 0.5},
    }
    caps = kit.kit_pin_caps("casework_nand2_1", path=GOOD)
    assert caps == {pin: {"capacitance": 2, "rise_capacitance": 2.5, "fall_capacitance": 1.5} for pin in ("A", "B")}


def test_kit_pin_caps_take_capacitance_for_both_edges_where_neither_is_given(tmp_path):
    text = GOOD.read_text()
    start = text.index('        pin ("Z") {')
    end = text.index("}", start)
    group = text[start:end].replace("rise_capacitance : 0.5 ;", "").replace("fall_capacitance : 0.5 ;", "")
    group = group.replace("capacitance : 0.5 ;", "capacitance : 0.75 ;")
    path = tmp_path / "z_capacitance_only.lib"
    path.write_text(text[:start] + group + text[end:])
    assert kit.kit_pin_caps("casework_ebufn_1", path=path)["Z"] == {
        "capacitance": 0.75, "rise_capacitance": 0.75, "fall_capacitance": 0.75}


def test_kit_pin_caps_of_the_shipped_ebufn_4_output():
    caps = kit.kit_pin_caps("ebufn_4")
    assert list(caps) == ["A", "TE_B", "Z"]
    assert caps["Z"]["rise_capacitance"] == caps["Z"]["fall_capacitance"] == caps["Z"]["capacitance"] > 0


@pytest.mark.parametrize(
    "cell, message",
    [
        ("casework_nofall_1", "pin A of sky130_fd_sc_hd__casework_nofall_1 lacks fall_capacitance"),
        ("casework_bus_1", "bus groups of sky130_fd_sc_hd__casework_bus_1 are not read"),
        ("casework_absent_1", "cell sky130_fd_sc_hd__casework_absent_1 is not in"),
    ],
)
def test_kit_pin_caps_failures(cell, message):
    with pytest.raises(KitError, match=message):
        kit.kit_pin_caps(cell, path=GOOD)


def test_kit_pin_caps_of_unclosed_cell_fails(tmp_path):
    text = GOOD.read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[: text.index("        pin (Y) {")])
    with pytest.raises(KitError, match=r":63: unbalanced '\{', the cell group"):
        kit.kit_pin_caps("casework_nand2_1", path=path)


def test_kit_pin_caps_skip_cells_named_in_comments():
    path = CASES / "commented_cells.lib"
    assert [group.args for group in kit.read_liberty(path).groups if group.name == "cell"] == [
        ["sky130_fd_sc_hd__casework_inv_1"], ["sky130_fd_sc_hd__casework_buf_1"],
    ]
    assert kit.kit_pin_caps("casework_inv_1", path=path) == {
        "A": {"capacitance": 1, "rise_capacitance": 1.25, "fall_capacitance": 0.75},
    }
    assert kit.kit_pin_caps("casework_buf_1", path=path) == {
        "A": {"capacitance": 2, "rise_capacitance": 2.25, "fall_capacitance": 1.75},
    }
    with pytest.raises(KitError, match="cell sky130_fd_sc_hd__casework_and2_1 is not in"):
        kit.kit_pin_caps("casework_and2_1", path=path)
