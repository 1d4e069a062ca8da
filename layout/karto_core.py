# ------------------------------------------------------------------------------
# karto_core.py    drawn KARTO core from SG13_dev PCells
# ------------------------------------------------------------------------------

import os
import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes (w um, l um, ng; rhigh: w um, l um, bends; cmim: w um, l um)
# ------------------------------------------------------------------------------

SIZES = {
    "unit.xm0":  (32.0, 4.0, 8),
    "unit.xm1":  (6.4,  1.0, 2),
    "unit.xm2":  (6.4,  1.0, 2),
    "unit.xm3":  (48.0, 3.0, 12),
    "unit.xm4":  (48.0, 3.0, 12),
    "unit.xm5":  (32.0, 0.5, 8),
    "unit.xm6":  (32.0, 0.5, 8),
    "unit.xm7":  (16.0, 2.0, 4),
    "unit.xm8":  (16.0, 2.0, 4),
    "unit.xm9":  (24.0, 6.0, 6),
    "unit.xm10": (24.0, 6.0, 6),
    "unit.xm11": (1.5,  3.0, 1),
    "unit.xm12": (1.5,  3.0, 1),
    "pdsw.xi1n": (0.5,  0.13, 1),
    "pdsw.xi1p": (1.0,  0.13, 1),
    "pdsw.xi2n": (0.5,  0.13, 1),
    "pdsw.xi2p": (1.0,  0.13, 1),
    "pdsw.xtn0": (1.0,  0.5, 1),
    "pdsw.xtn1": (1.0,  0.5, 1),
    "pdsw.xtn2": (1.0,  0.5, 1),
    "pdsw.xtn3": (1.0,  0.5, 1),
    "pdsw.xtn4": (1.0,  0.5, 1),
    "pdsw.xtn5": (2.0,  0.5, 2),
    "pdsw.xtp0": (2.0,  0.5, 1),
    "pdsw.xtp1": (2.0,  0.5, 1),
    "pdsw.xtp2": (2.0,  0.5, 1),
    "pdsw.xtp3": (2.0,  0.5, 1),
    "pdsw.xtp4": (2.0,  0.5, 1),
    "pdsw.xtp5": (4.0,  0.5, 2),
    "pdsw.xpd0": (0.5,  0.5, 1),
    "pdsw.xpd1": (0.5,  0.5, 1),
    "pdsw.xpd4": (0.5,  0.5, 1),
    "pdsw.xpd5": (0.5,  0.5, 1),
    "pdsw.xpu2": (0.5,  0.5, 1),
    "pdsw.xpu3": (0.5,  0.5, 1),
    "pdsw.xsn":  (1.5,  3.0, 1),
    "pdsw.xsk":  (1.5,  2.0, 1),
    "pdsw.xsp":  (2.0,  2.0, 1),
    "pdsw.xsc":  (2.0,  2.0, 1),
    "pdsw.xsd":  (1.5,  3.0, 1),
    "cmfb.xp1":  (8.0,  1.0, 2),
    "cmfb.xp2":  (8.0,  1.0, 2),
    "cmfb.xp3":  (8.0,  1.0, 2),
    "cmfb.xp4":  (8.0,  1.0, 2),
    "cmfb.xtp1": (3.0,  4.0, 3),
    "cmfb.xtp2": (3.0,  4.0, 3),
    "cmfb.xtp3": (3.0,  4.0, 3),
    "cmfb.xtp4": (3.0,  4.0, 3),
    "cmfb.xlp1": (6.0,  2.0, 3),
    "cmfb.xlp2": (6.0,  2.0, 3),
    "cmfb.xlp3": (6.0,  2.0, 3),
    "cmfb.xlp4": (6.0,  2.0, 3),
    "cmfb.xdr":  (3.0,  2.0, 1),
    "cmfb.xmr":  (3.0,  2.0, 1),
    "cmfb.xq1":  (16.0, 2.0, 4),
    "cmfb.xq2":  (16.0, 2.0, 4),
    "cmfb.xq3":  (16.0, 2.0, 4),
    "cmfb.xq4":  (16.0, 2.0, 4),
    "cmfb.xtq1": (4.0,  12.0, 4),
    "cmfb.xtq2": (4.0,  12.0, 4),
    "cmfb.xtq3": (4.0,  12.0, 4),
    "cmfb.xtq4": (4.0,  12.0, 4),
    "cmfb.xcs":  (16.0, 2.0, 4),
    "cmfb.xcr":  (16.0, 2.0, 4),
    "cmfb.xvf":  (2.0,  1.0, 2),
    "cmfb.xlq1": (8.0,  8.0, 2),
    "cmfb.xlq2": (8.0,  8.0, 2),
    "cmfb.xfl":  (16.0, 1.0, 4),
    "cmfb.xsl":  (2.0,  4.0, 2),
    "cmfb.xrl":  (2.0,  8.0, 1),
    "cmfb.xrf":  (8.0,  1.0, 2),
    "cmfb.xrs":  (1.0,  4.0, 1),
    "cmfb.xrt":  (2.0,  12.0, 2),
    "cmfb.xi1":  (4.0,  1.0, 1),
    "cmfb.xi2":  (4.0,  1.0, 1),
    "cmfb.xti1": (2.0,  4.0, 2),
    "cmfb.xti2": (2.0,  4.0, 2),
    "cmfb.xdi":  (8.0,  2.0, 2),
    "cmfb.xpi":  (8.0,  2.0, 2),
    "cmfb.xsi":  (2.0,  4.0, 2),
    "cmfb.xwu":  (0.5,  4.0, 1),
    "cmfb.xsn":  (1.5,  3.0, 1),
    "cmfb.xsk":  (1.5,  2.0, 1),
    "cmfb.xsp":  (2.0,  2.0, 1),
    "cmfb.xsc":  (2.0,  2.0, 1),
    "cmfb.xsd":  (1.5,  3.0, 1),
    "cmfb.xrp1": (0.5,  26.0, 1),
    "cmfb.xrp2": (0.5,  26.0, 1),
    "cmfb.xrq1": (0.5,  30.0, 1),
    "cmfb.xrq2": (0.5,  30.0, 1),
    "cmfb.xrv":  (0.5,  100.0, 3),
    "cmfb.xri":  (0.5,  32.0, 0),
    "cmfb.xcq":  (26.0, 26.0),
    "cmfb.xci":  (62.0, 62.0),
    "cmfb.xrc":  (14.0, 14.0),
}

# The folding sources and the fixed sinks stand ABBA in three rows each, a
# common centroid in both directions within the unit width. Rows that share a
# track zone face each other with the same nets strip for strip.
SOURCE_ROWS = 3
SINK_ROWS   = 3

GDS = "build/karto_core.gds"

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "m4pin": (50, 2), "m4text": (50, 25),
    "v4": (66, 0), "m5": (67, 0), "m5pin": (67, 2), "m5text": (67, 25),
    "m3pin": (30, 2), "m3text": (30, 25), "tv1": (125, 0), "tm1": (126, 0),
    "m1pin": (8, 2), "m1text": (8, 25),
}

