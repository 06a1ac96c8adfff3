import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "constants"
ALLOWED = {0, 1, 2}


def literals(path):
    """(line, value) of each numeric literal in the source at path beyond 0, 1 and 2.
    A sign does not make a literal: rows[-1] passes, -0.27 is reported as -0.27."""
    tree = ast.parse(Path(path).read_text(encoding="utf-8"), filename=str(path))
    negated = {id(node.operand) for node in ast.walk(tree)
               if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub)}
    found = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Constant) or type(node.value) not in (int, float, complex):
            continue
        if node.value in ALLOWED:
            continue
        value = -node.value if id(node) in negated else node.value
        found.append((node.lineno, value))
    return sorted(found)


def test_layout_has_no_lengths():
    found = literals(ROOT / "bbs" / "layout.py")
    assert found == [], "\n".join(f"bbs/layout.py:{line}: literal {value}" for line, value in found)


def test_scanner_finds_stray_literals():
    assert literals(CASES / "literal.py") == [(2, 0.18), (4, -0.27), (5, 3)]


@pytest.mark.parametrize("name, error", [("garbled.txt", SyntaxError),
                                         ("absent.py", FileNotFoundError)])
def test_scanner_refuses_unreadable_source(name, error):
    with pytest.raises(error):
        literals(CASES / name)
