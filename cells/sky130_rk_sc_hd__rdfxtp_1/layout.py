"""sky130_rk_sc_hd__rdfxtp_1 layout."""
import sys
from pathlib import Path

from rekeep.layout import row
from rekeep.layout.devices import chain, mcon, via1_stack
from rekeep.layout.mag import LayoutError

NAME = "sky130_rk_sc_hd__rdfxtp_1"
PORTS = "CLK D SAVE RESTORE KAPWR VGND VNB VPB VPWR Q"

# Keep the poly.8 endcaps 0.105 um inside the cell, for poly.2 to a flipped row.
YN, YP = 0.235, 2.485          # nfet diffusion bottom, pfet diffusion top
NWIN, PWIN = (0.335, 0.56), (2.165, 2.39)   # one licon a column
N_TOP, P_BOT = 0.655, 2.065    # edges of the 0.42 um devices

# gate contact heights (polycont centres)
PAD_Y = {"L": 0.945, "Lj": 0.93, "M": 1.245, "H": 1.605, "HH": 1.745, "m": 1.165}

# met1 track centres: T1 over the nfet contacts, L M H in the band, HH under the KAPWR bus
# An HH pad must not stand where an H pad is near.
TRACK = {"T1": 0.495, "L": 0.865, "M": 1.235, "H": 1.605, "HH": 1.93}
KAP_BUS = (2.20, 2.34)

# poly crossing of a crossed pair: low at the first column, a 25 nm step up half-way
JOG_A, JOG_B = (1.25, 1.40), (1.275, 1.425)

# five chains, left to right: c:NAME a contact column, g:NAME a gate, - a series region,
# | a break
SEQ = """
c:save_b g:BL5 c:bl_k g:BL4 - g:BL3 c:b g:BL2 c:s2a |
c:bb2 g:BR2 c:br_k g:BR1 c:restore_b |
c:bb g:BR3 c:s1 g:BR4 - g:BR5 - g:BR6 c:br_v g:BR7 c:q |
c:clkp g:C1 c:c_v g:SI c:s2b |
c:s1m g:M1 c:m2 g:M2 c:m_v1 g:M3 - g:M4 c:m1 g:M5 c:dn g:M6 c:m_v2 g:M7 c:clkn
"""

# Q inverter widths, 0.42 um elsewhere
WN = {"BR7": 0.65}
WP = {"BR7": 1.0}

# drains whose n and p contacts share a column, joined by one li1 strip through the band
STRIPS = "save_b b s2a bb2 restore_b bb s1 q clkp s2b s1m m2 m1 dn clkn".split()

# strips at a chain's end, moved outward into the break (um, + is right)
# The gate beside such a strip may then stand closer; two strips across one break keep li.3.
OUT = {"s2a": 0.09, "bb2": -0.09, "restore_b": 0.09, "bb": -0.09, "q": 0.09, "clkp": -0.09,
       "s2b": 0.09, "s1m": -0.09}

# gate contacts: gate -> [(part, level)], part n (the nfet's gate), p, or s (shared)
PADS = {
    "BL5": [("s", "H")], "BL4": [("s", "M")], "BL3": [("n", "Lj"), ("p", "H")],
    "BL2": [("p", "HH")],
    "BR2": [("s", "HH")], "BR1": [("s", "H")],
    "BR3": [("p", "HH")], "BR4": [("n", "Lj"), ("p", "H")], "BR6": [("n", "L"), ("p", "H")],
    "BR5": [("s", "m")], "BR7": [("s", "m")],
    "C1": [("s", "L"), ("s", "H")], "SI": [("s", "HH")],
    "M1": [("n", "L"), ("p", "H")], "M2": [("s", "HH")], "M3": [("s", "M")],
    "M4": [("n", "Lj"), ("p", "H")], "M5": [("p", "HH")], "M6": [("s", "M")],
    "M7": [("s", "M")],
}

# crossed pairs (SAVE, RESTORE, the master's clocks): the first's nfet gate and the
# second's pfet gate are one net, joined by poly through the band
JOGS = [("BL2", "BL3"), ("BR3", "BR4"), ("M5", "M4")]

