#------------------------------------------------------------------------------
# si_int2.py  Drawn core of the SI integrator I2 (kit PCells, straight tracks)
#------------------------------------------------------------------------------
# Run:  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/si_int2.py [-rd out=build/gds/si_int2.gds]
#
# The devices, their sizes and their nets are read from the schematic
# (cells/si_int2.spice and its si_memcell instances); this script only holds
# where each device goes. A change of sizes needs no edit here; a change of
# topology edits the tables of section 2 (which row, which order, which pair).
#
# Floorplan, bottom to top:
#   ptap row + Metal1 rail vss
#   nmos row       gates and channel side at the top edge, vss strips go down
#   channel        one horizontal Metal3 track per net (two mirrored nets may
#                  share a track); nmos stubs rise on Metal4, pmos stubs fall
#                  on Metal2, and a via joins a stub to its own track only
#   pmos row       gates and channel side at the bottom edge, vdd strips go up
#   ntap row + Metal1 rail vdd
# Both rows are mirrored about x = 0: p-side devices left, n-side devices
# right, drawn as mirror images. The memory devices and the nmos copies that
# share their gates form one common-centroid, interdigitated group at the
# centre of the nmos row, with dummies at its ends.
#------------------------------------------------------------------------------
import math
import os
import re

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELL = "si_int2"
SCHEMATIC = [os.path.join(ROOT, "cells", "si_int2.spice"),
             os.path.join(ROOT, "cells", "si_memcell.spice")]
try:
    OUT = out  # noqa: F821  (klayout -rd out=...)
except NameError:
    OUT = os.path.join(ROOT, "build", "gds", CELL + ".gds")

#------------------------------------------------------------------------------
# 1. Schematic: flatten the top cell into devices {name: (kind, d, g, s, b, w, l)}
#------------------------------------------------------------------------------
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
SKIP = {"cparasitic"}          # wire-load estimates are not drawn


def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].rstrip()
            if not line or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        cur = None
        for line in lines:
            tok = line.split()
            key = tok[0].lower()
            if key == ".subckt":
                cur = tok[1].lower()
                subckts[cur] = {"ports": [t.lower() for t in tok[2:]], "inst": []}
            elif key == ".ends":
                cur = None
            elif cur and key.startswith("x"):
                params = dict(t.lower().split("=") for t in tok if "=" in t)
                plain = [t.lower() for t in tok[1:] if "=" not in t]
                subckts[cur]["inst"].append((key, plain[:-1], plain[-1], params))
    return subckts


