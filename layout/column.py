"""Draws the BHARM column (circuit/column.spice) into build/layout/column.gds.

Devices sit in rows; every terminal drops on Metal2 to a Metal3 track of its net below
the row, and nets that span rows run on Metal4 spines. Cell 15 is the farthest from the
driver. Sizes come from SIZES; the script stops if one differs from the schematic.
"""
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/layout/column.gds"

# Device sizes, W and L in um: one line per device.
SIZES = {
    # bitcell
    "bitcell.XMPL": (0.3, 0.6), "bitcell.XMPR": (0.3, 0.6),
    "bitcell.XMNL": (1.2, 0.16), "bitcell.XMNR": (1.2, 0.16),
    "bitcell.XWAX": (0.2, 3.0),
    "bitcell.XRAX2": (0.3, 0.13), "bitcell.XRAX1": (0.3, 0.13),
    # vgnd_switch
    "vgnd_switch.XMPI": (0.3, 0.13), "vgnd_switch.XMNI": (0.15, 0.13),
    "vgnd_switch.XMPG1": (0.6, 0.13), "vgnd_switch.XMPG2": (0.6, 0.13),
    "vgnd_switch.XMNG1": (0.15, 0.13), "vgnd_switch.XMNG2": (0.15, 0.13),
    "vgnd_switch.XMPH1": (0.6, 0.13), "vgnd_switch.XMPH2": (0.6, 0.13),
    "vgnd_switch.XMNH1": (0.15, 0.13), "vgnd_switch.XMNH2": (0.15, 0.13),
    "vgnd_switch.XMNS": (2.0, 0.13), "vgnd_switch.XMNB": (1.0, 0.13),
    # precharge_write
    "precharge_write.XMPD": (0.3, 0.13), "precharge_write.XMND": (0.15, 0.13),
    "precharge_write.XMPA1": (0.3, 0.13), "precharge_write.XMPA2": (0.3, 0.13),
    "precharge_write.XMPA3": (0.3, 0.13),
    "precharge_write.XMNA1": (0.45, 0.13), "precharge_write.XMNA2": (0.45, 0.13),
    "precharge_write.XMNA3": (0.45, 0.13),
    "precharge_write.XMPA4": (0.6, 0.13), "precharge_write.XMNA4": (0.3, 0.13),
    "precharge_write.XMPB1": (0.3, 0.13), "precharge_write.XMPB2": (0.3, 0.13),
    "precharge_write.XMPB3": (0.3, 0.13),
    "precharge_write.XMNB1": (0.45, 0.13), "precharge_write.XMNB2": (0.45, 0.13),
    "precharge_write.XMNB3": (0.45, 0.13),
    "precharge_write.XMPB4": (0.6, 0.13), "precharge_write.XMNB4": (0.3, 0.13),
    "precharge_write.XMPPL": (0.6, 0.13), "precharge_write.XMPPR": (0.6, 0.13),
    "precharge_write.XRTL": (0.5, 4.2), "precharge_write.XRTR": (0.5, 4.2),
    "precharge_write.XMSL": (1.0, 0.13), "precharge_write.XMSR": (1.0, 0.13),
    "precharge_write.XRBL": (0.5, 5.3), "precharge_write.XRBR": (0.5, 5.3),
    "precharge_write.XMDO": (1.0, 0.13), "precharge_write.XMPRB": (0.5, 0.13),
    # sense_latch
    "sense_latch.XMPW": (0.3, 0.13), "sense_latch.XMNW": (0.15, 0.13),
    "sense_latch.XMPE": (1.0, 0.13), "sense_latch.XMPS": (1.0, 0.13),
    "sense_latch.XMNR": (0.3, 0.13),
    "sense_latch.XMPL1": (0.3, 0.13), "sense_latch.XMNL1": (0.3, 0.13),
    "sense_latch.XMPL2": (0.15, 0.13), "sense_latch.XMNL2": (0.15, 1.0),
    "sense_latch.XMPO": (0.6, 0.13), "sense_latch.XMNO": (0.3, 0.13),
}

# GDS layers
ACTIV, GATPOLY, CONT, NSD, METAL1, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0)
VIA1, METAL2, SALBLOCK, VIA2, METAL3 = (19, 0), (10, 0), (28, 0), (29, 0), (30, 0)
NWELL, VIA3, METAL4, EXTBLOCK, POLYRES = (31, 0), (49, 0), (50, 0), (111, 0), (128, 0)
TEXT = {METAL3: (30, 25), METAL4: (50, 25)}

