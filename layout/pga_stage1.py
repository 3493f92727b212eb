#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pga_stage1.py    drawn first PGA stage, capacitor array and OTA
# -----------------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

GRID = 0.005

# ---------------------------------------------------------------- layers
ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
LABEL = 25

# ---------------------------------------------------------------- rules used
TRACK = 0.6            # track and spine pitch
WIRE = 0.3             # track and spine width
STUB = 0.2             # Metal2 stub width
PAD = 0.29             # Metal1 to Metal4 via landing
GAP = 0.8              # between devices of one well
UNIT = 9.945           # unit capacitor side, 9.947 um in the schematic off the 5 nm grid
PITCH = 14.0           # capacitor array pitch

# ---------------------------------------------------------------- devices
# One line per drawn PCell. Parallel parts of one schematic device (XM1a,
# XM1b) are merged by LVS. A row lists its devices left to right, and a
# PMOS whose bulk differs from its left neighbour's opens a new well.
#  row       name       pcell      w     l    ng  drain    gate     source   bulk
DEVICES = [
    ("sink",    "XMd1",    "nmos",    2,    4,   2,  "cmc",   "cmc",   "vss",   "vss"),
    ("sink",    "XM3c",    "nmos",    1,    4,   1,  "fp",    "cmc",   "vss",   "vss"),
    ("sink",    "XM3_1",   "nmos",    1,    4,   1,  "fp",    "rep",   "vss",   "vss"),
    ("sink",    "XM4_1",   "nmos",    1,    4,   1,  "fn",    "rep",   "vss",   "vss"),
    ("sink",    "XM4_2",   "nmos",    1,    4,   1,  "fn",    "rep",   "vss",   "vss"),
    ("sink",    "XM3_2",   "nmos",    1,    4,   1,  "fp",    "rep",   "vss",   "vss"),
    ("sink",    "XMrep1",  "nmos",    1,    4,   1,  "frep",  "rep",   "vss",   "vss"),
    ("sink",    "XM3_3",   "nmos",    1,    4,   1,  "fp",    "rep",   "vss",   "vss"),
    ("sink",    "XM4_3",   "nmos",    1,    4,   1,  "fn",    "rep",   "vss",   "vss"),
    ("sink",    "XM4_4",   "nmos",    1,    4,   1,  "fn",    "rep",   "vss",   "vss"),
    ("sink",    "XM3_4",   "nmos",    1,    4,   1,  "fp",    "rep",   "vss",   "vss"),
    ("sink",    "XMrep2",  "nmos",    1,    4,   1,  "frep",  "rep",   "vss",   "vss"),
    ("sink",    "XM4_5",   "nmos",    1,    4,   1,  "fn",    "rep",   "vss",   "vss"),
    ("sink",    "XM3_5",   "nmos",    1,    4,   1,  "fp",    "rep",   "vss",   "vss"),
    ("sink",    "XM3_6",   "nmos",    1,    4,   1,  "fp",    "rep",   "vss",   "vss"),
    ("sink",    "XM4_6",   "nmos",    1,    4,   1,  "fn",    "rep",   "vss",   "vss"),
    ("sink",    "XM4c",    "nmos",    1,    4,   1,  "fn",    "cmc",   "vss",   "vss"),
    ("sink",    "XMd2",    "nmos",    2,    4,   2,  "cmr",   "cmr",   "vss",   "vss"),

    ("casc",    "XM6",     "nmos",    1.5,  8,   1,  "outp",  "xp",    "vss",   "vss"),
    ("casc",    "XM3k",    "nmos",    4,    1,   2,  "xp",    "vcas",  "fp",    "vss"),
    ("casc",    "XMrepk",  "nmos",    1,    1,   1,  "rep",   "vcas",  "frep",  "vss"),
    ("casc",    "XMcb2",   "nmos",    0.4,  12,  1,  "vcas",  "vcas",  "vss",   "vss"),
    ("casc",    "XM4k",    "nmos",    4,    1,   2,  "xn",    "vcas",  "fn",    "vss"),
    ("casc",    "XM8",     "nmos",    1.5,  8,   1,  "outn",  "xn",    "vss",   "vss"),

    ("pair_b",  "XM2rb",   "pmosHV",  8,    1,   1,  "rep",   "vgn",   "tail",  "tail"),
    ("pair_b",  "XM2b",    "pmosHV",  48,   1,   4,  "xn",    "vgn",   "tail",  "tail"),
    ("pair_b",  "XM1b",    "pmosHV",  48,   1,   4,  "xp",    "vgp",   "tail",  "tail"),
    ("pair_b",  "XM1rb",   "pmosHV",  8,    1,   1,  "rep",   "vgp",   "tail",  "tail"),
    ("pair_a",  "XM1ra",   "pmosHV",  8,    1,   1,  "rep",   "vgp",   "tail",  "tail"),
    ("pair_a",  "XM1a",    "pmosHV",  48,   1,   4,  "xp",    "vgp",   "tail",  "tail"),
    ("pair_a",  "XM2a",    "pmosHV",  48,   1,   4,  "xn",    "vgn",   "tail",  "tail"),
    ("pair_a",  "XM2ra",   "pmosHV",  8,    1,   1,  "rep",   "vgn",   "tail",  "tail"),

    ("source",  "XMbl1",   "pmos",    1,    4,   1,  "xp",    "vbp",   "vdd",   "vdd"),
    ("source",  "XM5a",    "pmos",    2,    4,   1,  "outp",  "vbp",   "vdd",   "vdd"),
    ("source",  "XMtla",   "pmos",    2,    4,   1,  "tail",  "vbp",   "vdd",   "vdd"),
    ("source",  "XM7a",    "pmos",    2,    4,   1,  "outn",  "vbp",   "vdd",   "vdd"),
    ("source",  "XMtlb",   "pmos",    2,    4,   1,  "tail",  "vbp",   "vdd",   "vdd"),
    ("source",  "XMta",    "pmos",    2,    4,   1,  "ta",    "vbp",   "vdd",   "vdd"),
    ("source",  "XMtlc",   "pmos",    2,    4,   1,  "tail",  "vbp",   "vdd",   "vdd"),
    ("source",  "XM5b",    "pmos",    2,    4,   1,  "outp",  "vbp",   "vdd",   "vdd"),
    ("source",  "XMtld",   "pmos",    2,    4,   1,  "tail",  "vbp",   "vdd",   "vdd"),
    ("source",  "XM7b",    "pmos",    2,    4,   1,  "outn",  "vbp",   "vdd",   "vdd"),
    ("source",  "XMtle",   "pmos",    2,    4,   1,  "tail",  "vbp",   "vdd",   "vdd"),
    ("source",  "XMcb1",   "pmos",    2,    4,   1,  "vcas",  "vbp",   "vdd",   "vdd"),
    ("source",  "XMtlf",   "pmos",    2,    4,   1,  "tail",  "vbp",   "vdd",   "vdd"),
    ("source",  "XMtb",    "pmos",    2,    4,   1,  "tb",    "vbp",   "vdd",   "vdd"),
    ("source",  "XMtlg",   "pmos",    2,    4,   1,  "tail",  "vbp",   "vdd",   "vdd"),
    ("source",  "XM5c",    "pmos",    2,    4,   1,  "outp",  "vbp",   "vdd",   "vdd"),
    ("source",  "XM7c",    "pmos",    2,    4,   1,  "outn",  "vbp",   "vdd",   "vdd"),
    ("source",  "XMbl2",   "pmos",    1,    4,   1,  "xn",    "vbp",   "vdd",   "vdd"),

    ("cmfb",    "XMa1",    "pmos",    2,    4,   1,  "cmc",   "outp",  "ta",    "ta"),
    ("cmfb",    "XMa2",    "pmos",    2,    4,   1,  "cmr",   "vcm1",  "ta",    "ta"),
    ("cmfb",    "XMb2",    "pmos",    2,    4,   1,  "cmr",   "vcm1",  "tb",    "tb"),
    ("cmfb",    "XMb1",    "pmos",    2,    4,   1,  "cmc",   "outn",  "tb",    "tb"),

    # feedback pseudo-resistors, two stacks of eight meeting at mid
    ("fb_pa",   "XRfp_a1", "nmosHV",  0.3,  10,  1,  "pa1",   "gatep", "vgp",   "vss"),
    ("fb_pa",   "XRfp_a2", "nmosHV",  0.3,  10,  1,  "pa2",   "gatep", "pa1",   "vss"),
    ("fb_pa",   "XRfp_a3", "nmosHV",  0.3,  10,  1,  "pa3",   "gatep", "pa2",   "vss"),
    ("fb_pa",   "XRfp_a4", "nmosHV",  0.3,  10,  1,  "pa4",   "gatep", "pa3",   "vss"),
    ("fb_pa",   "XRfp_a5", "nmosHV",  0.3,  10,  1,  "pa5",   "gatep", "pa4",   "vss"),
    ("fb_pa",   "XRfp_a6", "nmosHV",  0.3,  10,  1,  "pa6",   "gatep", "pa5",   "vss"),
    ("fb_pa",   "XRfp_a7", "nmosHV",  0.3,  10,  1,  "pa7",   "gatep", "pa6",   "vss"),
    ("fb_pa",   "XRfp_a8", "nmosHV",  0.3,  10,  1,  "midp",  "gatep", "pa7",   "vss"),
    ("fb_pb",   "XRfp_b1", "nmosHV",  0.3,  10,  1,  "pb1",   "gatep", "outn",  "vss"),
    ("fb_pb",   "XRfp_b2", "nmosHV",  0.3,  10,  1,  "pb2",   "gatep", "pb1",   "vss"),
    ("fb_pb",   "XRfp_b3", "nmosHV",  0.3,  10,  1,  "pb3",   "gatep", "pb2",   "vss"),
    ("fb_pb",   "XRfp_b4", "nmosHV",  0.3,  10,  1,  "pb4",   "gatep", "pb3",   "vss"),
    ("fb_pb",   "XRfp_b5", "nmosHV",  0.3,  10,  1,  "pb5",   "gatep", "pb4",   "vss"),
    ("fb_pb",   "XRfp_b6", "nmosHV",  0.3,  10,  1,  "pb6",   "gatep", "pb5",   "vss"),
    ("fb_pb",   "XRfp_b7", "nmosHV",  0.3,  10,  1,  "pb7",   "gatep", "pb6",   "vss"),
    ("fb_pb",   "XRfp_b8", "nmosHV",  0.3,  10,  1,  "midp",  "gatep", "pb7",   "vss"),
    ("fb_na",   "XRfn_a1", "nmosHV",  0.3,  10,  1,  "na1",   "gaten", "vgn",   "vss"),
    ("fb_na",   "XRfn_a2", "nmosHV",  0.3,  10,  1,  "na2",   "gaten", "na1",   "vss"),
    ("fb_na",   "XRfn_a3", "nmosHV",  0.3,  10,  1,  "na3",   "gaten", "na2",   "vss"),
    ("fb_na",   "XRfn_a4", "nmosHV",  0.3,  10,  1,  "na4",   "gaten", "na3",   "vss"),
    ("fb_na",   "XRfn_a5", "nmosHV",  0.3,  10,  1,  "na5",   "gaten", "na4",   "vss"),
    ("fb_na",   "XRfn_a6", "nmosHV",  0.3,  10,  1,  "na6",   "gaten", "na5",   "vss"),
    ("fb_na",   "XRfn_a7", "nmosHV",  0.3,  10,  1,  "na7",   "gaten", "na6",   "vss"),
    ("fb_na",   "XRfn_a8", "nmosHV",  0.3,  10,  1,  "midn",  "gaten", "na7",   "vss"),
    ("fb_nb",   "XRfn_b1", "nmosHV",  0.3,  10,  1,  "nb1",   "gaten", "outp",  "vss"),
    ("fb_nb",   "XRfn_b2", "nmosHV",  0.3,  10,  1,  "nb2",   "gaten", "nb1",   "vss"),
    ("fb_nb",   "XRfn_b3", "nmosHV",  0.3,  10,  1,  "nb3",   "gaten", "nb2",   "vss"),
    ("fb_nb",   "XRfn_b4", "nmosHV",  0.3,  10,  1,  "nb4",   "gaten", "nb3",   "vss"),
    ("fb_nb",   "XRfn_b5", "nmosHV",  0.3,  10,  1,  "nb5",   "gaten", "nb4",   "vss"),
    ("fb_nb",   "XRfn_b6", "nmosHV",  0.3,  10,  1,  "nb6",   "gaten", "nb5",   "vss"),
    ("fb_nb",   "XRfn_b7", "nmosHV",  0.3,  10,  1,  "nb7",   "gaten", "nb6",   "vss"),
    ("fb_nb",   "XRfn_b8", "nmosHV",  0.3,  10,  1,  "midn",  "gaten", "nb7",   "vss"),

    # pseudo-resistor drive and reset switches
    ("drive_n", "XMrmp",   "nmosHV",  0.3,  1,   1,  "vgp",   "rst",   "midp",  "vss"),
    ("drive_n", "XMrp",    "nmosHV",  0.3,  1,   1,  "vgp",   "rst",   "outn",  "vss"),
    ("drive_n", "XMrn",    "nmosHV",  0.3,  1,   1,  "vgn",   "rst",   "outp",  "vss"),
    ("drive_n", "XMrmn",   "nmosHV",  0.3,  1,   1,  "vgn",   "rst",   "midn",  "vss"),
    ("drive_n", "XDp_rep", "nmosHV",  200,  0.5, 20, "gatep", "gatep", "copyp", "vss"),
    ("drive_n", "XDp_k",   "nmosHV",  1,    4,   2,  "copyp", "vbnr",  "vss",   "vss"),
    ("drive_n", "XDn_k",   "nmosHV",  1,    4,   2,  "copyn", "vbnr",  "vss",   "vss"),
    ("drive_n", "XDn_rep", "nmosHV",  200,  0.5, 20, "gaten", "gaten", "copyn", "vss"),
    ("drive_p", "XDp_f1",  "pmosHV",  10,   1,   2,  "vss",   "midp",  "rdp",   "rdp"),
    ("drive_p", "XDp_f2",  "pmosHV",  10,   1,   2,  "copyp", "copyp", "rdp",   "rdp"),
    ("drive_p", "XDp_sr",  "pmosHV",  1,    4,   2,  "rdp",   "vbpr",  "vdd",   "vdd"),
    ("drive_p", "XDp_sg",  "pmosHV",  0.5,  4,   1,  "gatep", "vbpr",  "vdd",   "vdd"),
    ("drive_p", "XDn_sg",  "pmosHV",  0.5,  4,   1,  "gaten", "vbpr",  "vdd",   "vdd"),
    ("drive_p", "XDn_sr",  "pmosHV",  1,    4,   2,  "rdn",   "vbpr",  "vdd",   "vdd"),
    ("drive_p", "XDn_f2",  "pmosHV",  10,   1,   2,  "copyn", "copyn", "rdn",   "rdn"),
    ("drive_p", "XDn_f1",  "pmosHV",  10,   1,   2,  "vss",   "midn",  "rdn",   "rdn"),
]

