import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "met1_label": (68, 5), "met3_label": (70, 5),
}

# converter, cells/converter.spice
# name: device, drain, gate, source, w, l, fingers
CONVERTER_MOS = [
    ("xma", "nfet_01v8", "VCP", "A", "s", 1, 0.5, 1),
    ("xmb", "nfet_01v8", "VCP", "BB", "s", 1, 0.5, 1),
    ("xmc", "nfet_01v8", "VCN", "AB", "m", 2, 0.5, 1),
    ("xmd", "nfet_01v8", "m", "B", "s", 2, 0.5, 1),
    ("xmdi", "nfet_01v8", "IBC", "IBC", "q", 3, 1, 1),
    ("xmdr", "nfet_01v8", "q", "IBC", "VSS", 1, 6, 1),
    ("xmtc", "nfet_01v8", "s", "IBC", "t", 4, 1, 1),
    ("xmt", "nfet_01v8", "t", "IBC", "VSS", 1.335, 6, 1),
]

# res_high_po units of w = 2, l = 24, top head first
CONVERTER_RES = [
    ("xrc1", "VDD", "x1"), ("xrc2", "x2", "x1"), ("xrc3", "x2", "x3"), ("xrc4", "x4", "x3"),
    ("xrc5", "x4", "x5"), ("xrc6", "x6", "x5"), ("xrc7", "x6", "x7"), ("xrc8", "cm", "x7"),
    ("xr1a", "cm", "p1"), ("xr1b", "p2", "p1"), ("xr1c", "p2", "p3"), ("xr1d", "p4", "p3"),
    ("xr1e", "p4", "p5"), ("xr1f", "p6", "p5"), ("xr1g", "p6", "p7"), ("xr1h", "p8", "p7"),
    ("xr1i", "p8", "p9"), ("xr1j", "p10", "p9"), ("xr1k", "p10", "p11"), ("xr1l", "VCP", "p11"),
    ("xr2a", "cm", "n1"), ("xr2b", "n2", "n1"), ("xr2c", "n2", "n3"), ("xr2d", "n4", "n3"),
    ("xr2e", "n4", "n5"), ("xr2f", "n6", "n5"), ("xr2g", "n6", "VCN"),
]

# common centroid of R1 (1), R2 (2) and the common-mode string (c), left half mirrored about a centre R2
CENTROID_HALF = "1c121c12c1c12"

# name: top plate, bottom plate, w, l
CONVERTER_MIM = [("xcd", "VCP", "VCN", 36, 36), ("xcp", "VCP", "VDD", 10, 10), ("xcn", "VCN", "VDD", 10, 10)]

CONVERTER_PORTS = ["VDD", "VSS", "A", "AB", "B", "BB", "VCP", "VCN", "IBC"]

# core's own gates and buffers, cells/core.spice
CORE_MOS = [
    ("xmn1", "nfet_01v8", "magb", "a", "VSS", 0.84, 0.15, 1),
    ("xmn2", "nfet_01v8", "magb", "bb", "VSS", 0.84, 0.15, 1),
    ("xmp1", "pfet_01v8", "p1", "a", "VDD", 1.68, 0.15, 1),
    ("xmp2", "pfet_01v8", "magb", "bb", "p1", 1.68, 0.15, 1),
    ("xmag.xmp1", "pfet_01v8", "MAG", "magb", "VDD", 2, 0.15, 1),
    ("xmag.xmn1", "nfet_01v8", "MAG", "magb", "VSS", 1, 0.15, 1),
    ("xmn3", "nfet_01v8", "signb", "s", "VSS", 0.84, 0.15, 1),
    ("xmp3", "pfet_01v8", "signb", "s", "VDD", 0.84, 0.15, 1),
    ("xsign.xmp1", "pfet_01v8", "SIGN", "signb", "VDD", 2, 0.15, 1),
    ("xsign.xmn1", "nfet_01v8", "SIGN", "signb", "VSS", 1, 0.15, 1),
]

# comparator instances: name, REFP, REFN, Q, QB
CORE_COMPARATORS = [("xpos", "RH", "RL", "a", "ab"), ("xzero", "RM", "RM", "s", "sb"), ("xneg", "RL", "RH", "b", "bb")]

CORE_PORTS = ["VDD", "VSS", "INP", "INN", "RH", "RM", "RL", "VCMC", "PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B",
              "STROBE", "IBC", "VCP", "VCN", "SIGN", "MAG"]

