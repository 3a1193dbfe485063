import klayout.db as db
import pytest

from atchain import draw, rules, stick
from atchain import template as tp
from conftest import CASES

INVERTER = CASES / "inv.spice"


def compile_case(name, schematic=INVERTER):
    return draw.compile_stick(CASES / name, schematic, rules.load())


def fails_at(name, line, *words, schematic=INVERTER):
    """Compile a case that must fail at line, with words in its message."""
    path = CASES / name
    with pytest.raises(stick.StickError) as caught:
        compile_case(name, schematic)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert caught.value.line == line
    for word in words:
        assert word in message
    return message


# READER

def test_reads_inverter():
    cell = stick.read(CASES / "inv.stick")
    assert (cell.name, cell.sites, cell.columns) == ("at_inv_example", 3, 1)
    assert cell.tracks == {"t1": 1300, "t2": 1800}
    assert cell.rows["p"].slots == ["VDD", "Y"]
    assert cell.rows["n"].gates[0].instance == "mn"
    assert cell.parts(1) == {"": "A"}
    straps = [(item.layer, item.net, item.line) for item in cell.straps]
    assert straps == [("m1", "Y", 7), ("pin", "A", 8), ("pin", "Y", 9)]


@pytest.mark.parametrize("name, line, words", [
    ("fault_unknown_net.stick", 7, ["unknown net Z"]),
    ("fault_unknown_keyword.stick", 7, ["unknown statement 'wire'"]),
    ("fault_gate_one_word.stick", 5, ["[A]", "[NET INSTANCE]"]),
    ("fault_gate_three_words.stick", 4, ["[A mp x]", "[NET INSTANCE]"]),
    ("fault_column_count.stick", 5, ["n row has 1 columns", "p row (line 4) has 2"]),
    ("fault_pin_without_shape.stick", 8, ["pin A has no shape"]),
    ("fault_uncontacted_part.stick", 5, ["column 1n (B) has no gate contact"]),
    ("fault_uncontacted_column.stick", 4, ["column 1 (A) has no gate contact"]),
])
def test_reader_fault(name, line, words):
    path = CASES / name
    with pytest.raises(stick.StickError) as caught:
        stick.read(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert caught.value.line == line
    for word in words:
        assert word in message


def test_track_height_not_a_number():
    path = CASES / "fault_track_not_number.stick"
    with pytest.raises(stick.StickError) as caught:
        stick.read(path)
    assert str(caught.value).startswith(f"{path}:3: ")


def test_unreadable_file(tmp_path):
    path = tmp_path / "absent.stick"
    with pytest.raises(stick.StickError, match=r"absent\.stick:0: cannot read"):
        stick.read(path)


# COMPILER

def test_inverter_compiles(tmp_path):
    drawing = compile_case("inv.stick")
    assert drawing.width == 3 * tp.SITE
    assert drawing.pitch == 510
    assert [net for net, _ in drawing.labels] == ["A", "Y"]

    gds = tmp_path / "inv.gds"
    draw.write(drawing, gds)
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.top_cell().name == "at_inv_example"


def test_instance_missing_from_schematic():
    fails_at("inv.stick", 4, "instance mp is not in the schematic", schematic=CASES / "inv_renamed_pmos.spice")


def test_cell_missing_from_schematic():
    fails_at("inv.stick", 1, "no subcircuit at_inv_example", schematic=CASES / "nand_wide_left.spice")


def test_too_few_sites():
    fails_at("fault_narrow_sites.stick", 2, "2 sites are too narrow")


# LEGALISER

def test_metal1_at_spacing_compiles():
    compile_case("inv_m1b_clear.stick")


def test_metal1_just_inside_spacing_fails():
    message = fails_at("inv_m1b_short.stick", 9, "M1.b", "Metal1 of A and Y", "0.175 um apart")
    assert "(lines 8, 9)" in message


def test_metal1_of_two_nets_overlapping_fails():
    message = fails_at("inv_m1_overlap.stick", 9, "Metal1 of A and Y overlap")
    assert "(lines 8, 9)" in message


def test_gate_contact_at_cnt_e_compiles():
    compile_case("inv_cnt_e_clear.stick", CASES / "inv_one_p_contact.spice")


def test_gate_contact_inside_cnt_e_fails():
    with pytest.raises(stick.StickError) as caught:
        compile_case("inv_cnt_e_short.stick", CASES / "inv_one_p_contact.spice")
    message = str(caught.value)
    assert message.startswith(str(CASES / "inv_cnt_e_short.stick") + ":")
    assert "Cnt.e needs 0.14" in message
    assert "0.135 um apart" in message


def test_gate_contact_inside_cnt_e_names_poly_line():
    fails_at("inv_cnt_e_short.stick", 6, "Cnt.e", schematic=CASES / "inv_one_p_contact.spice")


# UNEQUAL DEVICES

@pytest.mark.parametrize("schematic, narrow, wide", [
    ("nand_wide_left.spice", "mpb", "mpa"),
    ("nand_wide_right.spice", "mpa", "mpb"),
])
def test_slot_contacts_follow_narrower_gate(schematic, narrow, wide):
    drawing = compile_case("nand.stick", CASES / schematic)
    assert drawing.devices[narrow][0] == 500
    assert drawing.devices[wide][0] == 1000

    x = (drawing.column_x(1) + drawing.column_x(2)) // 2
    contacts = [shape.box for shape in drawing.shapes
                if shape.layer == tp.CONT and shape.net == "Y" and shape.box.center().x == x]
    low, high = drawing.band("p", 500)
    enclosure = drawing.rules.nm("Cnt.c")
    assert len(contacts) == 1
    assert all(box.bottom >= low + enclosure and box.top <= high - enclosure for box in contacts)


@pytest.mark.parametrize("schematic, wide_on_left", [
    ("nand_wide_left.spice", True),
    ("nand_wide_right.spice", False),
])
def test_diffusion_step_keeps_off_narrower_gate(schematic, wide_on_left):
    drawing = compile_case("nand.stick", CASES / schematic)
    left_edge = drawing.column_x(1) + drawing.length["mpa"] // 2
    right_edge = drawing.column_x(2) - drawing.length["mpb"] // 2
    bottom = drawing.band("p", 1000)[0]
    wide = [shape.box for shape in drawing.shapes if shape.layer == tp.ACTIV and shape.box.bottom == bottom
            and left_edge <= shape.box.left and shape.box.right <= right_edge]
    assert len(wide) == 1
    step = drawing.rules.nm("Gat.d")
    if wide_on_left:
        assert (wide[0].left, wide[0].right) == (left_edge, right_edge - step)
    else:
        assert (wide[0].left, wide[0].right) == (left_edge + step, right_edge)


@pytest.mark.parametrize("long_instance", ["mpa", "mpb"])
def test_pitch_follows_longest_gate(kit_rules, long_instance):
    cell = stick.read(CASES / "nand.stick")
    devices = {name: (500, 130) for name in ("mpa", "mpb", "mna", "mnb")}
    devices[long_instance] = (500, 150)
    drawing = draw.Drawing(cell, kit_rules, devices)
    assert drawing.pitch == 510 + 150 - 130


# ROW FIT
# With the kit's values NW.d bounds the n row and NW.c the p row. Lowering NW.d to 0.20 and NW.c to 0.10
# leaves pSD.j and pSD.c as the bounds.
# n: min(1.75 - 0.31, 1.76 - 0.30) - 0.48 = 0.96 or min(1.75 - 0.20, 1.76 - 0.30) - 0.48 = 0.98
# p: 3.30 - max(1.75 + 0.31, 1.76 + 0.18) = 1.24 or 3.30 - max(1.75 + 0.10, 1.76 + 0.18) = 1.36

ROW_LIMITS = [
    ("kit", "n", 960),
    ("kit", "p", 1240),
    ("implant", "n", 980),
    ("implant", "p", 1360),
]


def row_rules(kind, rule_file):
    if kind == "kit":
        return rules.load()
    return rules.load(rule_file("implant_bound", NW_d=0.20, NW_c=0.10))


@pytest.mark.parametrize("kind, side, limit", ROW_LIMITS)
def test_row_holds_device_at_limit(rule_file, kind, side, limit):
    rule_table = row_rules(kind, rule_file)
    cell = stick.read(CASES / "inv.stick")
    devices = {"mp": (640, 130), "mn": (420, 130)}
    devices["mp" if side == "p" else "mn"] = (limit, 130)
    draw.Drawing(cell, rule_table, devices)


@pytest.mark.parametrize("kind, side, limit", ROW_LIMITS)
def test_row_refuses_device_past_limit(rule_file, kind, side, limit):
    rule_table = row_rules(kind, rule_file)
    path = CASES / "inv.stick"
    cell = stick.read(path)
    devices = {"mp": (640, 130), "mn": (420, 130)}
    devices["mp" if side == "p" else "mn"] = (limit + 5, 130)
    with pytest.raises(stick.StickError) as caught:
        draw.Drawing(cell, rule_table, devices)
    line = 4 if side == "p" else 5
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert f"the {side} row holds {limit / 1000:g} um" in str(caught.value)


# POLY JUMPERS

def test_jumper_joins_its_contacts(tmp_path):
    drawing = compile_case("inv_jumper.stick")
    x = drawing.column_x(2)
    poly = [shape.box for shape in drawing.shapes if shape.layer == tp.GATPOLY and shape.box.center().x == x]
    line = max(poly, key=lambda box: box.height())
    assert line.bottom <= 1120 - 150 and line.top >= 2400 + 150
    contacts = [shape.box.center().y for shape in drawing.shapes if shape.layer == tp.CONT and shape.box.center().x == x]
    assert sorted(contacts) == [1120, 2400]


@pytest.mark.parametrize("name, line, words", [
    ("inv_jumper_part.stick", 8, ["column 2 has no gate, so it has no p part"]),
    ("inv_jumper_two_nets.stick", 8, ["jumper column 2 carries Y (line 7), not A"]),
    ("inv_jumper_one_contact.stick", 7, ["needs two contacts"]),
    ("inv_jumper_unnamed.stick", 10, ["g2 is a jumper with several contacts", "g2@t2"]),
])
def test_jumper_fault(name, line, words):
    fails_at(name, line, *words)


# REAL CELL

def test_dffr_gds(dffr_gds):
    layout = db.Layout()
    layout.read(str(dffr_gds))
    top = layout.top_cell()
    assert top.name == "at_dffr_1"

    boundary = db.Region(top.shapes(layout.layer(*tp.BOUNDARY))).bbox()
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.width() == 19 * 480 == 9120
    assert boundary.height() == 3780

    pins = db.Region(top.shapes(layout.layer(*tp.METAL1_PIN)))
    labels = {}
    for shape in top.shapes(layout.layer(*tp.METAL1_LABEL)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    for name in ("CLK", "D", "RESET_B", "Q"):
        assert name in labels
        point = labels[name]
        assert not pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), name


# POSITION OFFSETS

def test_offset_moves_the_wire():
    drawing = compile_case("inv_offset.stick")
    pin = [shape.box for shape in drawing.shapes if shape.layer == tp.METAL1_PIN and shape.net == "A"]
    assert min(box.left for box in pin) == drawing.column_x(1) - 300 - 80


def test_offset_off_the_grid_fails():
    fails_at("fault_offset_off_grid.stick", 8, "c1-0.3013: offset -0.3013 is off the 5 nm grid")


def test_single_point_pin_needs_metal():
    fails_at("fault_pin_on_bare_point.stick", 8, "pin A has no Metal1 under its point")