# ---------------------------------------------------------------- floorplan
# Each stack is built bottom up from channels and rows. A channel lists its
# tracks bottom up, and "tap" places the well or substrate tie of the row
# beside it. Sources on the bulk that cross the tie land on it, and a tie
# that none crosses gets stubs to the nearest track of its net. A flipped
# row has its sources on top.
STACKS = [
    ("ota", [
        ["vss", "tap"],
        ("sink", False),
        ["cmc", "rep", "cmr", "fp", "fn", "frep", "vss", "fp", "fn", "frep"],
        ("casc", False),
        ["vcas", "outp", "outn", "xp", "xn", "rep", "xp", "xn", "vgp", "vgn"],
        ("pair_b", True),
        ["tap", "tail"],
        ("pair_a", False),
        ["vgp", "vgn", "rep", "xp", "xn", "xp", "xn", "tail", "outp", "outn", "ta", "tb", "vcas", "vbp"],
        ("source", True),
        ["tap", "vdd", "outp", "outn", "vcm1", "cmc", "cmr"],
        ("cmfb", True),
        ["tap", "ta", "tb"],
    ]),
    ("resistors", [
        ["vgp", "vss", "tap"],
        ("fb_pa", False),
        ["gatep", "midp"],
        ("fb_pb", True),
        ["tap", "vss", "outn", "vss", "vgn", "tap"],
        ("fb_na", False),
        ["gaten", "midn"],
        ("fb_nb", True),
        ["tap", "vss", "outp", "copyp", "copyn", "outn", "midp", "midn", "vss", "tap"],
        ("drive_n", False),
        ["vgp", "rst", "vgn", "vbnr", "gatep", "gaten", "copyp", "copyn",
         "copyp", "copyn", "gatep", "gaten", "vbpr", "rdp", "rdn", "midp", "midn", "vss"],
        ("drive_p", True),
        ["tap", "rdp", "vdd", "rdn"],
    ]),
]

