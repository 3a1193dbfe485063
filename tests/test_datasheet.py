import dataclasses
import os
import re
import shutil
from pathlib import Path

import pytest

from atchain import cells, compare
from atchain.datasheet import access, bench, kit, lef, library, writer
from atchain.datasheet.common import DatasheetError
from atchain.characterise import corners, liberty
from conftest import CASES, ROOT

STAND_IN = CASES / "datasheet"
LIBERTY = [ROOT / "lib" / f"atchain_{corner.name}.lib" for corner in corners.CORNERS]
ACCESS = ROOT / "doc" / "pin-access"
DFFR = cells.cell("at_dffr_1")
NAMES = [corner.name for corner in corners.CORNERS]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_CASE = STAND_IN / "kit"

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


def build(entry=DFFR, **changes):
    given = {"liberty_paths": LIBERTY, "lef_folder": ROOT / "lef", "compare_folder": STAND_IN,
             "access_folder": ACCESS, "command": "make datasheets", "period_folder": STAND_IN / "period",
             "sta_folder": STAND_IN / "sta"}
    return writer.sheet(entry, **(given | changes))


def compare_file(tmp_path, edit, source=STAND_IN):
    lines = (source / "at_dffr_1.tsv").read_text().splitlines()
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


@pytest.mark.parametrize("area, agrees", [("34.4836", True), ("34.4636", True), ("34.48365", False),
                                           ("34.46355", False)])
def test_liberty_area_just_past_the_tolerance(tmp_path, area, agrees):
    text = LIBERTY[0].read_text().replace("area : 34.4736;", f"area : {area};")
    (tmp_path / LIBERTY[0].name).write_text(text)
    paths = [tmp_path / LIBERTY[0].name, LIBERTY[1]]
    if agrees:
        assert "| 9.12 um | 19 | 3.78 um | 34.47 um² |" in build(liberty_paths=paths)
    else:
        with pytest.raises(DatasheetError, match=f"area {area} differs from the LEF's 34.4736"):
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
        assert bench.comparison(path, names).rows[("typ_1p20V_25C", "energy")].ours == 23.6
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


# LOOP PERIOD TABLES

PERIOD_ROW = "typ_1p20V_25C\tleast_period\t700.0\t560.0\t1.250\tps"
STA_ROW = "typ_1p20V_25C\tleast_period_sta\t820.0\t512.5\t1.600\tps\tmin_pulse_width CLK low\tsetup D"
TABLES = {"period": (bench.loop_period, "loop period table", "make period", "least_period", PERIOD_ROW),
          "sta": (bench.sta_period, "OpenSTA period table", "make sta", "least_period_sta", STA_ROW)}


@pytest.mark.parametrize("folder", TABLES)
def test_missing_period_table_names_its_bench(tmp_path, folder):
    _, what, command, _, _ = TABLES[folder]
    with pytest.raises(DatasheetError, match=rf"at_dffr_1\.tsv: cannot read the {what} .*; {command} writes it"):
        build(**{f"{folder}_folder": tmp_path})


@pytest.mark.parametrize("folder", TABLES)
def test_period_table_missing_a_row(tmp_path, folder):
    reader, _, _, figure, _ = TABLES[folder]
    path = compare_file(tmp_path, lambda lines: [line for line in lines if not line.startswith("slow_1p08V_125C\t")],
                        STAND_IN / folder) / "at_dffr_1.tsv"
    with pytest.raises(DatasheetError, match=f"no {figure} at slow_1p08V_125C"):
        reader(path, NAMES)


@pytest.mark.parametrize("folder", TABLES)
@pytest.mark.parametrize("change, why", [
    (lambda fields: fields[:2] + ["700,0"] + fields[3:], "not a number"),
    (lambda fields: fields[:2] + ["nan"] + fields[3:], "positive number"),
    (lambda fields: fields[:4] + ["0.800"] + fields[5:], "not ours over the kit's"),
    (lambda fields: fields[:5] + ["us"] + fields[6:], "is in ps or ns, not us"),
    (lambda fields: fields[:-1], "fields, not"),
    (lambda fields: ["fast_1p32V_m40C"] + fields[1:], "no corner fast_1p32V_m40C"),
])
def test_garbled_period_row(tmp_path, folder, change, why):
    reader, _, _, figure, row = TABLES[folder]
    edited = "\t".join(change(row.split("\t")))
    path = compare_file(tmp_path, replace_row(figure, "typ_1p20V_25C", edited), STAND_IN / folder) / "at_dffr_1.tsv"
    with pytest.raises(DatasheetError, match=f"line 3: .*{re.escape(why)}"):
        reader(path, NAMES)