def si_value(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    m = re.match(r"^([0-9.eE+-]+)([a-z]?)", text)
    return float(m.group(1)) * scale.get(m.group(2), 1e6)


def flatten(subckts, top):
    devices = {}

    def walk(name, prefix, netmap):
        for inst, nets, model, params in subckts[name]["inst"]:
            nets = [netmap.get(n, prefix + n) for n in nets]
            if model in SKIP:
                continue
            if model in MODELS:
                d, g, s, b = nets
                devices[prefix + inst] = (MODELS[model], d, g, s, b,
                                          si_value(params["w"]), si_value(params["l"]))
            else:
                sub = subckts[model]
                walk(model, prefix + inst[1:] + ".",
                     dict(zip(sub["ports"], nets)))
    ports = subckts[top]["ports"]
    walk(top, "", {p: p for p in ports})
    return devices, ports


#------------------------------------------------------------------------------
# 2. Placement tables (the only part a topology change should touch)
#------------------------------------------------------------------------------
# Names are the schematic's, flattened: "a.xmmp" is XMMP inside XA.
# Each row: ends_left and ends_right hold devices with no mirror partner,
# pairs run from the centre outwards as (p-side, n-side), centre is either a
# list of unpaired devices or the common-centroid group.
WMAX = {"nmos": 7.0, "pmos": 7.0}     # finger width limit of cascodes and switches
# A device with its source on a rail sets a current by its gate voltage, and
# the kit's model gives a narrow finger a little more or less current a um
# (about 1 % between 20.8 um and 6.9 um). The schematic draws every device as
# one finger, and its mirror ratios were trimmed so, so such a device keeps
# the schematic's one finger. Only the memory group is cut, into equal units.

# Common-centroid group: the left half, outside to centre; the right half is
# its mirror, so every device has one unit at +x and one at -x. A device named
# k times gets 2k units of w/(2k).
CC_LEFT = ["xfp1", "a.xmmp", "xtp", "b.xmmp", "xfp2",
           "xfn2", "b.xmmn", "xtn", "a.xmmn", "xfn1"]
CC_WMAX = 14.0                     # finger width limit in the group
CC_DUMMIES = 1                     # dummy units at each end (gate, drain, source on vss)

# The CMFB devices of a cell join both halves, so they sit next to the axis
# (cell A left, cell B right), which keeps their single-ended nets short.
NMOS_ROW = {
    "rail": "vss",
    "centre": "cc",
    "pairs": [("a.xmx1", "b.xmx1"), ("a.xmx2", "b.xmx2"),
              ("xfcp", "xfcn"), ("xtcp", "xtcn"),
              ("a.xmcp", "a.xmcn"), ("a.xmbp", "a.xmbn"), ("a.xswp", "a.xswn"),
              ("a.xdmp", "a.xdmn"), ("a.xrsp", "a.xrsn"),
              ("b.xmcp", "b.xmcn"), ("b.xmbp", "b.xmbn"), ("b.xswp", "b.xswn"),
              ("b.xdmp", "b.xdmn"), ("b.xrsp", "b.xrsn"),
              ("xsip", "xsin"), ("xsdp", "xsdn")],
    "ends_left": ["xnr", "xnc"],
    "ends_right": ["xnd"],
}
PMOS_ROW = {
    "rail": "vdd",
    "centre": ["a.xmz", "xpc1", "xpc2", "xpb", "xpr", "xpd", "b.xmz"],
    "pairs": [("a.xms1", "a.xms2"), ("b.xms1", "b.xms2"), ("a.xms3", "a.xms4"),
              ("b.xms3", "b.xms4"), ("a.xmtp", "a.xmtn"), ("b.xmtp", "b.xmtn"),
              ("a.xmjp", "a.xmjn"), ("b.xmjp", "b.xmjn"),
              ("a.xmlp", "a.xmln"), ("b.xmlp", "b.xmln"), ("xfkp", "xfkn"), ("xtkp", "xtkn"),
              ("xfjp1", "xfjn1"), ("xfjp2", "xfjn2"), ("xtjp", "xtjn"),
              ("a.xmkp", "a.xmkn"), ("b.xmkp", "b.xmkn")],
    "ends_left": [],
    "ends_right": [],
}
# A net that a differential pair mirrors: the track of its partner is shared.
PARTNER_SUFFIX = ("p", "n")
# Channel order, bottom (nmos side) to top:
#  - held memory gates and the cascode gates of the regulated cascodes, each on
#    its own line between two vss shield lines, so no track runs beside them;
#  - the other analog nets, packed;
#  - a vss barrier line;
#  - the clocks, packed, so that no clock runs beside an analog net.
SHIELDED = ["gap", "gan", "gbp", "gbn", "cgap", "cgan", "cgbp", "cgbn"]
CLOCKS = ["ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb", "rst"]
SHIELD_NET = "vss"
# The ph2 via of an input switch would face the held-gate strip of cell B's
# reset switch, and ph2 rises while cell B holds; these vias go outwards.
VIA_OUTWARD = {"xsip", "xsin"}
# A clock via beside a held-gate strip (the half-size dummies) gets a vss
# guard stub between it and that strip, from the row up to the last shielded
# line. Its far side is left open on purpose: the coupling to the next
# switch's strip stands in for the dummy charge that the extracted fringe
# takes away (layout notes, section 9).
GUARD_SPLIT = 0.5    # guard between the via and the strip, fraction of the gap

#------------------------------------------------------------------------------
# 3. Geometry constants (um), from the kit's PCells and rules
#------------------------------------------------------------------------------
CPITCH = 0.38        # strip pitch is l + CPITCH (contact 0.16 + 2 x 0.11)
STRIP0 = 0.15        # first strip centre from the Activ edge
POLY0 = 0.34         # first poly edge from the Activ edge
STRAP = (0.12, 0.62)  # gate strap (poly) beyond the Activ edge, channel side
GVIA_U = 0.37        # gate via centre beyond the Activ edge
GVIA_DX = 0.45       # gate via centre beyond the last strip's Activ edge
GVIA_FAR = 2.00      # the same beside a strip on a shielded net
SVIA_V = 0.30        # strip via centre inside the Activ edge
SIDE = 0.75          # room for the gate via beside a device
GAP = 1.0            # Activ-free gap between devices
STUB = 0.30          # stub and track width
PAD = (0.30, 0.60)   # inner via landing pad, 0.18 um2 (minimum metal area 0.144)
TRACK_PITCH = 0.70
TRACK_CLEAR = 1.20   # first track centre from the row edge
LU_MAX = 20.0        # LU.a, LU.b: any source or drain at most this far from a tie
INNER_TAP_U = 1.2    # a second ntap row on the channel side of a tall pmos row
TRACK_SPACE = 0.60   # end-to-end distance of two tracks on one line
RAIL_GAP = 1.0       # tallest device to the tap's Activ
TAP_H = {"nmos": 0.6, "pmos": 1.0}   # ntap1 at 1 um for NBL.a
RAIL_H = 1.2
EDGE = 3.0           # rail and well margin beyond the outermost device
LAYER_STUB = {"nmos": "Metal4", "pmos": "Metal2"}
LAYER_TRACK = "Metal3"

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "NWell": (31, 0), "pSD": (14, 0),
          "ThickGateOx": (44, 0), "Metal1.pin": (8, 2), "Metal3.pin": (30, 2),
          "Metal1.text": (8, 25), "Metal3.text": (30, 25)}


