# lna_core layout: kit PCells at fixed places, straight wires; klayout -zz -r layout/lna_core.py -rd out=FILE
import pya

# device sizes, as in the block files (um)
# lna_cg, lna_cs and their bias copies
M1_W, M1_L, M1_NG, M1_UNITS = 4, 0.13, 2, 20
M2_W, M2_L, M2_NG, M2_UNITS = 8, 0.13, 2, 7
M2R_W, M2R_L = 1.38, 0.13
CIN, CB, CC1 = 32, 58, 32
RS_W, RS_L = 40, 0.5
RD1_W, RD1_L = 8, 5.4
RD2_W, RD2_L = 8, 1.96
RB2_W, RB2_L = 0.5, 19
R1R_W, R1R_L = 0.5, 2.2
RR_W, RR_L = 2, 4.28
R2R_W, R2R_L = 0.5, 2.2
# lna_sf and the M4 copy
M3_W, M3_L, M3_NG, M3_UNITS = 12, 0.13, 5, 8
M4_W, M4_L, M4_NG = 156, 0.2, 52
M4R_W, M4R_NG = 1.47, 1
RB3_W, RB3_L = 0.5, 19
R4R_W, R4R_L = 0.5, 5.7
CC2_SIDE = 36.5
COUT_SIDE = 44.7
# lna_bias and lna_vddf
MIRROR_FINGERS = {"XMPD": 10, "XMPR": 30, "XMP2": 20, "XMP4": 10}
MIRROR_DRAIN = {"XMPD": "NPG", "XMPR": "NG1I", "XMP2": "NB2I", "XMP4": "NB4I"}
MIRROR_W, MIRROR_L = 5.0, 1.0
XMREF_W, XMREF_L, XMREF_NG = 6.0, 2.0, 2
XMNP_W, XMNP_L = 3.0, 2.0
FILTER_R_W, FILTER_R_L = 0.5, 3.84
FILTER_C_SIDE = 58.0
RF1_COUNT, RF1_W, RF1_L = 5, 10.0, 1.0
RF2_COUNT, RF2_W, RF2_L = 4, 10.0, 0.5
CF1_COUNT, CF1_SIDE, CF1_COLUMNS = 8, 70.0, 4
CF2_COUNT, CF2_SIDE, CF2_COLUMNS = 6, 66.0, 3
# power-down in lna_bias: columns of an NMOS under a PMOS, the EN pull-down and the clamps
SWITCH_L = 0.13
PD_COLUMNS = [("XMSN", 0.5, "XMPU", 2.0), ("XMCP", 0.5, "XMSP", 0.5), ("XMI1N", 0.5, "XMI1P", 1.0),
              ("XMI2N", 1.0, "XMI2P", 2.0)]
XMEN_W, XMEN_L = 0.15, 10.0
CLAMP_W = 1.0
# lna_step: the gain step's dump units, switches, replica feed and logic
DUMP_UNITS = 16
VG1_DISTANCE = (2, 5, 8)
XSW_W, XSW_L, XSW_NG, XSW_PARTS = 800, 0.13, 160, 4
RX_W, RX_L = 4.5, 2.0
RT_W, RT_L = 20.0, 1.0
STEP_CAP = 58.0
FEED_COUNT, FEED_W, FEED_L, FEED_NG = 4, 150, 1.0, 30
RB1_W, RB1_L = 0.5, 2.2
RBS_W, RBS_L = 2.0, 4.28

UM = 1000
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {  # via between METALS[i] and METALS[i+1]: size, space, lower and upper enclosure
    "Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05), "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}