WIRE   = 0.26    # M1 strip extensions, M2 tracks, M3 columns
TRACK  = 0.5     # M2 track pitch
BUS    = 0.4     # M4 bus width
VIA    = 0.19
PAD    = 0.4     # M2 pad of a gate via stack, 0.16 um2 for the M2 area rule
BAR_IN = 0.18    # gate poly beyond the active edge
BAR_H  = 0.36    # gate poly bar height
GAP    = 0.6     # active to active in a row

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def dbox(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(dbox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, name, x, y, layer_name="m4"):
    cell.shapes(layer[layer_name + "text"]).insert(db.DText(name, db.DTrans(x, y)))
    square(cell, layer_name + "pin", x, y, 0.2)


def pcell(kind, params):
    return ly.create_cell(kind, "SG13_dev", params)


def um(value):
    return "%gu" % value

# ------------------------------------------------------------------------------
# Devices and rows
# ------------------------------------------------------------------------------


class Device:
    def __init__(self, kind, w, l, ng, s, d, g, dummy=False):
        finger = w / ng
        # the PCell draws no contacts on such a finger
        assert finger >= 0.3 or abs(finger * 100 - round(finger * 100)) < 1e-6, (kind, w, ng)
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.nets = (s, d, g)
        self.dummy = dummy
        self.before = 0.0

    def strip_net(self, index):
        return self.nets[1] if index % 2 else self.nets[0]


def part(key, parts, s, d, g):
    w, l, ng = SIZES[key]
    kind = "pmos" if key in PMOS else "nmos"
    if ng % parts == 0:
        return Device(kind, w / parts, l, ng // parts, s, d, g)
    return Device(kind, w / parts, l, 1, s, d, g)


# Gate, source and drain all go to the rail, so lvs drops the dummy.
def dummy_like(device, net):
    return Device(device.kind, device.w / device.ng, device.l, 1, net, net, net, dummy=True)


# Short dummies close rows whose own finger length would not fit the width.
def short_dummy(kind, w, l, net):
    return Device(kind, w, l, 1, net, net, net, dummy=True)


PMOS = {"unit.xm3", "unit.xm4", "unit.xm5", "unit.xm6", "pdsw.xi1p", "pdsw.xi2p", "pdsw.xpu2", "pdsw.xpu3",
        "pdsw.xsp", "pdsw.xsc"} | {"pdsw.xtp%d" % k for k in range(6)} | \
       {"cmfb.x" + name for name in ("lp1", "lp2", "lp3", "lp4", "vf", "lq1", "lq2", "rl", "di", "pi", "sp", "sc")}


def active_width(device):
    return device.ng * (device.l + 0.38) + 0.3


def row_width(devices):
    return sum(active_width(d) + d.before for d in devices) + GAP * (len(devices) - 1)


# one cell of rows, M2 tracks, M3 columns and M4 buses
class Block:
    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.tracks = {}       # (zone, net) -> [y, xmin, xmax]
        self.bars = []         # (net, x1, x2, y)
        self.columns = []      # (net, x)
        self.buses = {}        # net -> (y, x1, x2)
        self.taps = []         # (net, x1, x2, y1, y2) of tap metal
        self.extra = []        # (net, x, y, landing) ends that a column must reach
        self.extents = {}      # (zone, net) -> (x1, x2) of the drawn track
        self.local = False     # columns join only the tracks they stand over
        self.joins = set()     # (zone, net, x) of a column set beside its track

    # one row of devices, strips toward `side` (+1 up, -1 down)
    def row(self, x0, y0, side, devices, zone, track_nets, tap=None):
        cell = self.cell
        x = x0
        fw_max = max(d.w / d.ng for d in devices)
        placed = []
        for device in devices:
            x += device.before
            fw = device.w / device.ng
            sub = pcell(device.kind, {"w": um(device.w), "l": um(device.l), "ng": device.ng})
            y = y0 if side > 0 else y0 + fw_max - fw
            cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(x, y)))
            strips = sorted({round((s.bbox().left + s.bbox().right) / 2000, 3)
                             for s in sub.shapes(layer["m1"]).each()})
            gates = sorted({(s.bbox().left / 1000, s.bbox().right / 1000)
                            for s in sub.shapes(layer["poly"]).each()})
            placed.append((device, x, y, fw, [x + s for s in strips], [(x + a, x + b) for a, b in gates]))
            x += sub.dbbox_per_layer(layer["activ"]).width() + GAP

        # zone tracks beyond the strip ends
        edge = y0 + fw_max if side > 0 else y0
        track_y = {}
        for k, lane in enumerate(track_nets):
            for net in (lane if isinstance(lane, tuple) else (lane,) if lane else ()):
                if (zone, net) in self.tracks:
                    track_y[net] = self.tracks[(zone, net)][0]
                else:
                    track_y[net] = edge + side * (0.45 + TRACK * k)
                    self.tracks[(zone, net)] = [track_y[net], None, None]

        # strips to tracks or to the tap
        merge = False
        for device, x, y, fw, strips, gates in placed:
            top, bottom = y + fw, y
            for index, sx in enumerate(strips):
                net = device.strip_net(index)
                start = top if side > 0 else bottom
                if tap and net == tap[0]:
                    end = tap[1]
                else:
                    end = track_y[net] + side * 0.15
                    self.via1(zone, net, sx)
                rect(self.cell, "m1", sx - WIRE / 2, start - side * 0.1, sx + WIRE / 2, end)

            # gate bar on the far side
            g1 = min(a for a, b in gates)
            g2 = max(b for a, b in gates)
            centres = [(a + b) / 2 for a, b in gates]
            g1, g2 = min(g1, centres[0] - 0.15), max(g2, centres[-1] + 0.15)
            if side > 0:
                by1, by2 = bottom - BAR_IN - BAR_H, bottom - BAR_IN + 0.01
            else:
                by1, by2 = top + BAR_IN - 0.01, top + BAR_IN + BAR_H
            rect(cell, "poly", g1, by1, g2, by2)
            cy = (by1 + by2) / 2 - side * 0.005
            for c in centres:
                square(cell, "cont", c, cy, 0.16)
            rect(cell, "m1", g1 - 0.05, cy - 0.13, g2 + 0.05, cy + 0.13)
            last = self.bars[-1] if merge and not device.dummy else None
            merge = not device.dummy
            if last and last[0] == device.nets[2] and abs(last[3] - cy) < 0.001:
                rect(cell, "poly", last[2] - 0.1, by1, g1 + 0.1, by2)
                rect(cell, "m1", last[2] - 0.1, cy - 0.13, g1 + 0.1, cy + 0.13)
                self.bars[-1] = (last[0], last[1], g2 + 0.05, cy)
                continue
            if device.dummy:
                sx = strips[0]
                near = bottom if side > 0 else top
                rect(cell, "m1", sx - 0.08, near + side * 0.1, sx + 0.08, cy)
                rect(cell, "m1", sx - 0.08, cy - 0.13, g2 + 0.05, cy + 0.13)
            else:
                self.bars.append((device.nets[2], g1 - 0.05, g2 + 0.05, cy))
        return [(d, x, x + active_width(d), strips) for d, x, y, fw, strips, gates in placed]

    def via1(self, zone, net, x):
        track = self.tracks[(zone, net)]
        y = track[0]
        square(self.cell, "v1", x, y, VIA)
        track[1] = x if track[1] is None else min(track[1], x)
        track[2] = x if track[2] is None else max(track[2], x)

    def tap(self, kind, net, x1, x2, y):
        sub = pcell(kind, {"w": um(x2 - x1), "l": "1u"})
        self.cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(x1, y)))
        self.taps.append((net, x1 + 0.21, x2 - 0.21, y + 0.03, y + 0.97))
        return y + 0.5

    def bus(self, net, y, x1, x2):
        self.buses[net] = (y, x1, x2)
        rect(self.cell, "m4", x1, y - BUS / 2, x2, y + BUS / 2)

    def column(self, net, x, *points):
        self.columns.append((net, x))
        for y, via in points:
            self.extra.append((net, x, y, via))

    # a column end on M1 (m1), on M4 (m4) or on M5 (m5)
    def landing(self, x, y, via):
        cell = self.cell
        if via == "m1":
            square(cell, "v1", x, y, VIA)
            square(cell, "m2", x, y, PAD)
            square(cell, "v2", x, y, VIA)
        elif via in ("m4", "m5"):
            square(cell, "v3", x, y, VIA)
        if via == "m5":
            square(cell, "m4", x, y, PAD)
            square(cell, "v4", x, y, VIA)

    def reaches(self, zone, net, x):
        y, x1, x2 = self.tracks[(zone, net)]
        if not self.local or (zone, net, x) in self.joins:
            return True
        return x1 is not None and x1 - 0.6 <= x <= x2 + 0.6

    # Every column lands on each bar, track, tap and bus of its own net that it
    # crosses, and tracks stretch to every column of their net. In a local block
    # a column takes only the tracks it stands over, and buses join the rest.
    def wire(self):
        cell = self.cell
        spans = []
        for net, x in self.columns:
            ys = []
            for (zone, tnet), (y, x1, x2) in self.tracks.items():
                if tnet == net and self.reaches(zone, net, x):
                    ys.append(y)
                    square(cell, "v2", x, y, VIA)
            for bnet, b1, b2, y in self.bars:
                if bnet == net and b1 + 0.15 <= x <= b2 - 0.15:
                    ys.append(y)
                    square(cell, "v1", x, y, VIA)
                    square(cell, "m2", x, y, PAD)
                    square(cell, "v2", x, y, VIA)
            for tnet, t1, t2, ty1, ty2 in self.taps:
                if tnet == net and t1 + 0.3 <= x <= t2 - 0.3:
                    y = (ty1 + ty2) / 2
                    ys.append(y)
                    square(cell, "v1", x, y, VIA)
                    square(cell, "m2", x, y, PAD)
                    square(cell, "v2", x, y, VIA)
            if net in self.buses:
                y = self.buses[net][0]
                ys.append(y)
                square(cell, "v3", x, y, VIA)
            for pnet, px, py, via in self.extra:
                if pnet == net and abs(px - x) < 0.01:
                    ys.append(py)
                    self.landing(x, py, via)
            assert len(ys) > 1, (cell.name, net, x)
            y1, y2 = min(ys) - 0.15, max(ys) + 0.15
            if y2 - y1 < 0.6:
                y1, y2 = (y1 + y2) / 2 - 0.3, (y1 + y2) / 2 + 0.3
            rect(cell, "m3", x - WIRE / 2, y1, x + WIRE / 2, y2)
            for other, ox, oy1, oy2 in spans:
                if abs(ox - x) < WIRE + 0.22 and oy1 < y2 + 0.22 and y1 < oy2 + 0.22:
                    raise ValueError("columns %s and %s collide in %s at x=%.2f" % (net, other, cell.name, x))
            spans.append((net, x, y1, y2))
        for bnet, b1, b2, y in self.bars:
            assert any(n == bnet and b1 + 0.15 <= x <= b2 - 0.15 for n, x in self.columns), \
                (cell.name, "gate bar without column", bnet)

        # tracks reach every column of their net
        drawn = []
        for (zone, net), (y, x1, x2) in self.tracks.items():
            if self.local and x1 is None:
                continue
            xs = [x for n, x in self.columns if n == net and self.reaches(zone, net, x)]
            xs += [v for v in (x1, x2) if v is not None]
            assert xs, (cell.name, zone, net)
            a, b = min(xs) - 0.15, max(xs) + 0.15
            if b - a < 0.6:
                a, b = (a + b) / 2 - 0.3, (a + b) / 2 + 0.3
            for other, oy, oa, ob in drawn:
                if abs(oy - y) < 0.01 and oa < b + 0.25 and a < ob + 0.25:
                    raise ValueError("tracks %s and %s overlap in %s" % (net, other, cell.name))
            drawn.append((net, y, a, b))
            self.extents[(zone, net)] = (a, b)
            rect(cell, "m2", a, y - WIRE / 2, b, y + WIRE / 2)