@pytest.mark.parametrize("folder", TABLES)
def test_period_table_without_its_header(tmp_path, folder):
    reader = TABLES[folder][0]
    path = compare_file(tmp_path, lambda lines: lines[:1] + lines[2:], STAND_IN / folder) / "at_dffr_1.tsv"
    with pytest.raises(DatasheetError, match="the second line must be the header"):
        reader(path, NAMES)


def test_period_in_ns_is_printed_in_ps(tmp_path):
    row = "typ_1p20V_25C\tleast_period_sta\t0.82\t0.5125\t1.600\tns\tmin_pulse_width CLK low\tsetup D"
    path = compare_file(tmp_path, replace_row("least_period_sta", "typ_1p20V_25C", row), STAND_IN / "sta")
    found = bench.sta_period(path / "at_dffr_1.tsv", NAMES).rows[("typ_1p20V_25C", "least_period_sta")]
    assert (found.ours, found.kit) == (pytest.approx(820.0), pytest.approx(512.5))


def test_sta_period_names_no_check(tmp_path):
    row = STA_ROW.replace("\tsetup D", "\t ")
    path = compare_file(tmp_path, replace_row("least_period_sta", "typ_1p20V_25C", row), STAND_IN / "sta")
    with pytest.raises(DatasheetError, match="names no check that sets it"):
        bench.sta_period(path / "at_dffr_1.tsv", NAMES)


def test_every_bench_figure_is_read_in_its_unit():
    for figure, unit, _ in compare.FIGURES:
        assert unit in bench.COMPARE.figures[figure], figure


# KIT LIBERTY AND LEF

def test_kit_liberty_read_at_the_first_slew():
    found = library.kit_library(KIT_CASE, DFFR, "typ_1p20V_25C")
    assert found.name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    constraints = library.first_constraints(found, DFFR)
    assert constraints == {("setup", "D rising"): pytest.approx(61.5), ("setup", "D falling"): pytest.approx(83.5),
                           ("hold", "D rising"): pytest.approx(-42.5), ("hold", "D falling"): 0.0,
                           ("recovery", "RESET_B rising"): pytest.approx(104.5),
                           ("removal", "RESET_B rising"): pytest.approx(-88.5)}
    widths = {label: width.value for label, width in library.pulse_widths(found, DFFR)}
    assert widths == {"CLK high pulse": pytest.approx(81.5), "CLK low pulse": pytest.approx(122.5),
                      "RESET_B low pulse": pytest.approx(103.5)}
    assert library.control_delay(found, DFFR) == pytest.approx(210.5)
    assert library.pins(found, DFFR)["RESET_B"][1] == pytest.approx(4.75)


