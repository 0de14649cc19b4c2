#------------------------------------------------------------------------------
# si_int2_folded.py  Drawn core of the folded SI integrator I2
#------------------------------------------------------------------------------
# Run:  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/candidates/si_int2_folded.py [-rd out=build/candidates/gds/si_int2.gds]
#
# Devices, sizes and nets come from the schematic (cells/candidates/folded/si_int2.spice with
# its si_memcell instance); section 2 holds only where each device goes.
#
# Floorplan, bottom to top:
#   ptap row + Metal1 rail vss
#   bottom row     nmos, channel side at the top edge; devices on a held
#                  gate or folding node have their gate strap on the rail side
#   channel        one horizontal Metal3 track per net (two mirrored nets may
#                  share a track); bottom stubs rise on Metal4, top stubs fall
#                  on Metal2, and a via joins a stub to its own track only
#   top row        segments side by side, each on its own tie: the pmos core
#                  in the vdd well, pmos islands in wells tied to their
#                  source, nmos gate capacitors and diodes over a vss tie
#   tap bars       ntap1 or ptap1 with a Metal1 bar, one a segment
# Both rows are mirrored about x = 0: p-side devices left, n-side devices
# right, drawn as mirror images. The memories and the nmos copies that share
# their gates form one common-centroid, interdigitated group at the centre
# of the bottom row, with dummies at its ends.
#------------------------------------------------------------------------------
import math
import os
import re

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CELL = "si_int2"
SCHEMATIC = [os.path.join(ROOT, "cells", "candidates", "folded", "si_int2.spice"),
             os.path.join(ROOT, "cells", "candidates", "folded", "si_memcell.spice")]
try:
    OUT = out  # noqa: F821  (klayout -rd out=...)
except NameError:
    OUT = os.path.join(ROOT, "build", "candidates", "gds", CELL + ".gds")

#------------------------------------------------------------------------------
# 1. Schematic: flatten the top cell into devices {name: (kind, d, g, s, b, w, l, ng)}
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
                                          si_value(params["w"]), si_value(params["l"]),
                                          int(params.get("ng", 0)))
            else:
                sub = subckts[model]
                walk(model, prefix + inst[1:] + ".",
                     dict(zip(sub["ports"], nets)))
    ports = subckts[top]["ports"]
    walk(top, "", {p: p for p in ports})
    return devices, ports


#------------------------------------------------------------------------------
# 2. Placement tables
#------------------------------------------------------------------------------
# Names are the schematic's, flattened: "m.xmap" is XMAP inside XM.
# Each row: pairs run from the centre outwards as (p-side, n-side), centre is
# a list of unpaired devices or the common-centroid group, ends_left and
# ends_right hold devices with no mirror partner. outer_left and outer_right
# are segments beyond the row's own tie, from the inside outwards, each as
# (tie net, devices): a pmos segment gets a well of its own on that net.
RAILS = ("vdd", "vss")
WMAX = {"bottom": 3.2, "top": 4.0}    # finger width limit where the schematic sets none
# A device with its source on a rail sets a current by its gate voltage, and
# the kit's model gives a narrow finger a little more or less current a um.
# Such a device keeps the schematic's fingers (one where it gives no ng), so
# the ratios built of whole fingers hold. Cascodes, switches and gate
# capacitors are cut freely.

# Common-centroid group: the left half, outside to centre; the right half is
# its mirror, so every device has one unit at +x and one at -x. A device named
# k times gets 2k units of ng/(2k) fingers.
CC_LEFT = ["xfp", "m.xmap", "xtp", "m.xmbp", "xfp",
           "xfn", "m.xmbn", "xtn", "m.xman", "xfn"]
CC_DUMMY_FINGERS = 2               # dummy at each end (gate, drain, source on vss)

