import re
import shutil

import pytest

from atchain import cells
from atchain.datasheet import access, bench, library, writer
from atchain.datasheet.common import DatasheetError
from atchain.characterise import corners, liberty
from conftest import CASES, ROOT

STAND_IN = CASES / "datasheet"
LIBERTY = [ROOT / "lib" / f"atchain_{corner.name}.lib" for corner in corners.CORNERS]
ACCESS = ROOT / "doc" / "pin-access"
DFFR = cells.cell("at_dffr_1")

TINY_LIBERTY = """library (tiny) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  default_operating_conditions : typ_1p20V_25C;
  cell (at_dffr_1) {
%s
  }
}
"""


def build(**changes):
    given = {"liberty_paths": LIBERTY, "lef_folder": ROOT / "lef", "compare_folder": STAND_IN,
             "access_folder": ACCESS, "command": "make datasheets"}
    return writer.sheet(DFFR, **(given | changes))


def compare_file(tmp_path, edit):
    lines = (STAND_IN / "at_dffr_1.tsv").read_text().splitlines()
    (tmp_path / "at_dffr_1.tsv").write_text("\n".join(edit(lines)) + "\n")
    return tmp_path


def tiny_library(tmp_path, body):
    path = tmp_path / "tiny.lib"
    path.write_text(TINY_LIBERTY % body)
    return library.load_library(path, "at_dffr_1")


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert found, start
    return found[0]


# MISSING INPUTS

def test_missing_comparison_names_it(tmp_path):
    with pytest.raises(DatasheetError, match=r"at_dffr_1\.tsv: cannot read the kit comparison.*make compare"):
        build(compare_folder=tmp_path)


def test_missing_liberty_names_it(tmp_path):
    with pytest.raises(DatasheetError, match=r"atchain_slow_1p08V_125C\.lib: cannot read the Liberty"):
        build(liberty_paths=[LIBERTY[0], tmp_path / LIBERTY[1].name])


def test_liberty_of_one_corner_only():
    with pytest.raises(DatasheetError, match="no Liberty given for slow_1p08V_125C"):
        build(liberty_paths=LIBERTY[:1])


def test_missing_lef_names_it(tmp_path):
    with pytest.raises(DatasheetError, match=r"at_dffr_1\.lef: cannot read"):
        build(lef_folder=tmp_path)


@pytest.mark.parametrize("report", ["at_dffr_1.tsv", "full/at_dffr_1.tsv", "kit/sg13g2_dfrbpq_1.tsv"])
def test_missing_pin_access_report_names_it(tmp_path, report):
    shutil.copytree(ACCESS, tmp_path / "pin-access")
    (tmp_path / "pin-access" / report).unlink()
    with pytest.raises(DatasheetError, match=f"{re.escape(report)}: cannot read the pin-access report"):
        build(access_folder=tmp_path / "pin-access")


def access_report(tmp_path, edit):
    lines = (ACCESS / "at_dffr_1.tsv").read_text().splitlines()
    path = tmp_path / "at_dffr_1.tsv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[:1] + lines[2:], "the second line must be '# cell LEF FILE, sha256 DIGEST'"),
    (lambda lines: [lines[0], lines[1][:-1]] + lines[2:], "the second line must be '# cell LEF FILE, sha256 DIGEST'"),
    (lambda lines: [lines[0], "# cell LEF build/lef/at_dffr_1.lef"] + lines[2:], "the second line must be"),
    (lambda lines: lines[:2] + lines[3:], "the third line must be the header"),
])
def test_pin_access_report_without_its_lef(tmp_path, edit, words):
    with pytest.raises(DatasheetError, match=re.escape(words)):
        access.access(access_report(tmp_path, edit), "at_dffr_1", DFFR.pins)


def test_missing_constraint_table(tmp_path):
    text = LIBERTY[1].read_text().replace("timing_type : hold_rising;", "timing_type : hold_falling;")
    (tmp_path / LIBERTY[1].name).write_text(text)
    with pytest.raises(DatasheetError, match="no hold table on D rising"):
        build(liberty_paths=[LIBERTY[0], tmp_path / LIBERTY[1].name])


def test_missing_clock_energy(tmp_path):
    text = LIBERTY[0].read_text()
    start = text.index("pin (CLK)")
    edited = text[:start] + text[start:].replace("internal_power ()", "internal_energy ()", 1)
    (tmp_path / LIBERTY[0].name).write_text(edited)
    with pytest.raises(DatasheetError, match="no internal_power on CLK"):
        build(liberty_paths=[tmp_path / LIBERTY[0].name, LIBERTY[1]])


@pytest.mark.parametrize("area, agrees", [("43.5556", True), ("43.5356", True), ("43.55565", False),
                                           ("43.53555", False)])