def kit_copy(tmp_path, old, new):
    text = (KIT_CASE / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    assert old in text
    (tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(text.replace(old, new, 1))
    return library.kit_library(tmp_path, DFFR, "typ_1p20V_25C")


def test_kit_pulse_width_without_the_first_slew(tmp_path):
    first = 'index_1 ("0.0186, 0.51636, 1.263, 2.5074");\n          values ( \\\n            "0.0815'
    found = kit_copy(tmp_path, first, first.replace("0.0186", "0.0187"))
    with pytest.raises(DatasheetError, match="CLK pulse width: no index at 18.6 ps"):
        library.pulse_widths(found, DFFR)


def test_kit_constraints_not_starting_at_the_first_slew(tmp_path):
    text = (KIT_CASE / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text().replace('("0.0186, 0.51636', '("0.0187, 0.51636')
    (tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(text)
    found = library.kit_library(tmp_path, DFFR, "typ_1p20V_25C")
    with pytest.raises(DatasheetError, match="not at 18.6 ps on both pins"):
        library.first_constraints(found, DFFR)


def test_kit_liberty_garbled_number(tmp_path):
    found = kit_copy(tmp_path, '"0.0615, 0.5', '"0.06x15, 0.5')
    with pytest.raises(DatasheetError, match="setup_rising rise_constraint of D: rise_constraint: could not convert"):
        library.first_constraints(found, DFFR)


def test_kit_liberty_missing_pulse_width(tmp_path):
    found = kit_copy(tmp_path, "timing_type : min_pulse_width;\n        fall_constraint",
                     "timing_type : min_period;\n        fall_constraint")
    with pytest.raises(DatasheetError, match="no minimum pulse width for the RESET_B low pulse"):
        library.pulse_widths(found, DFFR)


def test_kit_liberty_of_another_corner(tmp_path):
    text = (KIT_CASE / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    (tmp_path / "sg13g2_stdcell_slow_1p08V_125C.lib").write_text(text)
    with pytest.raises(DatasheetError, match="not of slow_1p08V_125C"):
        library.kit_library(tmp_path, DFFR, "slow_1p08V_125C")


def test_missing_kit_liberty_names_it(tmp_path):
    with pytest.raises(DatasheetError, match=r"sg13g2_stdcell_typ_1p20V_25C\.lib: cannot read the kit's Liberty"):
        build(kit_liberty=tmp_path)


def test_missing_kit_cell():
    nokit = dataclasses.replace(DFFR, nearest="nokit")
    with pytest.raises(DatasheetError, match="the kit's Liberty holds no cell nokit, which the cell table names as "
                                             "the nearest to at_dffr_1"):
        library.kit_library(KIT_CASE, nokit, "typ_1p20V_25C")
    with pytest.raises(DatasheetError, match="holds no cell nokit"):
        build(nokit)
    with pytest.raises(DatasheetError, match="no macro nokit, the nearest kit cell to at_dffr_1"):
        lef.kit_size(KIT / "lef" / "sg13g2_stdcell.lef", nokit)


def test_kit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DatasheetError, match="PDK_ROOT is not set, so the kit's Liberty and LEF cannot be found"):
        build()


def test_missing_kit_lef_names_it(tmp_path):
    with pytest.raises(DatasheetError, match=r"sg13g2_stdcell\.lef: cannot read"):
        build(kit_lef=tmp_path / "sg13g2_stdcell.lef")


def test_our_pulse_width_table_read_at_the_first_slew(tmp_path):
    tables = "".join(
        f'        {sense}_constraint (width_3) {{\n          index_1 ("0.3, 0.0186, 2.5074");\n'
        f'          values ("{values}");\n        }}\n' for sense, values in (("rise", "0.4, 0.15, 0.9"),
                                                                              ("fall", "0.5, 0.25, 0.9")))
    body = f'    pin (CLK) {{\n      timing () {{\n        timing_type : min_pulse_width;\n{tables}      }}\n    }}\n'
    tiny = tiny_library(tmp_path, body)
    group = library.timings(library.pin_group(tiny, "CLK"))[0]
    assert library.pulse_width(tiny, group, "rise_constraint", "CLK") == library.Width(pytest.approx(150), "18.6 ps")
    assert library.pulse_width(tiny, group, "fall_constraint", "CLK").value == pytest.approx(250)


@pytest.mark.parametrize("path", LIBERTY, ids=NAMES)
def test_our_committed_pulse_widths_read_at_the_first_slew(path):
    corner = corners.corner(path.stem.removeprefix("atchain_"))
    committed = liberty.committed_values(path.parent, corner, DFFR)
    first = {f"{point.table.pin} {'high' if point.table.sense == 'rise' else 'low'} pulse": value
             for point, value in committed.items() if point.table.pulse and point.slew == corners.CONSTRAINT_SLEWS[0]}
    found = dict(library.pulse_widths(library.load_library(path, DFFR.name), DFFR))
    assert len(first) == 3
    assert found == {label: library.Width(pytest.approx(value), "18.6 ps") for label, value in first.items()}


# WINS AND LOSSES

@pytest.mark.parametrize("ours, theirs, outcome", [(100.1, 100.0, "loses"), (100.0, 100.1, "wins"),
                                                   (100.0, 100.0, "wins"), (100.1, 100.0 + 1e-9, "loses")])
def test_result_of_a_ratio(ours, theirs, outcome):
    row = kit.liberty_row("Setup, D rising", "typ_1p20V_25C", ours, theirs, "ps")
    assert kit.result(row.ratio) == outcome


@pytest.mark.parametrize("ours, theirs", [(0.0, 50.0), (50.0, 0.0), (-5.0, 50.0), (50.0, -5.0), (-5.0, -6.0)])
def test_no_ratio_for_a_zero_or_negative_constraint(ours, theirs):
    row = kit.liberty_row("Hold, D rising", "typ_1p20V_25C", ours, theirs, "ps")
    assert row.ratio is None and kit.result(row.ratio) == "-"


@pytest.mark.parametrize("ours, theirs, outcome", [(100.1, 100.0, "loses"), (100.0, 100.1, "not a win"),
                                                   (100.0, 100.0, "not a win"), (-5.0, 50.0, "-")])
def test_result_of_a_figure_that_never_wins(ours, theirs, outcome):
    row = kit.liberty_row("Minimum CLK high pulse", "typ_1p20V_25C", ours, theirs, "ps")
    assert kit.result(row.ratio, no_win=True) == outcome


def comparison_rows(text):
    section = text[text.index("## Comparison with"):text.index("## Timing")]
    return {tuple(line.split(" | ")[:2]): line.split(" | ") for line in section.splitlines()
            if line.startswith("| ") and not line.startswith("| Figure")}, section


@pytest.mark.parametrize("ours, theirs, outcome", [("0.312", "0.251", "loses"), ("0.251", "0.312", "wins")])
def test_leakage_wins_or_loses_in_the_sheet(tmp_path, ours, theirs, outcome):
    row = f"slow_1p08V_125C\tleakage\t{ours}\t{theirs}\t{float(ours) / float(theirs):.3f}\tnW"
    rows, section = comparison_rows(build(compare_folder=compare_file(tmp_path, replace_row("leakage",
                                                                                            "slow_1p08V_125C", row))))
    assert rows[("| Leakage", "slow_1p08V_125C")][5] == outcome
    summary = section[section.index("lose to sg13g2_dfrbpq_1"):]
    assert ("- Leakage, " in summary) == (outcome == "loses")


def test_clock_high_pulse_is_not_a_win():
    rows, section = comparison_rows(build())
    for corner in NAMES:
        row = rows[("| Minimum CLK high pulse", corner)]
        assert float(row[4]) < 1 and row[5] == "not a win"
        assert rows[("| Minimum CLK low pulse", corner)][5] == "wins"
    found = [line for line in section.splitlines() if line.startswith("Minimum CLK high pulse is not a win")]
    assert len(found) == 1
    assert "a longer one under a 10% push-out rule" in found[0]
    assert not any(line.startswith("- Minimum CLK high pulse") for line in section.splitlines())


def test_figure_that_is_not_a_win_without_its_row(monkeypatch):
    monkeypatch.setitem(kit.NO_WIN, ("at_dffr_1", "Minimum CLK middle pulse"), "No such figure.")
    with pytest.raises(DatasheetError, match="no Liberty row Minimum CLK middle pulse"):
        build()


def test_figure_that_is_not_a_win_read_from_a_bench(monkeypatch):
    monkeypatch.setitem(kit.NO_WIN, ("at_dffr_1", "CLK capacitance"), "A bench figure.")
    with pytest.raises(DatasheetError, match="no Liberty row CLK capacitance"):
        build()


# RESET_B FROM THE BENCH OR THE LIBERTY

def with_rows(extra):
    def edit(lines):
        return lines + [f"{corner}\t{row}" for corner in NAMES for row in extra[corner]]
    return edit


def test_reset_rows_from_the_bench_when_present(tmp_path):
    extra = {name: ["reset_q\t412.0\t206.0\t2.000\tps", "reset_cap\t2.40\t4.80\t0.500\tfF"] for name in NAMES}
    rows, _ = comparison_rows(build(compare_folder=compare_file(tmp_path, with_rows(extra))))
    assert rows[("| RESET_B to Q, Q falling", "typ_1p20V_25C")][2:] == [
        "412.0 ps", "206.0 ps", "2.000", "loses", "`a stand-in for make compare` |"]
    assert rows[("| RESET_B capacitance", "slow_1p08V_125C")][2:] == [
        "2.40 fF", "4.80 fF", "0.500", "wins", "`a stand-in for make compare` |"]


def test_reset_rows_from_the_liberty_when_absent():
    rows, section = comparison_rows(build())
    typical = library.load_library(LIBERTY[0], "at_dffr_1")
    reset = rows[("| RESET_B to Q, Q falling", "typ_1p20V_25C")]
    assert reset[2] == f"{library.control_delay(typical, DFFR):.1f} ps"
    assert reset[-1] == "Liberty of both cells, 18.6 ps, 1.00 fF |"
    assert rows[("| RESET_B capacitance", "typ_1p20V_25C")][-1] == "Liberty of both cells |"
    assert "Rows from the Liberty of both cells are not from our bench." in section


def test_reset_row_at_one_corner_only(tmp_path):
    extra = {"typ_1p20V_25C": ["reset_q\t412.0\t206.0\t2.000\tps"], "slow_1p08V_125C": []}
    with pytest.raises(DatasheetError, match="no reset_q at slow_1p08V_125C"):
        build(compare_folder=compare_file(tmp_path, with_rows(extra)))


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
    ours, theirs = next((row[2], row[3]) for row in stand_in if row[:2] == ["slow_1p08V_125C", "clk_q_fall"])
    assert f"| slow_1p08V_125C | {float(ours):.1f} ps | {float(theirs):.1f} ps |" in text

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

    rows, section = comparison_rows(text)
    assert rows[("| Least clock period of a two-flop loop, OpenSTA", "slow_1p08V_125C")][2:] == [
        "1240.0 ps, set by min_pulse_width CLK low", "800.0 ps, set by setup D", "1.550", "loses",
        "`a stand-in for make sta` |"]
    assert rows[("| Energy per cycle of the two-flop loop", "typ_1p20V_25C")][2:5] == ["41.50 fJ", "45.00 fJ", "0.922"]
    kit_typical = library.kit_library(KIT / "lib", DFFR, "typ_1p20V_25C")
    high = dict(library.pulse_widths(kit_typical, DFFR))["CLK high pulse"].value
    assert rows[("| Minimum CLK high pulse", "typ_1p20V_25C")][3] == f"{high:.1f} ps"
    stand_in_energy = {row[0]: row for row in stand_in if row[1] == "energy"}
    stand_in_clock = {row[0]: row for row in stand_in if row[1] == "clk_cap"}
    with_pin = float(stand_in_energy["slow_1p08V_125C"][2]) + float(stand_in_clock["slow_1p08V_125C"][2]) * 1.08 ** 2
    assert rows[("| Energy per clock cycle with the CLK pin's C V^2", "slow_1p08V_125C")][2] == f"{with_pin:.2f} fJ"
    kit_width = float(re.search(r"MACRO sg13g2_dfrbpq_1\n.*?SIZE (\S+) BY",
                                (KIT / "lef" / "sg13g2_stdcell.lef").read_text(), re.S)[1])
    sites = [f"{round(value / 0.48)} sites" for value in (width, kit_width)]
    assert rows[("| Width in sites", "both")][2:4] == sites
    assert len(rows) == 2 * 21 + 2
    for key, row in rows.items():
        if row[2].startswith("-") or row[3].startswith("-"):
            assert row[4] == row[5] == "-", key
        if row[4] != "-":
            won = "not a win" if (DFFR.name, key[0][2:]) in kit.NO_WIN else "wins"
            assert row[5] == ("loses" if float(row[4]) > 1 else won), key
    losing = {key[0][2:] for key, row in rows.items() if row[5] == "loses"}
    listed = [line for line in section.splitlines() if line.startswith("- ")]
    assert len(listed) == len(losing)
    assert all(any(line.startswith(f"- {figure}, ") for line in listed) for figure in losing)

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