# Pitches, um
TERM = 0.48      # terminal to terminal: one Metal2 strap each
TRACK = 0.42     # Metal3 track pitch
FIRST = 0.8      # top track below the row's active edge
VIA = 0.19
CAP = 0.145      # via half width plus the 0.05 end enclosure


def snap(v):
    return round(v / 0.005) * 0.005


class Shapes:
    def __init__(self):
        self.cell = gdstk.Cell("column")

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# Devices: each knows its extents and its terminals (x, y, net) relative to its origin.
class Mos:
    """One active strip: net, gate, [None, gate,] ... net. None marks an uncontacted node."""

    def __init__(self, kind, names, nets, mirror=False):
        self.kind, self.names, self.nets = kind, names, list(nets)
        sizes = [SIZES[n] for n in names]
        assert len({w for w, _ in sizes}) == 1, names
        self.w, self.lens = sizes[0][0], [l for _, l in sizes]
        self.mirror = mirror
        w = self.w
        self.h = max(w, 0.3)
        end = 0.34 if w >= 0.3 else 0.37           # contact region beside a gate
        self.gates, x = [], end
        for i, l in enumerate(self.lens):
            self.gates.append((x, l))
            x += l
            if i + 1 < len(self.lens):
                x += max(0.18, TERM - l / 2 - self.lens[i + 1] / 2)
        self.width = x + end
        assert w >= 0.3 or len(self.lens) == 1, names
        cl, cr = 0.15, self.width - 0.15
        gl, gr = self.gates[0][0] + self.lens[0] / 2, self.gates[-1][0] + self.lens[-1] / 2
        self.vl, self.vr = min(cl, gl - TERM), max(cr, gr + TERM)
        self.cl, self.cr = cl, cr
        self.m1 = (self.vl - 0.145 if self.vl < cl else cl - 0.27, self.vr + 0.145 if self.vr > cr else cr + 0.27)
        self.act = (0.0, self.width)
        self.top = max(self.h, (self.h + w) / 2 + 0.18)

    def terminals(self):
        out = [(self.vl, 0.15, self.nets[0])]
        for i, (gx, l) in enumerate(self.gates):
            out.append((gx + l / 2, -0.35, self.nets[1 + 2 * i]))
        out.append((self.vr, 0.15, self.nets[-1]))
        return out

    def draw(self, s, ox, oy):
        w, h = self.w, self.h
        if w >= 0.3:
            s.box(ACTIV, ox, oy, ox + self.width, oy + w)
            strip = (0.0, w)
        else:
            strip = ((h - w) / 2, (h + w) / 2)
            s.box(ACTIV, ox, oy, ox + 0.3, oy + 0.3)
            s.box(ACTIV, ox + self.width - 0.3, oy, ox + self.width, oy + 0.3)
            s.box(ACTIV, ox, oy + strip[0], ox + self.width, oy + strip[1])
        for gx, l in self.gates:
            c = gx + l / 2
            s.box(GATPOLY, ox + gx, oy - 0.2, ox + gx + l, oy + strip[1] + 0.18)
            s.box(GATPOLY, ox + c - 0.15, oy - 0.5, ox + c + 0.15, oy - 0.2)
            s.box(CONT, ox + c - 0.08, oy - 0.43, ox + c + 0.08, oy - 0.27)
            s.box(METAL1, ox + c - 0.145, oy - 0.515, ox + c + 0.145, oy - 0.185)
        n = max(1, int((h - 0.30) / 0.34 + 1e-6) + 1) if w >= 0.3 else 1
        for cx, vx in ((self.cl, self.vl), (self.cr, self.vr)):
            for k in range(n):
                s.box(CONT, ox + cx - 0.08, oy + 0.07 + 0.34 * k, ox + cx + 0.08, oy + 0.23 + 0.34 * k)
            s.box(METAL1, ox + cx - 0.08, oy + 0.02, ox + cx + 0.08, oy + 0.28 + 0.34 * (n - 1))
        s.box(METAL1, ox + self.m1[0], oy + 0.005, ox + self.cl + 0.105, oy + 0.295)
        s.box(METAL1, ox + self.cr - 0.105, oy + 0.005, ox + self.m1[1], oy + 0.295)