# wells: extra space before a device that opens a new well
WELL_BREAK = 3.2

# Spines are vertical Metal4 wires that join the tracks of their net. The
# left column serves the whole cell, the right one the OTA and its Miller
# capacitors, and local spines right of the resistor rows join their nodes.
# Coupling from an output to a virtual ground adds to Cf, so the output
# spines keep 15 um from the virtual grounds, which have quiet neighbours.
LEFT = {"vss": -2.0, "vgp": -3.0, "vdd": -4.0, "vgn": -5.0, "vbp": -6.0, "vcm1": -6.8,
        "tail": -7.6, "ta": -8.4, "tb": -9.2, "rep": -10.0, "vcas": -10.8, "cmc": -11.6,
        "cmr": -12.4, "fp": -13.2, "fn": -14.0, "frep": -14.8, "vbpr": -16.0, "vbnr": -16.8,
        "rst": -17.6, "outp": -20.0, "outn": -22.0, "vbn": -24.0}
RIGHT = ["xp", "outp", "xn", "outn"]
LOCAL = {"gatep": 88.0, "midp": 88.8, "gaten": 89.6, "midn": 90.4, "copyp": 91.2, "copyn": 92.0,
         "rdp": 92.8, "rdn": 93.6}

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm1", "vbp", "vbn", "vbpr", "vbnr", "rst"]