# ------------------------------------------------------------------------------
# Unit amplifier
# ------------------------------------------------------------------------------

# Unit columns stay within COLUMN_REACH of the centre. The EDGE strip on each
# side is left to the switch lines and supplies (left) and the CMFB (right).
COLUMN_REACH = 12.0
EDGE = 10.0

# The folding nodes keep the tail track between them, and the outputs stay
# one track away from both.
MIDDLE_LANES = [("OUTN", "OUTP"), "VDD", "fa", "tail", "fb", "VSS"]
WELL_GAP = 2.4   # PMOS cascode active to input quad active, across the well edge

# The outputs have no buses in the unit. Their columns drop into the CMFB,
# where one line per output joins the four units and the sensing gates.
UNIT_BUSES = {"vbp": 0.0, "vbpc": 0.7, "vbt": 1.4, "vbnc": 7.9, "vbn": 8.6, "vcmfb": 9.3}
SHARED = {"INP", "INN"}

# vcmfb gate columns over the drive halves at the row ends
VCMFB_X = 16.0


def centred(block, centre, y, side, devices, zone, tracks, tap=None):
    return block.row(centre - row_width(devices) / 2, y, side, devices, zone, tracks, tap)


def span(placed, index):
    device, x1, x2, strips = placed[index]
    return (x1 + x2) / 2


# Rows in `mirrored` stand BAAB. Rows that share a track zone must carry the
# same nets strip for strip, so only a row outside a pair is mirrored, which
# evens out the track lengths of the two nets.
def interleaved(key_a, key_b, rows, nets_a, nets_b, rail, mirrored):
    parts = 2 * rows
    first = [part(key_a, parts, *nets_a) for _ in range(parts)]
    second = [part(key_b, parts, *nets_b) for _ in range(parts)]
    end = dummy_like(first[0], rail)
    result = []
    for k in range(rows):
        a, b = (second, first) if k in mirrored else (first, second)
        result.append([end, a[2 * k], b[2 * k], b[2 * k + 1], a[2 * k + 1], end])
    return result