# pads drawn 0.33 wide and 0.27 high, where the crossing leaves little height
WIDE = {("BL2", "HH"), ("BL3", "Lj"), ("BR3", "HH"), ("BR4", "Lj"), ("M5", "HH"), ("M4", "Lj")}

# li1 stubs at a gate's column (y0, y1): a crossed pair's upper contact down to the L
# track, and contacts up to the HH track
STUBS = {"BL2": (0.78, 1.91), "BR3": (0.78, 2.015), "M5": (0.78, 1.91),
         "BR2": (1.58, 2.015), "M2": (1.58, 2.015), "SI": (1.58, 2.015)}

# extra space before an item (um) where place() has no rule for it
# Each value is the least, in 5 nm steps, that Magic's DRC passes.
EXTRA = {"br_v": 0.23, "br_k": 0.2, "b": 0.055, "restore_b": 0.055, "clkp": 0, "m1": 0.055,
         "m_v1": 0.1, "SI": 0.05, "M1": 0.055, "s1": 0.09, "BR4": 0.055, "C1": 0.09}
X0 = 0.175                     # first licon (diffusion 0.135 um from the left edge)


def pad_shapes(g, level):
    """(layer, half-width, y0, y1) of one gate contact: poly 0.27 x 0.33 (0.33 x 0.27
    where WIDE), li1 0.17 x 0.33 (licon.8, licon.8a, li.5)."""
    y = PAD_Y[level]
    if (g, level) in WIDE:
        poly = ("poly", 0.165, y - 0.135, y + 0.135)
    else:
        poly = ("poly", 0.135, y - 0.165, y + 0.165)
    return [poly, ("li", 0.085, y - 0.165, y + 0.165)]


def band_shapes(g):
    """Poly and li1 of gate g in the band: [(layer, half-width, y0, y1)]."""
    pads = PADS.get(g, [])
    out = []
    for part, level in pads:
        out += pad_shapes(g, level)
    if g in STUBS:
        out.append(("li", 0.085) + STUBS[g])
    parts = {part for part, _ in pads}
    jog_n = any(a == g for a, _ in JOGS)
    jog_p = any(b == g for _, b in JOGS)
    if "s" in parts:
        out.append(("poly", 0.075, N_TOP, P_BOT))
    for part, level in pads:
        if part == "n":
            out.append(("poly", 0.075, N_TOP, max(PAD_Y[level], JOG_A[1] if jog_n else 0)))
        elif part == "p":
            out.append(("poly", 0.075, min(PAD_Y[level], JOG_B[0] if jog_p else 9), P_BOT))
    if jog_n and "n" not in parts:
        out.append(("poly", 0.075, N_TOP, JOG_A[1]))
    if jog_p and "p" not in parts:
        out.append(("poly", 0.075, JOG_B[0], P_BOT))
    return out


SPACE = {"poly": 0.21, "li": 0.17}     # poly.2, li.3


def gate_pitch(g1, g2):
    """Least centre distance of two neighbouring gates by their shapes in the band."""
    d = 0.0
    for l1, h1, a0, a1 in band_shapes(g1):
        for l2, h2, b0, b1 in band_shapes(g2):
            if l1 != l2:
                continue
            gap = max(b0 - a1, a0 - b1)
            if gap < SPACE[l1] - 1e-9:
                d = max(d, h1 + h2 + SPACE[l1])
    return round(d, 3)


def has_li(g):
    return bool(PADS.get(g))


def strip_gap(g, c):
    """Least distance from gate g's centre to the centre of contact column c beside it.

    Pads keep li.3 from the strip in the band, 0.34 um less OUT. A stub up to the HH track
    also keeps li.3 corner to corner from the contact's own li1 above the pfets, 0.315 um.
    """
    band = 0.34 - abs(OUT.get(c, 0.0))
    own = 0.315 if STUBS.get(g, (0, 0))[1] > 1.94 else 0.215
    return max(band, own)


