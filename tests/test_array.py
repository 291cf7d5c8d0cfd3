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
    assert ours.count("cparasitic") == 5


def loads(text):
    """Wire loads by net, in fF, from the cparasitic instances of a netlist."""
    found = {}
    for net, value in re.findall(r"(?m)^xwire\S* (\S+) vss cparasitic c=([0-9.]+)f", text):
        found[net] = float(value)
    return found


def test_loads_at_least_the_extracted_column():
    """Capacitance-only extraction of the drawn column (signoff/column.toml pex): each column net, and each
    row or control line at its figure inside one column times the columns it crosses."""
    column = loads((ROOT / "circuit" / "column.spice").read_text())
    for net, extracted in {"vgnd": 89.78, "bl": 21.81, "rbl": 18.40, "blb": 14.43, "sout": 2.18}.items():
        assert column[net] >= extracted, net
    rows = loads(array.array_netlist())
    for row in range(16):
        assert rows[f"rwl{row}"] >= 16 * 5.42 and rows[f"wwl{row}"] >= 16 * 6.58
    for net, extracted in {"wpulse": 16.30, "rwin": 15.98, "wsel0": 16.05, "wsel1": 16.05, "bsel0": 6.04,
                           "bsel1": 6.04, "rst": 3.21, "vbias": 3.06}.items():
        assert rows[net] >= 16 * extracted, net
    assert all(rows[f"d{bit}"] >= 2 * 12.53 for bit in range(8))


def test_wire_load_rounds_up():
    assert array.wire_load("wpulse") == 261       # 16.30 fF x 16 = 260.8
    assert array.wire_load("d", 2) == 26          # 12.53 fF x 2 = 25.06
    assert array.wire_load("vbias", 1) == 13      # the 13 fF floor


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
