# ------------------------------------------------------------------------------
# karto_core.py    drawn KARTO core from SG13_dev PCells
# ------------------------------------------------------------------------------

import os
import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes (w um, l um, ng; rppd: w um, l um, bends; cmim: w um, l um)
# ------------------------------------------------------------------------------

SIZES = {
    "unit.xm0":  (16.0, 2.0, 4),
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
    "unit.xm11": (2.0,  4.0, 2),
    "unit.xm12": (2.0,  4.0, 2),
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
    "cmfb.xm1":  (4.0,  1.0, 2),
    "cmfb.xm2":  (4.0,  1.0, 2),
    "cmfb.xm3":  (4.0,  1.0, 2),
    "cmfb.xm4":  (4.0,  1.0, 2),
    "cmfb.xm5":  (2.0,  4.0, 2),
    "cmfb.xm6":  (2.0,  4.0, 2),
    "cmfb.xm7":  (2.0,  4.0, 2),
    "cmfb.xm8":  (2.0,  4.0, 2),
    "cmfb.xm9":  (8.0,  2.0, 4),
    "cmfb.xm10": (8.0,  2.0, 4),
    "cmfb.xm11": (4.0,  2.0, 2),
    "cmfb.xm12": (2.0,  4.0, 2),
    "cmfb.xm13": (4.0,  1.0, 2),
    "cmfb.xm14": (2.0,  1.0, 1),
    "cmfb.xm15": (6.0,  4.0, 6),
    "cmfb.xr1":  (0.5,  58.0, 3),
    "cmfb.xr2":  (0.5,  58.0, 3),
    "cmfb.xcc":  (10.0, 10.0),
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


PMOS = {"unit.xm3", "unit.xm4", "unit.xm5", "unit.xm6", "pdsw.xi1p", "pdsw.xi2p", "cmfb.xm9", "cmfb.xm10",
        "cmfb.xm11"} | {"pdsw.xtp%d" % k for k in range(6)} | {"pdsw.xpu2", "pdsw.xpu3"}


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

    # Every column lands on each bar, track, tap and bus of its own net that it
    # crosses, and tracks stretch to every column of their net.
    def wire(self):
        cell = self.cell
        spans = []
        for net, x in self.columns:
            ys = []
            for (zone, tnet), (y, x1, x2) in self.tracks.items():
                if tnet == net:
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
            xs = [x for n, x in self.columns if n == net] + [v for v in (x1, x2) if v is not None]
            assert xs, (cell.name, zone, net)
            a, b = min(xs) - 0.15, max(xs) + 0.15
            if b - a < 0.6:
                a, b = (a + b) / 2 - 0.3, (a + b) / 2 + 0.3
            for other, oy, oa, ob in drawn:
                if abs(oy - y) < 0.01 and oa < b + 0.25 and a < ob + 0.25:
                    raise ValueError("tracks %s and %s overlap in %s" % (net, other, cell.name))
            drawn.append((net, y, a, b))
            rect(cell, "m2", a, y - WIRE / 2, b, y + WIRE / 2)

# ------------------------------------------------------------------------------
# Unit amplifier
# ------------------------------------------------------------------------------

# Unit columns stay within COLUMN_REACH of the centre. The EDGE strip on each
# side is left to the switch lines and supplies (left) and the CMFB (right).
COLUMN_REACH = 12.0
EDGE = 10.0

# The dummy tie stays one track away, so that both folding nodes see the same
# neighbours under the input quad.
QUAD_LANES = ["fa", "tail", "fb", None, "VSS"]

# The outputs keep 1.6 um to their neighbours and 2.1 um to each other, because
# every femtofarad between them loads each side twice in differential mode.
UNIT_BUSES = {"vbp": 0.0, "vbpc": 0.7, "vbt": 1.4, "OUTN": 3.4, "OUTP": 5.9, "vbnc": 7.9, "vbn": 8.6, "vcmfb": 9.3}
SHARED = {"OUTP", "OUTN", "INP", "INN"}

# vcmfb gate columns over the sink parts in the tail row
VCMFB_X = 9.0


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
    m11 = part("unit.xm11", 1, "VSS", "na", "vcmfb")
    m12 = part("unit.xm12", 1, "VSS", "nb", "vcmfb")
    tails = [dummy_like(m11, "VSS"), m11, m0, m12, dummy_like(m12, "VSS")]
    m1a, m1b = part("unit.xm1", 2, "tail", "fa", "INP"), part("unit.xm1", 2, "tail", "fa", "INP")
    m2a, m2b = part("unit.xm2", 2, "tail", "fb", "INN"), part("unit.xm2", 2, "tail", "fb", "INN")
    quad_low = [dummy_like(m1a, "VSS"), m2a, m1b, dummy_like(m1a, "VSS")]
    quad_high = [dummy_like(m1a, "VSS"), m1a, m2b, dummy_like(m1a, "VSS")]
    m5 = part("unit.xm5", 1, "fa", "OUTN", "vbpc")
    m6 = part("unit.xm6", 1, "fb", "OUTP", "vbpc")
    cascodes_p = [dummy_like(m5, "VDD"), m5, m6, dummy_like(m6, "VDD")]
    source_rows = interleaved("unit.xm3", "unit.xm4", SOURCE_ROWS, ("VDD", "fa", "vbp"), ("VDD", "fb", "vbp"), "VDD",
                              {SOURCE_ROWS - 1})

    rows = sink_rows + source_rows + [cascodes_n, tails, quad_low, cascodes_p]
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
    tail_lanes = ["tail", "na", "nb"]
    y_f = y_g + 1.0 + 0.45 + TRACK * (len(tail_lanes) - 1) + 0.45
    p_tail = centred(block, xc, y_f, -1, tails, "tail", tail_lanes, ("VSS", tap_g))
    y_e = y_f + fw(tails) + 0.45 + TRACK * (len(QUAD_LANES) - 1) + 1.05
    centred(block, xc, y_e, -1, quad_low, "qlow", QUAD_LANES)
    y_d = y_e + fw(quad_low) + 1.6
    p_qhigh = centred(block, xc, y_d, +1, quad_high, "qhigh", QUAD_LANES)
    y_w = y_d + fw(quad_high) + 0.45 + TRACK * (len(QUAD_LANES) - 1) + 0.35
    tap_w = block.tap("ntap1", "VDD", 0.0, width, y_w)

    # PMOS cascodes and folding sources
    y_c = y_w + 1.7
    # Each lane holds a mirrored pair of nets that never overlap, so the drain
    # strips of both cascodes run equally far past their sources.
    casp_lanes = [("fa", "fb"), None, ("OUTN", "OUTP"), None, "VDD"]
    p_casp = centred(block, xc, y_c, +1, cascodes_p, "casp", casp_lanes)
    pmos_rows = [(p_casp, y_c, fw(cascodes_p))]
    y_b = y_c + fw(cascodes_p) + 0.45 + 4 * TRACK + 1.05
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
    input_high = y_d + fw(quad_high) / 2
    input_low = y_e + fw(quad_low) / 2
    block.bus("INP", input_high, 0.0, width)
    block.bus("INN", input_low, 0.0, width)

    # columns
    x_qa = span(p_qhigh, 1)
    x_qb = span(p_qhigh, 2)
    columns = [
        ("fa", xc - 6.0), ("fb", xc + 6.0), ("tail", xc - 5.0), ("VSS", xc + 5.0),
        ("INP", x_qa - 0.3), ("INN", x_qa + 0.3), ("INP", x_qb - 0.3), ("INN", x_qb + 0.3),
        ("vbp", xc - 8.5), ("vbpc", xc - 3.5), ("OUTN", xc - 10.0), ("OUTP", xc + 10.0),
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

    lanes = ["enb", "ent", tuple(LINES)] + [local[line] for line in LINES]
    x0 = 13.0
    y_tap = block.tap("ptap1", "VSS", 0.5, width - 0.5, 0.0)
    y_n = 0.45 + TRACK * (len(lanes) - 1) + 0.15 + 1.2 + 0.35
    rows_n = block.row(x0, y_n, -1, n_inv + n_park + n_gate, "n", lanes, ("VSS", y_tap))
    fw_n = max(d.w / d.ng for d in n_inv + n_park + n_gate)
    y_p = y_n + fw_n + 1.6
    fw_p = max(d.w / d.ng for d in p_inv + p_park + p_gate)
    y_t = y_p + fw_p + 0.45 + TRACK * (len(lanes) - 1) + 0.6
    rows_p = block.row(x0, y_p, +1, p_inv + p_gate + p_park, "p", lanes, ("VDD", y_t + 0.5))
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
    block.column("ent", span(rows_p, len(rows_p) - 1))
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
# Common-mode feedback amplifier, centred on x = 0
# ------------------------------------------------------------------------------

CMFB_BUSES = ["OUTP", "VCM", "OUTN"]

# Columns toward the units climb in the right edge strip of unit 1. OUTP, VCM
# and OUTN continue gate columns of the left half of the sensing row, vbn
# passes between two of them, and VDD and VSS start at their taps clear of
# the sensing row.
CMFB_UP = {"OUTP": 2, "VCM": 3, "OUTN": 4}


def cmfb(half_width):
    block = Block("karto_cmfb")
    cell = block.cell

    # devices
    m1a, m1b = part("cmfb.xm1", 2, "sa", "sense", "OUTP"), part("cmfb.xm1", 2, "sa", "sense", "OUTP")
    m2a, m2b = part("cmfb.xm2", 2, "sb", "ref", "VCM"), part("cmfb.xm2", 2, "sb", "ref", "VCM")
    m3a, m3b = part("cmfb.xm3", 2, "sc", "sense", "OUTN"), part("cmfb.xm3", 2, "sc", "sense", "OUTN")
    m4a, m4b = part("cmfb.xm4", 2, "sd", "ref", "VCM"), part("cmfb.xm4", 2, "sd", "ref", "VCM")
    m13a, m13b = part("cmfb.xm13", 2, "nd", "nx", "VCM"), part("cmfb.xm13", 2, "nd", "nx", "VCM")
    sensing = [dummy_like(m1a, "VSS"), m13a, m1a, m2a, m3a, m4a, m4b, m3b, m2b, m1b, m13b, dummy_like(m1a, "VSS")]
    sinks = [part("cmfb.xm%d" % k, 1, "VSS", net, "vbn") for k, net in zip((5, 6, 7, 8), ("sa", "sb", "sc", "sd"))]
    tails = [dummy_like(sinks[0], "VSS")] + sinks + [dummy_like(sinks[-1], "VSS")]
    m12 = part("cmfb.xm12", 1, "VSS", "nd", "vcmfb_out")
    m15 = part("cmfb.xm15", 1, "VSS", "vcmfb_out", "vbn")
    # The follower drain climbs to the VDD tap on a column of its own, so that
    # the VDD column toward the units starts at the tap.
    m14 = part("cmfb.xm14", 1, "vcmfb_out", "follower_drain", "nx")
    output = [dummy_like(m12, "VSS"), m12, m15, m14, dummy_like(m12, "VSS")]
    m9 = part("cmfb.xm9", 1, "VDD", "sense", "sense")
    m11 = part("cmfb.xm11", 1, "VDD", "nx", "sense")
    m10 = part("cmfb.xm10", 1, "VDD", "ref", "ref")
    loads = [dummy_like(m9, "VDD"), m9, m11, m10, dummy_like(m10, "VDD")]
    fw = lambda devices: max(d.w / d.ng for d in devices)

    rw, rl, bends = SIZES["cmfb.xr1"]
    resistor = pcell("rppd", {"w": um(rw), "l": um(rl), "b": bends})
    cw, cl = SIZES["cmfb.xcc"]
    capacitor = pcell("cmim", {"w": um(cw), "l": um(cl)})
    half = row_width(tails) / 2
    half_sense = row_width(sensing) / 2

    # tails and output row face one tap along the bottom
    y_vss = block.tap("ptap1", "VSS", -half - 0.5, half_width - 0.5, 0.0)
    tail_lanes = ["sa", "sb", "sc", "sd"]
    y_t = 1.0 + 0.45 + TRACK * (len(tail_lanes) - 1) + 0.45
    centred(block, 0.0, y_t, -1, tails, "tail", tail_lanes, ("VSS", y_vss))
    out_lanes = ["nd", "vcmfb_out", "follower_drain"]
    p_out = block.row(half + 1.0, y_t, -1, output, "out", out_lanes, ("VSS", y_vss))
    rect(cell, "m1", -half, y_vss - 0.3, half_width - 0.5, y_vss + 0.3)

    # sensing row in the middle, loads to its left on the same tracks
    y_s = y_t + fw(tails) + 1.6
    sense_lanes = ["sa", "sb", "sc", "sd", "sense", "ref", "nx", "nd", "VSS"]
    p_sense = centred(block, 0.0, y_s, +1, sensing, "sense", sense_lanes)
    y_n = y_s + fw(sensing) + 0.45 + TRACK * (len(sense_lanes) - 1) + 0.6
    # The terminal columns of the left resistor pass between the sensing row
    # and the loads.
    load_right = -half - 3.7
    p_load = block.row(load_right - row_width(loads), y_s, +1, loads, "sense", sense_lanes, ("VDD", y_n + 0.5))
    x_drain = span(p_out, 3) + 2.0
    load_left = p_load[0][1] - 1.5
    y_vdd = block.tap("ntap1", "VDD", load_left + 0.3, x_drain + 1.5, y_n)

    rect(cell, "nwell", load_left, y_s - 0.9, load_right + 1.5, y_n + 1.3)
    rect(cell, "psd", p_load[0][1] - 0.18, y_s - 0.6, p_load[-1][2] + 0.18, y_s + fw(loads) + 0.3)

    # Degeneration resistors, terminals toward the rows. The left one lies
    # below the load well, the right one beside the sensing row and above the
    # output row. Their heights keep each terminal pad clear of the tracks of
    # the other nets.
    pins = sorted(s.dbbox().center() for s in resistor.shapes(layer["m1"]).each())
    terminals = {}
    for nets, side, rotation, inner, base in ((("sa", "sb"), -1, db.DTrans.R90, half + 2.0, 1.6),
                                              (("sc", "sd"), +1, db.DTrans.R270, half_sense + 2.0, y_s + 0.7)):
        turned = db.DTrans(rotation)
        end = (turned * pins[0]).x
        lift = base - min((turned * pin).y for pin in pins)
        place = db.DTrans(rotation, db.DVector(side * inner - end, lift))
        cell.insert(db.DCellInstArray(resistor.cell_index(), place))
        for k, (net, pin) in enumerate(zip(nets, pins)):
            x, y = (place * pin).x, (place * pin).y
            if k:
                rect(cell, "m1", x, y - 0.15, x - side * 1.0, y + 0.15)
                x -= side * 0.8
            terminals[net] = (x, y)

    # MIM capacitor at the right end, bottom plate (Metal5) to VSS and top
    # plate through TopMetal1 to a Metal5 island beside it
    cap_x, cap_y = half_width - cw - 2.0, y_n + 0.7 - cl
    cell.insert(db.DCellInstArray(capacitor.cell_index(), db.DTrans(cap_x, cap_y)))
    top_y = cap_y + cl / 2
    island = cap_x - 0.6 - 0.3 - 0.31
    rect(cell, "tm1", island - 0.63, top_y - 0.82, cap_x + 1.0, top_y + 0.82)
    square(cell, "tv1", island, top_y, 0.42)
    square(cell, "m5", island, top_y, 0.62)
    square(cell, "v4", island, top_y, VIA)
    square(cell, "m4", island, top_y, PAD)
    x_plate = cap_x + cw + 0.3
    for y in (cap_y + 1.0, cap_y + cl - 1.0):
        square(cell, "v4", x_plate, y, VIA)
        square(cell, "m4", x_plate, y, PAD)
    block.column("VSS", x_plate, (cap_y + 1.0, "m4"), (cap_y + cl - 1.0, "m4"))

    # columns inside
    for net in ("sa", "sb", "sc", "sd"):
        block.column(net, terminals[net][0], (terminals[net][1], "m1"))
    gates = [span(p_sense, k) for k in range(len(sensing))]
    for index in (-3, -4, -5):
        block.column(sensing[index].nets[2], gates[index])
    block.column("VCM", 0.0)
    block.column("VCM", gates[1])
    block.column("VCM", gates[-2])
    block.column("sense", span(p_load, 1) - 2.0)
    block.column("ref", span(p_load, 3) + 2.0)
    block.column("nd", span(p_out, 1) + 2.0)
    block.column("follower_drain", x_drain, (y_vdd, "m1"))
    block.column("vcmfb_out", span(p_out, 1))
    block.column("vbn", span(p_out, 2))
    x_nx = span(p_out, 3)
    block.column("nx", x_nx, (top_y, "m4"))
    rect(cell, "m4", x_nx, top_y - WIRE / 2, island, top_y + WIRE / 2)
    square(cell, "m4", x_nx, top_y, PAD)

    # columns toward the units
    block.up = {net: gates[k] for net, k in CMFB_UP.items()}
    block.up["vbn"] = (gates[2] + gates[3]) / 2
    block.up["VDD"] = -0.6
    block.up["VSS"] = gates[0] - 2.5

    # short buses joining the gate columns of each net, and vbn out to the
    # follower bias at the right
    for k, net in enumerate(CMFB_BUSES + ["vbn"]):
        xs = [x for n, x in block.columns if n == net] + [block.up[net]]
        block.bus(net, y_s + 0.6 + 0.8 * k, min(xs) - 0.3, max(xs) + 0.3)
    block.rails = {"VSS": y_vss, "VDD": y_vdd}
    block.height = y_n + 1.5
    return block


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

ORDER = [3, 1, 2, 4]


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

    # CMFB under units 1 and 2
    # Unit 1 carries the global lines on its own buses, so the CMFB takes vbn
    # there and only VCM climbs to the M5 lines.
    cm = cmfb(2 * width)
    y_cm = -cm.height - 0.6
    for net in ("OUTP", "VCM", "OUTN", "vbn"):
        target = (u.bus_y[net] - y_cm, "m4") if net in u.bus_y else (y_band + GLOBAL_Y[net] - y_cm, "m5")
        cm.column(net, cm.up[net], target)
    cm.column("VDD", cm.up["VDD"], (cm.rails["VDD"], "m1"), (u.rails["VDD"][0] - y_cm, "m1"))
    cm.column("VSS", cm.up["VSS"], (cm.rails["VSS"], "m1"), (u.rails["VSS"][0] - y_cm, "m1"))
    cm.wire()
    top.insert(db.DCellInstArray(cm.cell.cell_index(), db.DTrans(2 * width, y_cm)))

    # ports
    x_out = 2 * width + next(x for net, x in cm.columns if net == "vcmfb_out")
    y_out = y_cm + cm.tracks[("out", "vcmfb_out")][0]
    rect(top, "m3", x_out - WIRE / 2, y_out - 0.3, x_out + WIRE / 2, y_out + 0.3)
    label(top, "vcmfb_out", x_out, y_out, "m3")
    for net in ("INP", "INN", "OUTP", "OUTN"):
        label(top, net, 0.2, u.bus_y[net])
    label(top, "VSS", 0.2, u.rails["VSS"][0], "m1")
    label(top, "VDD", 0.2, u.rails["VDD"][0], "m1")
    return top


core()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
