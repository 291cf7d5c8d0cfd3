"""scripts/rules.py on small cases drawn from tests/cases/rules_*.json."""
import json
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import rules  # noqa: E402


def draw(case, path):
    cell = gdstk.Cell("top")
    for layer, datatype, x0, y0, x1, y1 in case["shapes"]:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(path)


def figures(text):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("path", sorted(CASES.glob("rules_*.json")), ids=lambda path: path.stem)
def test_case(path, tmp_path, capsys):
    case = json.loads(path.read_text())
    gds = tmp_path / "case.gds"
    draw(case, gds)
    code = rules.main([str(gds), "--cell", "top"])
    found = figures(capsys.readouterr().out)
    assert found == {key: case[key] for key in ("lub_violations", "wide_space_violations")}, case["about"]
    assert code == (1 if found["lub_violations"] or found["wide_space_violations"] else 0)


def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    assert "lub_violations" not in capsys.readouterr().out


def test_garbled_file(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes((CASES / "rules_garbled.gds.txt").read_bytes())
    assert rules.main([str(gds)]) == 2
    assert "lub_violations" not in capsys.readouterr().out


def test_missing_cell(tmp_path):
    gds = tmp_path / "case.gds"
    draw(json.loads((CASES / "rules_clean.json").read_text()), gds)
    assert rules.main([str(gds), "--cell", "column"]) == 2


def test_drawn_column(capsys):
    """The drawn column holds no violation (python3 layout/column.py builds it)."""
    gds = ROOT / "build" / "layout" / "column.gds"
    assert rules.main([str(gds), "--cell", "column"]) == 0, capsys.readouterr()
