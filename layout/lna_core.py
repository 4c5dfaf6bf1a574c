# lna_core layout: kit PCells at fixed places, straight wires; klayout -zz -r layout/lna_core.py -rd out=FILE
import pya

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

    def mos(self, kind, x, y, w, l, ng):
        """An nmos or pmos PCell with its Activ's lower left at (x, y), fingers vertical, and a
        gate strap (poly, contacts, Metal1) along the top. Returns the source/drain strips in
        order (S D S ...), the Activ box and the gate strap's Metal1 box."""
        cell, trans = self.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
        activ = max(self.shapes_of(cell, trans, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        strips = [b for b in self.shapes_of(cell, trans, "Metal1") if b[3] - b[1] > 0.3]
        strips = sorted(set(strips), key=lambda b: b[0])
        gates = sorted({b for b in self.shapes_of(cell, trans, "GatPoly")}, key=lambda b: b[0])
        top = activ[3]
        gx1, gx2 = gates[0][0], gates[-1][2]
        self.box("GatPoly", gx1, top + 0.07, gx2, top + 0.55)
        for g in gates:
            self.box("GatPoly", g[0], g[3] - 0.01, g[2], top + 0.10)
        n = max(1, int((gx2 - gx1 - 0.14 - 0.16) / 0.36) + 1)
        pitch = (gx2 - gx1 - 0.14 - 0.16) / (n - 1) if n > 1 else 0
        cy = top + 0.34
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

    def sd_bus(self, dev, which, y, width=0.30, layer="Metal2"):
        """Via1 on every source (which = 0) or drain (which = 1) strip at height y, joined by a
        Metal2 bus across the device."""
        picked = dev["strips"][which::2]
        h = width / 2
        for s in picked:
            cx = (s[0] + s[2]) / 2
            self.vias(0, cx - 0.145, y - h, cx + 0.145, y + h)
        x1, x2 = picked[0][0] - 0.065, picked[-1][2] + 0.065
        if x2 - x1 < 0.6:
            x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
        return self.box("Metal2", x1, y - h, x2, y + h)


def build(out):
    lay = Layout("lna_core")
    lay.ly.write(out)


if __name__ == "__main__" or True:
    out = globals().get("out", "build/gds/lna_core.gds")
    if "PROTO" not in globals():
        build(out)
