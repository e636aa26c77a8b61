#!/usr/bin/env python3
#------------------------------------------------------------------------------
# rq_line.py  layout of the banded delay line
#------------------------------------------------------------------------------
"""Draws rq_line (spice/rq_line.spice) on sky130 with gdstk: build/gds/rq_line.gds, and with
--png the plot doc/rq_line_layout.png."""
import argparse
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
GRID = 0.005

# ---- layers (GDS layer, datatype) ---------------------------------------------
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
PIN = {MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
TEXT = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ---- device rules used (um) ---------------------------------------------------
SD = 0.29           # source/drain width: licon 0.17 and 0.06 to the gate
ENDCAP = 0.13       # poly past diffusion
BAR_GAP = 0.25      # diffusion to the gate bar
BAR = 0.33          # gate bar: licon and 0.08 of poly either side
CUT = 0.17          # licon and mcon
CUT_PITCH = 0.34
MCON_PITCH = 0.36
STRAP = 0.29        # met1 strap over one row of mcons
ROW_GAP = 1.0       # diffusion top to the next row's diffusion, past bar and poly spacing
TRUNK = 0.3         # met2 trunk width
BUS = 0.4           # met3 strap and track width
TAP_H = 0.6

# ---- floorplan (um) -------------------------------------------------------------
W_INV, W_TAP, W_REP = 10.5, 4.3, 7.8
W_STAGE = 2 * W_INV + W_TAP
H_BANK = 10.3
# slot: finger width of the row (the largest device drawn in it). The bank sits next to the
# pfets, so that each inverter's output reaches its MIM units over a short trunk, and the band
# switches past the bank.
SLOTS = [("mnb", 1.5), ("mns", 4.4), ("ptap", TAP_H), ("mdln", 2.5), ("mnw", 3.0),
         ("mpw", 3.0), ("mdlp", 2.5), ("mps", 3.8), ("ntap", TAP_H)]
TOP_SLOTS = [("msw0", 2.0), ("msw1", 2.0), ("ptop", TAP_H)]


def snap(v):
    return round(v / GRID) * GRID


def slot_rows():
    """Bottom of each row's diffusion or tap strip, and the bank's origin."""
    rows = {}
    y = 0.8
    for name, wf in SLOTS:
        rows[name] = (snap(y), wf)
        y += wf + ROW_GAP
    bank = snap(rows["ntap"][0] + TAP_H + 2.6)
    y = bank + H_BANK + 0.4
    for name, wf in TOP_SLOTS:
        rows[name] = (snap(y), wf)
        y += wf + ROW_GAP
    return rows, bank


ROWS, Y_BANK = slot_rows()
Y_NTAP = ROWS["ntap"][0]
Y_TOP = snap(ROWS["ptop"][0] + TAP_H + 0.6)
Y_NWELL = snap(ROWS["mpw"][0] - 0.3)

# met3 straps along the row
BUSES = {"vss": ROWS["mdln"][0] + 0.6, "band0": ROWS["msw0"][0] + 1.0,
         "band1": ROWS["msw1"][0] + 1.0, "vctl": ROWS["mns"][0] + 1.7,
         "vctlp": ROWS["mps"][0] + 1.3, "vdd": ROWS["mps"][0] + 2.1}
# met4 tracks: a and b (stage to stage) run far apart, since they carry neighbouring taps
TRACK = {"a": ROWS["mpw"][0] - 0.1, "c": ROWS["mpw"][0] + 0.9, "d": ROWS["mpw"][0] + 0.9,
         "b": ROWS["mpw"][0] + 2.0}

# trunk x in each column kind (left-hand drawing), by role
TRUNKS = {
    "inv": {"in": 5.3, "cb0": 2.0, "vdd": 3.0, "vctlp": 3.5, "sp": 4.0, "sn": 4.5, "vctl": 5.0,
            "cb1": 5.8, "vss": 6.5, "band0": 7.0, "band1": 7.5, "dly": 8.5, "mid": 9.5},
    "tap": {"vss": 0.6, "in": 1.2, "mid": 1.8, "out": 2.4, "vdd": 3.6},
    "rep": {"vdd": 1.0, "vctlp": 2.0, "vctl": 3.0, "vss": 4.0},
}
GLOBAL = {"vdd", "vss", "vctl", "vctlp", "band0", "band1"}


class Layout:
    """Rectangles by layer, and the port labels."""

    def __init__(self):
        self.rects = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if not (x1 > x0 and y1 > y0):
            raise ValueError(f"empty rectangle on {layer} at ({x0}, {y0})")
        self.rects.append((layer, x0, y0, x1, y1))

    def cut(self, layer, xc, yc, size):
        self.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def label(self, layer, text, x, y, w=0.3):
        self.rect(PIN[layer], x - w / 2, y - w / 2, x + w / 2, y + w / 2)
        self.labels.append((TEXT[layer], text, snap(x), snap(y)))


class Column:
    """One column of the row, drawn left-handed in its own x and placed at x0, mirrored or not.
    Pins are (net, x0, x1, y) of met1 straps; extra points (net, y) reach trunk ends."""

    def __init__(self, lay, kind, x0, width, mirror, nets):
        self.lay, self.kind, self.x0, self.width, self.mirror = lay, kind, x0, width, mirror
        self.nets = nets
        self.pins = []
        self.ends = []
        self.vias1 = []
        self.vias2 = []

    def x(self, u):
        return self.x0 + (self.width - u if self.mirror else u)

    def rect(self, layer, u0, y0, u1, y1):
        self.lay.rect(layer, self.x(u0), y0, self.x(u1), y1)

    def net(self, role):
        return self.nets.get(role, role)

    def trunk_x(self, role):
        return self.x(TRUNKS[self.kind][role])

    # ---- one transistor, fingers along x ----
    def mos(self, slot, kind, wf, l, nf, s, g, d, lvt=False):
        y0 = ROWS[slot][0]
        width = (nf + 1) * SD + nf * l
        u0 = (self.width - width) / 2
        self.rect(DIFF, u0, y0, u0 + width, y0 + wf)
        self.rect(NSDM if kind == "n" else PSDM, u0 - 0.125, y0 - 0.125, u0 + width + 0.125,
                  y0 + wf + 0.125)
        if lvt:
            self.rect(LVTN, u0 - 0.18, y0 - 0.18, u0 + width + 0.18, y0 + wf + 0.18)

        # source and drain stripes
        n_cut = int((wf - 0.16 - CUT) / CUT_PITCH) + 1
        c0 = y0 + (wf - (n_cut - 1) * CUT_PITCH - CUT) / 2
        for i in range(nf + 1):
            uc = u0 + i * (SD + l) + SD / 2
            for k in range(n_cut):
                self.rect(LICON, uc - CUT / 2, c0 + k * CUT_PITCH, uc + CUT / 2,
                          c0 + k * CUT_PITCH + CUT)
            self.rect(LI, uc - CUT / 2, min(c0 - 0.08, y0 + 0.1), uc + CUT / 2,
                      max(c0 + (n_cut - 1) * CUT_PITCH + CUT + 0.08, y0 + wf - 0.1))
            yc = y0 + wf - 0.1 - STRAP / 2 if i % 2 == 0 else y0 + 0.1 + STRAP / 2
            self.rect(MCON, uc - CUT / 2, yc - CUT / 2, uc + CUT / 2, yc + CUT / 2)
        self.pins.append((s, u0, u0 + width, y0 + wf - 0.1 - STRAP / 2))
        self.pins.append((d, u0, u0 + width, y0 + 0.1 + STRAP / 2))

        # gates and their bar
        yb = y0 + wf + BAR_GAP
        for i in range(nf):
            ug = u0 + SD + i * (SD + l)
            self.rect(POLY, ug, y0 - ENDCAP, ug + l, yb + BAR)
        b0, b1 = u0 + SD, u0 + width - SD
        if b1 - b0 < 0.6:
            mid = (b0 + b1) / 2
            b0, b1 = mid - 0.3, mid + 0.3
        self.rect(POLY, b0, yb, b1, yb + BAR)
        n_bar = int((b1 - b0 - 0.1 - CUT) / CUT_PITCH) + 1
        k0 = b0 + (b1 - b0 - (n_bar - 1) * CUT_PITCH - CUT) / 2
        yl = yb + 0.08
        for k in range(n_bar):
            self.rect(LICON, k0 + k * CUT_PITCH, yl, k0 + k * CUT_PITCH + CUT, yl + CUT)
        l0, l1 = k0 - 0.1, k0 + (n_bar - 1) * CUT_PITCH + CUT + 0.1
        self.rect(NPC, k0 - 0.1, yl - 0.1, k0 + (n_bar - 1) * CUT_PITCH + CUT + 0.1, yl + CUT + 0.1)
        self.rect(LI, l0, yl, l1, yl + CUT)
        n_m = int((l1 - l0 - CUT) / MCON_PITCH) + 1
        m0 = l0 + (l1 - l0 - (n_m - 1) * MCON_PITCH - CUT) / 2
        for k in range(n_m):
            self.rect(MCON, m0 + k * MCON_PITCH, yl, m0 + k * MCON_PITCH + CUT, yl + CUT)
        self.pins.append((g, l0 - 0.03, l1 + 0.03, yl + CUT / 2))

    # ---- MIM bank of one stage inverter: 2.9 um unit on band0, two 3.3 um units on band1 ----
    def mim(self, cb0, cb1, top):
        # Every plate stays 1.34 um from another plate's capm (Magic's capm.11), across the
        # column edge as well.
        b = Y_BANK
        self.rect(MET3, 0.7, b + 0.4, 8.9, b + 4.3)                     # band1 plate
        self.rect(MET3, 5.3, b + 4.3, 6.3, b + 5.4)                     # its tab to the switch
        self.rect(MET3, 0.7, b + 5.4, 4.2, b + 10.1)                    # band0 plate
        caps = [(1.0, b + 0.7, 4.3, b + 4.0), (5.3, b + 0.7, 8.6, b + 4.0),
                (1.0, b + 5.7, 3.9, b + 8.6)]
        for c in caps:
            self.rect(CAPM, *c)
            n = int((c[2] - c[0] - 0.6) / 0.5) + 1
            s0 = c[0] + (c[2] - c[0] - (n - 1) * 0.5) / 2
            for i in range(n):
                for j in range(n):
                    u, y = s0 + i * 0.5, c[1] + (s0 - c[0]) + j * 0.5
                    self.rect(VIA3, u - 0.1, y - 0.1, u + 0.1, y + 0.1)
        self.rect(MET4, 1.0, b + 0.7, 8.6, b + 4.0)
        self.rect(MET4, 1.0, b + 5.7, 3.9, b + 8.6)
        self.rect(MET4, 1.8, b + 4.0, 3.1, b + 5.7)
        self.rect(MET4, 8.2, b - 1.15, 10.0, b + 1.5)

        # top plates to the mid trunk through a met3 island between the bank and the n-well tap
        self.rect(MET3, 9.0, b - 1.7, 10.0, b - 0.7)
        self.rect(VIA3, 9.4, b - 1.05, 9.6, b - 0.85)
        self.vias2 += [(top, b - 1.45), (cb0, b + 9.7), (cb1, b + 5.0)]
        self.ends += [(top, b - 1.45), (cb0, b + 9.7), (cb1, b + 5.0)]

    # ---- trunks: met2 from each net's lowest to highest connection ----
    def route(self, tracks):
        """tracks: {role: [y, ...]} met3 tracks that a role's trunk must reach."""
        reach = {}
        for net, u0, u1, y in self.pins:
            reach.setdefault(net, []).append(y)
        for net, y in self.ends:
            reach.setdefault(net, []).append(y)
        for role, ys in tracks.items():
            reach.setdefault(self.net(role), []).extend(ys)
        by_net = {}
        for role in TRUNKS[self.kind]:
            by_net.setdefault(self.net(role), []).append(role)
        for net, roles in by_net.items():
            roles.sort(key=lambda r: r != net)
        for net, ys in reach.items():
            roles = by_net.get(net)
            if not roles:
                raise ValueError(f"{self.kind} column at {self.x0}: no trunk for {net}")

            # No met2 may pass under a capm, so an inverter's vss trunk is split at the bank and
            # its switch part reaches the others through the switches' tap strip.
            groups = [ys]
            if self.kind == "inv":
                groups = [g for g in ([y for y in ys if y < Y_BANK], [y for y in ys if y >= Y_BANK])
                          if g]
            for group in groups:
                if net in GLOBAL and (len(groups) == 1 or (BUSES[net] < Y_BANK) == (group[0] < Y_BANK)):
                    group = group + [BUSES[net]]
                    self.vias2.append((net, BUSES[net]))
                # a role tied to another net (a dummy's input) rides on that net's trunk
                u = TRUNKS[self.kind][roles[0]]
                self.rect(MET2, u - TRUNK / 2, min(group) - 0.2, u + TRUNK / 2, max(group) + 0.2)
        for net, u0, u1, y in self.pins:
            u = TRUNKS[self.kind][by_net[net][0]]
            self.rect(MET1, min(u0, u - 0.25), y - STRAP / 2, max(u1, u + 0.25), y + STRAP / 2)
            self.rect(VIA1, u - 0.075, y - 0.075, u + 0.075, y + 0.075)
        for net, y in self.vias1:
            u = TRUNKS[self.kind][by_net[net][0]]
            self.rect(VIA1, u - 0.075, y - 0.075, u + 0.075, y + 0.075)
        for net, y in self.vias2:
            u = TRUNKS[self.kind][by_net[net][0]]
            self.rect(VIA2, u - 0.1, y - 0.1, u + 0.1, y + 0.1)


# ---- column kinds --------------------------------------------------------------

def inverter(col, loaded):
    n = col.net
    col.mos("msw1", "n", 2.0, 0.15, 2, n("vss"), n("band1"), n("cb1"))
    col.mos("msw0", "n", 2.0, 0.15, 1, n("vss"), n("band0"), n("cb0"))
    col.mos("mnb", "n", 1.5, 1.0, 1, n("vss"), n("vdd"), n("sn"))
    col.mos("mns", "n", 4.4, 0.85, 4, n("vss"), n("vctl"), n("sn"))
    col.mos("mnw", "n", 3.0, 0.15, 1, n("sn"), n("in"), n("mid"), lvt=True)
    col.mos("mpw", "p", 3.0, 0.15, 2, n("sp"), n("in"), n("mid"))
    col.mos("mps", "p", 3.8, 0.85, 8, n("vdd"), n("vctlp"), n("sp"), lvt=True)
    if loaded:
        # the load of a tap buffer's input, so that mid and out see the same
        col.mos("mdln", "n", 2.5, 0.15, 1, n("vss"), n("mid"), n("dly"))
        col.mos("mdlp", "p", 2.5, 0.15, 2, n("vdd"), n("mid"), n("dly"))
    col.mim(n("cb0"), n("cb1"), n("mid"))


def tap_buffer(col):
    n = col.net
    col.mos("mnw", "n", 2.5, 0.15, 1, n("vss"), n("in"), n("mid"))
    col.mos("mpw", "p", 2.5, 0.15, 2, n("vdd"), n("in"), n("mid"))
    col.mos("mns", "n", 3.25, 0.15, 2, n("vss"), n("mid"), n("out"))
    col.mos("mps", "p", 2.5, 0.15, 8, n("vdd"), n("mid"), n("out"))
    col.ends.append((n("out"), 0.4))


def replica(col):
    col.mos("mps", "p", 3.55, 0.85, 6, "vdd", "vctlp", "vctlp", lvt=True)
    col.mos("mns", "n", 3.08, 0.85, 4, "vss", "vctl", "vctlp")
    col.mos("mnb", "n", 1.05, 1.0, 1, "vss", "vdd", "vctlp")


# ---- the row ------------------------------------------------------------------

STAGES = [("sl", "vss", "dml"), ("s0", "pre", "t0"), ("s1", "t0", "t90"), ("s2", "t90", "t180"),
          ("s3", "t180", "t270"), ("s4", "t270", "t360"), ("sr", "t360", "dmr")]
CLOCK = {"t0": "clk0", "t90": "clk90", "t180": "clk180", "t270": "clk270", "t360": "clk360"}


def build():
    lay = Layout()
    cols, stages = [], []
    x = 0.0
    for k, (name, inp, out) in enumerate(STAGES):
        mirror = k % 2 == 0          # S0 is drawn as is, so SL and every other stage mirror
        dummy = name in ("sl", "sr")
        inv1 = {r: f"{name}_{r}1" for r in ("sp", "sn", "cb0", "cb1", "dly")}
        inv1.update({"in": inp, "mid": f"{name}_m"})
        inv2 = {r: f"{name}_{r}2" for r in ("sp", "sn", "cb0", "cb1")}
        inv2.update({"in": f"{name}_m", "mid": out})
        tap = {"in": "vss" if dummy else out, "mid": f"{name}_tm",
               "out": f"{name}_tout" if dummy else CLOCK[out]}
        order = [("inv", W_INV, inv1, True), ("inv", W_INV, inv2, False), ("tap", W_TAP, tap, None)]
        if mirror:
            order.reverse()
        stage = {"x0": x}
        for kind, width, nets, loaded in order:
            col = Column(lay, kind, x, width, mirror, nets)
            if kind == "inv":
                inverter(col, loaded)
                stage["inv1" if loaded else "inv2"] = col
            else:
                tap_buffer(col)
                stage["tap"] = col
            cols.append(col)
            x += width
        stage["name"], stage["dummy"] = name, dummy
        stages.append(stage)
    rep = Column(lay, "rep", x, W_REP, False, {})
    replica(rep)
    cols.append(rep)
    width = x + W_REP

    # met4 signal tracks: inv1 -> inv2 (c), inv2 -> tap (d), stage to stage (a, b). Each stage
    # to stage wire runs over the whole of both its stages, so that every stage, drawn as is or
    # mirrored, has its input and its output wire over its full width.
    seg = []
    for k, st in enumerate(stages):
        seg.append(("c", st["inv1"], "mid", st["inv2"], "in", None))
        if not st["dummy"]:
            seg.append(("d", st["inv2"], "mid", st["tap"], "in", None))
        if 1 <= k <= 5:
            track = "a" if k % 2 == 1 else "b"
            span = (st["x0"] + 0.2, stages[k + 1]["x0"] + W_STAGE - 0.2)
            seg.append((track, st["inv2"], "mid", stages[k + 1]["inv1"], "in", span))
    s0 = stages[1]["inv1"]
    seg.append(("b", None, None, s0, "in", (0.0, stages[1]["x0"] + W_STAGE - 0.2)))
    need = {id(c): {} for c in cols}
    for track, ca, ra, cb, rb, span in seg:
        y = TRACK[track]
        ends = [(c, r) for c, r in ((ca, ra), (cb, rb)) if c is not None]
        xs = [c.trunk_x(r) for c, r in ends]
        x0, x1 = span or (min(xs) - 0.2, max(xs) + 0.2)
        lay.rect(MET4, x0, y - BUS / 2, x1, y + BUS / 2)
        for c, r in ends:
            x = c.trunk_x(r)
            lay.rect(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            lay.cut(VIA3, x, y, 0.2)
            need[id(c)].setdefault(r, []).append(y)
            c.vias2.append((c.net(r), y))
    lay.label(MET4, "pre", 0.3, TRACK["b"])

    # tap strips reach every column's supply trunks
    strips = [(ROWS["ptap"][0], PSDM, "vss"), (Y_NTAP, NSDM, "vdd"), (ROWS["ptop"][0], PSDM, "vss")]
    for c in cols:
        for y, _, net in strips:
            c.ends.append((net, y + TAP_H / 2))
            c.vias1.append((net, y + TAP_H / 2))
        c.route(need[id(c)])

    # straps along the row
    for net, y in BUSES.items():
        lay.rect(MET3, 0, y - BUS / 2, width, y + BUS / 2)
        if net != "vctlp":
            lay.label(MET3, net, 0.3, y)
    for st in stages:
        if not st["dummy"]:
            tap = st["tap"]
            lay.label(MET2, tap.net("out"), tap.trunk_x("out"), 0.4, w=TRUNK)

    # wells, implants and tap strips
    lay.rect(NWELL, 0, Y_NWELL, width, Y_NTAP + TAP_H + 0.3)
    for low, high in (("mnb", "mns"), ("mdln", "mnw"), ("msw0", "msw1")):
        lay.rect(NSDM, 0, ROWS[low][0] - 0.125, width, ROWS[high][0] + ROWS[high][1] + 0.125)
    lay.rect(PSDM, 0, ROWS["mpw"][0] - 0.125, width, ROWS["mps"][0] + ROWS["mps"][1] + 0.125)
    for y, implant, net in strips:
        lay.rect(TAP, 0.3, y, width - 0.3, y + TAP_H)
        lay.rect(implant, 0.175, y - 0.125, width - 0.175, y + TAP_H + 0.125)
        yc = y + TAP_H / 2

        # contacts centred in each slice, so that mirrored slices match
        for x0, w in [(st["x0"], W_STAGE) for st in stages] + [(rep.x0, W_REP)]:
            for cut, pitch in ((LICON, CUT_PITCH), (MCON, MCON_PITCH)):
                n = int((w - 0.8 - CUT) / pitch) + 1
                first = x0 + (w - (n - 1) * pitch) / 2
                for k in range(n):
                    lay.cut(cut, first + k * pitch, yc, CUT)
        lay.rect(LI, 0.32, yc - 0.165, width - 0.32, yc + 0.165)
        lay.rect(MET1, 0.3, yc - 0.165, width - 0.3, yc + 0.165)

    # Rows are placed from the n rows up; the block is then turned over, so that the band
    # switches sit under the bank and the clock outputs leave at the top edge.
    lay.rects = [(layer, x0, snap(Y_TOP - y1), x1, snap(Y_TOP - y0))
                 for layer, x0, y0, x1, y1 in lay.rects]
    lay.labels = [(layer, text, x, snap(Y_TOP - y)) for layer, text, x, y in lay.labels]
    return lay, width


def write_gds(lay, path):
    lib = gdstk.Library("rq_line", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("rq_line")
    for (layer, dtype), x0, y0, x1, y1 in lay.rects:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dtype))
    for (layer, ttype), text, x, y in lay.labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=ttype))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))