# comparator, cells/comparator.spice and cells/comparator_flop.spice
COMPARATOR_MOS = {
    "xsipn": ("nfet_01v8", "tp", "PH1", "INP", 3, 0.15, 1),
    "xsipp": ("pfet_01v8", "tp", "PH1B", "INP", 10, 0.15, 1),
    "xsrpn": ("nfet_01v8", "tp", "PH2", "REFP", 0.84, 0.15, 1),
    "xsrpp": ("pfet_01v8", "tp", "PH2B", "REFP", 4, 0.15, 1),
    "xsinn": ("nfet_01v8", "tn", "PH1", "INN", 3, 0.15, 1),
    "xsinp": ("pfet_01v8", "tn", "PH1B", "INN", 10, 0.15, 1),
    "xsrnn": ("nfet_01v8", "tn", "PH2", "REFN", 0.84, 0.15, 1),
    "xsrnp": ("pfet_01v8", "tn", "PH2B", "REFN", 4, 0.15, 1),
    "xrsp": ("nfet_01v8", "xp", "PH1E", "VCMC", 10, 0.15, 1),
    "xrpp": ("pfet_01v8_lvt", "xp", "PH1EB", "VCMC", 10, 0.35, 1),
    "xrsn": ("nfet_01v8", "xn", "PH1E", "VCMC", 10, 0.15, 1),
    "xrpn": ("pfet_01v8_lvt", "xn", "PH1EB", "VCMC", 10, 0.35, 1),
    "xinl": ("nfet_01v8", "sl", "xp", "VSS", 18, 1, 2),
    "xinr": ("nfet_01v8", "sr", "xn", "VSS", 18, 1, 2),
    "xckl": ("nfet_01v8", "dl", "STROBE", "sl", 40, 0.15, 4),
    "xckr": ("nfet_01v8", "dr", "STROBE", "sr", 40, 0.15, 4),
    "xlnl": ("nfet_01v8", "outl", "outr", "dl", 40, 0.25, 4),
    "xlnr": ("nfet_01v8", "outr", "outl", "dr", 40, 0.25, 4),
    "xlpl": ("pfet_01v8_lvt", "outl", "outr", "VDD", 40, 0.5, 4),
    "xlpr": ("pfet_01v8_lvt", "outr", "outl", "VDD", 40, 0.5, 4),
    "xprl": ("pfet_01v8", "outl", "STROBE", "VDD", 4, 0.15, 1),
    "xprr": ("pfet_01v8", "outr", "STROBE", "VDD", 4, 0.15, 1),
    "xeqa": ("pfet_01v8", "outl", "STROBE", "outr", 1, 0.15, 1),
    "xeqb": ("pfet_01v8", "outr", "STROBE", "outl", 1, 0.15, 1),
    "xbl1n": ("nfet_01v8", "bl1", "outl", "VSS", 0.84, 0.15, 1),
    "xbl1p": ("pfet_01v8", "bl1", "outl", "VDD", 1.68, 0.15, 1),
    "xbr1n": ("nfet_01v8", "br1", "outr", "VSS", 0.84, 0.15, 1),
    "xbr1p": ("pfet_01v8", "br1", "outr", "VDD", 1.68, 0.15, 1),
    "xbl2n": ("nfet_01v8", "setl", "bl1", "VSS", 1.26, 0.15, 1),
    "xbl2p": ("pfet_01v8", "setl", "bl1", "VDD", 2.52, 0.15, 1),
    "xbr2n": ("nfet_01v8", "setr", "br1", "VSS", 1.26, 0.15, 1),
    "xbr2p": ("pfet_01v8", "setr", "br1", "VDD", 2.52, 0.15, 1),
    "dummy_n": ("nfet_01v8", "VSS", "VSS", "VSS", 10, 0.25, 1),
    "dummy_p": ("pfet_01v8_lvt", "VDD", "VDD", "VDD", 10, 0.5, 1),
}

# name: top plate, bottom plate, w, l
COMPARATOR_MIM = {"xcsp": ("xp", "tp", 9.2, 9.2), "xcsn": ("xn", "tn", 9.2, 9.2)}

NAND_MOS = {
    "xn1": ("nfet_01v8", "Y", "A", "mid", 1.68, 0.15, 1),
    "xn2": ("nfet_01v8", "mid", "B", "VSS", 1.68, 0.15, 1),
    "xp1": ("pfet_01v8", "Y", "A", "VDD", 1.26, 0.15, 1),
    "xp2": ("pfet_01v8", "Y", "B", "VDD", 1.26, 0.15, 1),
}

FLOP_MOS = {
    "xm1n": ("nfet_01v8", "m1", "CK", "D", 0.42, 0.15, 1),
    "xm1p": ("pfet_01v8", "m1", "CKB", "D", 0.42, 0.15, 1),
    "xm2n": ("nfet_01v8", "m2", "m1", "VSS", 0.42, 0.15, 1),
    "xm2p": ("pfet_01v8", "m2", "m1", "VDD", 0.84, 0.15, 1),
    "xm3n": ("nfet_01v8", "m3", "m2", "VSS", 0.42, 0.3, 1),
    "xm3p": ("pfet_01v8", "m3", "m2", "VDD", 0.42, 0.3, 1),
    "xm4n": ("nfet_01v8", "m1", "CKB", "m3", 0.42, 0.15, 1),
    "xm4p": ("pfet_01v8", "m1", "CK", "m3", 0.42, 0.15, 1),
    "xs1n": ("nfet_01v8", "s1", "CKB", "m2", 0.42, 0.15, 1),
    "xs1p": ("pfet_01v8", "s1", "CK", "m2", 0.42, 0.15, 1),
    "xs2n": ("nfet_01v8", "s2", "s1", "VSS", 0.42, 0.15, 1),
    "xs2p": ("pfet_01v8", "s2", "s1", "VDD", 0.84, 0.15, 1),
    "xs3n": ("nfet_01v8", "s3", "s2", "VSS", 0.42, 0.3, 1),
    "xs3p": ("pfet_01v8", "s3", "s2", "VDD", 0.42, 0.3, 1),
    "xs4n": ("nfet_01v8", "s1", "CK", "s3", 0.42, 0.15, 1),
    "xs4p": ("pfet_01v8", "s1", "CKB", "s3", 0.42, 0.15, 1),
    "xon": ("nfet_01v8", "Q", "s1", "VSS", 0.84, 0.15, 1),
    "xop": ("pfet_01v8", "Q", "s1", "VDD", 1.68, 0.15, 1),
}