def test_liberty_area_just_past_the_tolerance(tmp_path, area, agrees):
    text = LIBERTY[0].read_text().replace("area : 43.5456;", f"area : {area};")
    (tmp_path / LIBERTY[0].name).write_text(text)
    paths = [tmp_path / LIBERTY[0].name, LIBERTY[1]]
    if agrees:
        assert "| 11.52 um | 24 | 3.78 um | 43.55 um² |" in build(liberty_paths=paths)
    else:
        with pytest.raises(DatasheetError, match=f"area {area} differs from the LEF's 43.5456"):
            build(liberty_paths=paths)


def test_lef_not_whole_sites(tmp_path):
    text = (ROOT / "lef" / "at_dffr_1.lef").read_text()
    text = re.sub(r"SIZE (\S+) BY", lambda match: f"SIZE {float(match[1]) + 0.01:.2f} BY", text, count=1)
    (tmp_path / "at_dffr_1.lef").write_text(text)
    with pytest.raises(DatasheetError, match="not a whole number of 0.48 um sites"):
        build(lef_folder=tmp_path)


# COMPARISON ROWS

def replace_row(figure, corner, row):
    def edit(lines):
        return [row if line.startswith(f"{corner}\t{figure}\t") else line for line in lines]
    return edit


@pytest.mark.parametrize("row, why", [
    ("typ_1p20V_25C\tclk_q_rise\t239.0\t147.0\t1.626", "5 fields"),
    ("typ_1p20V_25C\tclk_q_rise\t239.0 ps\t147.0\t1.626\tps", "not a number"),
    ("typ_1p20V_25C\tclk_q_rise\t239.0\t147.0\t1.626\tns", "in ps, not ns"),
    ("typ_1p20V_25C\tclk_q_rise\t239.0\t147.0\t0.615\tps", "not ours over the kit's"),
    ("typ_1p20V_25C\tclk_q_rise\t0\t147.0\t0\tps", "positive"),
    ("fast_1p32V_m40C\tclk_q_rise\t239.0\t147.0\t1.626\tps", "no corner fast_1p32V_m40C"),
    ("typ_1p20V_25C\tclk_q_rising\t239.0\t147.0\t1.626\tps", "no figure clk_q_rising"),
])
def test_garbled_comparison_row(tmp_path, row, why):
    folder = compare_file(tmp_path, replace_row("clk_q_rise", "typ_1p20V_25C", row))
    with pytest.raises(DatasheetError, match=f"line 3: .*{re.escape(why)}"):
        build(compare_folder=folder)


def test_comparison_row_twice(tmp_path):
    folder = compare_file(tmp_path, lambda lines: lines + [lines[2]])
    with pytest.raises(DatasheetError, match="a second row of clk_q_rise at typ_1p20V_25C"):
        build(compare_folder=folder)


def test_comparison_without_header(tmp_path):
    folder = compare_file(tmp_path, lambda lines: lines[:1] + lines[2:])
    with pytest.raises(DatasheetError, match="the second line must be the header"):
        build(compare_folder=folder)


def test_comparison_missing_a_figure(tmp_path):
    dropped = "slow_1p08V_125C\tleakage\t"
    folder = compare_file(tmp_path, lambda lines: [line for line in lines if not line.startswith(dropped)])
    with pytest.raises(DatasheetError, match="no leakage at slow_1p08V_125C"):
        build(compare_folder=folder)


@pytest.mark.parametrize("share, passes", [(1.04, True), (1.06, False)])
def test_ratio_tolerance(tmp_path, share, passes):
    row = f"typ_1p20V_25C\tenergy\t23.6\t22.3\t{23.6 / 22.3 * share:.4f}\tfJ"
    path = compare_file(tmp_path, replace_row("energy", "typ_1p20V_25C", row)) / "at_dffr_1.tsv"
    names = [corner.name for corner in corners.CORNERS]
    if passes:
        assert bench.comparison(path, names).rows[("typ_1p20V_25C", "energy")][0] == 23.6
    else:
        with pytest.raises(DatasheetError, match="not ours over the kit's"):
            bench.comparison(path, names)


# LEAST AND GREATEST

@pytest.mark.parametrize("first, last", [(1, 0), (0, 1)])
def test_fewest_points_over_placements(tmp_path, first, last):
    lines = (ACCESS / "at_dffr_1.tsv").read_text().splitlines()
    rows = [index for index, line in enumerate(lines) if line.startswith("at_dffr_1\tCLK\t")]
    for index, points in ((rows[0], first), (rows[-1], last)):
        fields = lines[index].split("\t")
        fields[7] = fields[8] = str(points)
        lines[index] = "\t".join(fields)
    path = tmp_path / "at_dffr_1.tsv"
    path.write_text("\n".join(lines) + "\n")
    assert access.access(path, "at_dffr_1", DFFR.pins).pins["CLK"][:2] == (0, 0)


@pytest.mark.parametrize("values, greatest", [((120, 480), "B"), ((480, 120), "A")])
def test_greatest_leakage_state(tmp_path, values, greatest):
    body = "".join(f'    leakage_power () {{\n      value : {value};\n      when : "{when}";\n    }}\n'
                   for value, when in zip(values, "AB"))
    mean, most, when, number = library.leakage(tiny_library(tmp_path, body))
    assert (mean, most, when, number) == (pytest.approx(0.3), pytest.approx(0.48), greatest, 2)


