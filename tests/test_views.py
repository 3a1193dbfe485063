import re
import subprocess

import klayout.db as db
import pytest

from atchain import cells, lef, verilog
from atchain import template as tp
from conftest import CASES

INVERTER_PINS = {"A": "INPUT", "Y": "OUTPUT"}


def relabel(source, target, move=None, drop=None):
    """Copy a GDS, moving the label named in move to a new point or dropping the label named in drop."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    labels = top.shapes(layout.layer(*tp.METAL1_LABEL))
    for shape in list(labels.each()):
        name = shape.text.string
        if name == drop:
            labels.erase(shape)
        elif move and name == move[0]:
            shape.text = db.Text(name, db.Trans(db.Point(*move[1])))
    layout.write(str(target))
    return target


def pin_blocks(text):
    return {match[1]: match[2] for match in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S)}


# LEF

def test_inverter_abstract(inverter_gds):
    text = lef.abstract(inverter_gds, "at_inv_example", INVERTER_PINS)
    assert "SIZE 1.44 BY 3.78 ;" in text
    assert set(pin_blocks(text)) == {"A", "Y", "VDD", "VSS"}


def test_label_on_no_pin_shape(inverter_gds, tmp_path):
    # Y is moved to an empty spot between the device rows.
    gds = relabel(inverter_gds, tmp_path / "moved.gds", move=("Y", (1300, 1500)))
    with pytest.raises(lef.LefError, match="label Y lies on no pin shape"):
        lef.abstract(gds, "at_inv_example", INVERTER_PINS)


@pytest.mark.parametrize("pin", ["Y", "VSS"])
def test_missing_pin_label(inverter_gds, tmp_path, pin):
    gds = relabel(inverter_gds, tmp_path / "dropped.gds", drop=pin)
    with pytest.raises(lef.LefError, match="carries no label"):
        lef.abstract(gds, "at_inv_example", INVERTER_PINS)


def test_two_labels_on_one_pin_shape(inverter_gds, tmp_path):
    gds = relabel(inverter_gds, tmp_path / "doubled.gds", move=("A", (975, 2810)))
    with pytest.raises(lef.LefError, match="labels Y and A lie on one pin shape|labels A and Y lie on one pin shape"):
        lef.abstract(gds, "at_inv_example", INVERTER_PINS)


def test_box_on_label_layer(inverter_gds, tmp_path):
    layout = db.Layout()
    layout.read(str(inverter_gds))
    layout.top_cell().shapes(layout.layer(*tp.METAL1_LABEL)).insert(db.Box(0, 0, 100, 100))
    gds = tmp_path / "boxed.gds"
    layout.write(str(gds))
    with pytest.raises(lef.LefError, match="no text"):
        lef.abstract(gds, "at_inv_example", INVERTER_PINS)


def test_label_for_no_pin(inverter_gds):
    with pytest.raises(lef.LefError, match="labels Y are no pins"):
        lef.abstract(inverter_gds, "at_inv_example", {"A": "INPUT"})


def test_dffr_lef(dffr_gds, tmp_path):
    entry = cells.cell("at_dffr_1")
    out = tmp_path / "at_dffr_1.lef"
    lef.write(dffr_gds, "at_dffr_1", out, entry.directions())
    text = out.read_text()

    assert text.startswith("# written by python -m atchain.lef")
    macro = re.search(r"^MACRO at_dffr_1\n(.*?)^END at_dffr_1$", text, re.M | re.S)[1]
    assert "  CLASS CORE ;\n" in macro
    assert "  SIZE 9.12 BY 3.78 ;\n" in macro
    assert "  SITE CoreSite ;\n" in macro

    blocks = pin_blocks(macro)
    assert set(blocks) == set(entry.pins) | {"VDD", "VSS"}
    for pin in entry.inputs:
        assert "DIRECTION INPUT ;" in blocks[pin], pin
        assert "USE SIGNAL ;" in blocks[pin], pin
    assert "DIRECTION OUTPUT ;" in blocks["Q"]
    assert "USE POWER ;" in blocks["VDD"]
    assert "USE GROUND ;" in blocks["VSS"]
    for pin, block in blocks.items():
        assert re.search(r"LAYER Metal1 ;\n\s+RECT ", block), pin


def test_rectangles_cover_exactly_without_slivers():
    region = db.Region()
    region.insert(db.Box(0, 0, 1000, 160))        # a wire
    region.insert(db.Box(420, -105, 710, 185))    # a via landing 0.025 um proud of it above and below
    boxes = lef.rectangles(region)
    cover = db.Region()
    for box in boxes:
        cover.insert(box)
    assert (cover ^ region.merged()).is_empty()
    assert min(min(box.width(), box.height()) for box in boxes) >= 160


def test_dffr_pins_take_their_landings(dffr_gds):
    text = lef.abstract(dffr_gds, "at_dffr_1", cells.cell("at_dffr_1").directions())
    obstruction = text[text.index("  OBS"):]
    metal1 = obstruction[:obstruction.find("LAYER Metal2")]
    sizes = [(round(float(r) - float(l), 3), round(float(t) - float(b), 3))
             for l, b, r, t in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", metal1)]
    assert min(min(size) for size in sizes) >= 0.16
    d_pin = pin_blocks(text)["D"]
    assert "RECT 6.98 0.535 7.24 0.885 ;" in d_pin   # the strap of the n slot that D's bar meets


# VERILOG

@pytest.mark.parametrize("function", ["D + SCE", "D & 1", "D;SCE"])
def test_function_with_foreign_characters(function):
    with pytest.raises(ValueError, match="cannot read function"):
        verilog.expression(function, ("D", "SCE"))


@pytest.mark.parametrize("function", ["(D&SCE", "D&|SCE", "D!"])
def test_function_with_broken_syntax(function):
    with pytest.raises(ValueError, match="cannot read function"):
        verilog.expression(function, ("D", "SCE"))


@pytest.mark.parametrize("function", ["DIQ", "D & SCD", "IQQ"])
def test_function_names_only_inputs_and_state(function):
    with pytest.raises(ValueError, match="is no input"):
        verilog.expression(function, ("D", "SCE"))


def test_function_keeps_its_grouping():
    text = verilog.expression("(SCD&SCE)|(!SCE&((D&DE)|(IQ&!DE)))", ("D", "DE", "SCD", "SCE"))
    assert text == "(SCD & SCE) | (!SCE & ((D & DE) | (iq & !DE)))"


def test_garbled_function_stops_the_model():
    entry = cells.Cell("at_bad_1", ("CLK", "D"), "Q", "broken next state", "D % 2")
    with pytest.raises(ValueError, match="cannot read function 'D % 2'"):
        verilog.model(entry)


def test_garbled_control_stops_the_model():
    entry = cells.Cell("at_bad_1", ("CLK", "D", "RESET_B"), "Q", "broken clear", "D", clear="!!RESET_B")
    with pytest.raises(ValueError, match="cannot read control"):
        verilog.model(entry)


def test_command_line_refuses_unknown_cell(tmp_path):
    assert verilog.main(["at_none_1", "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.iterdir())


def test_dffr_model_simulates(tmp_path):
    assert verilog.main(["at_dffr_1", "--out", str(tmp_path)]) == 0
    model = tmp_path / "at_dffr_1.v"
    simulation = tmp_path / "at_dffr_1_tb.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(CASES / "at_dffr_1_tb.v"), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "FAIL" not in run.stdout, run.stdout
    assert "PASS" in run.stdout.splitlines(), run.stdout