class Tap:
    """Substrate (kind "ptap") or well (kind "ntap") contact."""

    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.act, self.m1, self.width, self.top = (0.0, 0.36), (0.005, 0.355), 0.36, 0.36

    def terminals(self):
        return [(0.18, 0.18, self.net)]

    def draw(self, s, ox, oy):
        s.box(ACTIV, ox, oy, ox + 0.36, oy + 0.36)
        s.box(CONT, ox + 0.1, oy + 0.1, ox + 0.26, oy + 0.26)
        s.box(METAL1, ox + 0.005, oy + 0.05, ox + 0.355, oy + 0.31)
        if self.kind == "ptap":
            s.box(PSD, ox - 0.1, oy - 0.1, ox + 0.46, oy + 0.46)


class Rhigh:
    """rhigh as the kit's PCell draws it, one square contact a head; the top head's via is set aside."""

    def __init__(self, name, nets):
        self.kind, self.names, self.nets = "res", [name], nets
        self.w, self.l = SIZES[name]
        self.b = 0.43
        self.act, self.width = (-0.2, self.w + 0.2), self.w
        self.vt = self.w / 2 + TERM
        self.m1 = (0.02, self.vt + 0.145)
        self.top = self.b + self.l + 0.61

    def terminals(self):
        return [(self.w / 2, 0.15, self.nets[0]), (self.vt, self.b + self.l + 0.28, self.nets[1])]

    def draw(self, s, ox, oy):
        w, l, b = self.w, self.l, self.b
        s.box(GATPOLY, ox, oy + b - 0.43, ox + w, oy + b)
        s.box(GATPOLY, ox, oy + b + l, ox + w, oy + b + l + 0.43)
        s.box(POLYRES, ox, oy + b, ox + w, oy + b + l)
        s.box(SALBLOCK, ox - 0.2, oy + b, ox + w + 0.2, oy + b + l)
        for layer in (PSD, NSD, EXTBLOCK):
            s.box(layer, ox - 0.2, oy + b - 0.61, ox + w + 0.2, oy + b + l + 0.61)
        c = w / 2
        s.box(CONT, ox + c - 0.08, oy + 0.07, ox + c + 0.08, oy + 0.23)
        s.box(CONT, ox + c - 0.08, oy + b + l + 0.2, ox + c + 0.08, oy + b + l + 0.36)
        s.box(METAL1, ox + 0.02, oy + 0.02, ox + w - 0.02, oy + 0.28)
        s.box(METAL1, ox + 0.02, oy + b + l + 0.15, ox + self.vt + 0.145, oy + b + l + 0.41)


def P(names, nets, mirror=False):
    return Mos("p", names, nets, mirror)


def N(names, nets, mirror=False):
    return Mos("n", names, nets, mirror)


# Rows, bottom to top: (block, well net, devices left to right). PMOS first, in the well.
def bitcell_row(i):
    b = "bitcell."
    q, qb = f"xcell{i}.q", f"xcell{i}.qb"
    return ("bitcell", "vddm", [
        Tap("ntap", "vddm"),
        P([b + "XMPL"], ["bl", qb, q]),
        P([b + "XMPR"], [qb, q, "blb"], mirror=True),           # mirror of XMPL
        N([b + "XMNL"], ["vgnd", qb, q]),
        N([b + "XMNR"], [qb, q, "vgnd"], mirror=True),          # mirror of XMNL
        N([b + "XWAX"], [q, f"wwl{i}", qb]),
        N([b + "XRAX1", b + "XRAX2"], ["rbl", f"rwl{i}", None, qb, "vgnd"]),
        Tap("ptap", "vss"),
    ])


