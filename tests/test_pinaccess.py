import hashlib
import os
import re
import stat
from pathlib import Path

import pytest

from atchain import cells as cell_table
from atchain.pinaccess import __main__ as command
from atchain.pinaccess import floorplan, macros, probes, report, run
from atchain.pinaccess.floorplan import Placement
from conftest import CASES, ROOT

PROBES = CASES / "pinaccess" / "probes.lef"
PROBE_CELLS = ["at_probe_tracks", "at_probe_one", "at_probe_none"]
HEADER = "\t".join(report.MISS_COLUMNS) + "\n"
LEF = ROOT / "lef" / "at_dffr_1.lef"
KIT_REPORTS = ["doc/pin-access/kit/sg13g2_dfrbpq_1.tsv", "doc/pin-access/kit/sg13g2_sdfrbpq_1.tsv"]


def rows_of(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by ")
    assert report.SOURCE.fullmatch(lines[1])
    table = [line.split("\t") for line in lines[2:]]
    assert table[0] == report.COLUMNS
    return {(cells[1], cells[2], cells[3], cells[4]): dict(zip(report.COLUMNS, cells)) for cells in table[1:]}


def misses_file(tmp_path, *lines):
    path = tmp_path / "misses.tsv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def make_row(pin, placement, points, tracks=None):
    return report.Row("at_dffr_1", pin, placement, (500, 1860), points, min(points, 2) if tracks is None else tracks)


# OPENROAD ON THE PROBE CELLS

@pytest.fixture(scope="module")
def probe_rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("probe")
    code = command.main(PROBE_CELLS + ["--lef", str(PROBES), "--out", str(out / "rows"), "--work", str(out / "work")])
    assert code == 0
    return out / "rows"


@pytest.fixture(scope="module")
def probe_report(probe_rows):
    return {cell: rows_of(probe_rows / f"{cell}.tsv") for cell in PROBE_CELLS}


def test_probe_report_records_its_lef(probe_rows):
    for cell in PROBE_CELLS:
        assert report.source(probe_rows / f"{cell}.tsv")[0] == PROBES.as_posix()
        report.check_source(probe_rows / f"{cell}.tsv", PROBES)


def hand_count(box, pitch=420, reach=145):
    """Tracks at placement N/0 (multiples of the pitch in the cell) with a Via1_XX landing inside the box."""
    left, _, right, _ = box
    return sum(1 for x in range(0, right + pitch, pitch) if left <= x - reach and x + reach <= right)


@pytest.mark.parametrize("pin, expected", [("A", "1"), ("B", "2+")])
def test_track_count_matches_hand_count(probe_report, pin, expected):
    box = macros.read(PROBES, ["at_probe_tracks"])["at_probe_tracks"].boxes[pin][0]
    counted = hand_count(box)
    assert (str(counted) if counted < 2 else "2+") == expected
    assert probe_report["at_probe_tracks"][(pin, "N", "0", "0")]["tracks"] == expected


def test_every_placement_has_a_row(probe_report):
    rows = probe_report["at_probe_tracks"]
    assert len(rows) == 2 * 28
    assert {key[1] for key in rows} == set(floorplan.ORIENTATIONS)


def test_pin_with_one_point_is_a_miss(probe_report):
    row = probe_report["at_probe_one"][("A", "N", "0", "0")]
    assert (row["access_x"], row["points"]) == ("0.840", "1")


def test_pin_with_no_point_is_a_zero_row(probe_report):
    row = probe_report["at_probe_none"][("A", "N", "0", "0")]
    assert (row["access_x"], row["points"], row["tracks"]) == ("-", "0", "0")


@pytest.mark.parametrize("cell, line", [
    ("at_probe_one", "pin-access: miss at_probe_one A N/0/0: one access point on a Metal2 track"),
    ("at_probe_none", "pin-access: zero at_probe_none A N/0/0: no access point at all (DRT-0073)"),
])
def test_judged_probe_fails(tmp_path, monkeypatch, capsys, cell, line):
    monkeypatch.setitem(cell_table.BY_NAME, cell, None)
    code = command.main([cell, "--lef", str(PROBES), "--out", str(tmp_path / "rows"), "--work", str(tmp_path / "work"),
                         "--misses", str(misses_file(tmp_path))])
    output = capsys.readouterr().out
    assert code == 1
    assert line in output
    assert output.rstrip().endswith("pin-access: FAIL")


# INPUTS THAT MUST FAIL

def test_missing_lef(tmp_path, capsys):
    code = command.main(["at_dffr_1", "--lef", str(tmp_path / "absent.lef"), "--out", str(tmp_path)])
    assert code == 1
    assert "absent.lef: cannot read" in capsys.readouterr().out


def test_our_cell_missing_from_the_given_lef(tmp_path, capsys):
    code = command.main(["at_dffr_1", "--lef", str(PROBES), "--out", str(tmp_path)])
    assert code == 1
    assert "no given LEF holds at_dffr_1" in capsys.readouterr().out


def test_unknown_kit(tmp_path, capsys):
    code = command.main(["at_probe_one", "--lef", str(PROBES), "--out", str(tmp_path), "--kit", "nokit"])
    assert code == 1
    assert "no platform nokit" in capsys.readouterr().out


def test_missing_openroad(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    code = command.main(["at_probe_one", "--lef", str(PROBES), "--out", str(tmp_path / "rows")])
    assert code == 1
    assert "openroad is not on PATH" in capsys.readouterr().out


def fake_openroad(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "openroad"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def answering(answer):
    """Body of a stand-in OpenROAD that gives each question of standard input the answer lines."""
    return f'while read name lef orientation x y pin; do\n  printf "{answer}end $name\\n" > "$PA_ANSWERS"\ndone\n'


@pytest.mark.parametrize("body, jobs, words", [
    ("echo 'Segmentation fault'\nexit 3\n", "1", "(exit 3) before it answered"),
    ("echo 'Segmentation fault'\nexit 3\n", "2", "(exit 3) before it answered"),
    ("exit 0\n", "1", "(exit 0) before it answered"),
    (answering("ap u99r1 A 840 1920\\n"), "1", "u99r1/A is not the pin asked, u0r1/A"),
    (answering("ap $name A twelve 40\\n"), "1", "cannot read 'ap u0r1 A twelve 40'"),
    (answering(""), "1", "no answer for u0r1/A"),
    (answering("ap $name A 840 1920\\nnone $name A\\n"), "1", "u0r1/A has two access points"),
])
def test_openroad_output_it_cannot_read(tmp_path, monkeypatch, capsys, body, jobs, words):
    fake_openroad(tmp_path, monkeypatch, body)
    code = command.main(["at_probe_one", "--lef", str(PROBES), "--out", str(tmp_path / "rows"),
                         "--work", str(tmp_path / "work"), "--jobs", jobs])
    assert code == 1
    assert words in capsys.readouterr().out


def test_point_off_the_pin(tmp_path, monkeypatch, capsys):
    fake_openroad(tmp_path, monkeypatch, answering("ap $name A 3000 3000\\n"))
    code = command.main(["at_probe_one", "--lef", str(PROBES), "--out", str(tmp_path / "rows"),
                         "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert code == 1
    assert "lies off the pin" in capsys.readouterr().out


# THE LEF OF EACH REPORT

@pytest.mark.parametrize("path", ["doc/pin-access/full/at_dffr_1.tsv", "doc/pin-access/at_dffr_1.tsv"])
def test_committed_report_is_of_the_committed_lef(path):
    report.check_source(ROOT / path, LEF)


@pytest.mark.parametrize("path", KIT_REPORTS)
def test_kit_report_is_of_the_platform_lef(path):
    assert report.source(ROOT / path)[0] == "$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef"
    report.check_source(ROOT / path, run.platform("ihp-sg13g2").cell_lef)


def test_report_of_another_lef_fails(tmp_path):
    other = tmp_path / "at_dffr_1.lef"
    other.write_text(re.sub(r"SIZE \S+ BY", "SIZE 12.00 BY", LEF.read_text()))
    with pytest.raises(report.ReportError, match="which differs from"):
        report.check_source(ROOT / "doc/pin-access/full/at_dffr_1.tsv", other)


def report_with(tmp_path, edit):
    lines = (ROOT / "doc/pin-access/at_dffr_1.tsv").read_text().splitlines()
    path = tmp_path / "at_dffr_1.tsv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


DIGEST = hashlib.sha256(LEF.read_bytes()).hexdigest()


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[:1] + lines[2:], "the second line must be"),
    (lambda lines: lines[1:], "the first line must be"),
    (lambda lines: lines[:1], "the second line must be"),
    (lambda lines: [lines[0], f"# cell LEF build/lef/at_dffr_1.lef, sha256 {DIGEST[:40]}"] + lines[2:],
     "the second line must be"),
    (lambda lines: [lines[0], f"# cell LEF build/lef/at_dffr_1.lef sha256 {DIGEST}"] + lines[2:],
     "the second line must be"),
    (lambda lines: [lines[0], f"# cell LEF build/lef/at_dffr_1.lef, sha256 {DIGEST.upper()}"] + lines[2:],
     "the second line must be"),
    (lambda lines: [lines[0], f"# cell LEF , sha256 {DIGEST}"] + lines[2:], "the second line must be"),
])
def test_missing_or_garbled_lef_record(tmp_path, edit, words):
    with pytest.raises(report.ReportError, match=words):
        report.check_source(report_with(tmp_path, edit), LEF)


def test_lef_record_read(tmp_path):
    path = report_with(tmp_path, lambda lines: lines)
    assert report.source(path) == ("build/lef/at_dffr_1.lef", DIGEST)


def test_report_or_lef_missing(tmp_path):
    with pytest.raises(report.ReportError, match="absent.tsv: cannot read"):
        report.check_source(tmp_path / "absent.tsv", LEF)
    with pytest.raises(report.ReportError, match="absent.lef: cannot read"):
        report.check_source(ROOT / "doc/pin-access/at_dffr_1.tsv", tmp_path / "absent.lef")


@pytest.mark.parametrize("path, named", [
    ("/flow/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef", "$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef"),
    ("/flowing/at_dffr_1.lef", "/flowing/at_dffr_1.lef"),
    ("build/lef/at_dffr_1.lef", "build/lef/at_dffr_1.lef"),
])
def test_lef_named_from_the_flow(monkeypatch, path, named):
    monkeypatch.setenv("FLOW_HOME", "/flow")
    assert command.lef_name(path) == named


# OPENROAD PROCESSES

@pytest.mark.parametrize("jobs, processes", [("27", 27), ("28", 28), ("29", 28)])
def test_one_process_per_job_and_no_more_than_units(tmp_path, monkeypatch, capsys, jobs, processes):
    fake_openroad(tmp_path, monkeypatch, answering("none $name A\\n"))
    code = command.main(["at_probe_one", "--lef", str(PROBES), "--out", str(tmp_path / "rows"),
                         "--work", str(tmp_path / "work"), "--jobs", jobs])
    assert code == 0
    assert f"28 pin_access calls in {processes} OpenROAD processes" in capsys.readouterr().out
    assert len(list((tmp_path / "work").glob("worker*"))) == processes


def test_malloc_cache_joins_the_tunables_given(tmp_path, monkeypatch):
    monkeypatch.setenv("GLIBC_TUNABLES", "glibc.malloc.arena_max=2")
    fake_openroad(tmp_path, monkeypatch, 'echo "$GLIBC_TUNABLES" > tunables.txt\n' + answering("none $name A\\n"))
    code = command.main(["at_probe_one", "--lef", str(PROBES), "--out", str(tmp_path / "rows"),
                         "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert code == 0
    tunables = (tmp_path / "work" / "worker0" / "tunables.txt").read_text().strip()
    assert tunables == "glibc.malloc.arena_max=2:" + run.MALLOC


class Answers:
    """Stands in for one OpenROAD process: gives the points in turn, None as no access point."""

    folder = Path("stand-in")

    def __init__(self, points):
        self.points = list(points)
        self.asked = []

    def ask(self, name, lef_text, orientation, spot, pin):
        self.asked.append(lef_text)
        point = self.points.pop(0)
        return [f"none {name} {pin}" if point is None else f"ap {name} {pin} {point[0]} {point[1]}"]


def rounds_with(points):
    macro = macros.read(PROBES, ["at_probe_tracks"])["at_probe_tracks"]
    unit = ("at_probe_tracks", "B", N0)
    search, worker = run.Search(), Answers(points)
    run.run_rounds(worker, 0, unit, search, {"at_probe_tracks": macro}, run.Platform(None, None, None, 0, 420, 200),
                   {unit: (0, 0)})
    return search, worker


OFF_TRACK = [(1850 + 10 * number, 1900) for number in range(9)]


def test_search_done_in_the_last_round():
    search, worker = rounds_with(OFF_TRACK[:8] + [(2100, 1900), (2520, 1900)])
    assert len(worker.asked) == search.calls == run.ROUND_LIMIT
    assert search.finished() and not search.stopped
    assert report.row("at_probe_tracks", "B", N0, search).note == ""


def test_search_past_the_last_round_stops():
    search, worker = rounds_with(OFF_TRACK + [(2100, 1900), (2520, 1900)])
    assert len(worker.asked) == search.calls == run.ROUND_LIMIT
    assert search.stopped and worker.points == [(2520, 1900)]
    assert report.row("at_probe_tracks", "B", N0, search).note == "search stopped at the round limit"


def test_each_round_blocks_what_the_last_found():
    search, worker = rounds_with([(2100, 1900), None, (2100, 1400)])
    assert search.calls == 3 and search.finished()
    assert "RECT 2.000 0.000 2.200 3.780 ;" in worker.asked[1]
    assert "RECT 2.000 1.800 2.200 2.000 ;" in worker.asked[2]
    assert "RECT 2.000 0.000 2.200 3.780 ;" not in worker.asked[2]


def test_floorplan_has_rows_and_no_instance():
    text = floorplan.def_text({"a": (480, 0), "b": (960, 9 * floorplan.HEIGHT)}, (1920, 10 * floorplan.HEIGHT))
    assert "ROW row_0 CoreSite 0 0 N DO 4 BY 1 STEP 480 0 ;" in text
    assert "ROW row_9 CoreSite 0 34020 FS DO 4 BY 1 STEP 480 0 ;" in text
    assert "COMPONENTS" not in text and "NETS" not in text


# JUDGEMENT

N0, N1, FS3 = Placement("N", 0, 0), Placement("N", 1, 0), Placement("FS", 3, 0)


def library(passing, missing):
    """Rows of passing + missing pins at two placements; each missing pin has one point at N/1."""
    rows = []
    for number in range(passing + missing):
        rows.append(make_row(f"P{number}", N0, 2))
        rows.append(make_row(f"P{number}", N1, 1 if number >= passing else 2))
    misses = {("at_dffr_1", f"P{number}", N1.name): "listed" for number in range(passing, passing + missing)}
    return rows, misses


def test_share_just_over_the_limit_passes():
    rows, misses = library(28, 3)   # 90.3%
    assert report.judge(rows, misses) == []


def test_share_just_under_the_limit_fails():
    rows, misses = library(26, 3)   # 89.7%
    failures = report.judge(rows, misses)
    assert failures == ["share: 26 of 29 signal pins have two access points at every placement, under 90%"]


def test_unlisted_miss_fails():
    failures = report.judge([make_row("D", N0, 2), make_row("D", FS3, 1)] + library(20, 0)[0], {})
    assert "miss at_dffr_1 D FS/3/0: one access point on a Metal2 track, not in the accepted misses" in failures


def test_listed_zero_still_fails():
    rows = [make_row("D", N0, 0)] + library(20, 0)[0]
    failures = report.judge(rows, {("at_dffr_1", "D", N0.name): "listed"})
    assert any(failure.startswith("zero at_dffr_1 D N/0/0") for failure in failures)


def test_off_track_point_counts_as_zero():
    failures = report.judge([report.Row("at_dffr_1", "D", N0, (510, 1860), 0, 0)], {})
    assert "zero at_dffr_1 D N/0/0: no access point on a Metal2 track" in failures


def test_listed_miss_that_passes_is_stale():
    rows = library(20, 0)[0]
    failures = report.judge(rows, {("at_dffr_1", "P3", N1.name): "listed"})
    assert failures == ["stale at_dffr_1 P3 N/1/0: listed as a miss (listed) but has two access points"]


@pytest.mark.parametrize("order", [(N0, N1), (N1, N0)])
def test_fewest_points_in_either_order(order):
    points = {N0: 2, N1: 1}
    rows = [make_row("D", placement, points[placement]) for placement in order]
    assert report.summary(rows) == [("at_dffr_1", "D", 1, 1, 1, "N/1/0")]


@pytest.mark.parametrize("order", [(N0, FS3), (FS3, N0)])
def test_fewest_tracks_in_either_order(order):
    tracks = {N0: 2, FS3: 1}
    rows = [make_row("D", placement, 2, tracks=tracks[placement]) for placement in order]
    assert report.summary(rows) == [("at_dffr_1", "D", 2, 1, 0, "FS/3/0")]


# ACCEPTED MISSES

@pytest.mark.parametrize("text, words", [
    ("cell\tpin\treason\n", "the first line must be the header"),
    (HEADER + "at_dffr_1\tD\tN\t0\t0\n", "needs 6 tab-separated fields"),
    (HEADER + "at_dffr_1\tD\tN\t0\t0\t \n", "and a reason"),
    (HEADER + "at_dffr_1\tD\tE\t0\t0\tsideways\n", "names no placement"),
    (HEADER + "at_dffr_1\tD\tN\t7\t0\tseventh phase\n", "names no placement"),
    (HEADER + "at_dffr_1\tD\tN\t1\t0\tone\nat_dffr_1\tD\tN\t1\t0\tagain\n", "listed twice"),
])
def test_garbled_misses(tmp_path, text, words):
    path = tmp_path / "misses.tsv"
    path.write_text(text)
    with pytest.raises(report.ReportError, match=words):
        report.read_misses(path)


def test_missing_misses_file(tmp_path):
    with pytest.raises(report.ReportError, match="cannot read"):
        report.read_misses(tmp_path / "absent.tsv")


def test_misses_read(tmp_path):
    path = misses_file(tmp_path, "# one known miss", "at_dffr_1\tQ\tS\t6\t2\tthe output strap is narrow there")
    assert report.read_misses(path) == {("at_dffr_1", "Q", "S/6/2"): "the output strap is narrow there"}


# SEARCH STATE AND GEOMETRY

def test_search_moves_from_tracks_to_landings():
    search = run.Search(points=[(840, 1920, True)])
    search.nothing_found()
    assert (search.tracks_done, search.exhausted) == (True, False)
    search.nothing_found()
    assert search.exhausted and search.finished()


def test_search_without_track_point_is_exhausted_at_once():
    search = run.Search(points=[(810, 1920, False)])
    search.nothing_found()
    assert search.exhausted


def test_two_tracks_finish_the_search():
    assert run.Search(points=[(840, 1920, True), (1260, 1920, True)]).finished()
    assert not run.Search(points=[(840, 1920, True), (840, 1440, True)]).finished()


def test_blockages_follow_the_mode():
    platform = run.Platform(None, None, None, 0, 420, 200)
    macro = macros.read(PROBES, ["at_probe_tracks"])["at_probe_tracks"]
    search = run.Search(points=[(840, 1920, True), (950, 1700, False)])
    assert run.blockages(search, platform, macro) == [(740, 0, 940, 3780), (850, 1600, 1050, 1800)]
    search.tracks_done = True
    assert run.blockages(search, platform, macro) == [(740, 1820, 940, 2020), (850, 1600, 1050, 1800)]


@pytest.mark.parametrize("orientation, expected", [("N", (100, 200)), ("FN", (3260, 200)),
                                                   ("FS", (100, 3580)), ("S", (3260, 3580))])
def test_points_return_to_cell_coordinates(orientation, expected):
    macro = macros.read(PROBES, ["at_probe_tracks"])["at_probe_tracks"]
    assert run.to_cell((100, 200), orientation, macro) == expected


@pytest.mark.parametrize("lines, words", [
    (["ap u0r1 A 10"], "cannot read"),
    (["ap u9r1 A 10 20"], "u9r1/A is not the pin asked"),
    (["ap u0r1 B 10 20"], "u0r1/B is not the pin asked"),
    (["ap u0r1 A 10 20", "none u0r1 A"], "two access points"),
    ([], "no answer for u0r1/A"),
])
def test_garbled_points(lines, words):
    with pytest.raises(run.AccessError, match=words):
        run.parse_point(lines, "u0r1", "A", "answers")


@pytest.mark.parametrize("lines, point", [(["ap u0r1 A 10 -20"], (10, -20)), (["none u0r1 A"], None)])
def test_points_read(lines, point):
    assert run.parse_point(lines, "u0r1", "A", "answers") == point


def test_copy_adds_metal2_obstructions():
    macro = macros.read(PROBES, ["at_probe_one"])["at_probe_one"]
    text = macro.copy("pa_u0", [(700, 1800, 900, 2000)])
    assert text.startswith("MACRO pa_u0\n") and text.rstrip().endswith("END pa_u0")
    assert re.search(r"  OBS\n    LAYER Metal2 ;\n      RECT 0.700 1.800 0.900 2.000 ;\n  END\n", text)


def test_pin_without_metal1(tmp_path):
    path = tmp_path / "bad.lef"
    path.write_text(PROBES.read_text().replace("LAYER Metal1 ;\n        RECT 0.76 1.78 0.92 1.94 ;",
                                               "LAYER Metal2 ;\n        RECT 0.76 1.78 0.92 1.94 ;"))
    with pytest.raises(macros.MacroError, match="pin A of at_probe_one has no Metal1 rectangle"):
        macros.read(path, ["at_probe_one"])


def test_placements():
    assert len(floorplan.placements()) == 28
    assert len(floorplan.placements(full=True)) == 112
    rows = {placement.row_index for placement in floorplan.placements(full=True)}
    assert rows == {floorplan.ROW_SPREAD * row for row in range(8)}


# PROBE CELLS FOR THE DRAWING RULES

def probe_macro(family, value, offset):
    path = Path("probes.lef")
    path.write_text(probes.lef_text([(family, value, offset)]))
    return macros.read(path, [probes.name(family, value, offset)])[probes.name(family, value, offset)]


def metal2(macro):
    text = macro.text[macro.text.index("LAYER Metal2"):] if "LAYER Metal2" in macro.text else ""
    return [tuple(macros.nm(word) for word in line.split()[1:5]) for line in text.splitlines() if "RECT" in line]


@pytest.mark.parametrize("family, value, offset", [("bar", 540, 30), ("beside", 350, 0), ("between", 1400, 10),
                                                   ("short", 260, 50)])
def test_probe_geometry(family, value, offset):
    macro = probe_macro(family, value, offset)
    assert macro.pins == ["A"] and (macro.width, macro.height) == (probes.WIDTH, floorplan.HEIGHT)
    [(left, bottom, right, top)] = macro.boxes["A"]
    assert (left, bottom, top) == (probes.START + offset, probes.TRACK - 80, probes.TRACK + 80)
    links = metal2(macro)
    if family == "bar":
        assert right - left == value and links == []
    elif family == "beside":
        assert right - left == probes.BAR and [left - link[2] for link in links] == [value]
    elif family == "between":
        assert links[1][0] - links[0][2] == value and (left, right) == (links[0][0], links[1][2])
        assert all(link[1] < bottom and link[3] > top for link in links)
    else:
        assert bottom - links[0][3] == value and links[0][0] - left == probes.BAR // 2 - probes.LINK // 2


def test_probe_names_are_unique():
    names = [probes.name(*item) for item in probes.probes()]
    assert len(set(names)) == len(names) == sum(len(family.values) for family in probes.FAMILIES) * len(probes.OFFSETS)


def test_unknown_probe_family():
    with pytest.raises(probes.ProbeError, match="no probe family wide"):
        probes.shapes("wide", 500, 0)


def results(passing):
    """{(value, offset): passed} over two offsets, each value passing at both or failing at the second."""
    return {(value, offset): passed or offset == 0 for value, passed in passing for offset in (0, 10)}


@pytest.mark.parametrize("passing, least", [
    ([(500, False), (520, False), (540, True), (560, True)], 540),
    ([(560, True), (540, True), (520, False), (500, False)], 540),
    ([(500, False), (520, True), (540, False), (560, True)], 560),
    ([(560, True), (540, False), (520, True), (500, False)], 560),
])
def test_figure_is_the_least_value_after_the_last_failure(passing, least):
    assert probes.figure(results(passing)) == least


@pytest.mark.parametrize("passing, words", [
    ([(500, True), (520, True)], "the least value 500 nm already passes"),
    ([(500, False), (520, False)], "the greatest value 520 nm still fails"),
    ([], "no probe ran"),
])
def test_figure_outside_the_sweep_fails(passing, words):
    with pytest.raises(probes.ProbeError, match=words):
        probes.figure(results(passing))


@pytest.mark.parametrize("tracks, passed", [((2, 2), True), ((2, 1), False), ((1, 2), False), ((), False)])
def test_probe_passes_with_two_tracks_everywhere(tracks, passed):
    rows = [make_row("A", placement, 2, tracks=count) for placement, count in zip((N0, N1), tracks)]
    assert probes.passes(rows) is passed


def test_probes_with_no_point_fail(tmp_path, monkeypatch, capsys):
    fake_openroad(tmp_path, monkeypatch, answering("none $name A\\n"))
    code = probes.main(["--out", str(tmp_path / "probes"), "--jobs", "2"])
    output = capsys.readouterr().out
    assert code == 1
    assert "probes: bar: the greatest value 600 nm still fails" in output
    assert "every offset passes" not in output


def test_probes_without_openroad(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert probes.main(["--out", str(tmp_path / "probes")]) == 1
    assert "openroad is not on PATH" in capsys.readouterr().out


# Each figure of the drawing rules with the value below it, at an offset where that value fails.
# One test runs them all, so that pytest's workers start OpenROAD on them once.
EDGES = [("bar", 540, 560, 30), ("beside", 350, 400, 0), ("between", 1400, 1450, 0), ("short", 260, 280, 0)]


def test_drawing_rule_figures(tmp_path):
    items = [(family, value, offset) for family, below, figure, offset in EDGES for value in (below, figure)]
    (tmp_path / "probes.lef").write_text(probes.lef_text(items))
    found = macros.read(tmp_path / "probes.lef", [probes.name(*item) for item in items])
    units = [(probes.name(*item), "A", placement) for item in items for placement in floorplan.placements()]
    searches = run.search(units, found, run.platform("ihp-sg13g2"), tmp_path / "work", 2)
    passed = {item: probes.passes([report.row(*unit, searches[unit]) for unit in units
                                   if unit[0] == probes.name(*item)]) for item in items}
    assert [(family, passed[(family, below, offset)], passed[(family, figure, offset)])
            for family, below, figure, offset in EDGES] == [(family, False, True) for family, *_ in EDGES]