# The memory switches, dummies and reset switches of cell A, then those of
# cell B and its gate loads stand right beside the group, so the held-gate
# tracks end there. The replicas follow.
BOTTOM_ROW = {
    "tie": "vss",
    "centre": "cc",
    "pairs": [("m.xsap", "m.xsan"), ("m.xdap", "m.xdan"), ("m.xrap", "m.xran"),
              ("m.xqap", "m.xqan"), ("m.xsbp", "m.xsbn"), ("m.xdbp", "m.xdbn"),
              ("m.xrbp", "m.xrbn"), ("m.xqbp", "m.xqbn"), ("xlbp", "xlbn"),
              ("m.xrpp", "m.xrpn"), ("m.xcap", "m.xcan"), ("m.xcbp", "m.xcbn"),
              ("xtcp", "xtcn"), ("xfcp", "xfcn"), ("m.xrcp", "m.xrcn"),
              ("m.xfqp", "m.xfqn"), ("m.xfkp", "m.xfkn"),
              ("xsip", "xsin"), ("xsdp", "xsdn")],
    "ends_left": ["m.xcrc", "xnc2", "xnc1", "xnt2", "xnt1"],
    "ends_right": ["xrin"],
    "outer_left": [],
    "outer_right": [],
}
TOP_ROW = {
    "tie": "vdd",
    "centre": ["m.xcm", "m.xcd", "m.xcz", "xpb", "xpr", "xpc", "xpt", "xpq", "xrip"],
    "pairs": [("m.xsapp", "m.xsanp"), ("m.xdapp", "m.xdanp"),
              ("m.xsbpp", "m.xsbnp"), ("m.xdbpp", "m.xdbnp"),
              ("xsipp", "xsinp"), ("xsdpp", "xsdnp"), ("m.xfcp", "m.xfcn"),
              ("m.xfsp", "m.xfsn"), ("xtjp", "xtjn"), ("xfjp", "xfjn")],
    "ends_left": ["m.xcc"],
    "ends_right": ["xpd"],
    "outer_left": [("xp", ["m.xfgp"]), ("vrefc", ["xprc"]),
                   ("vss", ["m.xcr", "xnr", "xbr", "xbq"])],
    "outer_right": [("xn", ["m.xfgn"]), ("dump", ["xgd"]),
                    ("vss", ["xnd", "xnq", "xbg", "xbn"])],
}
# A net that a differential pair mirrors: the track of its partner is shared.
PARTNER_SUFFIX = ("p", "n")
# Channel order, bottom to top:
#  - folding nodes and held memory gates, each on its own line between two
#    vss shield lines, so no track runs beside them;
#  - the other analog nets, packed;
#  - a vss barrier line;
#  - the clocks, packed, so that no clock runs beside an analog net.
SHIELDED = ["m.fp", "m.fn", "gap", "gan", "gbp", "gbn"]
CLOCKS = ["ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb", "rst", "rstb"]
SHIELD_NET = "vss"
# A clock via beside a held-gate strip gets a vss guard stub between it and
# that strip, from its row to the shield lines. Its far side is left open, as
# on the telescopic cell's drawing, where the coupling to the next switch's
# strip made up for the dummy charge that the extracted fringe takes away
# (Drawn core of si_int2, section 8).
GUARD_SPLIT = 0.5    # guard between the via and the strip, fraction of the gap
# A bottom-row device whose gate is a shielded net gets its gate strap and via
# on the rail side, because a strap on the channel side runs under the via
# stacks of its own drain strips (about 0.2 fF each). Its held-gate track is
# drawn at the minimum width to keep its capacitance to the shields low.
HELD = ["gap", "gan", "gbp", "gbn"]
HELD_TRACK = 0.20
# A top-row switch would run the stubs of its held-gate and folding-node
# strips side by side across the whole channel. Its held-gate strip gets no
# stub and is joined in Metal1 over the tie side to the next dummy's strip.
JUMPER_RISE = 0.60   # jumper beyond the far Activ edge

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
SVIA_OUT = 0.45      # the same outside it, beside a held gate with its strap on the rail side
SIDE = 0.75          # room for the gate via beside a device
GAP = 1.0            # Activ-free gap between devices
STUB = 0.30          # stub and track width
STUB_MIN = 0.50      # shortest stub, 0.15 um2 at STUB wide
PAD = (0.30, 0.60)   # inner via landing pad, 0.18 um2 (minimum metal area 0.144)
TRACK_PITCH = 0.60
TRACK_CLEAR = 1.15   # first track centre from the bottom row edge (M3.b to gate via pads)
TOP_CLEAR = 0.45     # last track centre from the top row edge, which has no Metal3
HELD_PITCH = 0.84    # shielded track to its neighbours
LU_MAX = 20.0        # LU.a, LU.b: any source or drain at most this far from a tie
SEG_GAP = 4.0        # between top-row segments: 1 um well margin each side, NW.b1 1.8 um
BAR_MARGIN = (1.5, 0.5)   # tap bar beyond a segment, left (connector side) and right
TRACK_SPACE = 0.60   # end-to-end distance of two tracks on one line
RAIL_GAP = 1.0       # tallest device to the tap's Activ
TAP_H = {"ptap1": 0.6, "ntap1": 1.0}   # ntap1 at 1 um for NBL.a
RAIL_H = 1.2
EDGE = 3.0           # rail and well margin beyond the outermost device
WELL_TOP = 0.70      # NWell and ThickGateOx beyond the top taps (NW.e1: 0.62)
LAYER_STUB = {"bottom": "Metal4", "top": "Metal2"}
LAYER_TRACK = "Metal3"

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "NWell": (31, 0), "pSD": (14, 0),
          "ThickGateOx": (44, 0), "Metal1.pin": (8, 2), "Metal3.pin": (30, 2),
          "Metal1.text": (8, 25), "Metal3.text": (30, 25)}