#------------------------------------------------------------------------------
# 4. Units: one PCell instance each
#------------------------------------------------------------------------------
class Unit:
    """One PCell instance: a device or a part of one, with its nets."""

    def __init__(self, name, kind, d, g, s, w, l, ng, mirror=False):
        self.name, self.kind = name, kind
        self.d, self.g, self.s = d, g, s
        self.w, self.l, self.ng, self.mirror = w, l, ng, mirror
        self.pitch = l + CPITCH
        self.wact = 2 * STRIP0 + ng * self.pitch
        self.wf = w / ng

    def gate_place(self, rail):
        """Side and distance of the gate via. It goes beside an outer strip on
        the rail, which has no stub, so the gate stub runs beside no signal;
        else beside one that is not a shielded net (a held gate keeps its
        switch's clock away); else beside the last strip, further out when
        that strip is a shielded net. A mirrored unit is drawn the other way
        round. Returns (left, distance from the Activ edge)."""
        first, last = self.strip_nets()[0], self.strip_nets()[-1]
        if self.name in VIA_OUTWARD:
            left = True
        elif first == rail and last != rail:
            left = True
        elif first not in SHIELDED and last in SHIELDED:
            left = True
        else:
            left = False
        near = first if left else last
        dx = GVIA_FAR if near in SHIELDED else GVIA_DX
        return left != self.mirror, dx

    @property
    def width(self):
        return self.wact + self.gate_place(rail_net(self.kind))[1] + SIDE - GVIA_DX

    def strip_nets(self):
        return [self.s if i % 2 == 0 else self.d for i in range(self.ng + 1)]


def fingers(w, wmax):
    """Fewest gates with a finger no wider than wmax and on the 10 nm grid."""
    ng = max(1, math.ceil(w / wmax - 1e-9))
    while abs(round(w / ng, 2) * ng - w) > 1e-6 and ng < 64:
        ng += 1
    return ng


def units_of(devices, name, wmax, mirror=False, parts=1):
    kind, d, g, s, b, w, l = devices[name]
    wu = w / parts
    ng = 1 if parts == 1 and rail_net(kind) in (s, d) else fingers(wu, wmax)
    return [Unit(name, kind, d, g, s, wu, l, ng, mirror) for _ in range(parts)]