# ---------------------------------------------------------------- capacitor array
# Nine columns by eight rows, the outer ring dummies. Cin1 units are paired
# through the array centre, so each side's centroid is the centre, and the
# two Cf units take the two centre cells. Bottom plates of the p side reach
# the gap below their row and those of the n side the gap above, so the two
# virtual-ground straps of a gap lie 1.85 um apart. The Cf top plates leave
# through column gaps, Cfp upwards and Cfn downwards, so that what they
# pass is the same for both sides.
ARRAY_X = 0.0
ACTIVE = [              # top row first
    "npnpnpn",
    "pnpnpnp",
    "ppnFnpn",
    "npnfnpp",
    "pnpnpnp",
    "npnpnpn",
]
CAPACITOR = {"p": ("inp", "vgp"), "n": ("inn", "vgn"), "F": ("outn", "vgp"), "f": ("outp", "vgn")}

# Miller capacitors right of the OTA: (top, bottom, y)
MILLER = [("xp", "outp", 4.0), ("xn", "outn", 34.0)]
MILLER_SIDE = 25.8


# ---------------------------------------------------------------- helpers
def snap(value):
    return round(value / GRID) * GRID


@dataclass
class Wire:
    net: str
    level: int
    box: tuple


@dataclass
class Port:
    net: str
    x: float
    y: float
    up: bool


@dataclass
class Track:
    net: str
    y: float
    x0: float = 1e9
    x1: float = -1e9


@dataclass
class Placed:
    name: str
    cell: gdstk.Cell
    x: float
    y: float
    flip: bool
    drain: str
    gate: str
    source: str
    bulk: str
    hv: bool
    pmos: bool
    fingers: int = 1
    ports: list = field(default_factory=list)
    boxes: dict = field(default_factory=dict)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.wires = []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def metal(self, level, net, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.box(METAL[level], x0, y0, x1, y1)
        if net:
            self.wires.append(Wire(net, level, (x0, y0, x1, y1)))

    def via(self, level, net, x, y, land=PAD):
        x, y = snap(x), snap(y)
        half = 0.095
        self.box(VIA[level], x - half, y - half, x + half, y + half)
        for side in (level, level + 1):
            tall = max(land, 0.32) if side == 1 else land
            self.metal(side, net, x - land / 2, y - tall / 2, x + land / 2, y + tall / 2)

    def label(self, level, net, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0], texttype=LABEL))