def write_png(lay, width, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle
    style = [(NWELL, "#d8d8a0", 1.0), (DIFF, "#4caf50", 1.0), (POLY, "#e53935", 1.0),
             (LI, "#8e24aa", 0.35), (MET1, "#1e88e5", 0.35), (MET2, "#fb8c00", 0.5),
             (MET3, "#00897b", 0.3), (MET4, "#c2185b", 0.35), (CAPM, "#5d4037", 0.6)]
    fig, ax = plt.subplots(figsize=(12, 3.4), dpi=100)
    for layer, color, alpha in style:
        for lyr, x0, y0, x1, y1 in lay.rects:
            if lyr == layer:
                ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, color=color, alpha=alpha, lw=0))
    ax.set_xlim(0, width)
    ax.set_ylim(0, Y_TOP)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title("rq_line: dummy, S0 to S4, dummy, vctlp replica (layout/rq_line.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": "layout/rq_line.py"})


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", default=str(ROOT / "build/gds/rq_line.gds"))
    ap.add_argument("--png", default=None)
    a = ap.parse_args()
    lay, width = build()
    write_gds(lay, pathlib.Path(a.gds))
    if a.png:
        write_png(lay, width, a.png)
    print(f"rq_line: {width:.2f} x {Y_TOP:.2f} um, {len(lay.rects)} rectangles -> {a.gds}")


if __name__ == "__main__":
    main()