def unit():
    block = Block("karto_unit")
    cell = block.cell
    assert SINK_ROWS % 2 == 1 and SOURCE_ROWS % 2 == 1

    # devices
    sink_rows = interleaved("unit.xm9", "unit.xm10", SINK_ROWS, ("VSS", "na", "vbn"), ("VSS", "nb", "vbn"), "VSS", {0})
    m7 = part("unit.xm7", 1, "na", "OUTN", "vbnc")
    m8 = part("unit.xm8", 1, "nb", "OUTP", "vbnc")
    cascodes_n = [dummy_like(m7, "VSS"), m7, m8, dummy_like(m8, "VSS")]
    m0 = part("unit.xm0", 1, "VSS", "tail", "vbt")
    tails = [short_dummy("nmos", 4.0, 1.0, "VSS"), m0, short_dummy("nmos", 4.0, 1.0, "VSS")]

    # CM drive halves, one of each at both ends of the bottom sink row and
    # crossed over at the ends of the NMOS cascode row above the sinks
    drives = [[part("unit.xm11", 2, "VSS", "na", "vcmfb"), part("unit.xm12", 2, "VSS", "nb", "vcmfb")]
              for _ in range(2)]
    edge = short_dummy("nmos", 0.75, 1.0, "VSS")
    sink_rows[0] = [edge, drives[0][0]] + sink_rows[0][1:-1] + [drives[0][1], edge]
    cascodes_n = [edge, drives[1][1]] + cascodes_n + [drives[1][0], edge]
    m1a, m1b = part("unit.xm1", 2, "tail", "fa", "INP"), part("unit.xm1", 2, "tail", "fa", "INP")
    m2a, m2b = part("unit.xm2", 2, "tail", "fb", "INN"), part("unit.xm2", 2, "tail", "fb", "INN")
    quad = [dummy_like(m1a, "VSS"), m2a, m1a, m1b, m2b, dummy_like(m1a, "VSS")]
    m5 = part("unit.xm5", 1, "fa", "OUTN", "vbpc")
    m6 = part("unit.xm6", 1, "fb", "OUTP", "vbpc")
    source_rows = interleaved("unit.xm3", "unit.xm4", SOURCE_ROWS, ("VDD", "fa", "vbp"), ("VDD", "fb", "vbp"), "VDD",
                              {SOURCE_ROWS - 1})

    # input quad BAAB between the PMOS cascode halves, one row in two wells
    quad[0].before = WELL_GAP - GAP
    m6.before = WELL_GAP - GAP
    middle = [dummy_like(m5, "VDD"), m5] + quad + [m6, dummy_like(m6, "VDD")]

    rows = sink_rows + source_rows + [cascodes_n, tails, middle]
    width = max(max(row_width(r) for r in rows) + 1.0, 2 * (COLUMN_REACH + EDGE))
    xc = width / 2
    fw = lambda devices: max(d.w / d.ng for d in devices)

    # sink rows, the upper ones in pairs around one track zone
    sink_lanes = ["na", "VSS", "nb"]
    tap_k = block.tap("ptap1", "VSS", 0.5, width - 0.5, 0.0)
    y = 1.0 + 0.45 + TRACK + 0.45
    centred(block, xc, y, -1, sink_rows[0], "sinks", ["na", "nb"], ("VSS", tap_k))
    y_top = y + fw(sink_rows[0])
    for k in range(1, SINK_ROWS, 2):
        y = y_top + 1.6
        centred(block, xc, y, +1, sink_rows[k], "sinks%d" % k, sink_lanes)
        y = y + fw(sink_rows[k]) + 0.9 + TRACK * (len(sink_lanes) - 1)
        centred(block, xc, y, -1, sink_rows[k + 1], "sinks%d" % k, sink_lanes)
        y_top = y + fw(sink_rows[k + 1])

    # cascodes, tails and the input quad
    y_i = y_top + 1.5
    y_g = y_i + fw(cascodes_n) + 0.45 + 3 * TRACK + 0.5
    centred(block, xc, y_i, +1, cascodes_n, "casn", ["na", "nb", "OUTN", "OUTP"], ("VSS", y_g + 0.5))
    tap_g = block.tap("ptap1", "VSS", 0.5, width - 0.5, y_g)
    tail_lanes = ["tail"]
    y_f = y_g + 1.0 + 0.45 + TRACK * (len(tail_lanes) - 1) + 0.45
    p_tail = centred(block, xc, y_f, -1, tails, "tail", tail_lanes, ("VSS", tap_g))
    y_m = y_f + fw(tails) + 1.6
    p_mid = centred(block, xc, y_m, +1, middle, "mid", MIDDLE_LANES)
    y_w = y_m + fw(middle) + 0.45 + TRACK * (len(MIDDLE_LANES) - 1) + 0.35
    tap_w = block.tap("ntap1", "VDD", 0.0, width, y_w)
    pmos_rows = [(p_mid[:2], y_m, fw(middle)), (p_mid[-2:], y_m, fw(middle))]

    # folding sources
    y_b = y_w + 1.7
    # empty lanes keep the folding nodes off the VDD track
    source_lanes = ["fa", None, "VDD", None, "fb"]
    for k in range(0, SOURCE_ROWS - 1, 2):
        placed = centred(block, xc, y_b, +1, source_rows[k], "src%d" % k, source_lanes)
        pmos_rows.append((placed, y_b, fw(source_rows[k])))
        y_b += fw(source_rows[k]) + 0.9 + TRACK * (len(source_lanes) - 1)
        placed = centred(block, xc, y_b, -1, source_rows[k + 1], "src%d" % k, source_lanes)
        pmos_rows.append((placed, y_b + 0.3, fw(source_rows[k + 1])))
        y_b += fw(source_rows[k + 1]) + 1.6
    sources = source_rows[-1]
    y_a = y_b + fw(sources) + 0.45 + 2 * TRACK + 0.6
    # an empty track between the folding nodes along the top source row
    p_src = centred(block, xc, y_b, +1, sources, "src", ["fa", None, "fb"], ("VDD", y_a + 0.5))
    pmos_rows.append((p_src, y_b, fw(sources)))
    tap_a = block.tap("ntap1", "VDD", 0.0, width, y_a)
    height = y_a + 1.5

    # wells and implant
    rect(cell, "nwell", 0, y_w - 0.24, width, height - 0.2)
    rect(cell, "nwell", 0, y_m - 0.6, p_mid[1][2] + WELL_GAP / 2, y_w)
    rect(cell, "nwell", p_mid[-2][1] - WELL_GAP / 2, y_m - 0.6, width, y_w)
    for placed, y_row, h in pmos_rows:
        rect(cell, "psd", placed[0][1] - 0.18, y_row - 0.6, placed[-1][2] + 0.18, y_row + h + 0.3)

    # rails across the whole width
    for tap_y in (tap_k, tap_g, tap_w, tap_a):
        rect(cell, "m1", 0, tap_y - 0.3, width, tap_y + 0.3)

    # local and shared buses
    bus_top = y_g + 5.5
    bus_y = {net: bus_top - depth for net, depth in UNIT_BUSES.items()}
    for net, by in bus_y.items():
        inset = 0.0 if net in SHARED else 0.4
        block.bus(net, by, inset, width - inset)
    input_high = y_m + 1.2
    input_low = y_m + 2.8
    block.bus("INP", input_high, 0.0, width)
    block.bus("INN", input_low, 0.0, width)

    # columns
    columns = [
        ("fa", xc - 6.0), ("fb", xc + 6.0), ("tail", xc - 5.0), ("VSS", xc + 5.0),
        ("INP", xc), ("INN", span(p_mid, 3)), ("INN", span(p_mid, 6)),
        ("vbp", xc - 8.5), ("vbpc", span(p_mid, 1) - 1.0), ("vbpc", span(p_mid, -2) + 1.0),
        ("OUTN", xc - 10.0), ("OUTP", xc + 10.0),
        ("VDD", xc + 12.0), ("vbt", xc + 2.0), ("vbnc", xc - 2.0), ("vbn", xc + 1.0),
        ("vcmfb", xc - VCMFB_X), ("vcmfb", xc + VCMFB_X), ("na", xc - 7.0), ("nb", xc + 7.0),
        ("VSS", xc - 12.0),
    ]
    for net, x in columns:
        block.column(net, x)
    block.wire()
    block.width, block.height, block.bus_y = width, height, dict(bus_y, INP=input_high, INN=input_low)
    block.rails = {"VSS": [tap_k, tap_g], "VDD": [tap_a, tap_w]}
    return block


