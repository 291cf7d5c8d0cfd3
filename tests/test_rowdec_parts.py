"""The row decoder's parts for the one-row benches, copied out of circuit/row_decoder.spice."""
from pathlib import Path

import pytest

from conftest import ROOT, script

parts = script("make_rowdec_parts")
DECODER = (ROOT / "circuit" / "row_decoder.spice").read_text()


def body(text, name):
    lines = parts.subckt(text.splitlines(), name)[1:-1]
    return [line.split("$")[0].split() for line in lines if line.strip() and not line.startswith("*")]


def test_row_is_row_15_with_its_nets_renamed():
    row = body(parts.parts(DECODER), "rowdec_row")
    decoder = body(DECODER, "row_decoder")
    assert [words[0] for words in row] == ["Xg", "Xrd", "Xwd", "Xcr", "Xcw"]
    assert row[0][1:4] == ["pa", "pb", "rs"]
    assert row[2][1:5] == ["wpn", "rs", "reti", "wwl"]
    rename = {"pa": "pa3", "pb": "pb3", "rs": "rs15", "rwl": "rwl15", "wwl": "wwl15"}
    for words in row:
        assert [words[0] + "15"] + [rename.get(word, word) for word in words[1:]] in decoder


def test_timing_part_keeps_the_chain_and_the_shared_wires_only():
    timing = body(parts.parts(DECODER), "rowdec_timing")
    names = [words[0] for words in timing]
    assert names[:2] == ["Xck1", "Xck2"]
    assert names[-5:] == list(parts.SHARED_WIRES)
    # no row gate (nand2), word-line driver (nor3) or predecoder (nor2): the chain has inverters and
    # nand4 gates, and one nor2, the tap that holds the write extension idle in reads
    gates = {word for words in timing for word in words if word.startswith("rowdec_")}
    assert gates == {"rowdec_inv", "rowdec_nand4", "rowdec_nor2"}
    assert [words[0] for words in timing if "rowdec_nor2" in words] == ["Xtw"]
    decoder = body(DECODER, "row_decoder")
    assert all(words in decoder for words in timing)


def test_gates_come_along():
    text = parts.parts(DECODER)
    for gate in parts.GATES:
        assert len(parts.subckt(text.splitlines(), gate)) > 2


@pytest.mark.parametrize("old, new", [("Xwd15 ", "Xwdx15 "), ("* predecoders", "* decoders"), (".ends row_decoder", "")])
def test_garbled_decoder_fails(old, new):
    with pytest.raises(parts.PartsError):
        parts.parts(DECODER.replace(old, new))
