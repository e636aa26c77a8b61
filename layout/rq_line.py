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
PIN = {MET2: (69, 16), MET3: (70, 16)}
TEXT = {MET2: (69, 5), MET3: (70, 5)}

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
H_MIM = 10.3
Y_PTAP = 10.7
# slot: finger width of the row (the largest device drawn in it); ptap1 keeps every n-diffusion
# within 15 um of a substrate tap
SLOTS = [("msw1", 2.0), ("msw0", 2.0), ("mdln", 2.5), ("mnb", 1.5), ("ptap1", TAP_H),
         ("mns", 3.5), ("mnw", 3.0),
         ("mpw", 3.0), ("mdlp", 2.5), ("mps", 3.0)]


def snap(v):
    return round(v / GRID) * GRID


def slot_rows():
    """Bottom of each row's diffusion, and the tap strips."""
    y = Y_PTAP + TAP_H + ROW_GAP
    rows = {}
    for name, wf in SLOTS:
        rows[name] = (snap(y), wf)
        y += wf + ROW_GAP
    return rows, snap(y)


ROWS, Y_NTAP = slot_rows()
Y_TOP = snap(Y_NTAP + TAP_H + 0.7)
Y_NWELL = snap(ROWS["mpw"][0] - 0.3)

# met3 straps along the row, and the signal tracks between the n and p rows
BUSES = {"vss": ROWS["msw1"][0] + 0.6, "band1": ROWS["msw1"][0] + 1.4,
         "band0": ROWS["msw0"][0] + 1.0, "vctl": ROWS["mns"][0] + 1.7,
         "vctlp": ROWS["mps"][0] + 1.3, "vdd": ROWS["mps"][0] + 2.1}
TRACK = {t: ROWS["mpw"][0] - 0.1 + 0.7 * k for k, t in enumerate("abcd")}

# trunk x in each column kind (left-hand drawing), by role
TRUNKS = {
    "inv": {"in": 1.0, "cb0": 2.0, "vdd": 3.0, "vctlp": 3.5, "sp": 4.0, "sn": 4.5, "vctl": 5.0,
            "cb1": 5.8, "vss": 6.5, "band0": 7.0, "band1": 7.5, "dly": 8.5, "mid": 9.5},
    "tap": {"vss": 0.6, "in": 1.2, "mid": 1.8, "out": 2.4, "vdd": 3.6},
    "rep": {"vdd": 1.0, "vctlp": 2.0, "vctl": 3.0, "vss": 4.0},
}
GLOBAL = {"vdd", "vss", "vctl", "vctlp", "band0", "band1"}