# instance: subcircuit, port map
COMPARATOR_SUBCELLS = {
    "xlatq": (NAND_MOS, {"A": "setr", "B": "qlb", "Y": "ql"}),
    "xlatb": (NAND_MOS, {"A": "setl", "B": "ql", "Y": "qlb"}),
    "xflq": (FLOP_MOS, {"D": "ql", "CK": "PH2", "CKB": "PH2B", "Q": "Q"}),
    "xflb": (FLOP_MOS, {"D": "qlb", "CK": "PH2", "CKB": "PH2B", "Q": "QB"}),
}

# rows from the bottom, each listing its left half from the outer end to the axis; the right half mirrors it with
# the partners. The rows share one axis and are stacked, so that the rails and the clock lines run a short width:
# row 0 samples (reset switches at the outer end, under the input pair), row 1 is the Lewis-Gray core, row 2 the
# output buffers and the sr latch, and rows 3 and 4 the master and the slave of the retiming flip-flop
COMPARATOR_ROWS = [
    ["xrsp", "xrpp", "xcsp", "xsipn", "xsipp", "xsrpn", "xsrpp"],
    ["dummy_n", "xinl", "xckl", "xlnl", "dummy_p", "xlpl", "xprl", "xeqa"],
    ["xbl1n", "xbl1p", "gap_buffers", "xbl2n", "xbl2p", "xlatb"],
    ["xflb.master", "gap_flop"],
    ["xflb.slave"],
]
COMPARATOR_PARTNER = {
    "xflb": "xflq", "xlatb": "xlatq", "xbl2p": "xbr2p", "xbl2n": "xbr2n", "xbl1p": "xbr1p", "xbl1n": "xbr1n",
    "xsrpp": "xsrnp", "xsrpn": "xsrnn", "xsipp": "xsinp", "xsipn": "xsinn", "xcsp": "xcsn", "dummy_p": "dummy_p",
    "xrpp": "xrpn", "xprl": "xprr", "xlpl": "xlpr", "dummy_n": "dummy_n", "xrsp": "xrsn", "xckl": "xckr",
    "xlnl": "xlnr", "xinl": "xinr", "xeqa": "xeqb",
}

# spaces in a row (um), where a riser from the row below would meet one from the row above
GAPS = {"gap_buffers": 1.5, "gap_flop": 2.0}

# the flip-flop's two latches, drawn in rows of their own
FLOP_PARTS = {"master": ["xm1n", "xm1p", "xm2n", "xm2p", "xm3n", "xm3p", "xm4n", "xm4p"],
              "slave": ["xs1n", "xs1p", "xs2n", "xs2p", "xs3n", "xs3p", "xs4n", "xs4p", "xon", "xop"]}

COMPARATOR_PORTS = ["VDD", "VSS", "INP", "INN", "REFP", "REFN", "VCMC", "PH1", "PH1B", "PH1E", "PH1EB",
                    "PH2", "PH2B", "STROBE", "Q", "QB"]
# these run the whole width of the comparator, so that abutted instances share them: the sampling row's in the
# channel under it, STROBE and the supplies over it
COMPARATOR_RAILS = ["VDD", "VSS", "INP", "INN", "VCMC", "PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B", "STROBE"]

COMPARATOR_PAIRS = ["outl", "outr", "dl", "dr", "sl", "sr", "xp", "xn", "tp", "tn", "bl1", "br1", "setl", "setr",
                    "ql", "qlb"]

# the sampling row's nets that run in the channel under it
SAMPLER_RAILS = {"INP", "INN", "REFP", "REFN", "VCMC", "PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B"}

# clock rails and the regeneration and sampled nodes keep their distance from other tracks
WIDE = {"PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B", "STROBE", "INP", "INN", "outl", "outr", "xp", "xn",
        "A", "AB", "B", "BB"}

# clock and input rails run on met3
METAL3 = {"PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B", "STROBE", "INP", "INN"}

SD = 0.29
TRACK = 0.6

# matched nets, whose tracks are drawn to mirror each other
BALANCED = {"outl": "outr", "outr": "outl", "xp": "xn", "xn": "xp", "tp": "tn", "tn": "tp", "Q": "QB", "QB": "Q"}