# ------------------------------------------------------------------------------
# Power-down switch and the unit 1 jumpers
# ------------------------------------------------------------------------------

LINES = ["vbt", "vbn", "vbp", "vbpc", "vbnc", "vcmfb"]
GLOBALS = ["VCM", "vcmfb", "vbt", "vbn", "vbp", "vbpc", "vbnc"]
GLOBAL_Y = {net: 1.0 + 1.2 * k for k, net in enumerate(GLOBALS)}
LOCAL_X = {net: 2.0 + 0.7 * k for k, net in enumerate(LINES)}


def pdsw(width, unit_bus_y):
    block = Block("karto_pdsw")
    cell = block.cell
    local = {line: line + "_l" for line in LINES}

    n_inv = [part("pdsw.xi1n", 1, "VSS", "enb", "EN"), part("pdsw.xi2n", 1, "VSS", "ent", "enb")]
    n_park = [part("pdsw.xpd%d" % k, 1, "VSS", local[LINES[k]], "enb") for k in (0, 1, 4, 5)]
    n_gate = [part("pdsw.xtn%d" % k, 1, local[line], line, "ent") for k, line in enumerate(LINES)]
    p_inv = [part("pdsw.xi1p", 1, "VDD", "enb", "EN"), part("pdsw.xi2p", 1, "VDD", "ent", "enb")]
    p_park = [part("pdsw.xpu%d" % k, 1, "VDD", local[LINES[k]], "ent") for k in (2, 3)]
    p_gate = [part("pdsw.xtp%d" % k, 1, local[line], line, "enb") for k, line in enumerate(LINES)]
    p_gate[0].before = row_width(n_inv + n_park) - row_width(p_inv)

    # share of the vcmfb load
    n_share = [part("pdsw.xsn", 1, "VSS", "sn", local["vbn"]), part("pdsw.xsk", 1, "sn", "sg", local["vbnc"]),
               part("pdsw.xsd", 1, "VSS", local["vcmfb"], local["vcmfb"])]
    p_share = [part("pdsw.xsp", 1, "VDD", "sg", "sg"), part("pdsw.xsc", 1, "VDD", local["vcmfb"], "sg")]

    # the short tracks of the inverter, the line ends and the load share ride one lane
    lanes = [("enb",) + tuple(LINES) + ("sn", "sg"), "ent"] + [local[line] for line in LINES]
    x0 = 7.0
    y_tap = block.tap("ptap1", "VSS", 0.5, width - 0.5, 0.0)
    y_n = 0.45 + TRACK * (len(lanes) - 1) + 0.15 + 1.2 + 0.35
    rows_n = block.row(x0, y_n, -1, n_inv + n_park + n_gate + n_share, "n", lanes, ("VSS", y_tap))
    fw_n = max(d.w / d.ng for d in n_inv + n_park + n_gate + n_share)
    y_p = y_n + fw_n + 1.6
    fw_p = max(d.w / d.ng for d in p_inv + p_park + p_gate + p_share)
    y_t = y_p + fw_p + 0.45 + TRACK * (len(lanes) - 1) + 0.6
    lanes_p = [("enb",) + tuple(LINES) + ("sg",)] + lanes[1:]
    rows_p = block.row(x0, y_p, +1, p_inv + p_gate + p_park + p_share, "p", lanes_p, ("VDD", y_t + 0.5))
    y_vdd = block.tap("ntap1", "VDD", 0.0, width, y_t)
    height = y_t + 1.5

    rect(cell, "nwell", 0, y_p - 0.9, width, height - 0.2)
    rect(cell, "psd", rows_p[0][1] - 0.18, y_p - 0.6, rows_p[-1][2] + 0.18, y_p + fw_p + 0.3)
    for tap_y in (y_tap, y_vdd):
        rect(cell, "m1", 0, tap_y - 0.3, width, tap_y + 0.3)

    # columns
    block.column("EN", span(rows_n, 0))
    block.column("enb", span(rows_n, 1))
    block.column("ent", rows_n[6][1] + 0.5)
    block.column("ent", span(rows_p, len(rows_p) - 3))
    block.column(local["vbn"], span(rows_n, 12))
    block.column(local["vbnc"], span(rows_n, 13))
    block.column(local["vcmfb"], span(rows_n, 14))
    block.column("sg", (span(rows_p, len(rows_p) - 2) + span(rows_p, len(rows_p) - 1)) / 2)
    for k, line in enumerate(LINES):
        strips = rows_n[6 + k][3]
        block.column(line, strips[1], (GLOBAL_Y[line], "m5"))
        block.column(local[line], LOCAL_X[line], (unit_bus_y[line], "m4"))
    block.wire()
    block.width, block.height = width, height
    block.rails = {"VSS": y_tap, "VDD": y_vdd}
    block.en_x = span(rows_n, 0)
    block.en_y = sum(y for net, x1, x2, y in block.bars if net == "EN") / 2
    return block


# Unit 1 takes the global lines straight. The supplies of the switch band join
# the unit rails here as well.
def jumper(unit_bus_y, band_rails, unit_rails):
    block = Block("karto_jumper")
    for line in LINES:
        block.column(line, LOCAL_X[line], (GLOBAL_Y[line], "m5"), (unit_bus_y[line], "m4"))
    block.column("VDD", 7.0, (band_rails["VDD"], "m1"), (unit_rails["VDD"], "m1"))
    block.column("VSS", 7.7, (band_rails["VSS"], "m1"), (unit_rails["VSS"], "m1"))
    block.wire()
    return block


# ------------------------------------------------------------------------------
# Common-mode feedback amplifier
# ------------------------------------------------------------------------------

PITCH = 0.7      # M3 column pitch inside the CMFB


def cm(key, parts, s, d, g):
    return [part("cmfb." + key, parts, s, d, g) for _ in range(parts)]