S, PW, SW = "sense_latch.", "precharge_write.", "vgnd_switch."
PERIPHERY = [
    ("sense_latch", "vddp", [
        Tap("ntap", "vddp"),
        P([S + "XMPW"], ["vddp", "rwin", "rwinb"]),
        P([S + "XMPL1"], ["vddp", "latchb", "latch"]),
        P([S + "XMPL2"], ["vddp", "latch", "latchb"]),
        P([S + "XMPE", S + "XMPS"], ["vddp", "rwinb", None, "rbl", "latchb"]),
        N([S + "XMNL2"], ["latchb", "latch", "vss"]),               # keeper against XMPS
        N([S + "XMNR"], ["latchb", "rst", "vss"]),
        N([S + "XMNL1"], ["vss", "latchb", "latch"]),
        Tap("ptap", "vss"),
    ]),
    ("sense_latch", "vddp", [
        Tap("ntap", "vddp"),
        P([S + "XMPO"], ["vddp", "latchb", "sout"]),
        N([S + "XMNO"], ["vss", "latchb", "sout"]),
        N([S + "XMNW"], ["vss", "rwin", "rwinb"]),
        Tap("ptap", "vss"),
    ]),
    ("precharge_write", "vddm", [
        Tap("ntap", "vddm"),
        P([PW + "XMPD"], ["vddm", "din", "dinb"]),
        P([PW + "XMPA1"], ["vddm", "wsel", "nbl"]),
        P([PW + "XMPA2"], ["nbl", "wpulse", "vddm"]),
        P([PW + "XMPA3"], ["vddm", "dinb", "nbl"]),
        P([PW + "XMPA4"], ["vddm", "nbl", "dipbl"]),
        N([PW + "XMND"], ["vss", "din", "dinb"]),
        N([PW + "XMNA1", PW + "XMNA2", PW + "XMNA3"], ["nbl", "wsel", None, "wpulse", None, "dinb", "vss"]),
        N([PW + "XMNA4"], ["vss", "nbl", "dipbl"]),
        Tap("ptap", "vss"),
    ]),
    ("precharge_write", "vddm", [
        Tap("ntap", "vddm"),
        P([PW + "XMPB3"], ["vddm", "din", "nblb"]),
        P([PW + "XMPB1"], ["vddm", "wsel", "nblb"]),
        P([PW + "XMPB2"], ["nblb", "wpulse", "vddm"]),
        P([PW + "XMPB4"], ["vddm", "nblb", "dipblb"]),
        P([PW + "XMPRB"], ["vddm", "rwin", "rbl"]),
        N([PW + "XMNB1", PW + "XMNB2", PW + "XMNB3"], ["nblb", "wsel", None, "wpulse", None, "din", "vss"]),
        N([PW + "XMNB4"], ["vss", "nblb", "dipblb"]),
        N([PW + "XMDO"], ["vss", "offset", "offset"]),
        Tap("ptap", "vss"),
    ]),
    ("precharge_write", "vddm", [
        Tap("ntap", "vddm"),
        P([PW + "XMSL"], ["bl", "nbl", "sinkl"]),
        P([PW + "XMPPL"], ["vddm", "dipbl", "bl"]),
        P([PW + "XMPPR"], ["blb", "dipblb", "vddm"], mirror=True),   # mirror of XMPPL
        P([PW + "XMSR"], ["sinkr", "nblb", "blb"], mirror=True),     # mirror of XMSL
        Rhigh(PW + "XRBL", ["offset", "sinkl"]),
        Rhigh(PW + "XRTL", ["bl", "vddm"]),
        Rhigh(PW + "XRTR", ["blb", "vddm"]),
        Rhigh(PW + "XRBR", ["offset", "sinkr"]),
        Tap("ptap", "vss"),
    ]),
    ("vgnd_switch", "vddm", [
        Tap("ntap", "vddm"),
        P([SW + "XMPI"], ["vddm", "bsel", "bselb"]),
        P([SW + "XMPG1", SW + "XMPG2"], ["vddm", "bsel", None, "gbias", "gn"]),
        P([SW + "XMPH1", SW + "XMPH2"], ["vddm", "bselb", None, "gn", "gbias"]),
        N([SW + "XMNI"], ["vss", "bsel", "bselb"]),
        N([SW + "XMNG1"], ["vss", "bsel", "gn"]),
        N([SW + "XMNG2"], ["gn", "gbias", "vss"]),
        N([SW + "XMNH1"], ["vss", "bselb", "gbias"]),
        N([SW + "XMNH2"], ["gbias", "gn", "vss"]),
        Tap("ptap", "vss"),
    ]),
    ("vgnd_switch", "vddm", [
        Tap("ntap", "vddm"),
        N([SW + "XMNS"], ["vss", "gn", "vgnd"]),
        N([SW + "XMNB"], ["vbias", "gbias", "vgnd"]),
        Tap("ptap", "vss"),
    ]),
]
ROWS = PERIPHERY + [bitcell_row(i) for i in range(16)]

# Nets that run the whole column on Metal4; in a bitcell a lone terminal of one drops straight onto it.
COLUMN_NETS = ["bl", "blb", "rbl", "vddm", "vss", "vgnd"]
PORTS = ("bl blb rbl vgnd " + " ".join(f"rwl{i}" for i in range(16)) + " " + " ".join(f"wwl{i}" for i in range(16))
         + " vbias bsel wsel wpulse din rwin rst sout vddm vddp vss").split()