#------------------------------------------------------------------------------
# 4. Units: one PCell instance each
#------------------------------------------------------------------------------
class Unit:
    """One PCell instance: a device or a part of one, with its nets and the
    tie net of the segment it stands in."""

    def __init__(self, name, kind, d, g, s, w, l, ng, rail, mirror=False):
        self.name, self.kind, self.rail = name, kind, rail
        self.d, self.g, self.s = d, g, s
        self.w, self.l, self.ng, self.mirror = w, l, ng, mirror
        self.pitch = l + CPITCH
        self.wact = 2 * STRIP0 + ng * self.pitch
        self.wf = w / ng

    def gate_place(self):
        """Side and distance of the gate via. It goes beside an outer strip on
        the tie, which has no stub, so the gate stub runs beside no signal;
        else beside one that is not a shielded net (a held gate keeps its
        switch's clock away); else beside the last strip, further out when
        that strip is a shielded net. A mirrored unit is drawn the other way
        round. Returns (left, distance from the Activ edge)."""
        first, last = self.strip_nets()[0], self.strip_nets()[-1]
        if first == self.rail and last != self.rail:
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
        return self.wact + self.gate_place()[1] + SIDE - GVIA_DX

    def strip_nets(self):
        return [self.s if i % 2 == 0 else self.d for i in range(self.ng + 1)]


def fingers(w, wmax):
    """Fewest gates with a finger no wider than wmax and on the 10 nm grid."""
    ng = max(1, math.ceil(w / wmax - 1e-9))
    while abs(round(w / ng, 2) * ng - w) > 1e-6 and ng < 64:
        ng += 1
    return ng


def units_of(devices, name, wmax, rail, mirror=False, parts=1):
    kind, d, g, s, b, w, l, ng = devices[name]
    if ng:
        assert ng % parts == 0, "%s: %d fingers in %d parts" % (name, ng, parts)
        ng //= parts
    elif s != d and (s in RAILS or d in RAILS):
        ng = 1
    else:
        ng = fingers(w / parts, wmax)
    return [Unit(name, kind, d, g, s, w / parts, l, ng, rail, mirror) for _ in range(parts)]