# track run on past the right end of the mirrored span (um), for what the stacked channels leave unequal
TRIM = {"outr": 8.0, "tp": 8.0}
WIRE = 0.32
CUT = 0.15


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.devices = {}
        self.metal2 = []

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, cell, layer, x, y, half):
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def label(self, cell, text, x, y):
        metal = "met3" if text in METAL3 else "met1"
        self.square(cell, metal, x, y, 0.2 if metal == "met3" else 0.16)
        cell.shapes(self.layer[metal + "_label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def contacts(self, cell, layer, x1, x2, y1, y2, pitch):
        count = max(1, int((y2 - y1 - 0.17) / pitch + 1e-6) + 1)
        start = snap((y1 + y2 - (count - 1) * pitch - 0.17) / 2)
        for index in range(count):
            y = start + index * pitch
            self.box(cell, layer, x1, y, x2, y + 0.17)
        return start, start + (count - 1) * pitch + 0.17

    def column(self, cell, x, height, top, bottom, end=0.06):
        # li and met1 over one row of diffusion or tap contacts, met1 run on to the bars
        low, high = self.contacts(cell, "licon", x + 0.06, x + 0.23, end, height - end, 0.34)
        self.box(cell, "li", x + 0.06, low - 0.08, x + 0.23, high + 0.08)
        mlow, mhigh = self.contacts(cell, "mcon", x + 0.06, x + 0.23, low - 0.08, high + 0.08, 0.36)
        self.box(cell, "met1", x + 0.03, min(bottom, mlow - 0.06), x + 0.26, max(top, mhigh + 0.06))

    def mos(self, device, w, l, fingers):
        key = (device, w, l, fingers)
        if key in self.devices:
            return self.devices[key]
        name = f"{device}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
        cell = self.layout.create_cell(name)
        pfet = device.startswith("pfet")
        width = snap(w / fingers)
        pitch = SD + l
        length = fingers * pitch + SD
        tap = length + 0.75

        # diffusion, tap and implants
        self.box(cell, "diff", 0, 0, length, width)
        self.box(cell, "tap", tap, 0, tap + SD, width)
        self.box(cell, "psdm" if pfet else "nsdm", -0.125, -0.125, length + 0.4, width + 0.125)
        self.box(cell, "nsdm" if pfet else "psdm", length + 0.4, -0.125, tap + SD + 0.125, width + 0.125)
        if pfet:
            self.box(cell, "nwell", -1.0, -0.3, tap + SD + 0.4, width + 0.35)
        if device.endswith("lvt"):
            self.box(cell, "lvtn", -0.18, -0.18, length + 0.18, width + 0.18)

        # gates, joined by a bar over the top
        for finger in range(fingers):
            x = SD + finger * pitch
            self.box(cell, "poly", x, -0.13, x + l, width + 0.46)
        self.box(cell, "poly", -0.8, width + 0.13, length - SD, width + 0.46)
        gate = (-0.55, width + 0.295)
        self.square(cell, "licon", *gate, 0.085)
        self.square(cell, "npc", *gate, 0.185)
        self.square(cell, "li", *gate, 0.165)
        self.square(cell, "mcon", *gate, 0.085)
        self.square(cell, "met1", *gate, 0.18)

        # sources join below, drains above
        for strip in range(fingers + 1):
            x = strip * pitch
            if strip % 2:
                self.column(cell, x, width, width + 0.92, 0)
            else:
                self.column(cell, x, width, width, -0.92)
        last_source = (fingers // 2) * 2 * pitch
        self.box(cell, "met1", -0.05, -0.92, last_source + SD, -0.6)
        self.box(cell, "met1", pitch, width + 0.6, length + 0.4, width + 0.92)
        # a tap wants 0.12 round its contacts along the column
        self.column(cell, tap, width, width + 0.92, 0, end=0.12)
        self.box(cell, "met1", tap - 0.035, width + 0.6, tap + SD + 0.035, width + 0.92)

        pins = {"g": gate, "s": (0.145, -0.76), "d": (length + 0.2, width + 0.76), "b": (tap + 0.145, width + 0.76)}
        slot = (-1.0, tap + SD + 0.4)
        self.devices[key] = (cell, pins, slot, "met1")
        return self.devices[key]

    def resistor(self):
        key = "res_high_po"
        if key in self.devices:
            return self.devices[key]
        cell = self.layout.create_cell("res_high_po_w2_l24")
        head = 2.16
        body = 24
        top = body + 2 * head
        self.box(cell, "poly", 0, 0, 2, top)
        self.box(cell, "polyres", 0, head, 2, head + body)
        self.box(cell, "rpm", -0.2, -0.2, 2.2, top + 0.2)
        self.box(cell, "psdm", -0.11, -0.11, 2.11, top + 0.11)
        self.box(cell, "npc", -0.095, -0.095, 2.095, top + 0.095)
        for y in (0, head + body):
            for slot in range(5):
                x = 0.185 + slot * 0.36
                self.box(cell, "licon", x, y + 0.08, x + 0.19, y + 2.08)
            self.box(cell, "li", 0, y, 2, y + head)
            for row in range(5):
                for col in range(5):
                    self.square(cell, "mcon", 0.28 + col * 0.36, y + 0.36 + row * 0.36, 0.085)
            self.box(cell, "met1", 0, y, 2, y + head)
        pins = {"top": (1.0, head + body + head / 2), "bottom": (1.0, head / 2)}
        self.devices[key] = (cell, pins, (0, 2), "met1")
        return self.devices[key]

    def mim(self, w, l):
        key = ("mim", w, l)
        if key in self.devices:
            return self.devices[key]
        cell = self.layout.create_cell(f"cap_mim_w{w:g}_l{l:g}".replace(".", "p"))

        # plates, via3 over the whole top plate
        self.box(cell, "capm", 0, 0, w, l)
        self.box(cell, "met3", -0.3, -0.3, w + 0.3, l + 0.3)
        self.box(cell, "met4", 0.1, 0.1, w - 0.1, l - 0.1)
        count_x = int((w - 0.6) / 1.0) + 1
        count_y = int((l - 0.6) / 1.0) + 1
        for i in range(count_x):
            for j in range(count_y):
                x = 0.3 + i * (w - 0.8) / max(1, count_x - 1)
                y = 0.3 + j * (l - 0.8) / max(1, count_y - 1)
                self.box(cell, "via3", x, y, x + 0.2, y + 0.2)

        # top plate down to met2 through its own met3 pad, which Magic wants 1.34 from the plate
        top = snap(w * 0.25)
        self.box(cell, "met4", top - 0.25, -2.5, top + 0.25, 0.1)
        self.square(cell, "via3", top, -2.2, 0.1)
        self.box(cell, "met3", top - 0.3, -2.8, top + 0.3, -1.9)
        self.square(cell, "via2", top, -2.55, 0.1)
        self.square(cell, "met2", top, -2.55, 0.2)

        # bottom plate tab
        bottom = snap(w * 0.75)
        self.box(cell, "met3", bottom - 0.3, -2.8, bottom + 0.3, -0.3)
        self.square(cell, "via2", bottom, -2.55, 0.1)
        self.square(cell, "met2", bottom, -2.55, 0.2)

        pins = {"top": (top, -2.55), "bottom": (bottom, -2.55)}
        self.devices[key] = (cell, pins, (-1.3, w + 1.3), "met2")
        return self.devices[key]

    def place(self, parent, device, x, y, mirror, nets, pins_out, flip=False):
        cell, pins, slot, kind = device
        if mirror:
            rotation = db.DTrans.M90
            left = x + slot[1]
        else:
            rotation = db.DTrans.R0
            left = x - slot[0]
        if flip:
            rotation = db.DTrans.M0 if not mirror else db.DTrans.R180
        trans = db.DTrans(rotation, db.DVector(snap(left), snap(y)))
        parent.insert(db.DCellInstArray(cell.cell_index(), trans))
        for terminal, net in nets.items():
            point = trans * db.DPoint(*pins[terminal])
            pins_out.append((net, point.x, point.y, kind))
        return x + slot[1] - slot[0]

    def riser(self, cell, net, x, y1, y2, via_low, via_high):
        # a via is "via" down to met1 or "via2" up to met3, whose cut wants more met2 round it
        ends = []
        for y, via in ((y1, via_low), (y2, via_high)):
            if via:
                self.square(cell, via, x, y, 0.1 if via == "via2" else CUT / 2)
            ends.append(0.26 if via == "via2" else WIRE / 2)
        if y1 > y2:
            y1, y2, ends = y2, y1, ends[::-1]
        self.box(cell, "met2", x - WIRE / 2, y1 - ends[0], x + WIRE / 2, y2 + ends[1])
        self.metal2.append((cell.name, net, x - WIRE / 2, y1 - ends[0], x + WIRE / 2, y2 + ends[1]))

    def channel(self, cell, nets, base, upward, wide=()):
        # nets in wide take two pitches, which lowers their coupling to the next track
        tracks = {}
        position = 0.0
        for net in nets:
            pitch = 2 * TRACK if net in wide else TRACK
            tracks[net] = snap(base + (position + pitch / 2) * (1 if upward else -1))
            position += pitch
        return tracks

    def route(self, cell, tracks, pins, spans=None, margin=0.3):
        # one track a net, met1 or met3, and met2 risers from each pin
        spans = dict(spans or {})
        for net, x, y, kind in pins:
            if net not in tracks:
                continue
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
            if kind != "track":
                self.riser(cell, net, x, y, tracks[net], "via" if kind == "met1" else None, self.via_to(net))
        for net, (low, high) in spans.items():
            y = tracks[net]
            half = 0.2 if net in METAL3 else WIRE / 2
            self.box(cell, "met3" if net in METAL3 else "met1", low - margin, y - half, high + margin, y + half)

    def via_to(self, net):
        return "via2" if net in METAL3 else "via"

    def link(self, cell, net, x, first, second, pins_first, pins_second):
        # a met2 riser from one channel's track to another's
        pins_first.append((net, x, first[net], "track"))
        pins_second.append((net, x, second[net], "track"))
        self.riser(cell, net, x, first[net], second[net], self.via_to(net), self.via_to(net))

    def check_metal2(self):
        # risers of different nets in one cell must keep 0.14 apart
        by_cell = {}
        for entry in self.metal2:
            by_cell.setdefault(entry[0], []).append(entry[1:])
        for name, shapes in by_cell.items():
            shapes.sort(key=lambda shape: shape[1])
            for i, (net, x1, y1, x2, y2) in enumerate(shapes):
                for other, u1, v1, u2, v2 in shapes[i + 1:]:
                    if u1 > x2 + 0.14:
                        break
                    if other != net and v1 < y2 + 0.14 and y1 < v2 + 0.14:
                        raise SystemExit(f"{name}: met2 of {net} and {other} meet near x = {x1:.2f}")
                    if other == net and x2 < u1 < x2 + 0.14 and v1 < y2 and y1 < v2:
                        # two risers of one net from either side of a track: fill the notch between them
                        self.box(self.layout.cell(name), "met2", x2, max(y1, v1), u1, min(y2, v2))

    def converter(self, labels):
        cell = self.layout.create_cell("converter")
        pitch = 3.5
        unit = self.resistor()

        # resistor array with a dummy at each end
        pattern = "D" + CENTROID_HALF + "2" + CENTROID_HALF[::-1] + "D"
        queues = {kind: [entry for entry in CONVERTER_RES if entry[0].startswith(prefix)]
                  for kind, prefix in (("1", "xr1"), ("2", "xr2"), ("c", "xrc"))}
        top_pins, bottom_pins = [], []
        for index, kind in enumerate(pattern):
            x = index * pitch
            nets = ("VSS", "VSS") if kind == "D" else queues[kind].pop(0)[1:]
            cell.insert(db.DCellInstArray(unit[0].cell_index(), db.DTrans(db.DVector(x, 0))))
            top_pins.append((nets[0], x + 1.0, unit[1]["top"][1], "met1"))
            bottom_pins.append((nets[1], x + 1.0, unit[1]["bottom"][1], "met1"))
        assert not any(queues.values())
        right = (len(pattern) - 1) * pitch + 2

        # substrate tap ring round the array
        ring = (-1.9, -1.9, right + 1.9, 28.32 + 1.9)
        self.ring(cell, *ring, 0.6)
        bottom_pins.append(("VSS", 3 * pitch - 0.75, ring[1] - 0.3, "met1"))
        top_pins.append(("VSS", 3 * pitch - 0.75, ring[3] + 0.3, "met1"))

        # MIMs to the right of the ring, plates down into the lower channel
        x = ring[2] + 3.0
        for name, top_net, bottom_net, w, l in CONVERTER_MIM:
            x = self.place(cell, self.mim(w, l), x, 2.0, False, {"top": top_net, "bottom": bottom_net}, bottom_pins)
        width = x

        # steering and tail devices below the lower channel, whose own nets take its lower tracks
        from_below = {entry[2] for entry in CONVERTER_MOS} | {entry[3] for entry in CONVERTER_MOS}
        from_below |= {entry[4] for entry in CONVERTER_MOS} | {"VSS"} | set(CONVERTER_PORTS)
        lower_pins = {pin[0] for pin in bottom_pins}
        from_above = lower_pins | ({pin[0] for pin in top_pins} & (lower_pins | from_below))
        # the steering inputs are kept apart by grounded shield tracks, because coupling between them slows
        # their edges unequally and moves the null by tenths of a point
        shielded = ["A", "VSS.1", "AB", "VSS.2", "B", "VSS.3", "BB", "VSS.4"]
        lower_nets = (sorted(from_above - from_below) + sorted(from_above & from_below) + shielded
                      + sorted(from_below - from_above - set(shielded)))
        lower = self.channel(cell, lower_nets, ring[1] - 1.5, False, WIDE)
        row_top = min(lower.values()) - 1.5
        mos_pins = []
        x = 12.0
        for name, device, drain, gate, source, w, l, fingers in CONVERTER_MOS:
            dev = self.mos(device, w, l, fingers)
            x = self.place(cell, dev, x, row_top - dev[1]["d"][1], False,
                           {"d": drain, "g": gate, "s": source, "b": "VSS"}, mos_pins)
        bottom_pins += mos_pins
        devices_end = x
        bottom_edge = min(pin[2] for pin in mos_pins) - 1.5

        # ports leave through the bottom edge, left of the array, with a supply between the steering inputs
        # and each output so that a toggling input couples no charge into VCP or VCN
        stubs = {}
        # the gap after BB takes the shields' links
        for index, net in enumerate(["A", "AB", "B", "BB", "", "", "VSS", "VCP", "VDD", "VCN", "IBC"]):
            if not net:
                continue
            x = ring[0] - 6.0 - index * TRACK * 3
            bottom_pins.append((net, x, bottom_edge, "met2"))
            stubs[net] = x

        steering = [pin[1] for pin in bottom_pins if pin[0] in shielded]
        for index, net in enumerate(shielded[1::2]):
            bottom_pins.append((net, max(steering), lower[net], "track"))
            self.link(cell, "VSS", stubs["BB"] - 2.7 - index * TRACK * 1.5, {"VSS": lower[net]}, lower,
                      bottom_pins, bottom_pins)
            bottom_pins[-2] = (net, *bottom_pins[-2][1:])

        upper_nets = list(dict.fromkeys(pin[0] for pin in top_pins))
        upper = self.channel(cell, upper_nets, ring[3] + 1.5, True)

        # nets on both channels join left of the ring
        shared = sorted(set(upper) & {pin[0] for pin in bottom_pins})
        for index, net in enumerate(shared):
            self.link(cell, net, ring[0] - 1.2 - index * TRACK * 1.5, upper, lower, top_pins, bottom_pins)

        self.route(cell, upper, top_pins)
        self.route(cell, lower, bottom_pins)
        if labels:
            for net in CONVERTER_PORTS:
                self.label(cell, net, stubs[net], lower[net])
        return cell, stubs, bottom_edge, width, devices_end

    def comparator_entries(self, name):
        # one table entry, or the devices of a latch or flip-flop instance (or of one part of it) with its nets mapped
        if name in COMPARATOR_MIM:
            return [(name, "mim", *COMPARATOR_MIM[name])]
        if name in GAPS:
            return [(name, "gap", GAPS[name])]
        if name in COMPARATOR_MOS:
            return [(name, *COMPARATOR_MOS[name])]
        instance, _, part = name.partition(".")
        table, ports = COMPARATOR_SUBCELLS[instance]
        entries = []
        for device_name, (device, *nets, w, l, fingers) in table.items():
            if part and device_name not in FLOP_PARTS[part]:
                continue
            mapped = [ports.get(net, net if net in ("VDD", "VSS") else f"{instance}.{net}") for net in nets]
            entries.append((f"{instance}.{device_name}", device, *mapped, w, l, fingers))

        # a flip-flop turns its input end to the axis, over the sr latch
        return entries[::-1] if table is FLOP_MOS else entries

    def partner(self, name):
        if name in GAPS:
            return name
        instance, dot, part = name.partition(".")
        return COMPARATOR_PARTNER[instance] + dot + part

    def item(self, entry):
        # the drawn device of a table entry, its terminals' nets and the height at which it is placed
        name, device, *rest = entry
        if device == "mim":
            top_net, bottom_net, w, l = rest
            return self.mim(w, l), {"top": top_net, "bottom": bottom_net}, l
        drain, gate, source, w, l, fingers = rest
        bulk = "VDD" if device.startswith("pfet") else "VSS"
        return self.mos(device, w, l, fingers), {"d": drain, "g": gate, "s": source, "b": bulk}, 0

    def half_width(self, left):
        entries = [entry for name in left for entry in self.comparator_entries(name)]
        return sum(entry[2] if entry[1] == "gap" else self.item(entry)[0][2][1] - self.item(entry)[0][2][0]
                   for entry in entries)

    def row_nets(self, left):
        nets = set()
        for name in left:
            for entry in self.comparator_entries(name) + self.comparator_entries(self.partner(name)):
                if entry[1] != "gap":
                    nets |= set(self.item(entry)[1].values())
        return nets

    def comparator_row(self, cell, left, x, y, pins):
        # the left half from x to the axis, then the right half mirrored about it
        row = [(entry, False) for name in left for entry in self.comparator_entries(name)]
        row += [(entry, True) for name in reversed(left)
                for entry in reversed(self.comparator_entries(self.partner(name)))]
        for (name, device, *rest), mirror in row:
            if device == "gap":
                x += rest[0]
                continue
            item, nets, height = self.item((name, device, *rest))
            x = self.place(cell, item, x, y + height, mirror, nets, pins, flip=device == "mim")
        return x

    def stacked(self, group, up, down, c):
        # nets with pins on both sides of a channel: a net whose riser from below shares its lane with another's
        # riser from above takes the lower track
        order = []
        waiting = list(group)
        while waiting:
            for net in waiting:
                if not any(abs(x - u) < 0.7 for other in waiting if other != net
                           for x in up[other] for u in down[net]):
                    order.append(net)
                    waiting.remove(net)
                    break
            else:
                raise SystemExit(f"comparator: risers of {waiting} cross in channel {c}")
        return order

    def comparator(self, labels):
        cell = self.layout.create_cell("comparator")

        # lanes at the left edge: links between channels and stubs up to the top edge
        lanes = [("stub", "REFP"), ("stub", "REFN"), ("link", "PH2"), ("link", "PH2B"), ("link", "VDD"),
                 ("link", "VSS"), ("stub", "VDD"), ("stub", "VSS"), ("stub", "Q"), ("stub", "QB")]
        zone = {lane: 0.6 + index * TRACK * 1.5 for index, lane in enumerate(lanes)}
        start = max(zone.values()) + 1.5
        halves = [self.half_width(left) for left in COMPARATOR_ROWS]
        axis = snap(start + max(halves))
        width = axis + max(halves) + 1.0
        count = len(COMPARATOR_ROWS)

        # channel k runs under row k and channel k + 1 over it. The sampling row's clocks, inputs and references
        # go down to channel 0, so that the sampled nodes rise to channel 1 across no clock line; the strobe runs
        # in channel 1 under the latch. Above row 0 a pin goes down when the row below has its net, and up
        # otherwise; the supplies go up from every row
        nets = [self.row_nets(left) for left in COMPARATOR_ROWS]

        def channel_of(k, net):
            if net in ("VDD", "VSS"):
                return k + 1
            if k == 0:
                return 0 if net in SAMPLER_RAILS else 1
            if k == 1 and net == "STROBE" or net in nets[k - 1]:
                return k
            return k + 1

        # a trial placement gives each row's lanes, which do not depend on its height
        trial = self.layout.create_cell("trial")
        lanes_of = {}
        for k, left in enumerate(COMPARATOR_ROWS):
            placed = []
            self.comparator_row(trial, left, snap(axis - halves[k]), 0.0, placed)
            for net, x, _, _ in placed:
                lanes_of.setdefault((k, net, channel_of(k, net)), []).append(x)
        self.layout.delete_cell(trial.cell_index())
        members = [set() for _ in range(count + 1)]
        for k in range(count):
            for net in nets[k]:
                members[channel_of(k, net)].add(net)
        spread = {}
        for c in range(count + 1):
            for net in members[c]:
                spread.setdefault(net, []).append(c)
        linked = {lane[1] for lane in lanes if lane[0] == "link"}
        for net, channels in spread.items():
            if len(channels) > 1 and net not in linked:
                raise SystemExit(f"comparator: {net} needs channels {channels}; give it a link lane")

        # channels and rows from the bottom up; in a channel the nets reached only from below take the lowest
        # tracks and those reached only from above the highest, so that a riser from below never passes the
        # end of one from above
        def ordered(group):
            own = [net for net in COMPARATOR_PAIRS if net in group]
            rails = [net for net in COMPARATOR_RAILS if net in group and net not in ("VDD", "VSS")]
            refs = [net for net in ("REFP", "REFN") if net in group]
            supplies = [net for net in ("VDD", "VSS") if net in group]
            local = sorted(group - set(own) - set(rails) - set(refs) - set(supplies))
            return own + local + refs + supplies + rails

        pins = [[] for _ in range(count + 1)]
        tracks = []
        base = 0.0
        for c in range(count + 1):
            below = {net for net in members[c] if c > 0 and channel_of(c - 1, net) == c and net in nets[c - 1]}
            above = {net for net in members[c] if c < count and channel_of(c, net) == c and net in nets[c]}
            both = below & above
            up = {net: lanes_of.get((c - 1, net, c), []) for net in both}
            down = {net: lanes_of.get((c, net, c), []) for net in both}
            order = ordered(below - both) + self.stacked(ordered(both), up, down, c) + ordered(above - both)
            tracks.append(self.channel(cell, order, base, True, WIDE))
            if c == count:
                break
            placed = []
            self.comparator_row(cell, COMPARATOR_ROWS[c], snap(axis - halves[c]), max(tracks[c].values()) + 2.5,
                                placed)
            for pin in placed:
                pins[channel_of(c, pin[0])].append(pin)
            base = max(pin[2] for pin in placed) + 1.0
        top = max(tracks[-1].values()) + 1.0

        stubs = {}
        for (kind, net), x in zone.items():
            channels = spread[net]
            if kind == "link":
                for low, high in zip(channels, channels[1:]):
                    self.link(cell, net, x, tracks[low], tracks[high], pins[low], pins[high])
            else:
                pins[channels[-1]].append((net, x, top, "met2"))
                stubs[net] = x

        # each track of a matched pair spans its partner's mirror image too, because the latch trips about 1.6 mV
        # per fF of imbalance between outl and outr; the rails and supplies run the whole width
        rails = {}
        for c in range(count + 1):
            spans = {}
            for net in tracks[c]:
                if net in ("VDD", "VSS") or net in COMPARATOR_RAILS and net not in rails:
                    spans[net] = (0.3, width - 0.3)
                    rails.setdefault(net, tracks[c][net])
            reach = {net: [pin[1] for pin in pins[c] if pin[0] == net and pin[3] != "track"]
                     for net in BALANCED if net in tracks[c]}
            for net in reach:
                partner = BALANCED[net]
                spans[net] = (min(min(reach[net]), 2 * axis - max(reach[partner])),
                              max(max(reach[net]), 2 * axis - min(reach[partner])) + TRIM.get(net, 0.0))
            self.route(cell, tracks[c], pins[c], spans=spans)
        if labels:
            for net in COMPARATOR_PORTS:
                if net in stubs:
                    self.label(cell, net, stubs[net], tracks[spread[net][-1]][net])
                else:
                    self.label(cell, net, 1.0 + COMPARATOR_RAILS.index(net) * 0.5, rails[net])
        return cell, stubs, rails, width, top

    def core(self):
        cell = self.layout.create_cell("core")
        comparator, comparator_stubs, rails, comparator_width, comparator_top = self.comparator(False)
        pins = []

        # three comparators abutted on their shared rails
        for index, (name, refp, refn, q, qb) in enumerate(CORE_COMPARATORS):
            x0 = index * comparator_width
            cell.insert(db.DCellInstArray(comparator.cell_index(), db.DTrans(db.DVector(x0, 0))))
            for port, net in zip(("REFP", "REFN", "Q", "QB", "VDD", "VSS"), (refp, refn, q, qb, "VDD", "VSS")):
                if net != "sb":
                    pins.append((net, x0 + comparator_stubs[port], comparator_top, "met2"))

        # converter and gates over the core's channel
        nets = ["VSS", "RH", "RM", "RL", "a", "ab", "b", "bb", "s", "magb", "signb", "p1", "MAG", "SIGN",
                "VCP", "VCN", "IBC", "VDD"]
        tracks = self.channel(cell, nets, comparator_top + 1.0, True)
        channel_top = max(tracks.values()) + 1.5
        converter, converter_stubs, converter_bottom, converter_width, devices_end = self.converter(False)
        x0 = 10.0 - min(converter_stubs.values())
        cell.insert(db.DCellInstArray(converter.cell_index(),
                                      db.DTrans(db.DVector(snap(x0), snap(channel_top - converter_bottom)))))
        names = {"A": "a", "AB": "ab", "B": "b", "BB": "bb"}
        for port, x in converter_stubs.items():
            pins.append((names.get(port, port), snap(x0) + x, channel_top, "met2"))
        # the gates sit beside the converter's steering devices, near its inputs
        x = x0 + devices_end + 3.0
        for name, device, drain, gate, source, w, l, fingers in CORE_MOS:
            bulk = "VDD" if device.startswith("pfet") else "VSS"
            x = self.place(cell, self.mos(device, w, l, fingers), x, channel_top + 1.92, False,
                           {"d": drain, "g": gate, "s": source, "b": bulk}, pins)

        # each decision's track spans its complement's too, so that the converter's steering pairs see equal
        # wiring and switch together
        spans = {}
        for pair in (("a", "ab"), ("b", "bb")):
            reach = [pin[1] for pin in pins if pin[0] in pair]
            for net in pair:
                spans[net] = (min(reach), max(reach))
        self.route(cell, tracks, pins, spans=spans)

        # ports on the core's tracks and on the first comparator's rails
        for net in CORE_PORTS:
            if net in tracks:
                span = [pin[1] for pin in pins if pin[0] == net]
                self.label(cell, net, min(span), tracks[net])
            else:
                self.label(cell, net, 1.0 + COMPARATOR_RAILS.index(net) * 0.5, rails[net])
        return cell

    def ring(self, cell, x1, y1, x2, y2, width):
        for box in ((x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                    (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)):
            self.box(cell, "tap", *box)
            self.box(cell, "li", *box)
            self.box(cell, "met1", *box)
            self.box(cell, "psdm", box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
            along_x = box[2] - box[0] > box[3] - box[1]
            start, end = (box[0], box[2]) if along_x else (box[1], box[3])
            middle = (box[1] + box[3]) / 2 if along_x else (box[0] + box[2]) / 2
            count = int((end - start - 0.6) / 0.5)
            for index in range(count):
                position = start + 0.3 + index * 0.5 + 0.085
                for layer in ("licon", "mcon"):
                    if along_x:
                        self.square(cell, layer, position, middle, 0.085)
                    else:
                        self.square(cell, layer, middle, position, 0.085)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)

    # each leaf on its own with port labels, then the core with unlabelled leaves
    for name in ("converter", "comparator", "core"):
        drawing = Drawing()
        if name == "core":
            drawing.core()
        else:
            getattr(drawing, name)(labels=True)
        drawing.check_metal2()
        drawing.layout.write(os.path.join(out, f"{name}.gds"))


if __name__ == "__main__":
    main()