def row_units(devices, row):
    """Left-to-right list of units of one row, mirrored about the centre."""
    left, right = [], []
    if row["centre"] == "cc":
        count = {n: CC_LEFT.count(n) for n in CC_LEFT}
        ref = devices[CC_LEFT[0]]
        half = []
        for n in CC_LEFT:
            half += units_of(devices, n, CC_WMAX, parts=2 * count[n])[:1]
        dummy = [Unit("dummy", ref[0], row["rail"], row["rail"], row["rail"],
                      half[0].w, ref[6], half[0].ng) for _ in range(CC_DUMMIES)]
        centre_l = dummy + half
        centre_r = [Unit(u.name, u.kind, u.d, u.g, u.s, u.w, u.l, u.ng, True)
                    for u in reversed(centre_l)]
        centre = centre_l + centre_r
    else:
        centre = []
        for n in row["centre"]:
            centre += units_of(devices, n, WMAX[devices[n][0]])
    for p, n in row["pairs"]:
        left = units_of(devices, p, WMAX[devices[p][0]]) + left
        right += units_of(devices, n, WMAX[devices[n][0]], mirror=True)
    for n in reversed(row["ends_left"]):
        left = units_of(devices, n, WMAX[devices[n][0]]) + left
    for n in row["ends_right"]:
        right += units_of(devices, n, WMAX[devices[n][0]], mirror=True)
    return left, centre, right


#------------------------------------------------------------------------------
# 5. Drawing
#------------------------------------------------------------------------------
class Drawer:
    def __init__(self, share=None):
        """A new layout with its top cell, or (share) a scratch cell in
        another drawer's layout, to learn where a row's stubs fall."""
        if share:
            self.ly, self.li, self.pcells = share.ly, share.li, share.pcells
            self.top = self.ly.create_cell("scratch")
        else:
            self.ly = pya.Layout()
            self.ly.technology_name = "sg13g2"
            self.ly.dbu = 0.001
            self.top = self.ly.create_cell(CELL)
            self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
            self.pcells = {}
        self.stubs = {}        # net -> list of (x, kind, from_y)
        self.guards = []       # x of vss guard stubs beside clock vias
        self.xext = []         # x of every strip and gate via, for the outline

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("PCell %s of SG13_dev not found" % name)
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, bottom, top, x, y):
        """A one-cut via_stack; its inner landing pads are grown to the
        minimum metal area (M1.d, M2.d, M3.d), which a lone cut's pad misses."""
        cell = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                        "vn_columns": 1, "vn_rows": 1})
        self.place(cell, pya.DTrans(x, y))
        stack = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"]
        for lay in stack[stack.index(bottom) + 1:stack.index(top)]:
            self.box(lay, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)

    # one row ----------------------------------------------------------------
    def row(self, units, x_start, y_edge, side, rail_y):
        """side = +1: channel above (nmos); -1: channel below (pmos)."""
        x = x_start
        for u in units:
            gleft, gdx = u.gate_place(rail_net(u.kind))
            room = gdx + SIDE - GVIA_DX            # beside the Activ, for the gate via
            if gleft:
                x += room
            x0 = x                                   # Activ left edge
            name = "nmosHV" if u.kind == "nmos" else "pmosHV"
            cell = self.pcell(name, {"w": "%gu" % u.w, "l": "%gu" % u.l, "ng": u.ng})
            act = cell.dbbox_per_layer(self.li["Activ"])
            assert abs(act.width() - u.wact) < 2e-3, (u.name, act, u.wact)
            # PCell Activ spans y 0..wf; put its edge 0 away from the channel
            dy = y_edge - side * u.wf
            if side > 0:
                trans = pya.DTrans(pya.DTrans.M90 if u.mirror else pya.DTrans.R0,
                                   x0 + (u.wact if u.mirror else 0), dy)
            else:
                trans = pya.DTrans(pya.DTrans.R180 if u.mirror else pya.DTrans.M0,
                                   x0 + (u.wact if u.mirror else 0), y_edge + u.wf)
            self.place(cell, trans)
            stub_layer = LAYER_STUB[u.kind]
            # strips: rail nets go straight to the rail, others to the channel
            for i, net in enumerate(u.strip_nets()):
                xs = (x0 + u.wact - STRIP0 - i * u.pitch) if u.mirror else (x0 + STRIP0 + i * u.pitch)
                far = y_edge - side * u.wf
                self.xext.append(xs)
                if net == rail_net(u.kind):
                    self.box("Metal1", xs - 0.08, far, xs + 0.08, rail_y)
                else:
                    yv = y_edge - side * SVIA_V
                    self.via("Metal1", stub_layer, xs, yv)
                    self.stubs.setdefault(net, []).append((xs, u.kind, yv))
            # gate strap and gate via
            if gleft:
                xg = x0 - gdx
                xp1, xp2 = xg - 0.15, x0 + u.wact - POLY0
            else:
                xg = x0 + u.wact + gdx
                xp1, xp2 = x0 + POLY0, xg + 0.15
            self.box("GatPoly", xp1, y_edge + side * STRAP[0], xp2, y_edge + side * STRAP[1])
            yg = y_edge + side * GVIA_U
            self.xext.append(xg)
            self.via("GatPoly", stub_layer, xg, yg)
            self.stubs.setdefault(u.g, []).append((xg, u.kind, yg))

            # guard of a clock via beside a held-gate strip
            near = u.strip_nets()[0 if gleft != u.mirror else -1]
            if u.g in CLOCKS and near in SHIELDED:
                strip = xg + (1 if gleft else -1) * (gdx + STRIP0)
                self.guards.append(xg + GUARD_SPLIT * (strip - xg))
            x = x0 + u.wact + (0 if gleft else room) + GAP
        return x