def row_units(devices, row, wmax):
    """Left-to-right units of one row, mirrored about the centre, as
    (left, centre, right, outer segments left, outer segments right)."""
    tie = row["tie"]
    left, right = [], []
    if row["centre"] == "cc":
        count = {n: CC_LEFT.count(n) for n in CC_LEFT}
        half = []
        for n in CC_LEFT:
            half += units_of(devices, n, wmax, tie, parts=2 * count[n])[:1]
        ref = half[0]
        dummy = Unit("dummy", ref.kind, tie, tie, tie, ref.wf * CC_DUMMY_FINGERS, ref.l,
                     CC_DUMMY_FINGERS, tie)
        centre_l = [dummy] + half
        centre_r = [Unit(u.name, u.kind, u.d, u.g, u.s, u.w, u.l, u.ng, tie, True)
                    for u in reversed(centre_l)]
        centre = centre_l + centre_r
    else:
        centre = []
        for n in row["centre"]:
            centre += units_of(devices, n, wmax, tie)
    for p, n in row["pairs"]:
        left = units_of(devices, p, wmax, tie) + left
        right += units_of(devices, n, wmax, tie, mirror=True)
    for n in reversed(row["ends_left"]):
        left = units_of(devices, n, wmax, tie) + left
    for n in row["ends_right"]:
        right += units_of(devices, n, wmax, tie, mirror=True)
    outer = []
    for key, mirror in (("outer_left", False), ("outer_right", True)):
        segments = []
        for net, names in row[key]:
            units = []
            for n in names:
                units += units_of(devices, n, wmax, net, mirror=mirror)
            segments.append((net, units if mirror else units[::-1]))
        outer.append(segments)
    return left, centre, right, outer[0], outer[1]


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
        self.stubs = {}        # net -> list of (x, row, from_y)
        self.guards = []       # (x, row) of vss guard stubs beside clock vias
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
        """side = +1: channel above (bottom row); -1: channel below (top row).
        Returns the x after the last unit and its gap."""
        rowkey = "bottom" if side > 0 else "top"
        x = x_start
        jumped = self.jumped(units) if side < 0 else {}
        held = []                                    # (unit, x, far edge, net)
        for k, u in enumerate(units):
            gleft, gdx = u.gate_place()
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
            stub_layer = LAYER_STUB[rowkey]
            # strips: the tie net goes straight to the bar, others to the channel
            for i, net in enumerate(u.strip_nets()):
                xs = (x0 + u.wact - STRIP0 - i * u.pitch) if u.mirror else (x0 + STRIP0 + i * u.pitch)
                far = y_edge - side * u.wf
                self.xext.append(xs)
                if net in HELD:
                    held.append((k, xs, far, net))
                if jumped.get(k) == net:
                    continue
                if net == u.rail:
                    self.box("Metal1", xs - 0.08, far, xs + 0.08, rail_y)
                elif side > 0 and u.g in HELD:
                    yv = y_edge + SVIA_OUT
                    self.box("Metal1", xs - 0.08, y_edge - 0.1, xs + 0.08, yv)
                    self.via("Metal1", stub_layer, xs, yv)
                    self.stubs.setdefault(net, []).append((xs, rowkey, yv))
                else:
                    yv = y_edge - side * SVIA_V
                    self.via("Metal1", stub_layer, xs, yv)
                    self.stubs.setdefault(net, []).append((xs, rowkey, yv))
            # gate strap and gate via
            if gleft:
                xg = x0 - gdx
                xp1, xp2 = xg - 0.15, x0 + u.wact - POLY0
            else:
                xg = x0 + u.wact + gdx
                xp1, xp2 = x0 + POLY0, xg + 0.15
            y_strap = y_edge
            if side > 0 and u.g in SHIELDED:
                y_strap, side_strap = y_edge - u.wf, -1
            else:
                side_strap = side
            self.box("GatPoly", xp1, y_strap + side_strap * STRAP[0],
                     xp2, y_strap + side_strap * STRAP[1])
            yg = y_strap + side_strap * GVIA_U
            assert side_strap == side or yg - PAD[1] / 2 - 0.2 > rail_y + RAIL_H / 2, u.name
            self.xext.append(xg)
            self.via("GatPoly", stub_layer, xg, yg)
            self.stubs.setdefault(u.g, []).append((xg, rowkey, yg))

            # guard of a clock via beside a held-gate strip
            near = u.strip_nets()[0 if gleft != u.mirror else -1]
            if u.g in CLOCKS and near in SHIELDED:
                strip = xg + (1 if gleft else -1) * (gdx + STRIP0)
                self.guards.append((xg + GUARD_SPLIT * (strip - xg), rowkey))
            x = x0 + u.wact + (0 if gleft else room) + GAP

        # Metal1 jumper over the tie side from a skipped strip to the nearest
        # strip of the same net in another unit
        for k, net in jumped.items():
            x1, far1 = [(xs, far) for j, xs, far, n in held if j == k and n == net][0]
            x2, far2 = min([(xs, far) for j, xs, far, n in held if j != k and n == net],
                           key=lambda h: abs(h[0] - x1))
            yj = y_edge - side * (max(abs(far1 - y_edge), abs(far2 - y_edge)) + JUMPER_RISE)
            self.box("Metal1", x1 - 0.08, far1, x1 + 0.08, yj)
            self.box("Metal1", x2 - 0.08, far2, x2 + 0.08, yj)
            self.box("Metal1", min(x1, x2) - 0.08, yj - 0.1, max(x1, x2) + 0.08, yj + 0.1)
        return x

    @staticmethod
    def jumped(units):
        """Top-row units whose held-gate strip stands beside a folding-node
        strip, as {unit index: net}, where another unit has that net too."""
        out = {}
        for k, u in enumerate(units):
            nets = u.strip_nets()
            for net in HELD:
                if net in nets and set(nets) & (set(SHIELDED) - set(HELD)) and any(
                        net in v.strip_nets() for j, v in enumerate(units) if j != k):
                    out[k] = net
        return out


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