def place():
    """Place SEQ left to right: x by name, the chain items, and the last diffusion edge."""
    x, prev, out, items = X0, None, {}, []
    last_gate = last_c = None
    for tok in SEQ.split():
        kind, _, name = tok.partition(":")
        extra = EXTRA.get(name, 0.0)

        # place a contact column
        if kind == "c":
            if prev == "g":
                x += 0.055                      # licon.11
                if name in STRIPS and has_li(last_gate):
                    x = max(x, out[last_gate] + 0.075 + strip_gap(last_gate, name) - 0.085)
            elif prev == "|":
                x += 0.04 + 0.27 + 0.04         # licon.5a, difftap.3, licon.5a
            x = round(x + extra, 3)
            out[name] = x
            items.append(("c", name, x))
            x += 0.17
            prev, last_c = "c", name

        # place a gate
        elif kind == "g":
            x += 0.055 if prev == "c" else 0.0
            if prev == "c" and last_c in STRIPS and has_li(name):
                x = max(x, out[last_c] + 0.085 + strip_gap(name, last_c) - 0.075)
            if last_gate is not None:            # reset at each break
                x = max(x, out[last_gate] + gate_pitch(last_gate, name))
            x = round(x + extra, 3)
            out[name] = x
            items.append(("g", name, x))
            x += 0.15
            prev, last_gate = "g", name

        # place a series region or a break
        elif kind == "-":
            x = round(x + 0.21 + extra, 3)       # poly.2
            items.append(("-",))
            prev = "-"
        elif kind == "|":
            items.append(("|",))
            prev, last_gate = "|", None
        else:
            raise LayoutError(f"{NAME}: unknown item {tok!r} in SEQ")
    x += 0.04
    return out, items, round(x, 3)