def rail_net(kind):
    return NMOS_ROW["rail"] if kind == "nmos" else PMOS_ROW["rail"]


def partner(net):
    p, n = PARTNER_SUFFIX
    if net.endswith(p):
        return net[:-1] + n
    return None


def apart(s1, s2):
    return s1[1] + TRACK_SPACE < s2[0] or s2[1] + TRACK_SPACE < s1[0]


def pack(spans, nets):
    """Left-edge packing of nets into lines; a net and its mirrored partner
    share a line where their spans stand apart. Returns {net: line}, lines."""
    groups, done = [], set()
    for net in sorted(nets, key=lambda k: (spans[k][0], k)):
        if net in done:
            continue
        other = partner(net)
        if other in nets and other not in done and apart(spans[net], spans[other]):
            grp = [net, other]
        else:
            grp = [net]
        done.update(grp)
        groups.append(grp)
    lines, assign = [], {}
    for grp in groups:
        for i, used in enumerate(lines):
            if all(apart(spans[n], s) for n in grp for s in used):
                break
        else:
            i = len(lines)
            lines.append([])
        lines[i] += [spans[n] for n in grp]
        for n in grp:
            assign[n] = i
    return assign, len(lines)


def pack_tracks(spans, blocks):
    """Blocks of nets stacked from the bottom line up: a block is either a
    list of nets with a line each, in order, or a set of nets to pack."""
    assign, base = {}, 0
    for block in blocks:
        if isinstance(block, list):
            for i, net in enumerate(block):
                assign[net] = base + i
            base += len(block)
        elif block:
            sub, n = pack(spans, block)
            for net, i in sub.items():
                assign[net] = base + i
            base += n
    return assign, base


def width_of(units):
    return sum(u.width + GAP for u in units) - GAP if units else 0.0