VIA_OF = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Layout:
    def __init__(self, name):
        self.lib = pya.Library.library_by_name("SG13_dev")
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.layer = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.pin = {k: self.ly.layer(*v) for k, v in PIN.items()}
        self.variants = {}

    # shapes
    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layer[layer]).insert(
            pya.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM)))
        return (x1, y1, x2, y2)

    def square(self, layer, x, y, size):
        """A via or contact of exact size with its lower left on the 5 nm grid."""
        x, y = snap(x), snap(y)
        return self.box(layer, x, y, x + size, y + size)

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight horizontal or vertical segment, centre line (x1, y1)-(x2, y2)."""
        h = width / 2
        if y1 == y2:
            return self.box(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
        if x1 == x2:
            return self.box(layer, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)
        raise ValueError("wires are straight")

    def label(self, layer, text, x, y, box=None):
        if box is not None:
            b = box
            self.top.shapes(self.pin[layer]).insert(
                pya.Box(round(b[0] * UM), round(b[1] * UM), round(b[2] * UM), round(b[3] * UM)))
        self.top.shapes(self.pin[layer]).insert(pya.Text(text, pya.Trans(pya.Point(round(x * UM), round(y * UM)))))

    # via arrays
    def vias(self, lower, x1, y1, x2, y2):
        """Every via that fits between METALS[lower] and METALS[lower + 1] in the box, both
        metals drawn over the box."""
        name = VIA_OF[lower]
        size, space, enc_lo, enc_hi = VIAS[name]
        enc = max(enc_lo, enc_hi)
        self.box(METALS[lower], x1, y1, x2, y2)
        self.box(METALS[lower + 1], x1, y1, x2, y2)
        pitch = size + space
        nx = max(1, int((x2 - x1 - 2 * enc - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - 2 * enc - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                self.square(name, x0 + i * pitch, y0 + j * pitch, size)

    def stack(self, x1, y1, x2, y2, lo, hi):
        """Vias from metal `lo` up to metal `hi` (names) in one box."""
        a, b = METALS.index(lo), METALS.index(hi)
        for k in range(a, b):
            self.vias(k, x1, y1, x2, y2)

    # kit devices
    def pcell(self, name, x, y, rot=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            pid = self.lib.layout().pcell_id(name)
            self.variants[key] = self.ly.add_pcell_variant(self.lib, pid, {k: str(v) for k, v in params.items()})
        ci = self.variants[key]
        trans = pya.Trans(rot, False, pya.Point(round(x * UM), round(y * UM)))
        self.top.insert(pya.CellInstArray(ci, trans))
        return self.ly.cell(ci), trans

    def shapes_of(self, cell, trans, layer):
        out = []
        it = cell.begin_shapes_rec(self.layer[layer])
        while not it.at_end():
            s = it.shape()
            if s.is_box() or s.is_polygon():
                b = s.bbox().transformed(it.trans()).transformed(trans)
                out.append((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM))
            it.next()
        return sorted(set(out))

    def mos(self, kind, x, y, w, l, ng, below=False):
        """An nmos or pmos PCell with its Activ's lower left at (x, y), fingers vertical, and a
        gate strap (poly, contacts, Metal1) along the top, or along the bottom with below=True.
        Returns the source/drain strips in order (S D S ...), the Activ box and the gate strap's
        Metal1 box."""
        cell, trans = self.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
        activ = max(self.shapes_of(cell, trans, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        strips = [b for b in self.shapes_of(cell, trans, "Metal1") if b[3] - b[1] > 0.3]
        strips = sorted(set(strips), key=lambda b: b[0])
        gates = sorted({b for b in self.shapes_of(cell, trans, "GatPoly")}, key=lambda b: b[0])
        edge, out = (activ[1], -1) if below else (activ[3], 1)
        gx1, gx2 = gates[0][0], gates[-1][2]
        if gx2 - gx1 < 0.30:
            # one short finger: widen the strap so that poly and Metal1 enclose a contact
            gx1, gx2 = (gx1 + gx2) / 2 - 0.15, (gx1 + gx2) / 2 + 0.15
        self.box("GatPoly", gx1, edge + out * 0.07, gx2, edge + out * 0.55)
        for g in gates:
            self.box("GatPoly", g[0], g[1] + 0.01 if below else g[3] - 0.01, g[2], edge + out * 0.10)
        n = max(1, int((gx2 - gx1 - 0.14 - 0.16) / 0.36) + 1)
        pitch = (gx2 - gx1 - 0.14 - 0.16) / (n - 1) if n > 1 else 0
        cy = edge + out * 0.34
        for i in range(n):
            cx = gx1 + 0.07 + 0.08 + i * pitch if n > 1 else (gx1 + gx2) / 2
            self.square("Cont", cx - 0.08, cy - 0.08, 0.16)
        gate = self.box("Metal1", gx1, cy - 0.13, gx2, cy + 0.13)
        return {"strips": strips, "activ": activ, "gate": gate}

    def tie(self, x1, y1, x2, y2, well=False):
        """A substrate tie (pSD Activ) or, with well=True, an NWell tie (N+ Activ in NWell) as a
        strip with one row or column of contacts and Metal1 over it; the box is the Activ."""
        self.box("Activ", x1, y1, x2, y2)
        if well:
            self.box("NWell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)
        else:
            self.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        n = max(1, int((length - 0.14 - 0.16) / 0.36) + 1)
        pitch = (length - 0.14 - 0.16) / (n - 1) if n > 1 else 0
        for i in range(n):
            if horizontal:
                self.square("Cont", x1 + 0.07 + i * pitch, (y1 + y2) / 2 - 0.08, 0.16)
            else:
                self.square("Cont", (x1 + x2) / 2 - 0.08, y1 + 0.07 + i * pitch, 0.16)
        return self.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def strip_via(self, cx, y1, y2):
        """Via1 on a source or drain strip centred at cx. The Metal1 pad is only 0.21 wide because
        a wider one couples noticeably to the neighbouring strips."""
        self.box("Metal1", cx - 0.105, y1, cx + 0.105, y2)
        self.box("Metal2", cx - 0.145, y1, cx + 0.145, y2)
        n = max(1, int((y2 - y1 - 0.29) / 0.48 + 1e-6) + 1)
        y0 = (y1 + y2) / 2 - ((n - 1) * 0.48 + 0.19) / 2
        for j in range(n):
            self.square("Via1", cx - 0.095, y0 + j * 0.48, 0.19)

    def sd_bus(self, dev, which, y, width=0.30, layer="Metal2"):
        """Via1 on every source (which = 0) or drain (which = 1) strip at height y, joined by a
        Metal2 bus across the device."""
        picked = dev["strips"][which::2]
        h = width / 2
        for s in picked:
            self.strip_via((s[0] + s[2]) / 2, y - h, y + h)
        x1, x2 = picked[0][0] - 0.065, picked[-1][2] + 0.065
        if x2 - x1 < 0.6:
            x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
        return self.box("Metal2", x1, y - h, x2, y + h)


# -------------------- region A (y 0 to 170, x 0 to 400): common-gate and common-source stages with the M1 and M2 copies
# placement: the signal chain M1, C_c1, M2 runs along the bottom edge towards C_c2 in region B
ROW_PITCH = 2.0
GUARD_WIDTH = 0.5
ROW1_X, ROW1_Y = 262.68, 19.5
ROW2_X, ROW2_Y = 377, 12
CIN_X, CIN_Y = 10, 10
CB_X, CB1_Y, CB2_Y = 250, 36, 98
CC1_X, CC1_Y = 314, 9.5
RS_X, RS_Y = 271.5, 9.8
RD1_X, RD1_Y = 243, 10.0
RD2_X, RD2_Y = 357, 9.5
RB2_X, RB2_Y = 375.5, 20.5
VB2_Y, NB2I_Y = 48, 51
VSS_LEFT_Y, VDDF_Y = 120, 161
GS_PORT = (230, 0, 234, 4)

# gain step beside the common-gate stage: caps C_G (VG1), C_L (VGL) and C_T (VDDL) left of C_B,
# XSW and R_X in the band under them, VDDF down a column beside R_D1
CG_X, CL_X, CG_Y = 190, 130.2, (36, 98)
SRC1_TAP = (260.4, 262.4)
VGL_STACK = (251.5, 254.5, 12.9, 14.4)
VGL_BAND = (183, 16, 254.5, 23.4)
VG1_RUN, VG1_RISE = (25.5, 27.5), (236, 241)
VDDF_COLUMN = (236, 242)
XSW_X, XSW_Y, XSW_ROW = 183.0, 1.2, 7.0
RX_X, RX_Y = 175, 10.5
VDDL_BAND = (121, 1.4, 174, 13.0)
VDDL_COLUMN = (121, 128.5)
RT_X, RT_Y = 100, 126
GS_COLUMN, GS_JOG_Y, GS_UP_X = (231, 233), 170, 222
VG1_FEED_Y, VG1_FEED_X = 167, 216
VGH_FEED_X = (306.3, 308.5)
VGL_DOWN_X, SWG_DOWN_X = 190.5, 181

# interface
STUB_Y1, STUB_Y2 = 165, 175
VSS_LEFT_X, VG1_X, NG1I_X, VDDF_X = 20, 60, 70, 150
VB2_X, NB2I_X, VSS_RIGHT_X = 300, 310, 380
PAD = 8
RFIN_Y, IN_A_X, SRC1_X, LS_B_X = 22, 42, 258, 270
D1T_X, D1_X, D2T_X, D2_X = 282, 317, 357, 391


def draw_rf(lay):
    def rppd(x, y, w, l):
        """Body's lower left at (x, y); returns the bottom and top head Metal1 boxes."""
        lay.pcell("rppd", x, y, 0, w=f"{w}u", l=f"{l}u", b="0")
        return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)

    def cmim(x, y, size):
        lay.pcell("cmim", x, y, 0, w=f"{size}u", l=f"{size}u")

    def ring(x1, y1, x2, y2):
        t = GUARD_WIDTH
        lay.tie(x1, y1, x2, y1 + t)
        lay.tie(x1, y2 - t, x2, y2)
        lay.tie(x1, y1 + t, x1 + t, y2 - t)
        lay.tie(x2 - t, y1 + t, x2, y2 - t)
        for box in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
            lay.box("Metal1", *box)

    def centre(strip):
        return (strip[0] + strip[2]) / 2

    def strip_vias(strip, y1, y2, upper=1):
        cx = centre(strip)
        lay.strip_via(cx, y1, y2)
        if upper > 1:
            lay.vias(1, cx - 0.145, y1, cx + 0.145, y2)

    def stub(x, w):
        lay.box("Metal3", x - w / 2, STUB_Y1, x + w / 2, STUB_Y2)

    def coil_pad(x, lower, width=4.0):
        """TopMetal1 pad with a small stack from `lower` in its upper half."""
        lay.box("TopMetal1", x, 0, x + PAD, PAD)
        lay.stack(x + (PAD - width) / 2, 5.8, x + (PAD + width) / 2, 7.8, lower, "TopMetal1")

    # M1 row: dummy, 10 units, replica XMR, 10 units, dummy; the always-on units on VG1 at
    # VG1_DISTANCE from the replica on both sides, the others on VGH
    row = [lay.mos("nmos", ROW1_X + i * ROW_PITCH, ROW1_Y, M1_W, M1_L, M1_NG) for i in range(M1_UNITS + 3)]
    mid = len(row) // 2
    replica = row[mid]
    units = [d for d in row[1:-1] if d is not replica]
    always_on = [row[mid + s * k] for k in VG1_DISTANCE for s in (-1, 1)]
    y0 = ROW1_Y
    top = replica["activ"][3]
    row_x1, row_x2 = row[0]["activ"][0], row[-1]["activ"][2]
    xr = centre(replica["strips"][1])
    gate = replica["gate"]

    # replica source resistor XRR below, drain resistor XR1R above
    rr_y = y0 - 1.63 - RR_L
    rr_low, rr_high = rppd(xr - RR_W / 2, rr_y, RR_W, RR_L)
    r1_y = top + 3.0
    r1_low, r1_high = rppd(xr - R1R_W / 2, r1_y, R1R_W, R1R_L)

    # M1 guard ring
    ring1 = (row_x1 - 3, rr_y - 1.6, row_x2 + 3, r1_y + R1R_L + 2.1)
    ring(*ring1)

    # sources low, drains in the middle, gates on top, VGH and VG1 each on its own level
    vgh_y, vg1_y = (top + 0.8, top + 1.1), (top + 1.5, top + 1.8)
    for d in units:
        for s in d["strips"][0::2]:
            strip_vias(s, y0 + 0.05, y0 + 0.45)
            lay.box("Metal2", centre(s) - 0.145, y0 - 0.1, centre(s) + 0.145, y0 + 0.1)
        for s in d["strips"][1::2]:
            strip_vias(s, y0 + 1.0, y0 + 1.5, upper=2)
        level = vg1_y if d in always_on else vgh_y
        lay.box("Metal1", d["gate"][0], d["gate"][1], d["gate"][2], level[1])
        lay.vias(0, d["gate"][0], level[0], d["gate"][2], level[1])

    # dummies: every terminal on the ring
    for d in (row[0], row[-1]):
        lay.box("Metal1", d["strips"][0][0], ring1[1], d["strips"][-1][2], d["gate"][3])

    # dump row under the SRC1 strap, out of XRR's way: SRC1 on the inner strips, VDDL on the
    # outer ones, gates below on VGL
    dump_y = y0 - 5.1
    slots = [k for k in range(1, len(row) - 1) if abs(k - mid) > 1]
    dump_slots = slots[:DUMP_UNITS]
    dumps = [lay.mos("nmos", ROW1_X + k * ROW_PITCH, dump_y, M1_W, M1_L, M1_NG, below=True) for k in dump_slots]
    spare = [lay.mos("nmos", ROW1_X + k * ROW_PITCH, dump_y, M1_W, M1_L, M1_NG, below=True)
             for k in range(len(row)) if k not in dump_slots and abs(k - mid) > 1]
    vgl_y = (dump_y - 1.1, dump_y - 0.7)
    vddl_y = (dump_y + 0.3, dump_y + 1.0)
    for d in dumps:
        s = d["strips"][1]
        lay.strip_via(centre(s), dump_y + 1.5, dump_y + 1.95)
        lay.box("Metal2", centre(s) - 0.145, dump_y + 1.5, centre(s) + 0.145, y0 - 2.45)
        for s in d["strips"][0::2]:
            strip_vias(s, vddl_y[0] + 0.05, vddl_y[1] - 0.05, upper=2)
        lay.box("Metal1", d["gate"][0], vgl_y[0], d["gate"][2], d["gate"][3])
        lay.vias(0, d["gate"][0], vgl_y[0], d["gate"][2], vgl_y[1])
    for d in spare:
        if not any(d["activ"][0] == e["activ"][0] for e in (row[0], row[-1])):
            lay.box("Metal1", d["strips"][0][0], ring1[1], d["strips"][-1][2], d["activ"][3])

    # VGL and VDDL leave the ring on its left side
    lay.box("Metal2", row_x1 + 0.12, vgl_y[0], dumps[-1]["gate"][2], vgl_y[1])
    lay.vias(1, row_x1 + 0.12, vgl_y[0], row_x1 + 0.82, vgl_y[1])
    lay.box("Metal3", VGL_STACK[0], vgl_y[0], row_x1 + 0.82, vgl_y[1])
    lay.box("Metal3", RD1_X + 2, vddl_y[0], dumps[-1]["strips"][-1][2] + 0.065, vddl_y[1])

    # SRC1 strap, shared by both rows, and its tap at the ring's left end down to the pad
    s2 = units[-1]["strips"][-1][2] + 0.065
    lay.box("Metal2", SRC1_TAP[0], y0 - 2.5, s2, y0)
    lay.box("Metal2", SRC1_TAP[0], 5.8, SRC1_TAP[1], y0 - 2.5)
    lay.box("TopMetal1", SRC1_X, 0, SRC1_X + PAD, PAD)
    lay.stack(SRC1_TAP[0], 5.8, SRC1_TAP[1], 7.8, "Metal2", "TopMetal1")

    # D1 bus on Metal3, up at its right end and over to C_c1 on TopMetal1
    d1 = centre(units[0]["strips"][1]) - 0.145
    d1_end = row_x2 - 0.4
    lay.box("Metal3", d1, y0 + 0.95, d1_end, y0 + 1.55)
    lay.stack(d1_end - 1.0, y0 + 0.925, d1_end, y0 + 1.575, "Metal3", "TopMetal1")
    lay.box("TopMetal1", d1_end - 1.4, y0 + 0.25, CC1_X + 1, y0 + 2.25)
    cmim(CC1_X, CC1_Y, CC1)
    lay.box("TopMetal1", D1_X, 0, D1_X + PAD, PAD)
    lay.box("TopMetal1", D1_X + 3, 0, D1_X + 5, CC1_Y + 1)

    # gate buses in two halves, joined over the replica on Metal3
    left, right = units[:M1_UNITS // 2], units[M1_UNITS // 2:]
    vgh_x = row_x1 - 1.68
    lay.box("Metal2", vgh_x, vgh_y[0], left[-1]["gate"][2], vgh_y[1])
    lay.box("Metal2", right[0]["gate"][0], vgh_y[0], right[-1]["gate"][2], vgh_y[1])
    vg1_x = vgh_x + 0.85
    lay.box("Metal2", vg1_x, vg1_y[0], left[-1]["gate"][2], vg1_y[1])
    lay.box("Metal2", right[0]["gate"][0], vg1_y[0], max(d["gate"][2] for d in always_on), vg1_y[1])
    for y1, y2 in (vgh_y, vg1_y):
        for x in (left[-1]["gate"][2] - 0.4, right[0]["gate"][0]):
            lay.vias(1, x, y1, x + 0.4, y2)
        lay.box("Metal3", left[-1]["gate"][2] - 0.4, y1, right[0]["gate"][0] + 0.4, y2)

    # VGH up to the C_B plates
    lay.box("Metal2", vgh_x, vgh_y[0], vgh_x + 0.6, ring1[3] + 2.7)
    lay.stack(vgh_x - 0.4, ring1[3] + 0.7, vgh_x + 1.6, ring1[3] + 2.7, "Metal2", "TopMetal1")
    lay.box("TopMetal1", vgh_x - 0.4, ring1[3] + 0.7, vgh_x + 1.6, CB1_Y + 1.5)

    # VG1 out of the ring on Metal4, up into C_G1 left of C_B
    lay.vias(1, vg1_x, vg1_y[0], vg1_x + 0.7, vg1_y[1])
    lay.box("Metal3", vg1_x, vg1_y[0], vg1_x + 0.7, VG1_RUN[1])
    lay.vias(2, vg1_x, VG1_RUN[0], vg1_x + 0.7, VG1_RUN[1])
    lay.box("Metal4", VG1_RISE[0], VG1_RUN[0], vg1_x + 0.7, VG1_RUN[1])
    lay.stack(VG1_RISE[0], VG1_RUN[0], VG1_RISE[1], VG1_RUN[1], "Metal4", "TopMetal1")
    lay.box("TopMetal1", VG1_RISE[0], VG1_RUN[0], VG1_RISE[1], CG_Y[0] + 1.5)

    # replica: source down to XRR, gate and drain up to XR1R
    for s in replica["strips"][0::2]:
        lay.box("Metal1", s[0], y0 - 0.8, s[2], y0)
    lay.box("Metal1", replica["strips"][0][0], y0 - 0.8, replica["strips"][-1][2], y0 - 0.5)
    lay.box("Metal1", xr - 0.25, rr_high[1], xr + 0.25, y0 - 0.5)
    lay.box("Metal1", rr_low[0], ring1[1], rr_low[2], rr_low[3])
    lay.box("Metal1", gate[0], gate[1], gate[2], r1_low[3])
    lay.box("Metal2", xr - 0.145, top - 0.95, xr + 0.145, r1_high[3])
    strip_vias(replica["strips"][1], top - 0.95, top - 0.05)
    lay.vias(0, xr - 0.145, r1_high[1] + 0.005, xr + 0.145, r1_high[3] - 0.005)

    # NG1I from XR1R to its trunk
    lay.box("Metal1", xr - 3.6, r1_low[1], gate[2], r1_low[3])
    lay.stack(xr - 3.6, top + 2.2, xr - 2.4, top + 3.2, "Metal1", "Metal4")
    lay.box("Metal4", NG1I_X - 1, top + 2.2, xr - 2.4, top + 3.2)
    lay.stack(NG1I_X - 1, top + 2.2, NG1I_X + 1, top + 3.2, "Metal3", "Metal4")
    lay.box("Metal3", NG1I_X - 1, top + 2.2, NG1I_X + 1, STUB_Y2)

    # C_B1, C_B2 above the row: top plates on VGH, bottom plates on VSS
    # VGH, not VG1, takes the shortest path, because its 14 units carry most of the signal in
    # high gain.
    cmim(CB_X, CB1_Y, CB)
    cmim(CB_X, CB2_Y, CB)
    lay.box("Metal5", CB_X - 0.6, CB1_Y + CB, CB_X + 13, CB2_Y)
    lay.box("TopMetal1", CB_X + 15, CB1_Y + CB - 1, CB_X + 45, CB2_Y + 1)

    # VSS: left stub to the cap plates, ring top to C_B1
    lay.box("Metal3", VSS_LEFT_X - 4, VSS_LEFT_Y - 4, VSS_LEFT_X + 4, STUB_Y2)
    lay.stack(VSS_LEFT_X - 4, VSS_LEFT_Y - 4, VSS_LEFT_X + 4, VSS_LEFT_Y + 4, "Metal3", "Metal4")
    lay.box("Metal4", VSS_LEFT_X - 4, VSS_LEFT_Y - 4, CB_X + 7, VSS_LEFT_Y + 4)
    lay.stack(CB_X, VSS_LEFT_Y - 4, CB_X + 7, VSS_LEFT_Y + 4, "Metal4", "Metal5")
    lay.stack(CB_X + 15, ring1[3] - GUARD_WIDTH, CB_X + 25, ring1[3] + 1.5, "Metal1", "Metal5")
    lay.box("Metal5", CB_X + 15, ring1[3] - GUARD_WIDTH, CB_X + 25, CB1_Y)

    # C_in between RFIN and IN_A
    cmim(CIN_X, CIN_Y, CIN)
    lay.box("TopMetal1", 0, RFIN_Y, CIN_X + 0.5, RFIN_Y + PAD)
    lay.box("TopMetal1", IN_A_X, 0, IN_A_X + PAD, PAD)
    lay.vias(4, CIN_X + CIN, 5.0, CIN_X + CIN + 2.5, 7.9)
    lay.box("Metal5", CIN_X + CIN, 5.0, CIN_X + CIN + 2.5, CIN_Y)

    # R_s under the ring; its 3.0 mA returns up the ring's left side to C_B1's plate
    rs_low, rs_high = rppd(RS_X, RS_Y, RS_W, RS_L)
    lay.box("Metal1", LS_B_X + 2, 5.8, LS_B_X + 6, rs_low[3])
    coil_pad(LS_B_X, "Metal1")
    lay.box("Metal1", ring1[0] - 6, rs_high[1], ring1[2], ring1[1] + GUARD_WIDTH)
    lay.box("Metal1", ring1[0] - 6, rs_high[1], ring1[0], CB1_Y)
    lay.stack(ring1[0] - 6, CB1_Y - 5, ring1[0], CB1_Y, "Metal1", "Metal5")

    # R_D1 from VDDL, R_D2 from VDDF; D1T and D2T run under the pads to their coil pads
    lay.box("Metal3", VDDF_X - 4, VDDF_Y - 3, VDDF_X + 4, STUB_Y2)
    lay.stack(VDDF_X - 4, VDDF_Y - 3, VDDF_X + 4, VDDF_Y + 3, "Metal3", "Metal4")
    lay.box("Metal4", VDDF_X - 4, VDDF_Y - 3, RD2_X + RD2_W - 1, VDDF_Y + 3)
    for x, y, w, l, pad in ((RD1_X, RD1_Y, RD1_W, RD1_L, D1T_X), (RD2_X, RD2_Y, RD2_W, RD2_L, D2T_X)):
        low, high = rppd(x, y, w, l)
        mid_x = x + w / 2
        lay.stack(mid_x - 1, low[1], mid_x + 1, low[3], "Metal1", "Metal4")
        lay.box("Metal4", mid_x - 1, 1.0, mid_x + 1, low[3])
        lay.box("Metal4", min(mid_x, pad + 4) - 1, 1.0, max(mid_x, pad + 4) + 1, 3.0)
        lay.box("Metal4", pad + 3, 1.0, pad + 5, 7.8)
        coil_pad(pad, "Metal4", 2.0)
        lay.box("Metal1", high[0], high[1], high[2], high[3] + 1.6)
        if x == RD1_X:
            lay.stack(x + 2, high[1], x + w - 2, high[3] + 1.6, "Metal1", "Metal4")
            lay.box("Metal3", x + 2, vddl_y[0], x + w - 2, high[3] + 1.6)
            continue
        lay.stack(x + 2, high[1], x + w - 2, high[3] + 1.6, "Metal1", "Metal3")
        lay.box("Metal3", x + 2, high[1], x + w - 2, VDDF_Y + 3)
        lay.stack(x + 2, VDDF_Y - 3, x + w - 2, VDDF_Y + 3, "Metal3", "Metal4")

    draw_step_rf(lay)

    # M2 row: 7 units and the copy XM2R beside them
    row2 = [lay.mos("nmos", ROW2_X + i * ROW_PITCH, ROW2_Y, M2_W, M2_L, M2_NG) for i in range(M2_UNITS)]
    y2 = ROW2_Y
    top2 = row2[0]["activ"][3]
    copy_x = ROW2_X + M2_UNITS * ROW_PITCH
    cell, trans = lay.pcell("nmos", copy_x, y2, 0, w=f"{M2R_W}u", l=f"{M2R_L}u", ng="1")
    copy_strips = sorted(s for s in lay.shapes_of(cell, trans, "Metal1") if s[3] - s[1] > 0.3)
    copy_gate = lay.shapes_of(cell, trans, "GatPoly")[0]
    copy_top = y2 + M2R_W

    # XM2R gate head: lay.mos's strap is too narrow for one finger
    gx = (copy_gate[0] + copy_gate[2]) / 2
    lay.box("GatPoly", gx - 0.2, copy_top + 0.07, gx + 0.2, copy_top + 0.55)
    lay.square("Cont", gx - 0.08, copy_top + 0.26, 0.16)
    head = lay.box("Metal1", gx - 0.2, copy_top + 0.21, gx + 0.2, copy_top + 0.47)

    # XR2R beside XM2R
    r2_x = copy_x + 2.0
    r2_low, r2_high = rppd(r2_x, y2 + 0.5, R2R_W, R2R_L)
    lay.vias(0, centre(copy_strips[1]) - 0.145, r2_low[1] + 0.005, centre(copy_strips[1]) + 0.145, r2_low[3] - 0.005)
    lay.vias(0, r2_x + 0.105, r2_low[1] + 0.005, r2_x + 0.395, r2_low[3] - 0.005)
    lay.box("Metal2", centre(copy_strips[1]) - 0.145, r2_low[1] + 0.005, r2_x + 0.395, r2_low[3] - 0.005)
    lay.box("Metal1", head[0], head[1], head[2], r2_high[3])
    lay.box("Metal1", head[0], r2_high[1], r2_high[2], r2_high[3])

    # M2 ring; sources join it on Metal1
    ring2 = (ROW2_X - 3, y2 - 3, r2_x + 3, top2 + 3)
    ring(*ring2)
    devices = [d["strips"] for d in row2] + [copy_strips]
    for strips in devices:
        for s in strips[0::2]:
            lay.box("Metal1", s[0], y2 - 0.6, s[2], y2)
    for a, b in zip(devices, devices[1:]):
        lay.box("Metal1", a[-1][0], y2 - 0.6, b[0][2], y2)
    lay.box("Metal1", devices[0][0][0], ring2[1], devices[-1][0][2], y2 - 0.6)

    # D2 bus on Metal3, up beside XM2R and over to C_c2 and the D2 pad on TopMetal1
    for d in row2:
        for s in d["strips"][1::2]:
            strip_vias(s, y2 + 0.9, y2 + 1.5, upper=2)
    d2 = centre(row2[0]["strips"][1]) - 0.145
    lay.box("Metal3", d2, y2 + 0.85, copy_x + 1.3, y2 + 1.55)
    lay.stack(copy_x - 0.7, y2 + 0.85, copy_x + 1.3, y2 + 1.55, "Metal3", "TopMetal1")
    lay.box("TopMetal1", copy_x - 0.7, y2 + 0.2, CC2_X + 0.5, y2 + 2.2)
    lay.box("TopMetal1", D2_X, 0, D2_X + PAD, PAD)
    lay.box("TopMetal1", D2_X + PAD - 1, 2, CC2_X + 0.5, 6)

    # G2 from C_c1's bottom plate to the gates and R_b2
    g2 = ROW2_X - 2.1
    lay.box("Metal1", g2, top2 + 0.21, row2[-1]["gate"][2], top2 + 0.47)
    lay.stack(g2, top2 - 0.05, g2 + 1.1, top2 + 0.75, "Metal1", "Metal5")
    lay.box("Metal5", CC1_X + CC1, top2 - 0.05, g2 + 1.1, top2 + 0.75)
    b_low, b_high = rppd(RB2_X, RB2_Y, RB2_W, RB2_L)
    lay.box("Metal2", RB2_X, top2, RB2_X + RB2_W, b_low[3])
    lay.vias(0, *b_low)

    # VB2 from R_b2 to its stub
    lay.vias(0, *b_high)
    lay.box("Metal2", RB2_X, b_high[1], RB2_X + RB2_W, VB2_Y + 0.5)
    lay.box("Metal2", VB2_X - 1, VB2_Y - 0.5, RB2_X + RB2_W, VB2_Y + 0.5)
    lay.vias(1, VB2_X - 1, VB2_Y - 0.5, VB2_X + 1, VB2_Y + 0.5)
    lay.box("Metal3", VB2_X - 1, VB2_Y - 0.5, VB2_X + 1, STUB_Y2)

    # NB2I from XR2R up to its stub
    nb = r2_x + 0.25
    lay.vias(0, nb - 0.145, r2_high[1] + 0.005, nb + 0.145, r2_high[3] - 0.005)
    lay.box("Metal2", nb - 0.2, r2_high[1] + 0.005, nb + 0.2, NB2I_Y + 0.5)
    lay.box("Metal2", NB2I_X - 1, NB2I_Y - 0.5, nb + 0.2, NB2I_Y + 0.5)
    lay.vias(1, NB2I_X - 1, NB2I_Y - 0.5, NB2I_X + 1, NB2I_Y + 0.5)
    lay.box("Metal3", NB2I_X - 1, NB2I_Y - 0.5, NB2I_X + 1, STUB_Y2)

    # VSS from the top of the M2 ring to the right stub
    vss = ROW2_X + 6
    lay.box("Metal1", vss - 4, ring2[3] - GUARD_WIDTH, vss + 4, ring2[3] + 2)
    lay.stack(vss - 4, ring2[3], vss + 4, ring2[3] + 2, "Metal1", "Metal3")
    lay.box("Metal3", vss - 4, ring2[3], vss + 4, VB2_Y + 12)
    lay.box("Metal3", VSS_RIGHT_X - 4, VB2_Y + 4, vss + 4, VB2_Y + 12)
    lay.box("Metal3", VSS_RIGHT_X - 4, VB2_Y + 4, VSS_RIGHT_X + 4, STUB_Y2)

    # interface stubs
    for x, w in ((VSS_LEFT_X, 8), (VG1_X, 2), (NG1I_X, 2), (VDDF_X, 8), (VB2_X, 2), (NB2I_X, 2),
                 (VSS_RIGHT_X, 8)):
        stub(x, w)

    # GS pin beside the common-gate row
    lay.box("Metal3", GS_PORT[0], GS_PORT[1], GS_PORT[2], GS_PORT[3] + 2)


def centre(strip):
    return (strip[0] + strip[2]) / 2


def draw_step_rf(lay):
    caps = {}
    for name, x, y in (("CG1", CG_X, CG_Y[0]), ("CG2", CG_X, CG_Y[1]), ("CL", CL_X, CG_Y[0]),
                       ("CT", CL_X, CG_Y[1])):
        lay.pcell("cmim", x, y, w=f"{STEP_CAP:g}u", l=f"{STEP_CAP:g}u")
        caps[name] = (x, y, x + STEP_CAP, y + STEP_CAP)

    # bottom plates on VSS, joined to C_B's; C_T's stays apart on VTB
    for y in CG_Y:
        lay.box("Metal5", CG_X + STEP_CAP, y - 0.6, CB_X, y + STEP_CAP + 0.6)
    lay.box("Metal5", CG_X - 0.6, CG_Y[0] + STEP_CAP, CG_X + STEP_CAP + 0.6, CG_Y[1])
    lay.box("Metal5", CL_X + STEP_CAP, CG_Y[0] - 0.6, CG_X, CG_Y[0] + STEP_CAP + 0.6)

    # VG1: C_G plates joined, fed from the VG1 stub along Metal4 and down onto C_G2
    lay.box("TopMetal1", CG_X + 5, CG_Y[0] + STEP_CAP - 1, CG_X + 53, CG_Y[1] + 1)
    lay.stack(VG1_X - 1, VG1_FEED_Y - 1, VG1_X + 1, VG1_FEED_Y + 1, "Metal3", "Metal4")
    lay.box("Metal4", VG1_X - 1, VG1_FEED_Y - 1, VG1_FEED_X + 2, VG1_FEED_Y + 1)
    lay.stack(VG1_FEED_X - 2, VG1_FEED_Y - 1.5, VG1_FEED_X + 2, STUB_Y2 - 5, "Metal4", "TopMetal1")
    lay.box("TopMetal1", VG1_FEED_X - 2, CG_Y[1] + STEP_CAP - 1, VG1_FEED_X + 2, STUB_Y2 - 5)

    # VGH: fed from region C onto C_B2's top edge
    lay.box("TopMetal1", VGH_FEED_X[0] - 4.3, CB2_Y + CB - 6, VGH_FEED_X[1], STUB_Y2 - 5)
    lay.stack(VGH_FEED_X[0], STUB_Y1, VGH_FEED_X[1], STUB_Y2 - 5, "Metal3", "TopMetal1")
    lay.box("Metal3", VGH_FEED_X[0], STUB_Y1, VGH_FEED_X[1], STUB_Y2)

    # VGL: from the dump row's bar up to TopMetal1, west under C_G and up into C_L; fed from
    # region C through the gap between C_L and C_T
    x1, x2, y1, y2 = VGL_STACK
    lay.stack(x1, y1, x2, y2, "Metal3", "TopMetal1")
    lay.box("TopMetal1", x1, y1, x2, VGL_BAND[3])
    lay.box("TopMetal1", *VGL_BAND)
    lay.box("TopMetal1", VGL_BAND[0], VGL_BAND[1], CL_X + STEP_CAP, CG_Y[0] + 1.5)
    gap = CG_Y[0] + STEP_CAP
    lay.box("Metal3", VGL_DOWN_X - 0.3, gap + 1.2, VGL_DOWN_X + 0.3, STUB_Y2)
    lay.box("Metal3", CL_X + STEP_CAP - 4.2, gap + 1.2, VGL_DOWN_X + 0.3, gap + 1.8)
    # its Metal5 0.24 above C_L's bottom plate, which reaches 0.6 past the cap (M5.e)
    lay.stack(CL_X + STEP_CAP - 4.2, gap + 0.84, CL_X + STEP_CAP - 0.2, gap + 2.3, "Metal3", "TopMetal1")
    lay.box("TopMetal1", CL_X + STEP_CAP - 4.2, gap - 1, CL_X + STEP_CAP - 0.2, gap + 2.3)

    # VDDF down its column beside R_D1, then west to XSW's sources
    x1, x2 = VDDF_COLUMN
    lay.box("Metal3", x1, 4.4, x2, VDDF_Y + 3)
    lay.stack(x1, VDDF_Y - 3, x2, VDDF_Y + 3, "Metal3", "Metal4")
    lay.stack(x1, 4.4, x2, 10.0, "Metal3", "Metal4")

    # XSW: four parts in two rows, sources in the middle on Metal3, drains on a Metal4 plate
    parts, row_y = [], (XSW_Y, XSW_Y + XSW_ROW)
    w = XSW_W / XSW_PARTS
    x = XSW_X
    for column in range(2):
        for r, y in enumerate(row_y):
            parts.append((r, lay.mos("pmos", x, y, w, XSW_L, XSW_NG // XSW_PARTS, below=(r == 0))))
        x = parts[-1][1]["activ"][2] + 2.3
    x_end = max(d["activ"][2] for r, d in parts)
    bands = {0: {"D": (0.1, 1.6), "S": (3.3, 4.8)}, 1: {"S": (0.2, 1.7), "D": (3.4, 4.9)}}
    for r, d in parts:
        y = d["activ"][1]
        bx1, bx2 = d["strips"][0][0] - 0.065, d["strips"][-1][2] + 0.065
        for net, which in (("S", 0), ("D", 1)):
            b1, b2 = y + bands[r][net][0], y + bands[r][net][1]
            for strip in d["strips"][which::2]:
                lay.strip_via(centre(strip), b1, b2)
            lay.vias(1, bx1, b1, bx2, b2)
            if net == "D":
                lay.vias(2, bx1, b1, bx2, b2)

        # gate out to a Metal2 line left of the part
        g = d["gate"]
        cy = (g[1] + g[3]) / 2
        gx = d["activ"][0]
        lay.box("Metal1", gx - 0.75, g[1], g[0], g[3])
        lay.vias(0, gx - 0.75, cy - 0.2, gx - 0.35, cy + 0.2)
        lay.box("Metal2", gx - 0.7, cy - 0.2, gx - 0.41, XSW_Y + XSW_ROW + 6.5)
    source = (RX_X, XSW_Y + bands[0]["S"][0], x_end + 3.0, XSW_Y + XSW_ROW + bands[1]["S"][1])
    lay.box("Metal3", *source)
    drain = (VDDL_BAND[2] - 5, XSW_Y + bands[0]["D"][0], x_end + 0.3, XSW_Y + XSW_ROW + bands[1]["D"][1])
    lay.box("Metal4", *drain)
    lay.stack(x_end + 1.3, source[1], x_end + 3.0, source[3], "Metal3", "Metal4")
    lay.box("Metal4", x_end + 1.3, source[1], VDDF_COLUMN[1], source[3])

    # NWell on VDDF with ties at both ends and in the middle
    lay.box("NWell", XSW_X - 2.2, 0.3, x_end + 1.5, XSW_Y + XSW_ROW + 6.0)
    firsts = sorted({d["activ"][0] for r, d in parts})
    for tx in [firsts[0] - 1.8, firsts[1] - 1.8, x_end + 0.5]:
        lay.tie(tx, XSW_Y, tx + 0.6, XSW_Y + XSW_ROW + 5.0, well=True)
        lay.stack(tx, source[1], tx + 0.6, source[3], "Metal1", "Metal3")

    # SWG from region C onto the gate lines
    swg_y = (XSW_Y + XSW_ROW + 6.1, XSW_Y + XSW_ROW + 6.5)
    lay.box("Metal2", firsts[0] - 0.7, swg_y[0], firsts[1] - 0.41, swg_y[1])
    lay.vias(1, firsts[0] - 0.7, swg_y[0], firsts[0] - 0.41, swg_y[1])
    lay.box("Metal3", SWG_DOWN_X - 0.3, swg_y[0] - 0.1, firsts[0] - 0.41, swg_y[1] + 0.1)
    lay.box("Metal3", SWG_DOWN_X - 0.3, swg_y[0] - 0.1, SWG_DOWN_X + 0.3, STUB_Y2)

    # VDDL from the drain plate to R_D1's top and the dump row's bus
    top = RD1_Y + RD1_L + 0.13
    lay.box("Metal4", x_end - 3.0, source[3] + 0.4, VDDF_COLUMN[1] + 0.5, top + 1.9)
    lay.box("Metal4", x_end - 3.0, top, RD1_X + RD1_W - 2, top + 1.9)

    # R_X beside XSW: VDDF at its lower head, VDDL at its upper one
    cell, trans = lay.pcell("rppd", RX_X, RX_Y, w=f"{RX_W:g}u", l=f"{RX_L:g}u", b="0")
    low, high = lay.shapes_of(cell, trans, "Metal1")
    lay.stack(*low, "Metal1", "Metal3")
    lay.box("Metal3", RX_X, source[3], RX_X + RX_W, low[3])
    lay.stack(*high, "Metal1", "Metal4")

    # VDDL on TopMetal1 to C_T's top plate
    lay.stack(VDDL_BAND[2] - 5, drain[1], VDDL_BAND[2], drain[3], "Metal4", "TopMetal1")
    lay.box("TopMetal1", VDDL_BAND[0], drain[1], VDDL_BAND[2], drain[3])
    ct = caps["CT"]
    lay.box("TopMetal1", VDDL_COLUMN[0], drain[1], VDDL_COLUMN[1], ct[1] + 12)
    lay.box("TopMetal1", VDDL_COLUMN[0], ct[1] + 2, ct[0] + 1.5, ct[1] + 12)

    # R_T from C_T's bottom plate to the VSS bus under the caps
    cell, trans = lay.pcell("rppd", RT_X, RT_Y, w=f"{RT_W:g}u", l=f"{RT_L:g}u", b="0")
    low, high = lay.shapes_of(cell, trans, "Metal1")
    lay.stack(*low, "Metal1", "Metal4")
    lay.box("Metal4", low[0], VSS_LEFT_Y + 3.5, low[2], low[3])
    lay.stack(*high, "Metal1", "Metal5")
    lay.box("Metal5", high[0], high[1], ct[0], high[3] + 1.0)

    # GS from its pin up beside R_D1 and into region C
    x1, x2 = GS_COLUMN
    lay.box("Metal3", x1, GS_PORT[3], x2, GS_JOG_Y + 1)
    lay.vias(1, x1, GS_JOG_Y, x2, GS_JOG_Y + 1)
    lay.box("Metal2", GS_UP_X - 1, GS_JOG_Y, x2, GS_JOG_Y + 1)
    lay.vias(1, GS_UP_X - 1, GS_JOG_Y, GS_UP_X + 1, GS_JOG_Y + 1)
    lay.box("Metal3", GS_UP_X - 1, GS_JOG_Y, GS_UP_X + 1, STUB_Y2)


# -------------------- region B (y 0 to 170, x 400 to 640): follower, sink and the M4 copy
# interface stubs and port
STUB_TOP = 175
VDDB_X, VB4_X, NB4I_X, VSS_TOP_X = 480, 560, 570, 620
RFOUT_BOX = (632, 20, 640, 28)

# places: C_c2 at the boundary, M3 over M4 beside it, C_out at the right edge
CC2_X, CC2_Y = 402, 1
M3_X, M3_Y, M3_GAP = 443.6, 13.7, 0.5
M4_X, M4_Y = 443.6, 5.0
M4R_X = 485
R4R_X = 491
RB3_X, RB3_Y = 442.8, 23
COUT_X, COUT_Y = 585.6, 2
VB4_COLUMN, NB4I_COLUMN, VSS_COLUMN, VDDB_COLUMN = 482, 488.5, 498, 470
NB4I_Y, VB4_Y, VSS_BUS_Y, VDDB_Y = 135, 139, 146, 154


def draw_sf(lay):
    # C_c2; its top plate is joined to D2 from region A
    lay.pcell("cmim", CC2_X, CC2_Y, w=f"{CC2_SIDE}u", l=f"{CC2_SIDE}u")

    # M3, eight units in one row
    units = []
    x = M3_X
    for _ in range(M3_UNITS):
        units.append(lay.mos("nmos", x, M3_Y, M3_W, M3_L, M3_NG))
        x = units[-1]["activ"][2] + M3_GAP
    left, right, top = M3_X, units[-1]["activ"][2], units[-1]["activ"][3]
    for unit in units:
        lay.sd_bus(unit, 0, M3_Y + 0.2)
        lay.sd_bus(unit, 1, top - 0.75)

    # G3: gate straps, C_c2 bottom plate, R_b3
    gate = units[0]["gate"]
    lay.box("Metal1", left - 0.8, gate[1], units[-1]["gate"][2], gate[3])
    lay.stack(left - 0.8, gate[1] - 0.17, left - 0.2, gate[3] + 0.17, "Metal1", "Metal5")
    lay.box("Metal5", CC2_X + CC2_SIDE, gate[1] - 0.17, left - 0.2, gate[3] + 0.17)
    cell, trans = lay.pcell("rppd", RB3_X, RB3_Y, w=f"{RB3_W}u", l=f"{RB3_L}u", b="0")
    low, high = lay.shapes_of(cell, trans, "Metal1")
    lay.box("Metal2", RB3_X, gate[1] - 0.17, RB3_X + RB3_W, low[3])
    lay.vias(0, *low)

    # one guard ring around M3, M4 and the M4 copy; its bottom side is M4's substrate tie
    ring = (left - 1.6, M4_Y - 2.2, R4R_X + 2.0, top + 3.2)
    lay.tie(ring[0], ring[1], ring[2], ring[1] + 0.6)
    lay.tie(ring[0], ring[3] - 0.6, ring[2], ring[3])
    lay.tie(ring[0], ring[1] + 0.6, ring[0] + 0.6, ring[3] - 0.6)
    lay.tie(ring[2] - 0.6, ring[1] + 0.6, ring[2], ring[3] - 0.6)
    lay.box("Metal1", ring[0], ring[1], ring[2], ring[1] + 0.6)
    lay.box("Metal1", ring[0], ring[3] - 0.6, ring[2], ring[3])
    lay.box("Metal1", ring[0], ring[1], ring[0] + 0.6, ring[3])
    lay.box("Metal1", ring[2] - 0.6, ring[1], ring[2], ring[3])

    # M3 drains up to VDDB, R_b3's top end too
    lay.vias(1, left + 0.5, top - 0.9, right, top - 0.6)
    lay.box("Metal3", left + 1.4, top - 0.9, VDDB_COLUMN + 4, top + 5)
    lay.box("Metal3", VDDB_COLUMN - 4, top - 0.9, VDDB_COLUMN + 4, VDDB_Y + 4)
    lay.box("Metal3", VDDB_COLUMN - 4, VDDB_Y - 4, VDDB_X + 4, VDDB_Y + 4)
    lay.box("Metal3", VDDB_X - 4, VDDB_Y - 4, VDDB_X + 4, STUB_TOP)
    lay.stack(*high, "Metal1", "Metal3")
    lay.box("Metal2", high[0], high[1] - 0.1, high[2], high[3] + 0.1)
    lay.box("Metal3", high[0], high[1] - 0.2, VDDB_COLUMN, high[3] + 0.2)

    # M4 and XM4R in one row under M3
    m4 = lay.mos("nmos", M4_X, M4_Y, M4_W, M4_L, M4_NG)
    m4r = lay.mos("nmos", M4R_X, M4_Y, M4R_W, M4_L, M4R_NG)
    tie = (ring[0], ring[1], ring[2], ring[1] + 0.6)
    lay.vias(0, *tie)
    lay.vias(1, *tie)
    for dev in (m4, m4r):
        lay.vias(1, *lay.sd_bus(dev, 0, M4_Y + 0.6, width=1.0))
    lay.box("Metal3", tie[0], tie[1], VSS_COLUMN + 4, M4_Y + 1.1)

    # S3: one Metal2 plate from M4's drains to M3's sources, then TopMetal1 to C_out
    t4 = m4["activ"][3]
    lay.sd_bus(m4, 1, t4 - 0.3, width=0.4)
    lay.box("Metal2", M4_X, t4 - 0.5, m4["activ"][2], M3_Y + 0.35)
    s3 = m4["activ"][2] - 1.75
    lay.stack(s3, t4 + 0.35, s3 + 1.7, t4 + 2.05, "Metal2", "TopMetal1")
    lay.box("TopMetal1", s3, t4 + 0.38, COUT_X + 1, t4 + 2.02)

    # M4 gate from VB4
    gate = m4["gate"]
    lay.box("Metal1", gate[2], gate[1], VB4_COLUMN + 1, gate[3])
    lay.stack(VB4_COLUMN - 1, gate[1] - 0.2, VB4_COLUMN + 1, gate[3] + 0.2, "Metal1", "Metal3")
    lay.box("Metal3", VB4_COLUMN - 1, gate[1] - 0.2, VB4_COLUMN + 1, VB4_Y + 1)
    lay.stack(VB4_COLUMN - 1, VB4_Y - 1, VB4_COLUMN + 1, VB4_Y + 1, "Metal3", "Metal4")
    lay.box("Metal4", VB4_COLUMN - 1, VB4_Y - 1, VB4_X + 1, VB4_Y + 1)
    lay.stack(VB4_X - 1, VB4_Y - 1, VB4_X + 1, VB4_Y + 1, "Metal3", "Metal4")
    lay.box("Metal3", VB4_X - 1, VB4_Y - 1, VB4_X + 1, STUB_TOP)

    # XM4R gate from NB4I, R_4R from NB4I to NB4D
    gate = m4r["gate"]
    lay.box("Metal1", gate[0], gate[1], NB4I_COLUMN + 1, gate[3])
    lay.stack(NB4I_COLUMN - 1, gate[1] - 0.15, NB4I_COLUMN + 1, gate[3] + 0.15, "Metal1", "Metal3")
    cell, trans = lay.pcell("rppd", R4R_X, M4_Y + 0.43, w=f"{R4R_W}u", l=f"{R4R_L}u", b="0")
    low, high = lay.shapes_of(cell, trans, "Metal1")
    lay.box("Metal1", m4r["strips"][1][0], low[1], low[2], low[3])
    lay.vias(0, *high)
    lay.vias(1, *high)
    lay.box("Metal2", high[0], high[1] - 0.1, high[2], high[3] + 0.1)
    lay.box("Metal3", NB4I_COLUMN - 1, high[1] - 0.1, high[2], high[3] + 0.1)
    lay.box("Metal3", NB4I_COLUMN - 1, gate[1] - 0.15, NB4I_COLUMN + 1, NB4I_Y + 1)
    lay.stack(NB4I_COLUMN - 1, NB4I_Y - 1, NB4I_COLUMN + 1, NB4I_Y + 1, "Metal3", "Metal4")
    lay.box("Metal4", NB4I_COLUMN - 1, NB4I_Y - 1, NB4I_X + 1, NB4I_Y + 1)
    lay.stack(NB4I_X - 1, NB4I_Y - 1, NB4I_X + 1, NB4I_Y + 1, "Metal3", "Metal4")
    lay.box("Metal3", NB4I_X - 1, NB4I_Y - 1, NB4I_X + 1, STUB_TOP)

    # VSS from the sources, tie and ring up to the stub
    lay.box("Metal3", VSS_COLUMN - 4, tie[1], VSS_COLUMN + 4, VSS_BUS_Y + 4)
    lay.stack(VSS_COLUMN - 4, VSS_BUS_Y - 4, VSS_COLUMN + 4, VSS_BUS_Y + 4, "Metal3", "Metal4")
    lay.box("Metal4", VSS_COLUMN - 4, VSS_BUS_Y - 4, VSS_TOP_X + 4, VSS_BUS_Y + 4)
    lay.stack(VSS_TOP_X - 4, VSS_BUS_Y - 4, VSS_TOP_X + 4, VSS_BUS_Y + 4, "Metal3", "Metal4")
    lay.box("Metal3", VSS_TOP_X - 4, VSS_BUS_Y - 4, VSS_TOP_X + 4, STUB_TOP)

    # C_out, bottom plate to RFOUT
    lay.pcell("cmim", COUT_X, COUT_Y, w=f"{COUT_SIDE}u", l=f"{COUT_SIDE}u")
    x1, y1, x2, y2 = RFOUT_BOX
    lay.box("TopMetal1", *RFOUT_BOX)
    lay.vias(4, x1 + 0.5, y1 + 2, x1 + 3.5, y2 - 2)
    lay.box("Metal5", COUT_X + COUT_SIDE, y1 + 2, x1 + 3.5, y2 - 2)


# -------------------- region C (y 170 to 420): bias generator and supply filters
# interface stubs (Metal3, y 165 to 175): net, x, width
STUBS = [("VSS", 20, 8), ("VG1", 60, 2), ("NG1I", 70, 2), ("VDDF", 150, 8), ("VB2", 300, 2),
         ("NB2I", 310, 2), ("VSS", 380, 8), ("VDDB", 480, 8), ("VB4", 560, 2), ("NB4I", 570, 2),
         ("VSS", 620, 8)]
VDD_PORT = (300, 404, 320, 420)
VSS_PORT = (100, 404, 120, 420)
IBIAS_PORT = (0, 300, 4, 304)

# mirror row
FINGER_PITCH = 2.0
MIRROR_X, MIRROR_Y = 232.0, 243.0
BUS_OFFSET = {"NG1I": 1.5, "NB2I": 2.75, "NB4I": 4.0}
VDD_TAP = (313, 237, 319.5, 240)

# reference pair and low routing
PAIR_Y = 193.0
PAIR_GAP = 1.0
VSS_BUS = (16, 176, 624, 186)
LOW_Y = {"NG1I": 188.0, "NB4I": 188.0, "IBIAS": 190.0}

# power-down switches right of the pair: NMOS in its row, PMOS above in a well of their own
PD_X, PD_PITCH, PD_PMOS_Y = 241.5, 2.0, 199.0
PD_GATE = ["ON", "OFF", "EN", "OFF"]
TRACK_Y = {"ON": 195.0, "OFF": 195.8, "EN": 196.6}
NGP_Y = 197.4
XMEN_X = 250.3
PD_VDD = (300.0, 203.5, 306.0, 206.0)  # stack up to the trunk
EN_PORT = (0, 310, 4, 314)
EN_X, EN_Y = 7.0, 203.5

# clamps under the VSS bus: drain on the left strip, substrate tie on the right
CLAMPS = [("NG1I", 227.85), ("NB2I", 311.85), ("NB4I", 387.0)]
CLAMP_Y, OFF_Y = 182.0, 184.5

# bias filters: MIM lower left x, resistor centre x (between the two stubs)
FILTERS = [("VG1", "NG1I", 76.0, 65.0), ("VB2", "NB2I", 392.0, 305.0),
           ("VB4", "NB4I", 578.0, 565.0)]
FILTER_CAP_Y = 191.0
FILTER_R_Y = 181.0
PLATE_STRAP_Y = (196.0, 200.0)

# supply filters
ARRAY_Y = 256.0
CF1_X, CF2_X = 10.0, 338.0
CAP_GAP = 2.0
STRAP = 20.0
RF1_X, RF2_X, RF_Y, RF_SPACE = 230.0, 340.0, 404.0, 3.0
VDD_TRUNK_X = (300.0, 320.0)
SUPPLY_DROP = {"VDDF": (145.0, 156.0), "VDDB": (476.0, 484.0)}
DROP_Y = 188.0


def finger_order(counts):
    """Half the fingers by running deficit, the odd ones in the middle, then the half mirrored."""
    half = {name: n // 2 for name, n in counts.items()}
    total = sum(half.values())
    placed = dict.fromkeys(counts, 0)
    left = []
    for i in range(total):
        name = max(counts, key=lambda d: (i + 1) * half[d] / total - placed[d])
        placed[name] += 1
        left.append(name)
    middle = [name for name, n in counts.items() if n % 2]
    return left + middle + left[::-1]


def gate_line(lay, x1, x2, top):
    """Poly strap above Activ with a row of contacts and Metal1 over it."""
    lay.box("GatPoly", x1, top + 0.07, x2, top + 0.55)
    n = max(1, int((x2 - x1 - 0.3) / 0.36) + 1)
    pitch = (x2 - x1 - 0.3) / (n - 1) if n > 1 else 0
    cy = top + 0.34
    for i in range(n):
        cx = x1 + 0.15 + i * pitch if n > 1 else (x1 + x2) / 2
        lay.square("Cont", cx - 0.08, cy - 0.08, 0.16)
    return lay.box("Metal1", x1, cy - 0.13, x2, cy + 0.13)


def stub_x(net):
    return next(x for name, x, w in STUBS if name == net)


def draw_mirror(lay):
    order = ["dummy"] + finger_order(MIRROR_FINGERS) + ["dummy"]
    top = MIRROR_Y + MIRROR_W
    fingers = []
    for k, name in enumerate(order):
        cell, trans = lay.pcell("pmos", MIRROR_X + k * FINGER_PITCH, MIRROR_Y,
                                w=f"{MIRROR_W:g}u", l=f"{MIRROR_L:g}u", ng="1")
        source, drain = lay.shapes_of(cell, trans, "Metal1")
        gate = lay.shapes_of(cell, trans, "GatPoly")[0]
        activ = max(lay.shapes_of(cell, trans, "Activ"), key=lambda b: b[2] - b[0])
        fingers.append((name, source, drain, gate))
    left, right = MIRROR_X, activ[2]  # right end of the last finger

    # implant, well and N+ tie rail on VDD
    lay.box("pSD", left - 0.18, MIRROR_Y - 0.3, right + 0.18, top + 0.3)
    tie_y1, tie_y2 = MIRROR_Y - 1.3, MIRROR_Y - 0.7
    lay.tie(left, tie_y1, right, tie_y2, well=True)
    lay.box("NWell", left - 0.31, tie_y1 - 0.31, right + 0.31, top + 0.31)

    # sources and dummy drains down to the rail
    for name, source, drain, gate in fingers:
        for strip in ([source, drain] if name == "dummy" else [source]):
            lay.box("Metal1", strip[0], tie_y1 + 0.3, strip[2], strip[1] + 0.1)

    # common gate NPG, dummy gates on VDD
    gate_line(lay, fingers[1][3][0], fingers[-2][3][2], top)
    for name, source, drain, gate in (fingers[0], fingers[-1]):
        gate_line(lay, gate[0], gate[2], top)
        lay.box("Metal1", source[0], top - 0.1, source[0] + 0.53, top + 0.47)

    # XMPD drains join the gate strap
    for name, source, drain, gate in fingers:
        if name == "XMPD":
            lay.box("Metal1", drain[0], top - 0.1, drain[2], top + 0.3)

    # drain buses
    for net, offset in BUS_OFFSET.items():
        y = MIRROR_Y + offset
        lay.box("Metal2", left - 4.5, y - 0.2, right + 4.5, y + 0.2)
    for name, source, drain, gate in fingers:
        net = MIRROR_DRAIN.get(name)
        if net in BUS_OFFSET:
            cx, y = (drain[0] + drain[2]) / 2, MIRROR_Y + BUS_OFFSET[net]
            lay.vias(0, cx - 0.145, y - 0.2, cx + 0.145, y + 0.2)

    # NPG tap on the first XMPD drain
    drain = next(f[2] for f in fingers if f[0] == "XMPD")
    npg_x = (drain[0] + drain[2]) / 2
    for k in (0, 1):
        lay.vias(k, npg_x - 0.145, MIRROR_Y + 0.2, npg_x + 0.145, MIRROR_Y + 0.8)

    # VDD from the trunk
    x1, y1, x2, y2 = VDD_TAP
    lay.box("Metal1", x1, y1, x2, tie_y2 - 0.02)
    lay.stack(x1, y1, x2, y2, "Metal1", "TopMetal1")

    # NG1I leaves at the left end, NB2I down at its stub, NB4I at the right end
    ng1i_x, nb4i_x = left - 4.0, right + 4.0
    for net, x in (("NG1I", ng1i_x), ("NB2I", stub_x("NB2I")), ("NB4I", nb4i_x)):
        y = MIRROR_Y + BUS_OFFSET[net]
        lay.vias(1, x - 0.5, y - 0.3, x + 0.5, y + 0.3)
    lay.box("Metal3", ng1i_x - 0.3, LOW_Y["NG1I"] - 0.3, ng1i_x + 0.3, MIRROR_Y + BUS_OFFSET["NG1I"])
    lay.box("Metal3", nb4i_x - 0.3, LOW_Y["NB4I"] - 0.3, nb4i_x + 0.3, MIRROR_Y + BUS_OFFSET["NB4I"])
    x = stub_x("NB2I")
    lay.box("Metal3", x - 1, STUB_Y1, x + 1, MIRROR_Y + BUS_OFFSET["NB2I"])
    for net, x1, x2 in (("NG1I", stub_x("NG1I"), ng1i_x), ("NB4I", nb4i_x, stub_x("NB4I"))):
        y = LOW_Y[net]
        lay.box("Metal2", x1 - 0.5, y - 0.25, x2 + 0.5, y + 0.25)
        for x in (x1, x2):
            lay.vias(1, x - 0.5, y - 0.3, x + 0.5, y + 0.3)
    for net in ("NG1I", "NB4I"):
        x = stub_x(net)
        lay.box("Metal3", x - 1, STUB_Y1, x + 1, LOW_Y[net] + 0.3)
    return npg_x


def draw_reference(lay, npg_x):
    xn = npg_x - 0.15 - (XMNP_L + 0.38)
    xr = xn - PAIR_GAP - (XMREF_NG * (XMREF_L + 0.38) + 0.3)
    xmref = lay.mos("nmos", xr, PAIR_Y, XMREF_W, XMREF_L, XMREF_NG)
    xmnp = lay.mos("nmos", xn, PAIR_Y, XMNP_W, XMNP_L, 1)
    top = xmref["activ"][3]
    strap = xmref["gate"]

    # XMREF diode (XMNP's gate is NGP, drawn with the power-down switches)
    drain = xmref["strips"][1]
    lay.box("Metal1", drain[0], top - 0.1, drain[2], strap[1] + 0.05)

    # sources to a substrate tie, tie to the VSS bus
    tie_y1, tie_y2 = PAIR_Y - 1.2, PAIR_Y - 0.6
    lay.tie(xr, tie_y1, xmnp["activ"][2], tie_y2)
    for dev in (xmref, xmnp):
        for strip in dev["strips"][0::2]:
            lay.box("Metal1", strip[0], tie_y1 + 0.3, strip[2], strip[1] + 0.1)
    lay.box("Metal1", xr, VSS_BUS[1] + 2, xr + 3, tie_y2 - 0.02)
    lay.stack(xr, VSS_BUS[1] + 2, xr + 3, VSS_BUS[3] - 2, "Metal1", "Metal5")

    # NPG up to the mirror
    drain = xmnp["strips"][1]
    cx = (drain[0] + drain[2]) / 2
    for k in (0, 1):
        lay.vias(k, cx - 0.145, PAIR_Y + 1.2, cx + 0.145, PAIR_Y + 1.8)
    lay.box("Metal3", npg_x - 0.2, PAIR_Y + 1.2, npg_x + 0.2, MIRROR_Y + 0.8)

    # IBIAS from its port
    cy = (strap[1] + strap[3]) / 2
    tap = xr - 1.2
    lay.box("Metal1", tap - 0.3, strap[1], strap[0], strap[3])
    lay.vias(0, tap - 0.3, cy - 0.2, tap + 0.3, cy + 0.2)
    y = LOW_Y["IBIAS"]
    lay.box("Metal2", tap - 0.3, y - 0.3, tap + 0.3, cy + 0.2)
    lay.box("Metal2", IBIAS_PORT[0], y - 0.3, tap + 0.3, y + 0.3)
    lay.vias(1, IBIAS_PORT[0], y - 0.3, IBIAS_PORT[2], y + 0.3)
    lay.box("Metal3", IBIAS_PORT[0], y - 0.3, IBIAS_PORT[2], IBIAS_PORT[3])
    return xmnp["gate"], tap + 0.3


def draw_power_down(lay, npg_x, ngp_gate, ibias_end):
    def centre(strip):
        return (strip[0] + strip[2]) / 2

    def mid_via(dev, which):
        """Via1 half way up a strip; returns its centre."""
        x, a = centre(dev["strips"][which]), dev["activ"]
        y = (a[1] + a[3]) / 2
        lay.strip_via(x, y - 0.2, y + 0.2)
        return x, y

    # columns: NMOS strap on top, PMOS strap below, their common gate line left of them
    nmos, pmos = [], []
    for i, (n, n_w, p, p_w) in enumerate(PD_COLUMNS):
        x = PD_X + i * PD_PITCH
        nmos.append(lay.mos("nmos", x, PAIR_Y, n_w, SWITCH_L, 1))
        pmos.append(lay.mos("pmos", x, PD_PMOS_Y, p_w, SWITCH_L, 1, below=True))
        gx = x - 0.5
        lower, upper = nmos[-1]["gate"], pmos[-1]["gate"]
        lay.box("Metal1", gx - 0.13, lower[1], lower[2], lower[3])
        lay.box("Metal1", gx - 0.13, upper[1], upper[2], upper[3])
        lay.box("Metal1", gx - 0.13, lower[1], gx + 0.13, upper[3])
        y = TRACK_Y[PD_GATE[i]]
        for k in (0, 1):
            lay.vias(k, gx - 0.15, y - 0.25, gx + 0.15, y + 0.25)
    n0, n1, n2, n3 = nmos
    p0, p1, p2, p3 = pmos

    # EN pull-down, gate on VDD through a poly head in the middle
    cell, trans = lay.pcell("nmos", XMEN_X, PAIR_Y, w=f"{XMEN_W}u", l=f"{XMEN_L:g}u", ng="1")
    en_pad, vss_pad = lay.shapes_of(cell, trans, "Metal1")
    poly = lay.shapes_of(cell, trans, "GatPoly")[0]
    mid = (poly[0] + poly[2]) / 2
    lay.box("GatPoly", mid - 0.2, poly[3] - 0.05, mid + 0.2, poly[3] + 0.55)
    lay.square("Cont", mid - 0.08, poly[3] + 0.22, 0.16)

    # substrate tie, joined to the pair's
    tie_y1, tie_y2 = PAIR_Y - 1.2, PAIR_Y - 0.6
    lay.tie(PD_X - 1.3, tie_y1, XMEN_X + XMEN_L + 1.0, tie_y2)
    lay.box("Metal1", PD_X - 1.9, tie_y1 + 0.02, PD_X - 1.2, tie_y2 - 0.02)
    for strip in (n1["strips"][1], n2["strips"][0], n3["strips"][0], vss_pad):
        lay.box("Metal1", strip[0], tie_y1 + 0.3, strip[2], strip[1] + 0.1)

    # well and its tie on VDD; PMOS sources and XMEN's gate up to it
    well_y1 = PD_PMOS_Y + max(p_w for n, n_w, p, p_w in PD_COLUMNS) + 0.7
    rail = (PD_X - 0.6, well_y1, mid + 0.5, well_y1 + 0.6)
    lay.tie(*rail, well=True)
    lay.box("NWell", PD_X - 0.9, PD_PMOS_Y - 1.1, p3["activ"][2] + 1.3, rail[3] + 0.31)
    for strip in (p0["strips"][1], p2["strips"][0], p3["strips"][0]):
        lay.box("Metal1", strip[0], strip[3] - 0.1, strip[2], well_y1 + 0.3)
    lay.box("Metal1", mid - 0.2, poly[3] + 0.17, mid + 0.2, well_y1 + 0.3)

    # VDD from the well tie to the trunk
    x1, y1, x2, y2 = PD_VDD
    lay.vias(0, rail[2] - 3.0, rail[1] + 0.02, rail[2] - 0.02, rail[3] - 0.02)
    lay.box("Metal2", rail[2] - 3.0, rail[1], x2, rail[3])
    lay.box("Metal2", x1, rail[1], x2, y2)
    lay.stack(x1, y1, x2, y2, "Metal2", "TopMetal1")
    lay.box("TopMetal1", x1, y1, x2, VDD_TAP[1])

    # IBIAS along the low routing to XMSN and XMSP
    y = LOW_Y["IBIAS"]
    x = centre(p1["strips"][1])
    lay.box("Metal2", ibias_end - 0.6, y - 0.3, x + 0.145, y + 0.3)
    for dev, which in ((n0, 0), (p1, 1)):
        x, top = mid_via(dev, which)
        lay.box("Metal2", x - 0.145, y - 0.3, x + 0.145, top)

    # NGP: XMSN to XMCP under the row, up to XMSP, across to XMNP's gate
    a, b = n0["strips"][1], n1["strips"][0]
    lay.box("Metal1", a[0], PAIR_Y - 0.35, b[2], PAIR_Y + 0.05)
    x, low = mid_via(n1, 0)
    x, high = mid_via(p1, 0)
    lay.box("Metal2", x - 0.145, low, x + 0.145, high)
    gx = ngp_gate[0] + 0.5
    lay.box("Metal1", gx, ngp_gate[1], gx + 0.5, NGP_Y + 0.25)
    lay.vias(0, gx, NGP_Y - 0.25, gx + 0.5, NGP_Y + 0.25)
    lay.box("Metal2", gx, NGP_Y - 0.15, x + 0.145, NGP_Y + 0.15)

    # NPG from XMPU to the mirror's gate line
    x, y = mid_via(p0, 0)
    lay.box("Metal2", npg_x - 0.145, y - 0.15, x, y + 0.15)
    lay.vias(1, npg_x - 0.145, y - 0.25, npg_x + 0.145, y + 0.25)

    # OFF down to the clamps' line, ON; both onto their tracks
    x, low = mid_via(n2, 1)
    x, high = mid_via(p2, 1)
    lay.box("Metal2", x - 0.145, OFF_Y - 0.15, x + 0.145, high)
    lay.vias(1, x - 0.145, TRACK_Y["OFF"] - 0.15, x + 0.145, TRACK_Y["OFF"] + 0.15)
    x, low = mid_via(n3, 1)
    on_x, high = mid_via(p3, 1)
    lay.box("Metal2", x - 0.145, low, x + 0.145, high)
    lay.vias(1, x - 0.145, TRACK_Y["ON"] - 0.15, x + 0.145, TRACK_Y["ON"] + 0.15)

    # XMEN's drain onto the EN track
    x = XMEN_X - 0.45
    lay.vias(0, x - 0.2, PAIR_Y - 0.05, x + 0.2, PAIR_Y + 0.35)
    lay.box("Metal1", x, en_pad[1], en_pad[2], en_pad[3])
    lay.box("Metal2", x - 0.145, PAIR_Y - 0.05, x + 0.145, TRACK_Y["EN"] + 0.15)
    lay.vias(1, x - 0.15, TRACK_Y["EN"] - 0.15, x + 0.15, TRACK_Y["EN"] + 0.15)

    # tracks
    spans = {"ON": (PD_X - 0.65, on_x + 0.145), "OFF": (PD_X + PD_PITCH - 0.65, PD_X + 3 * PD_PITCH - 0.35),
             "EN": (PD_X - 1.3, XMEN_X - 0.3)}
    for net, (x1, x2) in spans.items():
        lay.box("Metal3", x1, TRACK_Y[net] - 0.15, x2, TRACK_Y[net] + 0.15)

    # EN from its port, beside the left edge and across to its track
    lay.box("Metal3", EN_PORT[0], EN_PORT[1], EN_X + 0.5, EN_PORT[3])
    lay.box("Metal3", EN_X - 0.5, EN_Y - 0.3, EN_X + 0.5, EN_PORT[3])
    lay.vias(1, EN_X - 0.5, EN_Y - 0.3, EN_X + 0.5, EN_Y + 0.3)
    lay.box("Metal2", EN_X - 0.5, EN_Y - 0.3, PD_X - 1.0, EN_Y + 0.3)
    lay.vias(1, PD_X - 1.3, EN_Y - 0.3, PD_X - 1.0, EN_Y + 0.3)
    lay.box("Metal3", PD_X - 1.3, TRACK_Y["EN"] - 0.15, PD_X - 1.0, EN_Y + 0.3)


def draw_clamps(lay):
    for net, x in CLAMPS:
        dev = lay.mos("nmos", x, CLAMP_Y, CLAMP_W, SWITCH_L, 1)
        drain, source = dev["strips"]
        gate = dev["gate"]

        # source to a tie on the right, tie up into the VSS bus
        tie = (x + 1.3, CLAMP_Y - 0.5, x + 1.9, CLAMP_Y + CLAMP_W + 0.5)
        lay.tie(*tie)
        lay.stack(*tie, "Metal1", "Metal5")
        lay.box("Metal1", source[0], tie[1], tie[2], tie[1] + 0.3)
        lay.box("Metal1", source[0], tie[1], source[2], source[3])

        # gate up to OFF
        lay.box("Metal1", gate[0], gate[1], gate[2], OFF_Y + 0.2)
        lay.vias(0, gate[0], OFF_Y - 0.2, gate[2], OFF_Y + 0.2)

        # drain up to Metal3, across to NB2I's column or up to the low routing
        cx, cy = (drain[0] + drain[2]) / 2, CLAMP_Y + CLAMP_W / 2
        for k in (0, 1):
            lay.vias(k, cx - 0.145, cy - 0.3, cx + 0.145, cy + 0.3)
        if net == "NB2I":
            lay.box("Metal3", stub_x(net) + 0.5, cy - 0.3, cx + 0.145, cy + 0.3)
        else:
            lay.box("Metal3", cx - 0.145, cy - 0.3, cx + 0.145, LOW_Y[net] + 0.3)
        if net == "NB4I":
            lay.vias(1, cx - 0.145, LOW_Y[net] - 0.3, cx + 0.145, LOW_Y[net] + 0.3)

    # OFF under the VSS bus, from the buffer to the three clamps
    first, last = CLAMPS[0][1], CLAMPS[-1][1]
    lay.box("Metal2", first + 0.255, OFF_Y - 0.15, last + 0.555, OFF_Y + 0.15)


def draw_filters(lay):
    for out, node, cap_x, res_x in FILTERS:
        # rppd between the two stubs, node end on the right
        cell, trans = lay.pcell("rppd", res_x + FILTER_R_L / 2, FILTER_R_Y, 1,
                                w=f"{FILTER_R_W:g}u", l=f"{FILTER_R_L:g}u", b="0")
        ends = lay.shapes_of(cell, trans, "Metal1")
        for end, net in zip(ends, (out, node)):
            x = stub_x(net)
            lay.box("Metal1", min(end[0], x - 1), end[1], max(end[2], x + 1), end[3])
            for k in (0, 1):
                lay.vias(k, x - 1, end[1] - 0.2, x + 1, end[3] + 0.2)

        # cap: bottom plate to the VSS bus, top plate out to a pad over its stub
        cell, trans = lay.pcell("cmim", cap_x, FILTER_CAP_Y,
                                w=f"{FILTER_C_SIDE:g}u", l=f"{FILTER_C_SIDE:g}u")
        plate = lay.shapes_of(cell, trans, "TopMetal1")[0]
        bottom = lay.shapes_of(cell, trans, "Metal5")[0]
        lay.box("Metal5", bottom[0], VSS_BUS[3] - 1, min(bottom[2], VSS_BUS[2]), bottom[1] + 1)
        x = stub_x(out)
        y1, y2 = PLATE_STRAP_Y
        lay.box("TopMetal1", x - 3, y1, plate[0] + 2, y2)
        lay.vias(4, x - 3, y1 - 1, x + 3, y2 + 1)
        lay.stack(x - 3, y1 - 1, x + 3, y2 + 1, "Metal3", "Metal5")
        lay.box("Metal3", x - 1, STUB_Y1, x + 1, y2 + 1)
        if any(a <= bottom[0] and bottom[2] <= b for a, b in array_spans()):
            lay.box("Metal5", bottom[0], bottom[3] - 1, bottom[2], ARRAY_Y)


def array_spans():
    """Metal5 x extent of C_F1 and C_F2."""
    return [(x0 - 0.6, x0 + (columns - 1) * (side + CAP_GAP) + side + 0.6)
            for x0, side, columns in ((CF1_X, CF1_SIDE, CF1_COLUMNS), (CF2_X, CF2_SIDE, CF2_COLUMNS))]


def draw_cap_array(lay, x0, side, count, columns):
    pitch = side + CAP_GAP
    rows = -(-count // columns)
    plates = {}
    for i in range(count):
        r, c = divmod(i, columns)
        cell, trans = lay.pcell("cmim", x0 + c * pitch, ARRAY_Y + r * pitch,
                                w=f"{side:g}u", l=f"{side:g}u")
        plates[r, c] = lay.shapes_of(cell, trans, "TopMetal1")[0]
    lay.box("Metal5", x0 - 0.6, ARRAY_Y - 0.6, x0 + (columns - 1) * pitch + side + 0.6,
            ARRAY_Y + (rows - 1) * pitch + side + 0.6)

    # top plates joined in both directions
    for (r, c), p in plates.items():
        xc, yc = (p[0] + p[2]) / 2, (p[1] + p[3]) / 2
        if (r, c + 1) in plates:
            lay.box("TopMetal1", p[2], yc - STRAP / 2, plates[r, c + 1][0], yc + STRAP / 2)
        if (r + 1, c) in plates:
            lay.box("TopMetal1", xc - STRAP / 2, p[3], xc + STRAP / 2, plates[r + 1, c][1])
    return plates


def draw_supply_resistors(lay, x0, count, w, l):
    for i in range(count):
        x = x0 + i * (w + RF_SPACE)
        lay.pcell("rppd", x, RF_Y, w=f"{w:g}u", l=f"{l:g}u", b="0")
        lay.box("Metal1", x + 0.02, RF_Y - 3.0, x + w - 0.02, RF_Y - 0.13)
        lay.box("Metal1", x + 0.02, RF_Y + l + 0.13, x + w - 0.02, RF_Y + l + 3.0)
        lay.stack(x, RF_Y - 3.0, x + w, RF_Y - 1.0, "Metal1", "TopMetal1")
        lay.stack(x, RF_Y + l + 1.0, x + w, RF_Y + l + 3.0, "Metal1", "TopMetal1")
    return x0 + (count - 1) * (w + RF_SPACE) + w


def draw_supply(lay):
    cf1 = draw_cap_array(lay, CF1_X, CF1_SIDE, CF1_COUNT, CF1_COLUMNS)
    cf2 = draw_cap_array(lay, CF2_X, CF2_SIDE, CF2_COUNT, CF2_COLUMNS)
    rf1_end = draw_supply_resistors(lay, RF1_X, RF1_COUNT, RF1_W, RF1_L)
    rf2_end = draw_supply_resistors(lay, RF2_X, RF2_COUNT, RF2_W, RF2_L)

    # VDDF and VDDB bars from the resistors onto the top row of plates
    top_cf1 = max(p[3] for p in cf1.values())
    top_cf2 = max(p[3] for p in cf2.values())
    lay.box("TopMetal1", RF1_X - 2, top_cf1 - 5, rf1_end + 2, RF_Y - 1.0)
    lay.box("TopMetal1", RF2_X - 2, top_cf2 - 5, rf2_end + 2, RF_Y - 1.0)

    # VDD bar over the resistors' far ends, trunk down to the mirror
    lay.box("TopMetal1", RF1_X - 2, RF_Y + 2.0, rf2_end + 2, VDD_PORT[3])
    lay.box("TopMetal1", VDD_TRUNK_X[0], VDD_TAP[1], VDD_TRUNK_X[1], VDD_PORT[3])

    # supply drops from the bottom row of plates to the stubs
    for net, (x1, x2) in SUPPLY_DROP.items():
        x = stub_x(net)
        lay.box("TopMetal1", x1, DROP_Y, x2, ARRAY_Y + 6)
        lay.stack(x - 4, DROP_Y, x + 4, DROP_Y + 8, "Metal3", "TopMetal1")
        lay.box("Metal3", x - 4, STUB_Y1, x + 4, DROP_Y + 8)


# lna_step in region C: the replica feed XMPB under the mirror, then one block of an NMOS row
# under a PMOS row with a channel of Metal3 tracks between them, and the 4-unit replica
FEED_X, FEED_Y, FEED_PITCH = 258.4, 209.5, 7.8
STEP_LINES = {"VGL": 206.45, "SWG": 207.05, "GS": 207.65, "EN": 208.25}
LINE_UP_X = {"EN": 313.15, "GS": 313.75, "SWG": 314.35, "VGL": 314.95}
NBI_LINE_Y = 209.1
NPG_TAP_Y = 212.0
BLOCK_X, BLOCK_RAIL, BLOCK_END = 312.5, 209.5, 378.5
BLOCK_DEVICE_X, BLOCK_GAP = 319.5, 1.4
BLOCK_NMOS_Y, BLOCK_PMOS_Y, BLOCK_VDD_Y = 210.8, 226.4, 232.1
TRACKS = ["NBI", "VGH", "VGL", "SWG", "GS", "EN", "GSB", "ENB", "HGON", "HGONB", "LGON", "LGONB",
          "HNX", "LNX"]
TRACK_Y0, TRACK_PITCH = 217.15, 0.6
# name, w, ng, net of the even strips, of the odd strips, gate
STEP_NMOS = [("XSHN", 40, 8, "VGH", "NBI", "HGON"), ("XSLN", 40, 8, "VGL", "NBI", "LGON"),
             ("XCLH", 4, 1, "VSS", "VGH", "HGONB"), ("XCLL", 4, 1, "VSS", "VGL", "LGONB"),
             ("XSWN", 4, 1, "VSS", "SWG", "VGH"), ("XCLB", 2, 1, "VSS", "NBI", "ENB"),
             ("XIGN", 1, 1, "VSS", "GSB", "GS"), ("XIEN", 1, 1, "VSS", "ENB", "EN"),
             ("XHNN2", 2, 1, "VSS", "HNX", "GSB"), ("XHNN1", 2, 1, "HNX", "HGONB", "EN"),
             ("XHIN", 1, 1, "VSS", "HGON", "HGONB"), ("XLNN2", 2, 1, "VSS", "LNX", "GS"),
             ("XLNN1", 2, 1, "LNX", "LGONB", "EN"), ("XLIN", 1, 1, "VSS", "LGON", "LGONB")]
STEP_PMOS = [("XSHP", 80, 16, "VGH", "NBI", "HGONB"), ("XSLP", 80, 16, "VGL", "NBI", "LGONB"),
             ("XSWP", 4, 1, "VDD", "SWG", "HGON"), ("XIGP", 2, 1, "VDD", "GSB", "GS"),
             ("XIEP", 2, 1, "VDD", "ENB", "EN"), ("XHNP1", 2, 1, "VDD", "HGONB", "EN"),
             ("XHNP2", 2, 1, "VDD", "HGONB", "GSB"), ("XHIP", 2, 1, "VDD", "HGON", "HGONB"),
             ("XLNP1", 2, 1, "VDD", "LGONB", "EN"), ("XLNP2", 2, 1, "VDD", "LGONB", "GS"),
             ("XLIP", 2, 1, "VDD", "LGON", "LGONB")]
REPLICA_X, REPLICA_PITCH = 365.0, 3.0
REPLICA_RS_Y, REPLICA_Y, REPLICA_R1_Y = 211.1, 216.6, 219.9
STEP_VDD = (313.0, 231.6, 318.8, 233.0)
STEP_VSS = (330.0, 345.0)


def track_y(net):
    return TRACK_Y0 + TRACKS.index(net) * TRACK_PITCH


def draw_feed(lay, npg_x):
    # XMPB1-4 in four rows under the mirror, sourced from its VDD rail; they sit outside the
    # mirror's interleave, which had no room for 120 more fingers
    rows = [lay.mos("pmos", FEED_X, FEED_Y + i * FEED_PITCH, FEED_W, FEED_L, FEED_NG) for i in range(FEED_COUNT)]
    tie_x = rows[0]["activ"][2] + 0.4
    lay.tie(tie_x, FEED_Y, tie_x + 0.6, MIRROR_Y - 2.5, well=True)
    lay.box("Metal1", tie_x + 0.02, MIRROR_Y - 2.6, tie_x + 0.58, MIRROR_Y - 1.0)
    lay.box("NWell", FEED_X - 0.4, FEED_Y - 0.4, tie_x + 0.95, MIRROR_Y - 1.5)
    for dev in rows[:-1]:
        y = dev["activ"][3] + 1.2
        lay.tie(FEED_X, y, tie_x, y + 0.6, well=True)
        lay.box("Metal1", tie_x - 0.2, y + 0.02, tie_x + 0.2, y + 0.58)
    nbi_x = tie_x + 1.1
    for dev in rows:
        y = dev["activ"][1]

        # sources onto the tie, drains to the NBI column
        bus = lay.sd_bus(dev, 0, y + 0.6)
        lay.box("Metal2", bus[2], bus[1], tie_x + 0.55, bus[3])
        lay.vias(0, tie_x + 0.05, bus[1] - 0.15, tie_x + 0.55, bus[3] + 0.15)
        bus = lay.sd_bus(dev, 1, y + 4.4)
        lay.box("Metal2", bus[2], bus[1], nbi_x + 0.5, bus[3])
        lay.vias(1, nbi_x, bus[1] - 0.05, nbi_x + 0.5, bus[3] + 0.05)

        # gate strap out to the NPG line at the left end
        g = dev["gate"]
        lay.box("Metal1", FEED_X - 0.9, g[1], g[0], g[3])
    lay.box("Metal1", FEED_X - 0.9, NPG_TAP_Y - 0.2, FEED_X - 0.6, rows[-1]["gate"][3])
    lay.vias(0, FEED_X - 0.9, NPG_TAP_Y - 0.2, FEED_X - 0.6, NPG_TAP_Y + 0.2)
    lay.box("Metal2", npg_x - 0.2, NPG_TAP_Y - 0.2, FEED_X - 0.6, NPG_TAP_Y + 0.2)
    lay.vias(1, npg_x - 0.2, NPG_TAP_Y - 0.2, npg_x + 0.2, NPG_TAP_Y + 0.2)

    # NBI down the column and east to the block
    top = rows[-1]["activ"][1] + 4.6
    lay.box("Metal3", nbi_x, NBI_LINE_Y - 0.2, nbi_x + 0.5, top)
    lay.vias(1, nbi_x, NBI_LINE_Y - 0.2, nbi_x + 0.5, NBI_LINE_Y + 0.2)
    lay.box("Metal2", nbi_x, NBI_LINE_Y - 0.2, BLOCK_X - 0.6, NBI_LINE_Y + 0.2)


def draw_step_block(lay):
    ends = {}

    def reach(net, x):
        ends.setdefault(net, []).append(x)

    def track_via(lower, x1, x2, net):
        y = track_y(net)
        lay.vias(lower, x1, y - 0.15, x2, y + 0.15)
        reach(net, x1)
        reach(net, x2)

    # VSS rail under the NMOS row, VDD rail over the PMOS row
    # The block's VDD has its own tap on the trunk, so that the logic shares no rail with the
    # mirror.
    lay.tie(BLOCK_X, BLOCK_RAIL, BLOCK_END, BLOCK_RAIL + 0.6)
    x1, x2 = STEP_VSS
    lay.box("Metal5", x1, VSS_BUS[3] - 1, x2, BLOCK_RAIL + 0.6)
    lay.stack(x1, BLOCK_RAIL, x2, BLOCK_RAIL + 0.6, "Metal1", "Metal5")

    # NMOS row: strips up to the tracks on Metal2, sources down to the rail
    x = BLOCK_DEVICE_X
    for name, w, ng, even, odd, gate_net in STEP_NMOS:
        dev = lay.mos("nmos", x, BLOCK_NMOS_Y, w, SWITCH_L, ng)
        top = dev["activ"][3]
        for k, strip in enumerate(dev["strips"]):
            net = even if k % 2 == 0 else odd
            cx = centre(strip)
            if net == "VSS":
                lay.box("Metal1", strip[0], BLOCK_RAIL + 0.3, strip[2], BLOCK_NMOS_Y + 0.1)
                continue
            lay.strip_via(cx, top - 0.5, top - 0.1)
            lay.box("Metal2", cx - 0.145, top - 0.5, cx + 0.145, track_y(net) + 0.15)
            track_via(1, cx - 0.145, cx + 0.145, net)
        g = dev["gate"]
        cy = (g[1] + g[3]) / 2
        gx = dev["activ"][0]
        lay.box("Metal1", gx - 0.75, g[1], g[0], g[3])
        lay.vias(0, gx - 0.75, cy - 0.2, gx - 0.35, cy + 0.2)
        lay.box("Metal2", gx - 0.7, cy - 0.2, gx - 0.41, track_y(gate_net) + 0.15)
        track_via(1, gx - 0.7, gx - 0.41, gate_net)
        x = dev["activ"][2] + BLOCK_GAP

    # PMOS row: strips down to the tracks on Metal4, sources up to the rail
    x = BLOCK_DEVICE_X
    for name, w, ng, even, odd, gate_net in STEP_PMOS:
        dev = lay.mos("pmos", x, BLOCK_PMOS_Y, w, SWITCH_L, ng, below=True)
        bottom, top = dev["activ"][1], dev["activ"][3]
        for k, strip in enumerate(dev["strips"]):
            net = even if k % 2 == 0 else odd
            cx = centre(strip)
            if net == "VDD":
                lay.box("Metal1", strip[0], top - 0.1, strip[2], BLOCK_VDD_Y + 0.3)
                continue
            lay.strip_via(cx, bottom + 0.1, bottom + 0.65)
            lay.vias(1, cx - 0.145, bottom + 0.1, cx + 0.145, bottom + 0.65)
            lay.vias(2, cx - 0.145, bottom + 0.1, cx + 0.145, bottom + 0.65)
            lay.box("Metal4", cx - 0.145, track_y(net) - 0.15, cx + 0.145, bottom + 0.65)
            track_via(2, cx - 0.145, cx + 0.145, net)
        g = dev["gate"]
        cy = (g[1] + g[3]) / 2
        gx = dev["activ"][0]
        lay.box("Metal1", gx - 0.75, g[1], g[0], g[3])
        for k in (0, 1, 2):
            lay.vias(k, gx - 0.75, cy - 0.2, gx - 0.35, cy + 0.2)
        lay.box("Metal4", gx - 0.7, track_y(gate_net) - 0.15, gx - 0.41, cy + 0.2)
        track_via(2, gx - 0.7, gx - 0.41, gate_net)
        x = dev["activ"][2] + BLOCK_GAP
    pmos_end = x
    lay.tie(BLOCK_DEVICE_X - 1.0, BLOCK_VDD_Y, pmos_end, BLOCK_VDD_Y + 0.6, well=True)
    lay.box("NWell", BLOCK_DEVICE_X - 1.3, BLOCK_PMOS_Y - 0.9, pmos_end + 0.3, BLOCK_VDD_Y + 0.91)
    lay.box("Metal1", STEP_VDD[0], BLOCK_VDD_Y, BLOCK_DEVICE_X, BLOCK_VDD_Y + 0.6)
    lay.stack(*STEP_VDD, "Metal1", "TopMetal1")
    lay.box("TopMetal1", VDD_TRUNK_X[0], STEP_VDD[1] - 5, STEP_VDD[2], VDD_TAP[1])

    # replica: four units over their source resistors, under their drain resistors
    units = []
    for i in range(FEED_COUNT):
        ux = REPLICA_X + i * REPLICA_PITCH
        unit = lay.mos("nmos", ux, REPLICA_Y, M1_W, M1_L, M1_NG)
        units.append(unit)
        xd = centre(unit["strips"][1])
        cell, trans = lay.pcell("rppd", xd - RBS_W / 2, REPLICA_RS_Y, w=f"{RBS_W:g}u", l=f"{RBS_L:g}u", b="0")
        rs_low, rs_high = lay.shapes_of(cell, trans, "Metal1")
        cell, trans = lay.pcell("rppd", xd - RB1_W / 2, REPLICA_R1_Y, w=f"{RB1_W:g}u", l=f"{RB1_L:g}u", b="0")
        r1_low, r1_high = lay.shapes_of(cell, trans, "Metal1")
        lay.box("Metal1", rs_low[0], BLOCK_RAIL + 0.3, rs_low[2], rs_low[3])
        for strip in unit["strips"][0::2]:
            lay.box("Metal1", strip[0], rs_high[1], strip[2], REPLICA_Y + 0.1)
        g = unit["gate"]
        lay.box("Metal1", g[0], g[1], g[2], r1_low[3])
        lay.strip_via(xd, REPLICA_Y + 1.5, REPLICA_Y + 1.9)
        lay.box("Metal2", xd - 0.145, REPLICA_Y + 1.5, xd + 0.145, r1_high[3])
        lay.vias(0, xd - 0.145, r1_high[1] + 0.005, xd + 0.145, r1_high[3] - 0.005)
    lay.box("Metal1", units[0]["strips"][0][0], rs_high[1], units[-1]["strips"][-1][2], rs_high[3])
    lay.box("Metal2", centre(units[0]["strips"][1]) - 0.145, r1_high[1], centre(units[-1]["strips"][1]) + 0.145, r1_high[3])
    g0, g1 = units[0]["gate"], units[-1]["gate"]
    lay.box("Metal1", REPLICA_X - 2.0, g0[1], g1[2], g0[3])
    tap = (REPLICA_X - 2.0, g0[1] - 0.15, REPLICA_X - 1.3, g0[3] + 0.15)
    lay.stack(*tap, "Metal1", "Metal3")
    lay.box("Metal3", tap[0], track_y("NBI") - 0.15, tap[2], tap[3])
    reach("NBI", tap[2])

    # lines from the west: VGL, SWG, GS and EN on Metal4 under the feed, NBI on Metal2, VGH
    # out to its column on Metal4 over NB2I's
    for net, x in LINE_UP_X.items():
        y = STEP_LINES[net]
        lay.box("Metal4", x - 0.15, y - 0.15, x + 0.15, track_y(net) + 0.15)
        track_via(2, x - 0.15, x + 0.15, net)
    y = track_y("NBI")
    lay.box("Metal2", BLOCK_X - 0.9, NBI_LINE_Y - 0.2, BLOCK_X - 0.6, y + 0.15)
    track_via(1, BLOCK_X - 0.9, BLOCK_X - 0.6, "NBI")
    y = track_y("VGH")
    lay.box("Metal4", VGH_FEED_X[0], y - 0.15, BLOCK_X + 0.1, y + 0.15)
    track_via(2, BLOCK_X - 0.2, BLOCK_X + 0.1, "VGH")
    lay.vias(2, VGH_FEED_X[0], y - 0.15, VGH_FEED_X[1], y + 0.15)
    lay.box("Metal3", VGH_FEED_X[0], STUB_Y2, VGH_FEED_X[1], y + 0.15)

    # tracks
    for net, xs in ends.items():
        y = track_y(net)
        lay.box("Metal3", min(xs), y - 0.15, max(xs), y + 0.15)


def draw_step(lay, npg_x):
    draw_feed(lay, npg_x)
    draw_step_block(lay)

    # lines from region A and EN from the power-down's track
    for net, x, x_end in (("VGL", VGL_DOWN_X, LINE_UP_X["VGL"]), ("SWG", SWG_DOWN_X, LINE_UP_X["SWG"])):
        y = STEP_LINES[net]
        lay.box("Metal3", x - 0.3, STUB_Y2, x + 0.3, y + 0.15)
        lay.vias(2, x - 0.3, y - 0.15, x + 0.3, y + 0.15)
        lay.box("Metal4", x - 0.3, y - 0.15, x_end + 0.15, y + 0.15)
    y = STEP_LINES["GS"]
    lay.box("Metal3", GS_UP_X - 1, STUB_Y2, GS_UP_X + 1, y + 0.15)
    lay.vias(2, GS_UP_X - 1, y - 0.15, GS_UP_X + 1, y + 0.15)
    lay.box("Metal4", GS_UP_X - 1, y - 0.15, LINE_UP_X["GS"] + 0.15, y + 0.15)
    y = STEP_LINES["EN"]
    en_x = PD_X - 1.3
    lay.box("Metal3", en_x, EN_Y, en_x + 0.3, y + 0.15)
    lay.vias(2, en_x, y - 0.15, en_x + 0.3, y + 0.15)
    lay.box("Metal4", en_x, y - 0.15, LINE_UP_X["EN"] + 0.15, y + 0.15)


def draw_bias(lay):
    # stubs and the VSS bus
    for net, x, w in STUBS:
        lay.box("Metal3", x - w / 2, STUB_Y1, x + w / 2, STUB_Y2)
    x1, y1, x2, y2 = VSS_BUS
    lay.box("Metal5", x1, y1, x2, y2)
    for net, x, w in STUBS:
        if net == "VSS":
            lay.box("Metal3", x - w / 2, STUB_Y1, x + w / 2, y2)
            lay.stack(x - w / 2, y1 + 0.5, x + w / 2, y2 - 0.5, "Metal3", "Metal5")

    npg_x = draw_mirror(lay)
    ngp_gate, ibias_end = draw_reference(lay, npg_x)
    draw_power_down(lay, npg_x, ngp_gate, ibias_end)
    draw_step(lay, npg_x)
    draw_clamps(lay)
    draw_filters(lay)
    draw_supply(lay)

    # VSS port onto the C_F1 bottom plates
    x1, y1, x2, y2 = VSS_PORT
    lay.vias(4, x1, y1, x2, y2)
    lay.box("Metal5", x1, y1 - 7, x2, y1)
    return {"VDD": VDD_PORT, "VSS": VSS_PORT, "IBIAS": IBIAS_PORT}


# ports: layer and box, labelled in the top cell
PORTS = {
    "RFIN": ("TopMetal1", (0, RFIN_Y, PAD, RFIN_Y + PAD)), "RFOUT": ("TopMetal1", RFOUT_BOX),
    "IN_A": ("TopMetal1", (IN_A_X, 0, IN_A_X + PAD, PAD)), "SRC1": ("TopMetal1", (SRC1_X, 0, SRC1_X + PAD, PAD)),
    "LS_B": ("TopMetal1", (LS_B_X, 0, LS_B_X + PAD, PAD)), "D1T": ("TopMetal1", (D1T_X, 0, D1T_X + PAD, PAD)),
    "D1": ("TopMetal1", (D1_X, 0, D1_X + PAD, PAD)), "D2T": ("TopMetal1", (D2T_X, 0, D2T_X + PAD, PAD)),
    "D2": ("TopMetal1", (D2_X, 0, D2_X + PAD, PAD)),
    "VDD": ("TopMetal1", VDD_PORT), "VSS": ("TopMetal1", VSS_PORT), "IBIAS": ("Metal3", IBIAS_PORT),
    "GS": ("Metal3", GS_PORT), "EN": ("Metal3", EN_PORT),
}


def build(out):
    lay = Layout("lna_core")
    draw_rf(lay)
    draw_sf(lay)
    draw_bias(lay)
    for name, (layer, box) in PORTS.items():
        lay.label(layer, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, box)
    lay.ly.write(out)


if __name__ == "__main__" or True:
    out = globals().get("out", "build/gds/lna_core.gds")
    if "PROTO" not in globals():
        build(out)