@pytest.mark.parametrize("rows, least, greatest", [
    (("-0.05, 0.01, 0.02", "0.03, 0.04, 0.05", "0.06, 0.07, 0.4"), -50, 400),
    (("0.4, 0.01, 0.02", "0.03, 0.04, 0.05", "0.06, 0.07, -0.05"), -50, 400),
])
def test_spread_of_a_constraint_table(tmp_path, rows, least, greatest):
    values = ", \\\n".join(f'"{row}"' for row in rows)
    body = ('    pin (D) {\n      timing () {\n        timing_type : setup_rising;\n'
            '        rise_constraint (constraint_3x3) {\n'
            '          index_1 ("0.0186, 0.3, 2.5074");\n          index_2 ("0.0186, 0.3, 2.5074");\n'
            f'          values ({values});\n        }}\n      }}\n    }}\n')
    tiny = tiny_library(tmp_path, body)
    group = library.timings(library.pin_group(tiny, "D"))[0]
    corner_values, low, high, axes = library.constraint(tiny, group, "rise_constraint", "setup")
    assert (low, high) == (pytest.approx(least), pytest.approx(greatest))
    assert corner_values[1] == pytest.approx(20) and axes[0][-1] == pytest.approx(2507.4)


# THE DATASHEET OF AT_DFFR_1

def test_dffr_datasheet_from_stand_in():
    text = build()
    assert text == build()
    assert text.splitlines()[0].startswith("<!-- written by make datasheets from ")
    assert "## Comparison with sg13g2_dfrbpq_1" in text

    typical = liberty.cell(liberty.parse(LIBERTY[0].read_text()), "at_dffr_1")
    pins = {group.arguments[0]: group for group in typical.find("pin")}

    capacitance = float(pins["D"].attributes["capacitance"]) * 1000
    assert f"| {capacitance:.2f} fF |" in line_of(text, "| D | input |")

    width = float(re.search(r"SIZE (\S+) BY", (ROOT / "lef" / "at_dffr_1.lef").read_text())[1])
    assert f"| {width:.2f} um | {round(width / 0.48)} | 3.78 um | {width * 3.78:.2f} um² |" in text

    stand_in = [line.split("\t") for line in (STAND_IN / "at_dffr_1.tsv").read_text().splitlines()[2:]]
    ours, kit = next((row[2], row[3]) for row in stand_in if row[:2] == ["slow_1p08V_125C", "clk_q_fall"])
    assert f"| slow_1p08V_125C | {float(ours):.1f} ps | {float(kit):.1f} ps |" in text

    clock_q = [group for group in pins["Q"].groups if group.attributes.get("timing_type") == "rising_edge"][0]
    rise = liberty.values(clock_q.find("cell_rise")[0])[0][0] * 1000
    assert line_of(text, "| CLK to Q, Q rising | 18.6 ps, 1.00 fF |").split(" | ")[2] == f"{rise:.1f} ps"

    setup = [group for group in pins["D"].groups if group.attributes.get("timing_type") == "setup_rising"][0]
    fall = liberty.values(setup.find("fall_constraint")[0])
    assert line_of(text, "| setup | D falling |").split(" | ")[2] == f"{fall[0][0] * 1000:.1f} ps"

    most = max(float(group.attributes["value"]) for group in typical.find("leakage_power")) / 1000
    leakage = text[text.index("## Leakage"):]
    assert f"| {most:.3f} nW |" in line_of(leakage, "| typ_1p20V_25C | ")

    power = pins["CLK"].find("internal_power")[0]
    edges = [liberty.values(power.find(kind)[0])[0][0] * 1000 for kind in ("rise_power", "fall_power")]
    energy = text[text.index("## Clock energy"):]
    assert line_of(energy, "| typ_1p20V_25C | ").startswith(f"| typ_1p20V_25C | {edges[0]:.2f} fJ | {edges[1]:.2f} fJ |")

    report = [line.split("\t") for line in (ACCESS / "full" / "at_dffr_1.tsv").read_text().splitlines()[3:]]
    one_track = sum(1 for row in report if row[1] == "Q" and row[8] == "1")
    access_row = [line for line in text.splitlines() if line.startswith("| Q |") and "of 112" in line]
    assert access_row[0].endswith(f", {one_track} of 112 |")


def test_command_line_fails_on_missing_comparison(tmp_path, capsys):
    code = writer.main(["at_dffr_1", "--out", str(tmp_path / "out"), "--liberty", *map(str, LIBERTY),
                           "--lef", str(ROOT / "lef"), "--compare", str(tmp_path), "--pin-access", str(ACCESS)])
    assert code == 1
    assert "at_dffr_1.tsv: cannot read the kit comparison" in capsys.readouterr().err
    assert not (tmp_path / "out" / "at_dffr_1.md").exists()