def build():
    devices, ports = flatten(read_subckts(SCHEMATIC), CELL)
    for name, (kind, d, g, s, b, w, l) in devices.items():
        assert b == rail_net(kind), "%s: bulk %s is not the %s rail" % (name, b, kind)
    rows = {"nmos": row_units(devices, NMOS_ROW), "pmos": row_units(devices, PMOS_ROW)}
    placed = [u.name for k in rows for part in rows[k] for u in part if u.name != "dummy"]
    missing = set(devices) - set(placed)
    assert not missing, "devices with no place in the tables: %s" % sorted(missing)

    dr = Drawer()
    wmax_row = {k: max(u.wf for part in rows[k] for u in part) for k in rows}

    # x of each row: the centre part is centred on x = 0
    def row_x(kind):
        left, centre, right = rows[kind]
        xc = -width_of(centre) / 2.0
        return xc - GAP - width_of(left), xc, xc + width_of(centre) + GAP

    # nmos row, with its channel edge at y = 0
    y_n = 0.0
    rail_n = y_n - wmax_row["nmos"] - RAIL_GAP - TAP_H["nmos"] / 2
    xl, xc, xr = row_x("nmos")
    dr.row(rows["nmos"][0], xl, y_n, +1, rail_n)
    dr.row(rows["nmos"][1], xc, y_n, +1, rail_n)
    dr.row(rows["nmos"][2], xr, y_n, +1, rail_n)
    nmos_stubs = {k: list(v) for k, v in dr.stubs.items()}
    nmos_guards = list(dr.guards)

    # the pmos row's place hangs on the channel's height, which hangs on its
    # stubs: draw it once in a scratch cell to learn where they fall
    scratch = Drawer(share=dr)
    pxl, pxc, pxr = row_x("pmos")
    for part, x0 in zip(rows["pmos"], (pxl, pxc, pxr)):
        scratch.row(part, x0, 0.0, -1, 0.0)
    pmos_stubs = scratch.stubs
    dr.ly.delete_cell(scratch.top.cell_index())

    # x extent and rail connectors
    all_x = dr.xext + scratch.xext
    xmin, xmax = min(all_x) - EDGE, max(all_x) + EDGE
    conn = {}
    if "vss" in nmos_stubs or "vss" in pmos_stubs:
        conn["vss"] = ("nmos", xmin + 1.0)
    if "vdd" in nmos_stubs or "vdd" in pmos_stubs:
        conn["vdd"] = ("pmos", xmin + 1.8)

    # tracks
    nets = set(nmos_stubs) | set(pmos_stubs)
    spans = {}
    for net in nets:
        xs = [x for st in (nmos_stubs, pmos_stubs) for x, _, _ in st.get(net, [])]
        if net in conn:
            xs.append(conn[net][1])
        spans[net] = (min(xs) - STUB / 2, max(xs) + STUB / 2)
    for p in ports:                       # a port with no device still gets a labelled track
        if p not in spans and p not in ("vdd", "vss"):
            spans[p] = (xmin + 2.5, xmin + 4.0)
    # shields: vss lines below, between and above the shielded nets, and a
    # barrier below the clocks, from the vss connector to the far end of
    # what they guard
    shielded = [n for n in SHIELDED if n in spans]
    shields = []
    for i in range(len(shielded) + 1):
        near = [spans[n] for n in shielded[max(0, i - 1):i + 1]]
        name = "%s#shield%d" % (SHIELD_NET, i)
        spans[name] = (conn[SHIELD_NET][1] - STUB / 2, max(b for a, b in near) + 1.0)
        shields.append(name)
    clocks = {n for n in CLOCKS if n in spans}
    barrier = "%s#barrier" % SHIELD_NET
    spans[barrier] = (conn[SHIELD_NET][1] - STUB / 2, max(spans[n][1] for n in clocks) + 1.0)
    shields.append(barrier)
    guarded = [x for pair in zip(shields, shielded + [None]) for x in pair if x and x != barrier]
    others = set(spans) - set(guarded) - clocks - {barrier}
    assign, nlines = pack_tracks(spans, [guarded, others, [barrier], clocks])
    track_y = {n: y_n + TRACK_CLEAR + i * TRACK_PITCH for n, i in assign.items()}
    # a pmos row too tall for the ntap row above it gets a second one below
    inner_tap = wmax_row["pmos"] + RAIL_GAP > LU_MAX
    clear_p = TRACK_CLEAR + (INNER_TAP_U + TAP_H["pmos"] + 0.6 if inner_tap else 0.0)
    y_p = y_n + TRACK_CLEAR + (nlines - 1) * TRACK_PITCH + clear_p
    rail_p = y_p + wmax_row["pmos"] + RAIL_GAP + TAP_H["pmos"] / 2

    # pmos row for real
    dr.stubs = {}
    for part, x0 in zip(rows["pmos"], (pxl, pxc, pxr)):
        dr.row(part, x0, y_p, -1, rail_p)
    stubs = dict(nmos_stubs)
    for k, v in dr.stubs.items():
        stubs.setdefault(k, []).extend(v)

    # stubs, vias and tracks
    for net, lst in stubs.items():
        yt = track_y[net]
        for x, kind, y0 in lst:
            lay = LAYER_STUB[kind]
            dr.box(lay, x - STUB / 2, y0, x + STUB / 2, yt)
            if kind == "nmos":
                dr.via("Metal3", "Metal4", x, yt)
            else:
                dr.via("Metal2", "Metal3", x, yt)
    for net, (a, b) in spans.items():
        yt = track_y[net]
        dr.box(LAYER_TRACK, a, yt - STUB / 2, b, yt + STUB / 2)
    for name in shields:                  # shields join the vss connector
        dr.via("Metal3", "Metal4", conn[SHIELD_NET][1], track_y[name])

    # guard stubs: Metal4 from the nmos row to the last shield line, joined
    # to every shield line they cross
    top_shield = max(track_y[n] for n in shields if n != barrier)
    for x in nmos_guards:
        dr.box(LAYER_STUB["nmos"], x - STUB / 2, -PAD[1], x + STUB / 2, top_shield)
        for name in shields:
            a, b = spans[name]
            if name != barrier and a < x < b:
                dr.via("Metal3", "Metal4", x, track_y[name])
    for net, (kind, x) in conn.items():
        yt = max(track_y[n] for n in track_y if n == net or n.startswith(net + "#"))
        ry = rail_n if kind == "nmos" else rail_p
        lay = LAYER_STUB[kind]
        dr.via("Metal1", lay, x, ry)
        dr.box(lay, x - STUB / 2, ry, x + STUB / 2, yt)
        yt = track_y[net]
        dr.via("Metal3", "Metal4", x, yt) if kind == "nmos" else dr.via("Metal2", "Metal3", x, yt)

    # taps, rails, wells and implants
    L = xmax - xmin
    tap = dr.pcell("ptap1", {"w": "%gu" % round(L - 1.0, 3), "l": "%gu" % TAP_H["nmos"]})
    dr.place(tap, pya.DTrans(xmin + 0.5, rail_n - TAP_H["nmos"] / 2))
    tap = dr.pcell("ntap1", {"w": "%gu" % round(L - 1.0, 3), "l": "%gu" % TAP_H["pmos"]})
    dr.place(tap, pya.DTrans(xmin + 0.5, rail_p - TAP_H["pmos"] / 2))
    dr.box("Metal1", xmin, rail_n - RAIL_H / 2, xmax, rail_n + RAIL_H / 2)
    dr.box("Metal1", xmin, rail_p - RAIL_H / 2, xmax, rail_p + RAIL_H / 2)
    ptop = y_p + wmax_row["pmos"]
    if inner_tap:
        y_tap = y_p - INNER_TAP_U - TAP_H["pmos"]
        tap = dr.pcell("ntap1", {"w": "%gu" % round(L - 1.0, 3), "l": "%gu" % TAP_H["pmos"]})
        dr.place(tap, pya.DTrans(xmin + 0.5, y_tap))
        for x1, x2 in ((xmin + 0.1, xmin + 0.7), (xmax - 0.7, xmax - 0.1)):
            dr.box("Metal1", x1, y_tap + TAP_H["pmos"] / 2, x2, rail_p)   # tie to the vdd rail
        well_bottom, psd_bottom = y_tap - 0.8, y_p - 0.6    # NW.e1: 0.62
    else:
        well_bottom, psd_bottom = y_p - 1.5, y_p - 1.0
    dr.box("NWell", xmin - 0.5, well_bottom, xmax + 0.5, rail_p + TAP_H["pmos"] / 2 + 1.0)
    dr.box("pSD", xmin + 0.5, psd_bottom, xmax - 0.5, ptop + 0.5)
    dr.box("ThickGateOx", xmin - 0.5, rail_n - TAP_H["nmos"] / 2 - 1.0,
           xmax + 0.5, rail_p + TAP_H["pmos"] / 2 + 1.0)

    # port labels: signal ports on their tracks, supplies on their rails
    for p in ports:
        if p in ("vdd", "vss"):
            y = rail_n if p == "vss" else rail_p
            x = xmin + 0.6
            dr.box("Metal1.pin", xmin, y - RAIL_H / 2, xmin + 1.2, y + RAIL_H / 2)
            for lay in ("Metal1.pin", "Metal1.text"):
                dr.top.shapes(dr.li[lay]).insert(pya.DText(p, pya.DTrans(x, y)))
        else:
            a, b = spans[p]
            y = track_y[p]
            dr.box("Metal3.pin", a, y - STUB / 2, min(b, a + 1.0), y + STUB / 2)
            for lay in ("Metal3.pin", "Metal3.text"):
                dr.top.shapes(dr.li[lay]).insert(pya.DText(p, pya.DTrans(a + 0.3, y)))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    dr.ly.write(OUT)
    bb = dr.top.dbbox()
    print("si_int2: %d devices, %d PCell units, %d tracks on %d lines, %.1f x %.1f um = %.0f um2 -> %s"
          % (len(devices), sum(len(p) for k in rows for p in rows[k]), len(spans), nlines,
             bb.width(), bb.height(), bb.width() * bb.height(), OUT))


build()