FULL_WIDTH = {f"{w}wl{i}" for w in "rw" for i in range(16)} | {"vbias", "bsel", "wsel", "wpulse", "din", "rwin", "rst"}


def check_sizes():
    """Every size in SIZES equals the schematic's."""
    bad = []
    for block in ("bitcell", "vgnd_switch", "precharge_write", "sense_latch"):
        for line in (ROOT / f"circuit/{block}.spice").read_text().splitlines():
            m = re.match(r"(X\w+)\s.*?\sw=([\d.]+)u\s+l=([\d.]+)u", line)
            if m and SIZES.get(f"{block}.{m[1]}") != (float(m[2]), float(m[3])):
                bad.append(f"{block}.{m[1]}: schematic {m[2]}u/{m[3]}u, SIZES {SIZES.get(block + '.' + m[1])}")
    if bad:
        sys.exit("layout/column.py: sizes differ from the schematic: " + "; ".join(bad))


def place_row(devices):
    """x offsets, left to right, and the right edge of the well."""
    xs, prev, nwell = [], None, 0.0
    for d in devices:
        x = 0.31 - d.act[0] if prev is None else -1e9
        if prev is not None:
            pd, px = prev
            gap = 0.21
            if pd.kind in ("p", "ntap") and d.kind not in ("p", "ntap"):
                nwell = px + pd.act[1] + 0.31
                gap = 0.62
            elif pd.kind == "ntap" or d.kind in ("ptap", "res") or pd.kind in ("ptap", "res"):
                gap = 0.45
            x = max(px + pd.act[1] + gap - d.act[0],
                    px + pd.terminals()[-1][0] + TERM - min(t[0] for t in d.terminals()),
                    px + pd.m1[1] + 0.19 - d.m1[0])
            if pd.kind == "res":
                x = max(x, px + max(t[0] for t in pd.terminals()) + TERM - min(t[0] for t in d.terminals()))
        x = snap(x)
        xs.append(x)
        prev = (d, x)
    return xs, nwell