def cmfb_rows():
    end_n = lambda: short_dummy("nmos", 1.0, 1.0, "VSS")
    end_w = lambda: short_dummy("nmos", 4.0, 1.0, "VSS")
    end_p = lambda: short_dummy("pmos", 4.0, 1.0, "VDD")
    tq = [cm("xtq%d" % k, 2, "VSS", "q" + "abcd"[k - 1], "vbn") for k in range(1, 5)]
    tp = [cm("xtp%d" % k, 2, "VSS", "p" + "abcd"[k - 1], "vbn") for k in range(1, 5)]
    xp = [cm("xp1", 2, "pa", "ps", "OUTP"), cm("xp2", 2, "pb", "pr", "VCM"),
          cm("xp3", 2, "pc", "ps", "OUTN"), cm("xp4", 2, "pd", "pr", "VCM")]
    xq = [cm("xq1", 2, "qa", "qsi", "OUTP"), cm("xq2", 2, "qb", "qyi", "VCM"),
          cm("xq3", 2, "qc", "qsi", "OUTN"), cm("xq4", 2, "qd", "qyi", "VCM")]
    cs, cr = cm("xcs", 2, "qsi", "qs", "vcas"), cm("xcr", 2, "qyi", "qy", "vcas")
    fl, rf = cm("xfl", 4, "gl", "VDD", "qs"), cm("xrf", 2, "qg", "VDD", "qr")
    lq1, lq2 = cm("xlq1", 2, "VDD", "qs", "gl"), cm("xlq2", 2, "VDD", "qy", "gl")
    sl = cm("xsl", 2, "VSS", "gl", "vbn")

    # tails crossed over two rows, sensing pairs common-centroid with their
    # output gates in the middle, the integrating pair first
    sinks_low = [end_n()] + [tq[k][0] for k in range(4)] + [tp[k][0] for k in range(4)] + \
        [part("cmfb.xrt", 1, "VSS", "qr", "vbn"), sl[0], part("cmfb.xrs", 1, "VSS", "qg", "vbn"), end_n()]
    sinks_high = [end_n()] + [tq[k][1] for k in (3, 2, 1, 0)] + [tp[k][1] for k in (3, 2, 1, 0)] + \
        [part("cmfb.xti1", 1, "VSS", "ia", "vbn"), part("cmfb.xti2", 1, "VSS", "ib", "vbn"),
         part("cmfb.xsi", 1, "VSS", "vcmfb_out", "vbn"), part("cmfb.xsn", 1, "VSS", "sn", "vbn"),
         sl[1], end_n()]
    pairs = [end_w()] + [xq[k][0] for k in (1, 3, 2, 0)] + [xq[k][1] for k in (0, 2, 3, 1)] + [end_w()] + \
        [end_n()] + [xp[k][0] for k in (1, 3, 0, 2)] + [xp[k][1] for k in (2, 0, 3, 1)] + [end_n()] + \
        [cs[0], cr[0], cr[1], cs[1], end_w()] + \
        [fl[0], fl[1], rf[0], rf[1], fl[2], fl[3], end_w()] + \
        [part("cmfb.xi1", 1, "ia", "gi", "qy"), part("cmfb.xi2", 1, "ib", "VDD", "qr"), end_w(),
         part("cmfb.xdr", 1, "VSS", "gr", "gr"), part("cmfb.xmr", 1, "VSS", "vcmfb_out", "gr"),
         part("cmfb.xsk", 1, "sn", "sg", "vbnc"), part("cmfb.xsd", 1, "VSS", "vcmfb_out", "vcmfb_out"), end_w(),
         part("cmfb.xwu", 1, "qy", "VDD", "qr"), end_w()]
    loads = [end_p(), part("cmfb.xlp1", 1, "VDD", "ps", "ps"), part("cmfb.xlp2", 1, "VDD", "pr", "pr"),
             part("cmfb.xlp3", 1, "VDD", "vcmfb_out", "ps"), part("cmfb.xlp4", 1, "VDD", "gr", "pr"), end_p(),
             part("cmfb.xvf", 1, "vcas", "VSS", "VCM"), end_p(),
             lq1[0], lq2[0], part("cmfb.xrl", 1, "VDD", "qr", "qg"), lq2[1], lq1[1], end_p(),
             part("cmfb.xdi", 1, "VDD", "gi", "gi"), part("cmfb.xpi", 1, "VDD", "vcmfb_out", "gi"), end_p(),
             part("cmfb.xsp", 1, "VDD", "sg", "sg"), part("cmfb.xsc", 1, "VDD", "vcmfb_out", "sg"), end_p()]
    return sinks_low, sinks_high, pairs, loads


def strip_nets(devices, tap):
    nets = []
    for device in devices:
        for index in range(device.ng + 1):
            net = device.strip_net(index)
            if net != tap and net not in nets:
                nets.append(net)
    return nets


# Nets whose tracks never overlap share a lane; the extents come from a first
# pass with one lane per net.
def pack(extents):
    lanes = []
    for net, (a, b) in sorted(extents.items(), key=lambda item: item[1][0]):
        for lane in lanes:
            if lane[-1][1][1] + 0.6 < a:
                lane.append((net, (a, b)))
                break
        else:
            lanes.append([(net, (a, b))])
    return [tuple(net for net, span in lane) for lane in lanes]


class Columns:
    def __init__(self, block):
        self.block, self.used = block, []

    def free(self, x):
        return all(abs(x - u) >= PITCH - 1e-6 for u in self.used)

    def take(self, net, lo, hi, prefer=None, *points):
        prefer = (lo + hi) / 2 if prefer is None else prefer
        for step in range(400):
            for x in (prefer + step * 0.05, prefer - step * 0.05):
                x = snap(x)
                if lo <= x <= hi and self.free(x):
                    self.used.append(x)
                    self.block.column(net, x, *points)
                    return x
        raise ValueError("no room for a %s column in %.2f..%.2f" % (net, lo, hi))

    def fixed(self, net, x, *points):
        assert self.free(x), (net, x)
        self.used.append(x)
        self.block.column(net, x, *points)


def pcell_box(name):
    rw, rl, bends = SIZES["cmfb." + name]
    return pcell("rhigh", {"w": um(rw), "l": um(rl), "b": bends}).dbbox()


# An rhigh laid along x from x0 (turn +1: x0 is the left end, terminals on the
# right; turn -1: terminals on the left), with a column on each terminal.
def resistor(block, columns, name, first, second, x0, y, turn):
    rw, rl, bends = SIZES["cmfb." + name]
    body = pcell("rhigh", {"w": um(rw), "l": um(rl), "b": bends})
    box = body.dbbox()
    if turn > 0:
        place = db.DTrans(db.DTrans.R90, db.DVector(x0 + box.height() - 0.61, y - box.left))
    else:
        place = db.DTrans(db.DTrans.R270, db.DVector(x0 + 0.61, y + box.right))
    block.cell.insert(db.DCellInstArray(body.cell_index(), place))
    pins = sorted(((place * s.dbbox().center()) for s in body.shapes(layer["m1"]).each()),
                  key=lambda p: (-turn * p.x, p.y))
    low, high = pins[0], pins[1]
    if abs(high.x - low.x) < 0.5:
        rect(block.cell, "m1", high.x + turn * 0.23, high.y - 0.13, high.x - turn * 0.8, high.y + 0.13)
        high = db.DPoint(high.x - turn * 0.8, high.y)
    for pin in (low, high):
        square(block.cell, "m1", pin.x, pin.y, 0.4)
    columns.fixed(first, snap(low.x), (low.y, "m1"))
    columns.fixed(second, snap(high.x), (high.y, "m1"))
    return box.height()