class Cell:
    """The cell's placed n and p chains, and drawing helpers."""

    def __init__(self):
        self.pos, items, xend = place()
        sites = int((xend + 0.135) / row.SITE - 1e-9) + 1     # diffusion 0.135 um from the right edge
        self.mag = row.new_cell(NAME, sites, PORTS)
        row.body_ports(self.mag)
        n_it = [(i[0], i[1], i[2], WN.get(i[1], 0.42)) if i[0] == "g" else i for i in items]
        p_it = [(i[0], i[1], i[2], WP.get(i[1], 0.42)) if i[0] == "g" else i for i in items]
        self.n = chain(self.mag, "n", YN, n_it, cwin=NWIN)
        self.p = chain(self.mag, "p", YP, p_it, cwin=PWIN)

    def x(self, name):
        """x of a gate's centre, or of a contact column's strip in the band (OUT)."""
        if name in self.n.contacts:
            return round(self.pos[name] + 0.085 + OUT.get(name, 0.0), 3)
        return round(self.pos[name] + 0.075, 3)

    def rect(self, layer, x0, y0, x1, y1):
        self.mag.rect(layer, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))

    def li_v(self, x, y0, y1):
        self.rect("locali", x - 0.085, y0, x + 0.085, y1)

    def li_h(self, x0, x1, y):
        self.rect("locali", min(x0, x1) - 0.085, y - 0.085, max(x0, x1) + 0.085, y + 0.085)

    def m1_h(self, x0, x1, y, e0=0.145, e1=0.145):
        if x0 > x1:
            x0, x1, e0, e1 = x1, x0, e1, e0
        self.rect("metal1", x0 - e0, y - 0.07, x1 + e1, y + 0.07)

    def m1_v(self, x, y0, y1):
        self.rect("metal1", x - 0.07, min(y0, y1) - 0.115, x + 0.07, max(y0, y1) + 0.115)

    def mc(self, x, y):
        """mcon with its met1 pad (0.29 wide, 0.23 tall) at (x, y) on li1 below."""
        self.rect("viali", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("metal1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def pad(self, g, level):
        """A gate contact of gate g at height `level` (pad_shapes)."""
        x, y = self.x(g), PAD_Y[level]
        self.rect("polycont", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        for layer, hw, y0, y1 in pad_shapes(g, level):
            self.rect("poly" if layer == "poly" else "locali", x - hw, y0, x + hw, y1)

    def gate_poly(self, name, part, y0, y1):
        x0 = self.pos[name]
        self.rect("poly", x0, y0, x0 + 0.15, y1)

    def strip(self, name):
        """li1 from the n contact to the p contact of one column."""
        x = self.x(name)
        self.li_v(x, self.n.li[name][0], self.p.li[name][1])


def X(c, ref):
    """x of a route point: a gate or contact name, or a number."""
    return ref if isinstance(ref, (int, float)) else c.x(ref)


def draw_routes(c):
    """Draw every net of ROUTES."""
    for net, steps in ROUTES.items():
        for st in steps:
            op = st[0]
            if op == "m1":                      # met1 wire on a track between two points
                _, t, a, b = st
                c.m1_h(X(c, a), X(c, b), TRACK[t], *(0.07 if e == "XB" else 0.145 for e in (a, b)))
            elif op == "v":                     # met1 from one track to another at a point
                _, a, t0, t1 = st
                c.m1_v(X(c, a), TRACK[t0], TRACK[t1])
            elif op == "mc":                    # mcon on the li1 at a point, on a track
                _, a, t = st
                c.mc(X(c, a), TRACK[t])
            elif op == "lih":                   # li1 across at a pad's height
                _, level, a, b = st
                c.li_h(X(c, a), X(c, b), PAD_Y[level])
            else:
                raise LayoutError(f"{NAME}: unknown route step {st!r}")


# routes by net, steps as draw_routes reads them
ROUTES = {
    "SAVE": [("mc", "BL3", "H"), ("mc", "BL5", "H"), ("m1", "H", "BL5", "BL3")],
    "save_b": [("mc", "BL2", "L"), ("mc", "BL3", "L"), ("mc", "save_b", "L"),
               ("m1", "L", "save_b", "BL2")],
    "bb": [("mc", "BL4", "M"), ("mc", "bb2", "M"), ("mc", "bb", "M"), ("m1", "M", "BL4", "bb")],
    "b": [("mc", "b", "HH"), ("mc", "BR2", "HH"), ("m1", "HH", "b", "BR2")],
    "RESTORE": [("mc", "BR1", "H"), ("mc", "BR4", "H"), ("m1", "H", "BR1", "BR4")],
    "restore_b": [("mc", "restore_b", "HH"), ("mc", "BR3", "HH"), ("m1", "HH", "restore_b", "BR3"),
                  ("mc", "BR3", "L"), ("mc", "BR4", "L"), ("m1", "L", "BR3", "BR4")],
    "s1": [("mc", "s1", "HH"), ("mc", "SI", "HH"), ("mc", "s1m", "HH"), ("m1", "HH", "s1", "s1m")],
    "s2": [("mc", "s2a", "T1"), ("m1", "T1", "s2a", "XB"), ("v", "BR5", "T1", "M"), ("mc", "BR5", "M"),
           ("m1", "M", "BR5", "s2b"), ("mc", "BR7", "M"), ("mc", "s2b", "M")],
    "clkn": [("mc", "BR6", "L"), ("m1", "L", "BR6", "C1"), ("mc", "C1", "L"), ("mc", "C1", "H"),
             ("m1", "H", "C1", "clkn"), ("mc", "M1", "H"), ("mc", "M4", "H"), ("mc", "clkn", "H")],
    "clkp": [("mc", "BR6", "H"), ("m1", "H", "BR6", "clkp"), ("mc", "clkp", "H"),
             ("mc", "clkp", "T1"), ("m1", "T1", "clkp", "M5"),
             ("v", "M1", "T1", "L"), ("mc", "M1", "L"), ("v", "M4", "T1", "L"), ("mc", "M4", "L"),
             ("v", "M5", "T1", "L"), ("mc", "M5", "L")],
    "m2": [("mc", "m2", "M"), ("mc", "M3", "M"), ("m1", "M", "m2", "M3")],
    "m1": [("mc", "M2", "HH"), ("mc", "m1", "HH"), ("m1", "HH", "M2", "m1")],
}

# input pins on their gate contacts
PINS = {"SAVE": "BL5", "RESTORE": "BR1", "D": "M6", "CLK": "M7"}


def build(draft=False):
    c = Cell()
    mag = c.mag
    c.pos["XB"] = c.pos["BR5"]                 # BR5's riser, as a route point with a 0.07 um end

    # draw gate poly through the band and the gate contacts
    for g, pads in PADS.items():
        parts = {part for part, _ in pads}
        for part, level in pads:
            c.pad(g, level)
        if "s" in parts:
            c.gate_poly(g, "s", N_TOP, P_BOT)
        else:
            for part, level in pads:
                y = PAD_Y[level]
                if part == "n":
                    c.gate_poly(g, "n", N_TOP, y)
                else:
                    c.gate_poly(g, "p", y, P_BOT)

    # draw the li1 stubs
    for g, (y0, y1) in STUBS.items():
        c.li_v(c.x(g), y0, y1)

    # cross the paired gates in poly
    for a, b in JOGS:
        for part, level in PADS.get(b, []):
            if part == "p":                 # the crossing net's own contact: no notch
                hw = pad_shapes(b, level)[0][1]
                c.rect("poly", c.x(b) - hw, JOG_B[0], c.x(b) + hw, PAD_Y[level])
        xa, xb = c.x(a), c.x(b)
        xm = round(round((xa + xb) / 2 / 0.005) * 0.005, 3)
        c.gate_poly(a, "n", N_TOP, JOG_A[1])
        c.rect("poly", min(xa, xm) - 0.075, JOG_A[0], max(xa, xm) + 0.075, JOG_A[1])
        c.rect("poly", min(xm, xb) - 0.075, JOG_B[0], max(xm, xb) + 0.075, JOG_B[1])
        c.gate_poly(b, "p", JOG_B[0], P_BOT)

    # draw the drain strips and the routes
    for s in STRIPS:
        c.strip(s)
    draw_routes(c)

    # run KAPWR from the met2 pin to its two contacts, on a met1 bus under the VPWR rail
    w = mag.width
    xk = row.m2_track(0, w)
    for k in ("bl_k", "br_k"):
        x = c.x(k)
        c.li_v(x, c.p.li[k][0], c.p.li[k][1])
        c.rect("viali", x - 0.085, 2.14, x + 0.085, 2.31)
        c.rect("metal1", x - 0.145, 2.11, x + 0.145, KAP_BUS[1])
    c.rect("metal1", xk - 0.13, KAP_BUS[0], c.x("br_k") + 0.145, KAP_BUS[1])
    via1_stack(mag, xk, 2.0, m1=(0.13, 0.16))
    c.rect("metal1", xk - 0.13, 1.84, xk + 0.13, KAP_BUS[1])
    box = (xk - 0.13, 0.55, xk + 0.13, 2.17)
    mag.rect("metal2", *box)
    mag.port("KAPWR", "metal2", box, "power", "inout")

    # tie the other supply contacts to the rails
    for k in c.n.contacts:
        if k not in STRIPS:
            x = c.x(k)
            c.li_v(x, 0.0, c.n.li[k][1])
            if k not in ("bl_k", "br_k"):
                c.li_v(x, c.p.li[k][0], row.HEIGHT)

    # label the pins, Q on its drain strip
    for net, g in PINS.items():
        x, y = c.x(g), PAD_Y[PADS[g][0][1]]
        use = "clock" if net == "CLK" else "signal"
        mag.port(net, "locali", (x - 0.085, y - 0.165, x + 0.085, y + 0.165), use, "input")
    xq = c.x("q")
    mag.port("Q", "locali", (xq - 0.085, 1.0, xq + 0.085, 1.5), "signal", "output")
    if draft:
        mag.order = []
    return mag


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    out.mkdir(parents=True, exist_ok=True)
    build(draft="--draft" in sys.argv).write(out / f"{NAME}.mag")