# ---------------------------------------------------------------- kit PCells
def pcell_name(pcell, w, l, ng):
    text = f"{pcell}_w{w:g}_l{l:g}_ng{ng}"
    return text.replace(".", "p")


def make_pcells(wanted, path):
    """Each distinct PCell is made alone through the klayout module, flattened and written to GDS."""
    os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
    sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as kdb
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name, (pcell, params) in sorted(wanted.items()):
        layout = kdb.Layout()
        made = layout.create_cell(pcell, "SG13_dev", params)
        top = layout.create_cell(name)
        top.insert(kdb.CellInstArray(made.cell_index(), kdb.Trans()))
        top.flatten(True)
        options = kdb.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        one = path.with_name(f"{name}.gds")
        layout.write(str(one), options)
        library.add(*gdstk.read_gds(str(one)).cells)
        one.unlink()
    library.write_gds(str(path))
    return {cell.name: cell for cell in library.cells}


def shapes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# ---------------------------------------------------------------- devices
def draw_device(drawing, device):
    """Gate strap and ports of one transistor, the ports facing the channels."""
    strips = shapes(device.cell, METAL[1])
    activ = max(shapes(device.cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    fingers = shapes(device.cell, POLY)
    height = activ[3] - activ[1]
    sign = -1 if device.flip else 1

    def at(x, y):
        return device.x + x, device.y + sign * y

    def rect(layer, x0, y0, x1, y1, net=None, level=None):
        (gx0, gy0), (gx1, gy1) = at(x0, y0), at(x1, y1)
        if level:
            drawing.metal(level, net, gx0, gy0, gx1, gy1)
        else:
            drawing.box(layer, min(gx0, gx1), min(gy0, gy1), max(gx0, gx1), max(gy0, gy1))

    # gate strap across the fingers
    bar0, bar1 = height + 0.18, height + 0.54
    middle = (bar0 + bar1) / 2
    first = (strips[0][0] + strips[0][2]) / 2
    rect(POLY, fingers[0][0], fingers[0][3] - 0.01, fingers[-1][2], bar1)
    for finger in fingers:
        centre = (finger[0] + finger[2]) / 2
        rect(CONT, centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    last = (fingers[-1][0] + fingers[-1][2]) / 2
    rect(None, first - 0.145, middle - 0.145, last + 0.13, middle + 0.145, device.gate, 1)
    gx, gy = at(first, middle)
    device.ports.append(Port(device.gate, gx, gy, not device.flip))

    # source and drain strips alternate
    for index, strip in enumerate(strips):
        centre = (strip[0] + strip[2]) / 2
        net = device.source if index % 2 == 0 else device.drain
        x, y = at(centre, height / 2)
        device.ports.append(Port(net, x, y, (index % 2 == 1) != device.flip))

    for layer in (NWELL, PSD, TGO, ACTIV):
        found = shapes(device.cell, layer)
        if found:
            boxes = [(*at(box[0], box[1]), *at(box[2], box[3])) for box in found]
            device.boxes[layer] = [(min(b[0], b[2]), min(b[1], b[3]), max(b[0], b[2]), max(b[1], b[3])) for b in boxes]


def uses(net):
    return sum(d[6:9].count(net) for d in DEVICES) + (net in PORTS)


def place_row(drawing, cells, row, flip, x, y):
    """Devices left to right. One whose source is its left neighbour's last
    strip shares that strip, as in a series stack."""
    devices = []
    for name, pcell, w, l, ng, drain, gate, source, bulk in (d[1:] for d in DEVICES if d[0] == row):
        cell = cells[pcell_name(pcell, w, l, ng)]
        pmos = pcell.startswith("pmos")
        last = devices[-1] if devices else None
        shared = last and ng == last.fingers == 1 and last.drain == source and last.bulk == bulk
        if shared:
            x -= GAP + 0.3
        elif last and pmos and bulk != last.bulk:
            x += WELL_BREAK
        device = Placed(name, cell, x, y, flip, drain, gate, source, bulk, pcell.endswith("HV"), pmos, ng)
        drawing.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=flip))
        draw_device(drawing, device)
        if shared:
            if uses(source) == 2:
                port = last.ports.pop()
                drawing.metal(1, source, port.x - PAD / 2, port.y - 0.16, port.x + PAD / 2, port.y + 0.16)
            device.ports.pop(1)
        x += max(box[2] for box in shapes(cell, ACTIV)) + GAP
        devices.append(device)
    return devices


# ---------------------------------------------------------------- channels
def tie(drawing, kind, net, x0, x1, y, well, key):
    """Substrate or well tie under the crossing sources, 0.5 um of Activ."""
    drawing.box(ACTIV, x0, y, x1, y + 0.5)
    count = int((x1 - x0 - 0.3) / 0.36)
    start = x0 + (x1 - x0 - (count - 1) * 0.36) / 2
    for index in range(count):
        cx = start + index * 0.36
        drawing.box(CONT, cx - 0.08, y + 0.17, cx + 0.08, y + 0.33)
    drawing.metal(1, net, x0 + 0.05, y + 0.05, x1 - 0.05, y + 0.45)
    if kind == "p":
        drawing.box(PSD, x0 - 0.18, y - 0.18, x1 + 0.18, y + 0.68)
    else:
        well.setdefault(key, []).append((x0 - 0.62, y - 0.62, x1 + 0.62, y + 1.12))


def build_stack(drawing, cells, items, x0, y0, tracks, wells, implants):
    """Place one stack bottom up; returns its top and its devices by name."""
    y = y0
    layout = []
    for item in items:
        if isinstance(item, list):
            y += 0.6
            slots = []
            for entry in item:
                slots.append((entry, y))
                y += 1.0 if entry == "tap" else TRACK
            y += 0.4
            layout.append(("channel", slots))
        else:
            name, flip = item
            height = max(d[3] / d[5] for d in DEVICES if d[0] == name) + 0.54 + 0.9
            base = y + (height - 0.45 if flip else 0.45)
            layout.append(("row", place_row(drawing, cells, name, flip, x0, base)))
            y += height

    placed = {}
    for index, (kind, content) in enumerate(layout):
        if kind != "row":
            continue
        below = layout[index - 1][1] if index > 0 else []
        above = layout[index + 1][1] if index + 1 < len(layout) else []

        # stubs to the lowest track of the net above, or the highest below
        for device in content:
            placed[device.name] = device
            for port in device.ports:
                own = [slot_y for entry, slot_y in (above if port.up else below) if entry == port.net]
                if not own:
                    raise SystemExit(f"{device.name}: no track for {port.net} {'above' if port.up else 'below'}")
                target = (min(own) if port.up else max(own)) + WIRE / 2
                drawing.via(1, port.net, port.x, port.y)
                drawing.metal(2, port.net, port.x - STUB / 2, port.y, port.x + STUB / 2, target)
                drawing.via(2, port.net, port.x, target)
                track = tracks.setdefault((port.net, round(target, 3)), Track(port.net, target))
                track.x0, track.x1 = min(track.x0, port.x), max(track.x1, port.x)

        # ties between the row and its source tracks, landed where a source on the bulk crosses
        flip = content[0].flip
        side = above if flip else below
        groups = {}
        for device in content:
            groups.setdefault(device.bulk, []).append(device)
        taps = [slot_y for entry, slot_y in side if entry == "tap"]
        for slot_y in taps[:1] if flip else taps[-1:]:
            for net, group in groups.items():
                kind_tap = "n" if group[0].pmos else "p"
                left = min(b[0] for d in group for b in d.boxes[ACTIV]) - 0.2
                right = max(b[2] for d in group for b in d.boxes[ACTIV]) + 0.2
                tie(drawing, kind_tap, net, left, right, slot_y, wells, (net, x0, y0))
                crossing = [port for device in group for port in device.ports
                            if port.net == net and port.up == flip and device.source == net]
                for port in crossing:
                    drawing.via(1, net, port.x, slot_y + 0.25)
                if crossing:
                    continue

                # no source on the bulk: stubs from mid-device to the nearest track of the net
                own = [y for entry, y in side if entry == net]
                if not own:
                    raise SystemExit(f"{net} tie next to {group[0].name} has no track")
                target = min(own, key=lambda y: abs(y - slot_y)) + WIRE / 2
                for device in group:
                    box = max(device.boxes[ACTIV], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
                    cx = (box[0] + box[2]) / 2
                    drawing.via(1, net, cx, slot_y + 0.25)
                    drawing.metal(2, net, cx - STUB / 2, slot_y + 0.25, cx + STUB / 2, target)
                    drawing.via(2, net, cx, target)
                    track = tracks.setdefault((net, round(target, 3)), Track(net, target))
                    track.x0, track.x1 = min(track.x0, cx), max(track.x1, cx)

        # wells per bulk net, implants per bulk net and row
        for device in content:
            if device.pmos:
                margin = 0.62 if device.hv else 0.31
                for box in device.boxes[ACTIV]:
                    wells.setdefault((device.bulk, x0, y0), []).append(
                        (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin))
            for layer in (PSD, TGO):
                for box in device.boxes.get(layer, []):
                    implants.setdefault((layer, device.bulk, index), []).append(box)
    return y, placed


def bounding(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


# ---------------------------------------------------------------- capacitor array
def cap_cell(cells, side):
    return cells[pcell_name("cmim", side, side, 1)]


def top_via(drawing, net, x, y):
    """TopMetal1 down to a Metal5 island and on to Metal4."""
    x, y = snap(x), snap(y)
    drawing.box(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    drawing.metal(5, net, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    drawing.metal(6, net, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    drawing.via(4, net, x, y, land=0.4)


def top_via2(drawing, x, y):
    x, y = snap(x), snap(y)
    drawing.box(VIA[6], x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def draw_array(drawing, cells, tracks, base):
    """Returns the spines that it needs: (net, x, y to reach, below y)."""
    unit = cap_cell(cells, UNIT)
    grid = [["d"] * 9 for _ in range(8)]
    for row, text in enumerate(reversed(ACTIVE)):
        for column, kind in enumerate(text):
            grid[row + 1][column + 1] = kind
    plate = 0.6
    needs = []

    def origin(column, row):
        return ARRAY_X + column * PITCH, base + row * PITCH

    for row in range(8):
        for column in range(9):
            x, y = origin(column, row)
            drawing.cell.add(gdstk.Reference(unit, (snap(x), snap(y))))
            kind = grid[row][column]
            if kind == "d":
                continue

            # bottom plate tab into the gap below or above, onto its strap
            top, bottom = CAPACITOR[kind]
            cx = x + UNIT / 2
            if bottom == "vgp":
                strap = y - plate - 0.5
                drawing.metal(5, bottom, cx - 0.5, y - plate - 1.0, cx + 0.5, y)
            else:
                strap = y + UNIT + plate + 0.5
                drawing.metal(5, bottom, cx - 0.5, y + UNIT, cx + 0.5, y + UNIT + plate + 1.0)
            drawing.via(4, bottom, cx, strap, land=0.4)
            drawing.via(3, bottom, cx, strap, land=0.4)
            track = tracks.setdefault((bottom, round(strap, 3)), Track(bottom, strap))
            track.x0, track.x1 = min(track.x0, cx), max(track.x1, cx)

            # top plates on the row straps, Cf units out through a column gap
            if kind in "pn":
                top_via2(drawing, cx, y + (2.5 if kind == "p" else 7.5))
            else:
                upwards = kind == "F"
                gap_x = x + UNIT + (PITCH - UNIT) / 2 if upwards else x - (PITCH - UNIT) / 2
                end = base + 7 * PITCH + UNIT + plate + 3.0 if upwards else base - plate - 3.0
                span = (base + 8 * PITCH, 1e9) if upwards else (-1e9, base)
                drawing.metal(6, top, min(gap_x, cx) - 0.82, y + 4.0, max(gap_x, cx) + 0.82, y + 5.64)
                drawing.metal(6, top, gap_x - 0.82, min(end, y + 4.0), gap_x + 0.82, max(end, y + 5.64))
                top_via(drawing, top, gap_x, end)
                needs.append((top, gap_x, end, span))

    # row straps for the top plates, out to the buses on the right
    right = ARRAY_X + 9 * PITCH
    buses = {"inn": right + 3.0, "inp": right + 8.0}
    for row in range(1, 7):
        _, y = origin(0, row)
        for net, offset in (("inp", 2.5), ("inn", 7.5)):
            drawing.metal(7, net, ARRAY_X + PITCH, y + offset - 1.0, buses[net] + 1.5, y + offset + 1.0)
            top_via2(drawing, buses[net], y + offset)
    low, high = origin(0, 1)[1], origin(0, 7)[1]
    for net, x in buses.items():
        drawing.metal(6, net, x - 1.5, low, x + 1.5, high)
        drawing.label(6, net, x, (low + high) / 2)

    # dummy ring: both plates on vss, plates bridged on Metal5
    for row in range(8):
        for column in range(9):
            if grid[row][column] != "d":
                continue
            x, y = origin(column, row)
            dx, dy = (0, -1) if row == 0 else (0, 1) if row == 7 else (-1, 0) if column == 0 else (1, 0)
            cx, cy = x + UNIT / 2, y + UNIT / 2
            reach = UNIT / 2 + plate + 1.6
            tx, ty = cx + dx * reach, cy + dy * reach
            wide = 0.9 if dx == 0 else 0.4
            tall = 0.9 if dy == 0 else 0.4
            drawing.metal(5, "vss", min(cx, tx) - wide, min(cy, ty) - tall, max(cx, tx) + wide, max(cy, ty) + tall)
            drawing.metal(6, "vss", min(cx, tx) - 0.82, min(cy, ty) - 0.82, max(cx, tx) + 0.82, max(cy, ty) + 0.82)
            drawing.box(VIA[5], tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
            if column + 1 < 9 and grid[row][column + 1] == "d":
                drawing.metal(5, "vss", x + UNIT, y + 3.0, x + PITCH, y + 7.0)
            if row + 1 < 8 and grid[row + 1][column] == "d":
                drawing.metal(5, "vss", x + 3.0, y + UNIT, x + 7.0, y + PITCH)

    # ring to the vss spine, left of the bottom corner
    needs.append(("vss", None, base + 2.0, None))
    return needs, origin(0, 8)[1]


def draw_miller(drawing, cells, spine_x, x):
    cell = cap_cell(cells, MILLER_SIDE)
    for top, bottom, y in MILLER:
        drawing.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))
        tab_y = y + 3.0
        drawing.metal(5, bottom, spine_x[bottom] - 0.4, tab_y - 0.6, x, tab_y + 0.6)
        drawing.via(4, bottom, spine_x[bottom], tab_y, land=0.4)
        via_y = y + MILLER_SIDE - 3.0
        drawing.metal(6, top, spine_x[top], via_y - 0.82, x + 2.0, via_y + 0.82)
        top_via(drawing, top, spine_x[top], via_y)
        yield top, via_y
        yield bottom, tab_y


# ---------------------------------------------------------------- spines
@dataclass
class Spine:
    net: str
    x: float
    span: tuple = (-1e9, 1e9)
    reach: list = field(default_factory=list)
    low: float = 0.0
    high: float = 0.0


def draw_spines(drawing, tracks, spines):
    """Extend the tracks to their net's spines and drop Via3 where they meet."""
    for spine in spines:
        own = [t for t in tracks.values() if t.net == spine.net and spine.span[0] < t.y < spine.span[1]]
        ys = [t.y for t in own] + spine.reach
        if not ys:
            raise SystemExit(f"spine {spine.net} has nothing to join")
        for track in own:
            track.x0, track.x1 = min(track.x0, spine.x), max(track.x1, spine.x)
            drawing.via(3, spine.net, spine.x, track.y)
        spine.low, spine.high = min(ys) - 0.2, max(max(ys), min(ys) + 1.0) + 0.2
        drawing.metal(4, spine.net, spine.x - WIRE / 2, spine.low, spine.x + WIRE / 2, spine.high)
    for track in tracks.values():
        if track.x1 - track.x0 < 0.6:
            track.x0 -= 0.3
            track.x1 += 0.3
        drawing.metal(3, track.net, track.x0 - 0.2, track.y - WIRE / 2, track.x1 + 0.2, track.y + WIRE / 2)


def check_shorts(drawing):
    """Stop on two nets whose routed metal touches or comes closer than the spacing rule."""
    space = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21, 6: 1.64, 7: 2.0}
    faults = []
    for level in space:
        wires = sorted((w for w in drawing.wires if w.level == level), key=lambda w: w.box[0])
        for i, one in enumerate(wires):
            a = one.box
            for other in wires[i + 1:]:
                b = other.box
                if b[0] >= a[2] + space[level] - 1e-6:
                    break
                if one.net != other.net and a[1] < b[3] + space[level] - 1e-6 and b[1] < a[3] + space[level] - 1e-6:
                    faults.append(f"Metal{level}: {one.net} {a} against {other.net} {b}")
    if faults:
        raise SystemExit("shorts or close wires:\n  " + "\n  ".join(faults[:20]))


# ---------------------------------------------------------------- top level
def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    wanted = {pcell_name(p, w, l, ng): (p, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
              for _, _, p, w, l, ng, *_ in DEVICES}
    for side in (UNIT, MILLER_SIDE):
        wanted[pcell_name("cmim", side, side, 1)] = ("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
    cells = make_pcells(wanted, BUILD / "pcells.gds")

    drawing = Drawing("pga_stage1")
    tracks, wells, implants = {}, {}, {}

    # OTA, then the array above it and the resistors above that
    stacks = dict(STACKS)
    ota_top, placed = build_stack(drawing, cells, stacks["ota"], 0.0, 0.0, tracks, wells, implants)
    ota_right = max(b[2] for d in placed.values() for b in d.boxes[ACTIV])
    array_base = ota_top + 6.0
    needs, array_top = draw_array(drawing, cells, tracks, array_base)
    _, more = build_stack(drawing, cells, stacks["resistors"], 0.0, array_top + 2.0, tracks, wells, implants)
    placed.update(more)

    # spines
    spines = [Spine(net, x) for net, x in LEFT.items() if net != "vbn"]
    left = {spine.net: spine for spine in spines}
    right = {net: ota_right + 3.0 + index * 0.8 for index, net in enumerate(RIGHT)}
    spines += [Spine(net, x, span=(-1e9, array_base)) for net, x in right.items()]
    spines += [Spine(net, x) for net, x in LOCAL.items()]
    for net, x, reach, span in needs:
        if x is None:
            spine = left[net]
            drawing.metal(5, net, spine.x - 0.4, reach - 0.4, ARRAY_X, reach + 0.4)
            drawing.via(4, net, spine.x, reach, land=0.4)
            spine.reach.append(reach)
        else:
            spines.append(Spine(net, x, span=span, reach=[reach]))
    for net, y in draw_miller(drawing, cells, right, right["outn"] + 6.0):
        next(s for s in spines if s.net == net and s.x == right[net]).reach.append(y)
    draw_spines(drawing, tracks, spines)

    for boxes in wells.values():
        drawing.box(NWELL, *bounding(boxes))
    for (layer, *_), boxes in implants.items():
        drawing.box(layer, *bounding(boxes))

    # port labels on the left spines; vbn reaches no device in the OTA
    vbn = LEFT["vbn"]
    drawing.metal(4, "vbn", vbn - WIRE / 2, 0.0, vbn + WIRE / 2, 2.0)
    drawing.label(4, "vbn", vbn, 1.0)
    for net in PORTS:
        if net in left:
            spine = left[net]
            drawing.label(4, net, spine.x, (spine.low + spine.high) / 2)

    check_shorts(drawing)
    library = gdstk.Library("pga_stage1", unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    library.write_gds(str(BUILD / "pga_stage1.gds"))
    print(f"wrote {BUILD / 'pga_stage1.gds'}")


if __name__ == "__main__":
    main()