# pieces of a net that its columns leave apart
def pieces(block, net):
    xs = [x for n, x in block.columns if n == net]
    root = {x: x for x in xs}

    def find(x):
        while root[x] != x:
            x = root[x]
        return x

    groups = []
    for zone, tnet in block.tracks:
        if tnet == net:
            groups.append([x for x in xs if block.reaches(zone, net, x)])
    for bnet, b1, b2, y in block.bars:
        if bnet == net:
            groups.append([x for x in xs if b1 + 0.15 <= x <= b2 - 0.15])
    for tnet, t1, t2, ty1, ty2 in block.taps:
        if tnet == net:
            groups.append([x for x in xs if t1 + 0.3 <= x <= t2 - 0.3])
    for group in groups:
        for x in group[1:]:
            root[find(x)] = find(group[0])
    return len({find(x) for x in xs})


def cmfb(width, up, mims, drops, lanes=None):
    block = Block("karto_cmfb")
    block.local = True
    cell = block.cell
    sinks_low, sinks_high, pairs, loads = cmfb_rows()
    rows = {"low": (sinks_low, "VSS"), "high": (sinks_high, "VSS"), "pairs": (pairs, "VSS"), "loads": (loads, "VDD")}
    if lanes is None:
        lanes = {zone: strip_nets(devices, tap) for zone, (devices, tap) in rows.items()}
    fw = lambda devices: max(d.w / d.ng for d in devices)
    zone_height = lambda zone: 0.45 + TRACK * (len(lanes[zone]) - 1)
    columns = Columns(block)

    # the two longest resistors along the bottom, terminals on the right
    x = 0.0
    for name, first, second, gap in (("xrv", "VDD", "vcas", 0.5), ("xri", "ia", "ib", 1.6)):
        x += gap + resistor(block, columns, name, first, second, x + gap, 0.4, +1)
    y = 0.4 + max(pcell_box(name).width() for name in ("xrv", "xri")) + 0.8

    # sinks around the lower tap, pairs above the middle tap, loads on top
    y_tap0 = y + 0.2
    block.tap("ptap1", "VSS", 0.5, width - 0.5, y_tap0)
    x0 = 1.0
    y_low = y_tap0 + 1.0 + zone_height("low") + 0.45
    block.row(x0, y_low, -1, sinks_low, "low", lanes["low"], ("VSS", y_tap0 + 0.5))
    y_high = y_low + fw(sinks_low) + 1.5
    y_tap1 = y_high + fw(sinks_high) + zone_height("high") + 0.5
    block.row(x0, y_high, +1, sinks_high, "high", lanes["high"], ("VSS", y_tap1 + 0.5))
    block.tap("ptap1", "VSS", 0.5, width - 0.5, y_tap1)
    y_pairs = y_tap1 + 1.0 + zone_height("pairs") + 0.45
    placed_pairs = block.row(x0, y_pairs, -1, pairs, "pairs", lanes["pairs"], ("VSS", y_tap1 + 0.5))
    y_loads = y_pairs + fw(pairs) + 1.6
    y_ntap = y_loads + fw(loads) + zone_height("loads") + 0.6
    placed_loads = block.row(x0, y_loads, +1, loads, "loads", lanes["loads"], ("VDD", y_ntap + 0.5))
    block.tap("ntap1", "VDD", 0.0, width, y_ntap)
    height = y_ntap + 1.5
    # pair resistors beside the ends of the pair and load rows, terminals inward
    # The terminal columns step clear of the output drops from the units.
    def clear_of_drops(x0):
        while any(x0 - 0.6 < x < x0 + 4.2 for net, x, y_top in drops):
            x0 += 0.5
        return x0

    x_pairs = clear_of_drops(placed_pairs[-1][2] + 2.0)
    x_loads = clear_of_drops(placed_loads[-1][2] + 2.0)
    resistor(block, columns, "xrq1", "qa", "qb", x_pairs, y_pairs + 0.2, -1)
    resistor(block, columns, "xrq2", "qc", "qd", x_pairs + 1.6, y_pairs + 2.3, -1)
    resistor(block, columns, "xrp1", "pa", "pb", x_loads, y_loads + 0.2, -1)
    resistor(block, columns, "xrp2", "pc", "pd", x_loads + 1.6, y_loads + 2.3, -1)

    # The load well stops short of the resistors, which sit on the substrate.
    rect(cell, "nwell", 0, y_loads - 0.9, x_loads - 1.2, height - 0.2)
    rect(cell, "nwell", 0, y_ntap - 0.4, width, height - 0.2)
    rect(cell, "psd", placed_loads[0][1] - 0.18, y_loads - 0.6, placed_loads[-1][2] + 0.18, y_loads + fw(loads) + 0.3)
    for tap_y in (y_tap0, y_tap1, y_ntap):
        rect(cell, "m1", 0.5 if tap_y != y_ntap else 0, tap_y + 0.2, width - (0.5 if tap_y != y_ntap else 0), tap_y + 0.8)

    # columns toward the units and the capacitor plates
    for net, (x, points) in up.items():
        columns.fixed(net, x, *[(yy + 0.0, via) for yy, via in points])
    for net, x, y_top in drops:
        columns.fixed(net, x, (y_top, "none"))
    y_stack = y_ntap + 0.2
    block.mim_y = y_stack
    for net, prefer in mims:
        columns.take(net, 1.0, width - 1.0, prefer, (y_stack, "m5"))

    # a column over every gate bar
    bars = sorted(block.bars, key=lambda bar: bar[2] - bar[1])
    for net, b1, b2, cy in bars:
        if not any(n == net and b1 + 0.15 <= x <= b2 - 0.15 for n, x in block.columns):
            columns.take(net, b1 + 0.15, b2 - 0.15)

    # a column on every track, over its own strips where there is room
    for (zone, net), (ty, t1, t2) in list(block.tracks.items()):
        if t1 is None or any(n == net and block.reaches(zone, net, x) for n, x in block.columns):
            continue
        others = [z for z, n in block.tracks if n == net and z != zone] + [b for b in block.bars if b[0] == net]
        if not others and not any(n == net for n, x in block.columns):
            continue
        for reach in (0.3, 3.0, 6.0, 12.0):
            try:
                block.joins.add((zone, net, columns.take(net, t1 - reach, t2 + reach)))
                break
            except ValueError:
                continue
        else:
            raise ValueError("no room for a %s column over its %s track" % (net, zone))

    # The output lines keep off the packed buses, OUTP over the load row and
    # OUTN over the top tap, to hold their coupling to the CMFB nodes and to
    # each other down.
    for net, y_line in (("OUTP", y_loads + fw(loads) / 2), ("OUTN", y_ntap + 1.1)):
        xs = [x for n, x in block.columns if n == net]
        block.bus(net, y_line, min(xs) - 0.3, max(xs) + 0.3)

    # M4 buses join the nets that the columns leave in pieces
    spans = {}
    for net in sorted({n for n, x in block.columns}):
        if net not in block.buses and pieces(block, net) > 1:
            xs = [x for n, x in block.columns if n == net]
            spans[net] = (min(xs) - 0.3, max(xs) + 0.3)
    y_bus = y_tap0 + 1.5
    for k, lane in enumerate(pack(spans)):
        assert y_bus + 0.8 * k < y_ntap - 0.5, "no room for the CMFB buses"
        for net in lane:
            block.bus(net, y_bus + 0.8 * k, *spans[net])
    block.wire()
    block.rails = {"VSS": y_tap0 + 0.5, "VDD": y_ntap + 0.5}
    block.height = height
    return block


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

