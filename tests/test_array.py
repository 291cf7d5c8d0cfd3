"""The array netlist and the access deck: the drawn column in one place, the schematic column elsewhere."""
import re

from conftest import ROOT, script


array = script("make_array")
benches = script("make_pattern_benches")


def test_one_drawn_column_among_schematic_ones():
    text = array.array_netlist()
    cells = dict(re.findall(r"(?m)^xcolumn(\d+) .* (\S+)$", text))
    assert len(cells) == 16
    assert [int(column) for column, cell in cells.items() if cell == "column"] == [array.DRAWN_COLUMN]
    assert sum(cell == "column_schematic" for cell in cells.values()) == 15


def test_schematic_column_is_the_circuit_file():
    """column_schematic is circuit/column.spice's column, wire loads included, under its own name."""
    ours = re.search(r"(?ms)^\.subckt column_schematic\b.*?^\.ends column_schematic", array.array_netlist()).group(0)
    source = re.search(r"(?ms)^\.subckt column\b.*?^\.ends column\b", (ROOT / "circuit" / "column.spice").read_text()).group(0)
    assert ours.replace("column_schematic", "column") == source
    assert ours.count("cparasitic") == 4


def test_committed_files_are_generated():
    assert (ROOT / "circuit" / "array.spice").read_text() == array.array_netlist()
    assert (ROOT / "benches" / "access.sp").read_text() == benches.access()


def test_access_deck_names_the_drawn_column_flat():
    deck = benches.access()
    drawn = array.DRAWN_COLUMN
    assert ".include circuit/column.spice" not in deck
    assert f"v(xtop.xarray.xcolumn{drawn}.xcell15_q)" in deck
    assert not re.search(rf"xcolumn{drawn}\.xcell\d+\.", deck)
    assert ".include circuit/column.spice" in benches.checkerboard()