class Layout:
    """Rectangles by layer, with pins (met1 straps) that trunks land on."""

    def __init__(self):
        self.rects = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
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
        self.rect(MET3, 0.7, 0.4, 8.9, 4.3)                             # band1 plate
        self.rect(MET3, 5.3, 4.3, 6.3, 5.4)                             # its tab to the switch
        self.rect(MET3, 0.7, 5.4, 4.2, 10.1)                            # band0 plate
        caps = [(1.0, 0.7, 4.3, 4.0), (5.3, 0.7, 8.6, 4.0), (1.0, 5.7, 3.9, 8.6)]
        for c in caps:
            self.rect(CAPM, *c)
            n = int((c[2] - c[0] - 0.6) / 0.5) + 1
            s0 = c[0] + (c[2] - c[0] - (n - 1) * 0.5) / 2
            for i in range(n):
                for j in range(n):
                    u, y = s0 + i * 0.5, c[1] + (s0 - c[0]) + j * 0.5
                    self.rect(VIA3, u - 0.1, y - 0.1, u + 0.1, y + 0.1)
        self.rect(MET4, 1.0, 0.7, 8.6, 4.0)
        self.rect(MET4, 1.0, 5.7, 3.9, 8.6)
        self.rect(MET4, 1.8, 4.0, 3.1, 5.7)
        self.rect(MET4, 3.5, 6.5, 10.0, 6.9)

        # top plates down to the mid trunk through a met3 island
        self.rect(MET3, 9.0, 6.4, 10.0, 7.6)
        self.rect(VIA3, 9.4, 6.6, 9.6, 6.8)
        self.vias2 += [(top, 7.3), (cb0, 9.7), (cb1, 5.0)]
        self.ends += [(top, 7.3), (cb0, 9.7), (cb1, 5.0)]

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
            if net in GLOBAL:
                ys = ys + [BUSES[net]]
                self.vias2.append((net, BUSES[net]))
            # a role tied to another net (a dummy's input) rides on that net's trunk
            u = TRUNKS[self.kind][roles[0]]
            self.rect(MET2, u - TRUNK / 2, min(ys) - 0.2, u + TRUNK / 2, max(ys) + 0.2)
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
    col.mos("mns", "n", 3.5, 0.85, 4, n("vss"), n("vctl"), n("sn"))
    col.mos("mnw", "n", 3.0, 0.15, 1, n("sn"), n("in"), n("mid"), lvt=True)
    col.mos("mpw", "p", 3.0, 0.15, 2, n("sp"), n("in"), n("mid"))
    col.mos("mps", "p", 3.0, 0.85, 8, n("vdd"), n("vctlp"), n("sp"), lvt=True)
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
    col.mos("mps", "p", 2.8, 0.85, 6, "vdd", "vctlp", "vctlp", lvt=True)
    col.mos("mns", "n", 2.45, 0.85, 4, "vss", "vctl", "vctlp")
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
        order = [("inv", W_INV, inv1, True), ("tap", W_TAP, tap, None), ("inv", W_INV, inv2, False)]
        if mirror:
            order.reverse()
        stage = {}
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

    # met3 signal tracks: inv1 -> inv2 (c), inv2 -> tap (d), stage to stage (a, b)
    seg = []
    for k, st in enumerate(stages):
        seg.append(("c", st["inv1"], "mid", st["inv2"], "in"))
        if not st["dummy"]:
            seg.append(("d", st["inv2"], "mid", st["tap"], "in"))
        if 1 <= k <= 5:
            track = "a" if k % 2 == 1 else "b"
            seg.append((track, st["inv2"], "mid", stages[k + 1]["inv1"], "in"))
    need = {id(c): {} for c in cols}
    for track, ca, ra, cb, rb in seg:
        y = TRACK[track]
        xa, xb = ca.trunk_x(ra), cb.trunk_x(rb)
        lay.rect(MET3, min(xa, xb) - 0.2, y - BUS / 2, max(xa, xb) + 0.2, y + BUS / 2)
        for c, r in ((ca, ra), (cb, rb)):
            need[id(c)].setdefault(r, []).append(y)
            c.vias2.append((c.net(r), y))
    s0 = stages[1]["inv1"]
    xp = s0.trunk_x("in")
    lay.rect(MET3, 0, TRACK["b"] - BUS / 2, xp + 0.2, TRACK["b"] + BUS / 2)
    need[id(s0)].setdefault("in", []).append(TRACK["b"])
    s0.vias2.append(("pre", TRACK["b"]))
    lay.label(MET3, "pre", 0.3, TRACK["b"])

    # tap strips reach every column's supply trunks
    strips = [(Y_PTAP, PSDM, "vss"), (ROWS["ptap1"][0], PSDM, "vss"), (Y_NTAP, NSDM, "vdd")]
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
    lay.rect(NWELL, 0, Y_NWELL, width, Y_TOP - 0.4)
    for low, high in (("msw1", "mnb"), ("mns", "mnw")):
        lay.rect(NSDM, 0, ROWS[low][0] - 0.125, width, ROWS[high][0] + ROWS[high][1] + 0.125)
    lay.rect(PSDM, 0, ROWS["mpw"][0] - 0.125, width, ROWS["mps"][0] + ROWS["mps"][1] + 0.125)
    for y, implant, net in strips:
        lay.rect(TAP, 0.3, y, width - 0.3, y + TAP_H)
        lay.rect(implant, 0.175, y - 0.125, width - 0.175, y + TAP_H + 0.125)
        yc = y + TAP_H / 2
        n = int((width - 0.8 - CUT) / CUT_PITCH) + 1
        for k in range(n):
            lay.cut(LICON, 0.4 + CUT / 2 + k * CUT_PITCH, yc, CUT)
        lay.rect(LI, 0.32, yc - 0.165, width - 0.32, yc + 0.165)
        n = int((width - 0.8 - CUT) / MCON_PITCH) + 1
        for k in range(n):
            lay.cut(MCON, 0.4 + CUT / 2 + k * MCON_PITCH, yc, CUT)
        lay.rect(MET1, 0.3, yc - 0.165, width - 0.3, yc + 0.165)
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
             (MET3, "#00897b", 0.3), (CAPM, "#5d4037", 0.6)]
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
