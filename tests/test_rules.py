import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from bbs import rules

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / rules.TABLE
CASES = ROOT / "tests" / "cases" / "rules"
WHOLE = ["not_a_table", "broken_yaml"]
OVERLAYS = sorted(path for path in CASES.glob("*.yaml") if path.stem not in WHOLE)
generator = rules.generator()


@pytest.fixture(scope="module")
def deck():
    return generator.deck_dir()


def patched(case, directory):
    table = yaml.safe_load(TABLE.read_text(encoding="utf-8"))
    for key, value in case.items():
        if key not in ("expect", "rules"):
            table[key] = value
    for name, entry in case.get("rules", {}).items():
        if entry is None:
            del table["rules"][name]
        else:
            table["rules"][name] = entry
    path = directory / "table.yaml"
    path.write_text(yaml.safe_dump(table, sort_keys=False, allow_unicode=True), encoding="utf-8")
    return path


def test_committed_table_matches_deck(deck):
    assert rules.check(TABLE, deck) == []


def test_regenerated_table_equals_committed(tmp_path):
    output = tmp_path / "sg13g2.yaml"
    run = subprocess.run([sys.executable, str(rules.GENERATOR), "--output", str(output)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert output.read_text(encoding="utf-8") == TABLE.read_text(encoding="utf-8")


def test_load():
    table = rules.load()
    assert table.grid == 0.005
    assert table["Cnt.b"] == 0.18
    assert table.entries["Cnt.b"]["section"] == "5.14 cont"
    with pytest.raises(KeyError, match="Cnt.z"):
        table["Cnt.z"]


@pytest.mark.parametrize("case", OVERLAYS, ids=lambda path: path.stem)
def test_faulty_table(case, deck, tmp_path):
    overlay = yaml.safe_load(case.read_text(encoding="utf-8"))
    path = patched(overlay, tmp_path)
    assert rules.check(path, deck) == [f"{path}: {overlay['expect']}"]


@pytest.mark.parametrize("name", WHOLE + ["absent"])
def test_unreadable_table(name, deck):
    path = CASES / f"{name}.yaml"
    problems = rules.check(path, deck)
    assert len(problems) == 1 and problems[0].startswith(f"{path}: ")
    with pytest.raises(ValueError):
        rules.load(path)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(generator.DeckError, match="PDK_ROOT"):
        generator.deck_dir()


def test_maximal_value_differs():
    deck = {"values": {"Act_c": 0.23}, "layers": {},
            "maximal": {"Act.c": ["Min. Activ drain/source extension = 0.25"]}}
    with pytest.raises(generator.DeckError, match="Act.c = 0.25"):
        generator.entry(deck, "Act.c")


def test_unreadable_layer_message():
    layers = {"Act.a": [(Path("5_5_activ.drc"), "5.5 activ", "", "Activ must be wide")]}
    deck = {"values": {"Act_a": 0.15}, "layers": layers, "maximal": {}}
    with pytest.raises(generator.DeckError, match="cannot read the message of Act.a"):
        generator.entry(deck, "Act.a")


def test_unreadable_output_call(tmp_path):
    path = tmp_path / "5_5_activ.drc"
    path.write_text("act_a_l.output(name, message)\n", encoding="utf-8")
    with pytest.raises(generator.DeckError, match=":1: cannot read this output call"):
        generator.read_calls(path)