ORDER = [3, 1, 2, 4]

# Columns from the CMFB climb in the right edge strip of unit 1, clear of the
# unit's own vcmfb column.
CMFB_UP = ["VCM", "vbn", "vbnc", "VDD", "VSS"]
UP_X = 39.0

# capacitors over the units: (name, top plate net, bottom plate net, x, y) with
# the lower left corner in core um
# The xci plate spans the whole unit height, so its M5 keeps clear of the CMFB
# via stacks below and of the global M5 lines in the switch band above. It is
# centred on unit 1, so that it covers the output columns of that unit alone.
CAPACITORS = [("xci", "qy", "qr", 35.1, 0.6), ("xcq", "qs", "VDD", 108.0, 34.0), ("xrc", "qr", "VDD", 158.0, 40.0)]

# The xci bottom plate drops on M5 to a qr column of its own, clear of its top
# plate's stack.
BOTTOM_DROP = 24.0


def capacitor(top, name, x, y, column_x, y_stack, vdd_x, vdd_y, bottom_x=None):
    w, l = SIZES["cmfb." + name]
    plate = pcell("cmim", {"w": um(w), "l": um(l)})
    top.insert(db.DCellInstArray(plate.cell_index(), db.DTrans(x, y)))

    # top plate down to the CMFB on TopMetal1
    rect(top, "tm1", column_x - 1.0, y_stack - 1.0, column_x + 1.0, y + 1.0)
    square(top, "tv1", column_x, y_stack, 0.42)
    square(top, "m5", column_x, y_stack, 0.62)

    # bottom plate down to its own CMFB column on M5
    if bottom_x is not None:
        rect(top, "m5", bottom_x - 0.5, y_stack - 0.31, bottom_x + 0.5, y + 1.0)
        return

    # bottom plate to the VDD column of the unit below, outside the MIM
    rect(top, "m5", vdd_x - 0.5, y + l, vdd_x + 0.5, vdd_y + 0.5)
    square(top, "v4", vdd_x, vdd_y, VIA)
    square(top, "m4", vdd_x, vdd_y, PAD)
    square(top, "v3", vdd_x, vdd_y, VIA)


def core():
    top = ly.create_cell("karto_core")
    u = unit()
    width, height = u.width, u.height
    y_band = height + 0.6
    band = {net: y - y_band for net, y in u.bus_y.items()}
    switch = pdsw(width, band)
    jump = jumper(band, switch.rails, {"VDD": u.rails["VDD"][0] - y_band, "VSS": u.rails["VSS"][1] - y_band})

    for slot, number in enumerate(ORDER):
        x = slot * width
        top.insert(db.DCellInstArray(u.cell.cell_index(), db.DTrans(x, 0)))
        block = jump if number == 1 else switch
        top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(x, y_band)))
        if number != 1:
            ex, ey = x + switch.en_x, y_band + switch.en_y
            rect(top, "m3", ex - WIRE / 2, ey - 0.3, ex + WIRE / 2, ey + 0.3)
            label(top, "EN%d" % number, ex, ey, "m3")

    # rails and global lines across the row
    total = len(ORDER) * width
    for y in list(switch.rails.values()):
        rect(top, "m1", 0, y_band + y - 0.3, total, y_band + y + 0.3)
    for net, y in GLOBAL_Y.items():
        rect(top, "m5", 0, y_band + y - BUS / 2, total, y_band + y + BUS / 2)
        label(top, net, 1.0, y_band + y, "m5")

    # CMFB under the whole row, drawn twice so that its lanes can be packed
    slot_one = ORDER.index(1) * width
    mims = [(net, x + 4.0) for name, net, bottom, x, y in CAPACITORS]
    mims += [(bottom, x + BOTTOM_DROP) for name, net, bottom, x, y in CAPACITORS if bottom != "VDD"]

    def up(y_cm):
        targets = {}
        for k, net in enumerate(CMFB_UP):
            if net == "VCM":
                target = [(y_band + GLOBAL_Y[net] - y_cm, "m5")]
            elif net in ("VDD", "VSS"):
                target = [(u.rails[net][0] - y_cm, "m1")]
            else:
                target = [(u.bus_y[net] - y_cm, "m4")]
            targets[net] = (snap(slot_one + UP_X + PITCH * k), target)
        return targets

    # output columns of every unit down to the CMFB lines
    def drops(y_cm):
        result = []
        for slot in range(len(ORDER)):
            for net, x in (("OUTN", u.width / 2 - 10.0), ("OUTP", u.width / 2 + 10.0)):
                result.append((net, snap(slot * width + x), u.tracks[("casn", net)][0] - y_cm))
        return result

    draft = cmfb(total, up(-40.0), mims, drops(-40.0))
    lanes = {}
    for zone in ("low", "high", "pairs", "loads"):
        lanes[zone] = pack({net: span for (z, net), span in draft.extents.items() if z == zone})
    ly.prune_cell(draft.cell.cell_index(), -1)
    height_cm = None
    for attempt in range(2):
        y_cm = -(height_cm or 40.0) - 0.6
        cm_block = cmfb(total, up(y_cm), mims, drops(y_cm), lanes)
        if height_cm is not None and abs(cm_block.height - height_cm) < 1e-6:
            break
        height_cm = cm_block.height
        ly.prune_cell(cm_block.cell.cell_index(), -1)
    top.insert(db.DCellInstArray(cm_block.cell.cell_index(), db.DTrans(0, y_cm)))

    # capacitors over the units
    def nearest(net, prefer):
        return min((cx for n, cx in cm_block.columns if n == net), key=lambda cx: abs(cx - prefer))

    for name, net, bottom, x, y in CAPACITORS:
        slot = int((x + 10.0) // width)
        vdd_x = slot * width + width / 2 + 12.0
        bottom_x = None if bottom == "VDD" else nearest(bottom, x + BOTTOM_DROP)
        capacitor(top, name, x, y, nearest(net, x + 4.0), y_cm + cm_block.mim_y, vdd_x, u.rails["VDD"][0] - 5.0,
                  bottom_x)

    # ports
    x_out = next(x for net, x in cm_block.columns if net == "vcmfb_out" and cm_block.reaches("loads", net, x))
    y_out = y_cm + cm_block.tracks[("loads", "vcmfb_out")][0]
    label(top, "vcmfb_out", x_out, y_out, "m3")
    for net in ("INP", "INN"):
        label(top, net, 0.2, u.bus_y[net])
    for net in ("OUTP", "OUTN"):
        y_line, x1, x2 = cm_block.buses[net]
        label(top, net, x1 + 0.3, y_cm + y_line)
    label(top, "VSS", 0.2, u.rails["VSS"][0], "m1")
    label(top, "VDD", 0.2, u.rails["VDD"][0], "m1")
    return top


core()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
