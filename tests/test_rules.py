import json
import os
import subprocess
import sys

import pytest

from atchain import rules
from conftest import CASES, ROOT, needed_text


# LOADING

def test_stored_rules_match_the_kit(needed_rules):
    deck = json.loads(rules.deck_path().read_text())["drc_rules"]
    assert needed_rules == {key: deck[key] for key in needed_rules}
    assert set(needed_rules) == {name.replace(".", "_") for name in rules.NEEDED}


def test_stored_rules_load(rule_file):
    table = rules.load(rule_file("unchanged"))
    assert table["M1.b"] == pytest.approx(0.18, abs=1e-12)


def test_missing_rule(rule_file):
    path = rule_file("no_cnt_e", Cnt_e=None)
    with pytest.raises(rules.RuleError, match=r"rule Cnt\.e is missing"):
        rules.load(path)


def test_file_not_json():
    with pytest.raises(rules.RuleError, match="not a rule table"):
        rules.load(CASES / "rules" / "not_json.json")


def test_truncated_file(tmp_path):
    path = tmp_path / "truncated.json"
    path.write_text("\n".join(needed_text().splitlines()[:20]) + "\n")
    with pytest.raises(rules.RuleError, match="not a rule table"):
        rules.load(path)


@pytest.mark.parametrize("value", ["0.16", "0.16 um", None, True, [0.16]])
def test_value_not_a_number(rule_file, value):
    path = rule_file("text_value")
    table = json.loads(path.read_text())
    table["drc_rules"]["Cnt_a"] = value
    path.write_text(json.dumps(table))
    with pytest.raises(rules.RuleError, match=r"rule Cnt\.a has no usable value"):
        rules.load(path)


def test_rules_not_a_table(tmp_path):
    path = tmp_path / "list.json"
    path.write_text(json.dumps({"drc_rules": [["Gat_a", 0.13]]}))
    with pytest.raises(rules.RuleError):
        rules.load(path)


def test_grid_differs(rule_file):
    with pytest.raises(rules.RuleError, match="grid is 0.001 um"):
        rules.load(rule_file("fine_grid", grid=0.001))


def test_unknown_kit():
    with pytest.raises(rules.RuleError, match="kit nokit: no DRC rule table"):
        rules.load(kit="nokit")


def test_unknown_kit_on_the_command_line(tmp_path):
    out = tmp_path / "rules.tsv"
    assert rules.main(["--kit", "nokit", str(out)]) == 1
    assert not out.exists()


# DERIVED VALUES

def test_gate_pitch_by_hand(kit_rules):
    deck = json.loads(rules.deck_path().read_text())["drc_rules"]
    assert (deck["Gat_a"], deck["Cnt_f"], deck["Cnt_a"]) == (0.13, 0.11, 0.16)
    by_hand = 0.13 + 2 * 0.11 + 0.16
    assert by_hand == pytest.approx(0.51, abs=1e-12)
    assert kit_rules["gate_pitch"] == pytest.approx(by_hand, abs=1e-9)
    assert kit_rules.nm("gate_pitch") == 510


# Act.c 0.40 beats the contact sum 0.11 + 0.16 + 0.07 = 0.34, and the deck's 0.23 does not.
@pytest.mark.parametrize("act_c, expected", [(0.40, 0.40), (0.23, 0.34)], ids=["act_c_larger", "contact_sum_larger"])
def test_diffusion_past_gate_takes_the_larger(rule_file, act_c, expected):
    table = rules.load(rule_file("act_c", Act_c=act_c))
    assert table["diffusion_past_gate"] == pytest.approx(expected, abs=1e-9)


def test_derived_value_rounds_up_to_grid(rule_file):
    # Cnt.a 0.165 puts the contact centre 0.1925 um from the gate, which is off the grid.
    table = rules.load(rule_file("odd_contact", Cnt_a=0.165))
    assert table["contact_to_gate"] == pytest.approx(0.195, abs=1e-9)


# WRITTEN TABLE

def test_written_table(tmp_path):
    out = tmp_path / "tech" / "rules.tsv"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "atchain.rules", str(out)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    lines = out.read_text().splitlines()
    assert lines[0].startswith("# written by python -m atchain.rules")
    assert lines[1] == "name\tvalue_um\tfrom"
    rows = {line.split("\t")[0]: line.split("\t")[1:] for line in lines[2:]}
    assert rows["gate_pitch"] == ["0.51", "Gat.a + 2 Cnt.f + Cnt.a"]
    assert rows["M1.b"] == ["0.18", "deck"]
    assert set(rows) == set(rules.NEEDED) | {name for name, _, _ in rules.DERIVED}