def build():
    check_sizes()
    s = Shapes()
    placed = []           # (row, devices, xs, nwell, y0, tracks)
    spine_x = {}
    width = 0.0
    for block, well, devices in ROWS:
        xs, nwell = place_row(devices)
        right = max(x + max(d.act[1], d.m1[1]) for d, x in zip(devices, xs))
        width = max(width, right + 0.3)
        placed.append([block, well, devices, xs, nwell])
    width = snap(width)

    # direct drops in the bitcell fix the column nets' spines
    block, well, devices, xs, _ = placed[-1]
    terms = [(x + tx, ty, net) for d, x in zip(devices, xs) for tx, ty, net in d.terminals()]
    for net in COLUMN_NETS:
        own = [t for t in terms if t[2] == net]
        if len(own) == 1 and own[0][1] > 0:
            spine_x[net] = own[0][0]

    # stack the rows
    y_prev, top_prev, m23_prev, well_prev = None, None, None, None
    rows = []
    for block, well, devices, xs, nwell in placed:
        terms = [(x + tx, ty, net) for d, x in zip(devices, xs) for tx, ty, net in d.terminals() if net]
        direct = set()
        if block == "bitcell":
            direct = {net for net in spine_x if sum(t[2] == net for t in terms) == 1}
        nets = list(dict.fromkeys(t[2] for t in terms if t[2] not in direct))
        if block == "bitcell":  # the quiet read word line beside q, VGND last
            nets.sort(key=lambda net: ["qb", "q", "rwl", "wwl", "vgnd"].index(re.sub(r"^xcell\d+\.|\d+$", "", net)))
        n = len(nets)
        top = max(d.top for d in devices)
        if y_prev is None:
            y0 = FIRST + (n - 1) * TRACK + 0.5
            band = y0 - 0.8
        else:
            band = y_prev + top_prev + 0.31
            y_geom = band + (1.9 if well != well_prev else 0) + 0.31 + 0.52
            y_chan = y_prev + m23_prev + 0.37 + FIRST + (n - 1) * TRACK
            y0 = max(y_geom, y_chan)
        y0 = snap(y0)
        tracks = {net: snap(y0 - FIRST - k * TRACK) for k, net in enumerate(nets)}
        rows.append(dict(block=block, well=well, devices=devices, xs=xs, nwell=nwell, y0=y0, terms=terms,
                         direct=direct, tracks=tracks, band=band, top=top))
        y_prev, top_prev, well_prev = y0, top, well
        m23_prev = max(t[1] for t in terms) + (0.36 if direct else CAP)
    height = snap(rows[-1]["y0"] + rows[-1]["top"] + 0.4)

    # wells: one band a row, from the row's lower boundary to the next
    for k, r in enumerate(rows):
        if r["nwell"] <= 0:
            continue
        lo = r["band"] if k == 0 or rows[k - 1]["well"] == r["well"] else r["band"] + 1.9
        hi = rows[k + 1]["band"] if k + 1 < len(rows) else r["y0"] + r["top"] + 0.31
        s.box(NWELL, 0, lo, r["nwell"], hi)

    # devices, pSD over each row's PMOS
    for r in rows:
        pm = [(d, x) for d, x in zip(r["devices"], r["xs"]) if d.kind == "p"]
        for d, x in zip(r["devices"], r["xs"]):
            d.draw(s, x, r["y0"])
        if pm:
            top = max(d.top for d, _ in pm)
            s.box(PSD, pm[0][1] - 0.18, r["y0"] - 0.56, pm[-1][1] + pm[-1][0].width + 0.18, r["y0"] + top + 0.15)

    # spines: the column nets first, then nets that span rows
    span = {}
    for r in rows:
        for net, y in r["tracks"].items():
            lo, hi = span.get(net, (y, y))
            span[net] = (min(lo, y), max(hi, y))
        for x, ty, net in r["terms"]:
            if net not in r["direct"]:
                continue
            y = r["y0"] + ty
            lo, hi = span.get(net, (y, y))
            span[net] = (min(lo, y), max(hi, y))
    counts = {}
    for r in rows:
        for net in set(r["tracks"]) | r["direct"]:
            counts[net] = counts.get(net, 0) + 1
    spines = {net: span[net] for net in span if net in COLUMN_NETS or counts[net] > 1}
    taken = [(spine_x[n], spines[n]) for n in spine_x]
    for net in sorted(spines, key=lambda n: (n not in COLUMN_NETS, spines[n][0])):
        if net in spine_x:
            continue
        lo, hi = spines[net]
        x = 0.3
        while any(abs(x - tx) < TERM and not (hi + 0.6 < tlo or lo - 0.6 > thi) for tx, (tlo, thi) in taken):
            x = snap(x + 0.24)
        spine_x[net] = x
        taken.append((x, (lo, hi)))
        width = max(width, snap(x + 0.4))
    for net, (lo, hi) in spines.items():
        x = spine_x[net]
        s.box(METAL4, x - 0.1, lo - CAP, x + 0.1, hi + CAP)

    # straps, tracks, drops
    for r in rows:
        ends = {}
        for x, ty, net in r["terms"]:
            y = r["y0"] + ty
            if net in r["direct"]:
                s.via(VIA1, x, y)
                s.via(VIA2, x, y)
                s.via(VIA3, x, y)
                s.box(METAL2, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
                s.box(METAL3, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
                continue
            yt = r["tracks"][net]
            s.via(VIA1, x, y)
            s.via(VIA2, x, yt)
            s.box(METAL2, x - 0.1, yt - CAP, x + 0.1, y + CAP)
            ends.setdefault(net, []).append(x)
        for net, yt in r["tracks"].items():
            xs = ends[net] + ([spine_x[net]] if net in spines else [])
            lo, hi = min(xs) - CAP, max(xs) + CAP
            if net in FULL_WIDTH:
                lo, hi = 0.0, width
            if hi - lo < 0.8:
                hi = lo + 0.8
            s.box(METAL3, lo, yt - 0.1, hi, yt + 0.1)
            if net in spines:
                s.via(VIA3, spine_x[net], yt)

    # port labels: on the spine's top, else on the track's left end
    done = set()
    for net in PORTS:
        if net in spines:
            s.label(METAL4, net, spine_x[net], spines[net][1])
            done.add(net)
            continue
        for r in rows:
            if net in r["tracks"]:
                xs = [x for x, _, n in r["terms"] if n == net]
                x = 0.1 if net in FULL_WIDTH else min(xs)
                s.label(METAL3, net, x, r["tracks"][net])
                done.add(net)
                break
    missing = set(PORTS) - done
    if missing:
        sys.exit(f"layout/column.py: ports not drawn: {sorted(missing)}")
    return s, width, height


def main():
    s, width, height = build()
    lib = gdstk.Library("bharm_column", unit=1e-6, precision=1e-9)
    lib.add(s.cell)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