def place_row(row):
    """Segments of a row as (tie net, kind, x0, x1, [(units, x_start)]),
    the core first; the core's centre part is centred on x = 0."""
    left, centre, right, outer_left, outer_right = row
    xc = -width_of(centre) / 2.0
    xl, xr = xc - GAP - width_of(left), xc + width_of(centre) + GAP
    core = left + centre + right
    segments = [(core[0].rail, core[0].kind, xl, xr + width_of(right),
                 [(left, xl), (centre, xc), (right, xr)])]
    x = xl
    for net, units in outer_left:
        x1 = x - SEG_GAP
        x = x1 - width_of(units)
        segments.append((net, units[0].kind, x, x1, [(units, x)]))
    x = segments[0][3]
    for net, units in outer_right:
        x0 = x + SEG_GAP
        x = x0 + width_of(units)
        segments.append((net, units[0].kind, x0, x, [(units, x0)]))
    return segments


def build():
    devices, ports = flatten(read_subckts(SCHEMATIC), CELL)
    rows = {"bottom": row_units(devices, BOTTOM_ROW, WMAX["bottom"]),
            "top": row_units(devices, TOP_ROW, WMAX["top"])}
    segments = {k: place_row(rows[k]) for k in rows}
    units = {k: [u for seg in segments[k] for part, _ in seg[4] for u in part] for k in rows}
    for seg in segments["bottom"] + segments["top"]:
        kinds = {u.kind for part, _ in seg[4] for u in part}
        assert len(kinds) == 1, "segment on %s mixes %s" % (seg[0], sorted(kinds))
        assert seg[1] == "pmos" or seg[0] == "vss", "nmos segment tied to %s" % seg[0]
    for u in units["bottom"] + units["top"]:
        if u.name != "dummy":
            assert devices[u.name][4] == u.rail, "%s: bulk %s, tie %s" % (
                u.name, devices[u.name][4], u.rail)
    placed = [u.name for k in rows for u in units[k] if u.name != "dummy"]
    missing = set(devices) - set(placed)
    assert not missing, "devices with no place in the tables: %s" % sorted(missing)
    wmax_row = {k: max(u.wf for u in units[k]) for k in rows}
    assert max(wmax_row.values()) + RAIL_GAP < LU_MAX

    dr = Drawer()

    # bottom row, with its channel edge at y = 0
    y_n = 0.0
    rail_n = y_n - wmax_row["bottom"] - RAIL_GAP - TAP_H["ptap1"] / 2
    for seg in segments["bottom"]:
        for part, x0 in seg[4]:
            dr.row(part, x0, y_n, +1, rail_n)
    bottom_stubs = {k: list(v) for k, v in dr.stubs.items()}
    bottom_guards = list(dr.guards)

    # the top row's place hangs on the channel's height, which hangs on its
    # stubs: draw it once in a scratch cell to learn where they fall
    scratch = Drawer(share=dr)
    for seg in segments["top"]:
        for part, x0 in seg[4]:
            scratch.row(part, x0, 0.0, -1, 0.0)
    top_stubs = scratch.stubs
    dr.ly.delete_cell(scratch.top.cell_index())

    # x extent and connectors: the bottom rail joins the vss lines at the
    # left edge, every top bar but the vdd core's joins its own track, and a
    # vss bar the barrier line
    all_x = dr.xext + scratch.xext
    xmin, xmax = min(all_x) - EDGE, max(all_x) + EDGE
    bars = [(net, kind, x0 - BAR_MARGIN[0], x1 + BAR_MARGIN[1])
            for net, kind, x0, x1, _ in segments["top"]]
    xmin = min([xmin] + [b[2] - 1.0 for b in bars])
    xmax = max([xmax] + [b[3] + 1.0 for b in bars])
    conn_vss = xmin + 1.0
    barrier = "%s#barrier" % SHIELD_NET
    top_conn = [(barrier if net == SHIELD_NET else net, a + 0.5, a, b) for net, kind, a, b in bars
                if net != TOP_ROW["tie"] or net in bottom_stubs or net in top_stubs]

    # tracks; a vss gate in the bottom row (the group's dummies) lands on the
    # first shield line
    first_shield = "%s#shield0" % SHIELD_NET
    if SHIELD_NET in bottom_stubs:
        bottom_stubs[first_shield] = bottom_stubs.pop(SHIELD_NET)
    nets = (set(bottom_stubs) | set(top_stubs) | {c[0] for c in top_conn}) - {barrier, first_shield}
    spans = {}
    for net in nets:
        xs = [x for st in (bottom_stubs, top_stubs) for x, _, _ in st.get(net, [])]
        xs += [c[1] for c in top_conn if c[0] == net]
        if net == SHIELD_NET:
            xs.append(conn_vss)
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
        spans[name] = (conn_vss - STUB / 2, max(b for a, b in near) + 1.0)
        if name in bottom_stubs:
            spans[name] = (spans[name][0], max([spans[name][1]] +
                                               [x + STUB for x, _, _ in bottom_stubs[name]]))
        shields.append(name)
    clocks = {n for n in CLOCKS if n in spans}
    spans[barrier] = (conn_vss - STUB / 2, max([spans[n][1] + 1.0 for n in clocks] +
                                               [c[1] + STUB / 2 for c in top_conn if c[0] == barrier]))
    shields.append(barrier)
    guarded = [x for pair in zip(shields, shielded + [None]) for x in pair if x and x != barrier]
    others = set(spans) - set(guarded) - clocks - {barrier}
    assign, nlines = pack_tracks(spans, [guarded, others, [barrier], clocks])
    held_lines = {assign[n] for n in SHIELDED if n in assign}
    line_y = [y_n + TRACK_CLEAR]
    for i in range(1, nlines):
        step = HELD_PITCH if {i - 1, i} & held_lines else TRACK_PITCH
        line_y.append(line_y[-1] + step)
    track_y = {n: line_y[i] for n, i in assign.items()}
    y_p = line_y[-1] + TOP_CLEAR
    ptop = y_p + wmax_row["top"]
    rail_p = ptop + RAIL_GAP + TAP_H["ntap1"] / 2

    # top row for real
    dr.stubs, dr.guards = {}, []
    for seg in segments["top"]:
        for part, x0 in seg[4]:
            dr.row(part, x0, y_p, -1, rail_p)
    stubs = dict(bottom_stubs)
    for k, v in dr.stubs.items():
        stubs.setdefault(k, []).extend(v)
    top_guards = list(dr.guards)

    # stubs, vias and tracks
    for net, lst in stubs.items():
        yt = track_y[net]
        for x, rowkey, y0 in lst:
            # a stub shorter than STUB_MIN leaves pad slivers under M2.d
            grow = max(0.0, (STUB_MIN - abs(yt - y0)) / 2)
            ya, yb = min(y0, yt) - grow, max(y0, yt) + grow
            dr.box(LAYER_STUB[rowkey], x - STUB / 2, ya, x + STUB / 2, yb)
            if rowkey == "bottom":
                dr.via("Metal3", "Metal4", x, yt)
            else:
                dr.via("Metal2", "Metal3", x, yt)
    for net, (a, b) in spans.items():
        yt = track_y[net]
        narrow = net in SHIELDED or net.startswith(SHIELD_NET + "#shield")
        half = (HELD_TRACK if narrow else STUB) / 2
        dr.box(LAYER_TRACK, a, yt - half, b, yt + half)

    # vss connector from the bottom rail to every vss line
    vss_lines = [n for n in track_y if n == SHIELD_NET or n.startswith(SHIELD_NET + "#")]
    dr.via("Metal1", "Metal4", conn_vss, rail_n)
    dr.box("Metal4", conn_vss - STUB / 2, rail_n, conn_vss + STUB / 2,
           max(track_y[n] for n in vss_lines))
    for name in vss_lines:
        dr.via("Metal3", "Metal4", conn_vss, track_y[name])

    # top bar connectors down to their tracks
    for net, x, a, b in top_conn:
        dr.via("Metal1", "Metal2", x, rail_p)
        dr.box("Metal2", x - STUB / 2, track_y[net], x + STUB / 2, rail_p)
        dr.via("Metal2", "Metal3", x, track_y[net])

    # guard stubs from their row to the shield lines, joined to every shield
    # line they cross
    lines = [track_y[n] for n in shields if n != barrier]
    for x, rowkey in bottom_guards + top_guards:
        if rowkey == "bottom":
            y0, y1 = -PAD[1], max(lines)
        else:
            y0, y1 = min(lines), y_p + PAD[1]
        dr.box(LAYER_STUB[rowkey], x - STUB / 2, y0, x + STUB / 2, y1)
        joined = 0
        for name in shields:
            a, b = spans[name]
            if name != barrier and a < x < b:
                via = ("Metal3", "Metal4") if rowkey == "bottom" else ("Metal2", "Metal3")
                dr.via(via[0], via[1], x, track_y[name])
                joined += 1
        assert joined, "guard at x = %.2f joins no shield line" % x

    # taps, rails, bars, wells and implants
    L = xmax - xmin
    tap = dr.pcell("ptap1", {"w": "%gu" % round(L - 1.0, 3), "l": "%gu" % TAP_H["ptap1"]})
    dr.place(tap, pya.DTrans(xmin + 0.5, rail_n - TAP_H["ptap1"] / 2))
    dr.box("Metal1", xmin, rail_n - RAIL_H / 2, xmax, rail_n + RAIL_H / 2)
    for (net, kind, x0, x1, _), (_, _, a, b) in zip(segments["top"], bars):
        name = "ntap1" if kind == "pmos" else "ptap1"
        tap = dr.pcell(name, {"w": "%gu" % round(x1 - x0, 3), "l": "%gu" % TAP_H[name]})
        dr.place(tap, pya.DTrans(x0, rail_p - TAP_H[name] / 2))
        dr.box("Metal1", a, rail_p - RAIL_H / 2, b, rail_p + RAIL_H / 2)
        if kind == "pmos":
            dr.box("NWell", x0 - 1.0, y_p - 1.5, x1 + 1.0, rail_p + TAP_H[name] / 2 + WELL_TOP)
            dr.box("pSD", x0 - 0.5, y_p - 1.0, x1 + 0.5, ptop + 0.5)
    dr.box("ThickGateOx", xmin, rail_n - RAIL_H / 2, xmax, rail_p + TAP_H["ntap1"] / 2 + WELL_TOP)

    # port labels: signal ports on their tracks, supplies on their rails
    vdd_bar = [b for b in bars if b[0] == "vdd"][0]
    for p in ports:
        if p in ("vdd", "vss"):
            x0, y = (xmin, rail_n) if p == "vss" else (vdd_bar[2], rail_p)
            dr.box("Metal1.pin", x0, y - RAIL_H / 2, x0 + 1.2, y + RAIL_H / 2)
            for lay in ("Metal1.pin", "Metal1.text"):
                dr.top.shapes(dr.li[lay]).insert(pya.DText(p, pya.DTrans(x0 + 0.6, y)))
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
          % (len(devices), sum(len(units[k]) for k in rows), len(spans), nlines,
             bb.width(), bb.height(), bb.width() * bb.height(), OUT))


build()
