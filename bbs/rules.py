import importlib.util
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
TABLE = "rules/sg13g2.yaml"
GENERATOR = ROOT / "tools" / "rules_from_deck.py"
FIELDS = ("value", "description", "section")


class Rules:
    def __init__(self, kit, grid, entries, path):
        self.kit = kit
        self.grid = grid
        self.entries = entries
        self.path = path

    def __getitem__(self, name):
        if name not in self.entries:
            raise KeyError(f"rule {name} is not in the rule table {self.path}")
        return self.entries[name]["value"]


def load(path=TABLE):
    path = ROOT / path
    table, problems = read(path)
    if problems:
        raise ValueError("\n".join(problems))
    return Rules(table["kit"], table["grid"], table["rules"], path)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read(path):
    """Return the table at path, with garbled entries as None, and the problems of its shape."""
    try:
        data = yaml.safe_load(Path(path).read_text(encoding="utf-8"))
    except (OSError, yaml.YAMLError) as error:
        return None, [f"{path}: cannot read the rule table: {error}"]
    if not isinstance(data, dict) or not isinstance(data.get("rules"), dict):
        return None, [f"{path}: not a rule table, we expect a mapping with kit, grid and rules"]

    problems = []
    if not number(data.get("grid")):
        problems.append(f"{path}: grid {data.get('grid')!r} is not a number")
    rules = {}
    for name, entry in data["rules"].items():
        rules[name] = None
        if not isinstance(entry, dict):
            problems.append(f"{path}: {name} is not a mapping")
        elif set(entry) != set(FIELDS):
            problems += [f"{path}: {name} lacks {field}" for field in FIELDS if field not in entry]
            problems += [f"{path}: {name} has an unknown key {field}" for field in entry if field not in FIELDS]
        elif not number(entry["value"]):
            problems.append(f"{path}: {name} value {entry['value']!r} is not a number")
        else:
            rules[name] = entry
    return {"kit": data.get("kit"), "grid": data.get("grid"), "rules": rules}, problems


def generator():
    spec = importlib.util.spec_from_file_location("rules_from_deck", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check(table_path, deck_dir):
    deck_tool = generator()
    deck = deck_tool.read_deck(deck_dir)
    expected = deck_tool.table(deck)
    table, problems = read(table_path)
    if table is None:
        return problems

    # Kit and grid
    if table["kit"] != expected["kit"]:
        problems.append(f"{table_path}: kit is {table['kit']!r}, the deck is for {expected['kit']}")
    if number(table["grid"]) and table["grid"] != expected["grid"]:
        problems.append(f"{table_path}: grid is {table['grid']}, the deck gives {expected['grid']}")

    # Entries of the generator's list
    for name, want in expected["rules"].items():
        if name not in table["rules"]:
            problems.append(f"{table_path}: {name} is missing")
            continue
        have = table["rules"][name]
        for field in FIELDS:
            if have is not None and have[field] != want[field]:
                problems.append(f"{table_path}: {name} {field} is {have[field]!r}, "
                                f"the deck gives {want[field]!r}")

    # Entries beyond it
    for name in table["rules"]:
        if name in expected["rules"]:
            continue
        if deck_tool.knows(deck, name):
            problems.append(f"{table_path}: {name} is not one of the rules that {GENERATOR.name} writes")
        else:
            problems.append(f"{table_path}: the deck has no rule {name}")
    return problems
