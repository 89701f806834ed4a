"""Devices and contacts drawn in Magic's sky130A layer names.

A MOS stack is one diffusion strip crossed by gates, with shared source/drain regions
between them: contacted regions ('c') carry a licon column, plain ones ('-') join two
gates in series. All sizes in um; rule names are those of rules.py.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import rules as R
from .mag import LayoutError, Mag

_DEVICE = {"n": ("ndiff", "ndiffc", "nmos"),
           "p": ("pdiff", "pdiffc", "pmoshvt"),
           "plvt": ("pdiff", "pdiffc", "pmos")}
_TAP = {"n": ("nsubdiff", "nsubdiffcont"), "p": ("psubdiff", "psubdiffcont")}


def licon_column(mag: Mag, layer: str, x0: float, y0: float, y1: float, enc: float) -> list:
    """As many licons (0.17 um, licon.1/.2) as fit in y0..y1 with `enc` left at each end."""
    span = (y1 - y0) - 2 * enc
    n = int((span + R.LICON_S + 1e-9) // (R.LICON_W + R.LICON_S))
    if n < 1:
        raise LayoutError(f"{mag.name}: no room for a licon in {y0}..{y1}")
    used = n * R.LICON_W + (n - 1) * R.LICON_S
    y = _snap(y0 + enc + (span - used) / 2)
    boxes = []
    for _ in range(n):
        boxes.append(mag.rect(layer, x0, y, x0 + R.LICON_W, y + R.LICON_W))
        y = round(y + R.LICON_W + R.LICON_S, 3)
    return boxes


def tap_column(mag: Mag, kind: str, x0, y0, x1, y1, contacts: int) -> None:
    """A substrate (p) or well (n) tap with `contacts` licons in a column (licon.7)."""
    diff, cont = _TAP[kind]
    mag.rect(diff, x0, y0, x1, y1)
    boxes = licon_column(mag, cont, x0 + (x1 - x0 - R.LICON_W) / 2, y0, y1, R.TAP_ENC_LICON_2)
    if len(boxes) < contacts:
        raise LayoutError(f"{mag.name}: {kind}-tap holds {len(boxes)} licons, not {contacts}")


def via1_stack(mag: Mag, xc: float, yc: float, li=None, m1=(0.13, 0.18)) -> None:
    """mcon, a met1 pad and via1 centred on (xc, yc); li gives the li1 under the mcon.

    met1 pad 0.26 x 0.36 um: mcon enclosure 0.045/0.095 (m1.4, m1.5), via enclosure
    0.055/0.105 (via.4a, via.5a), area 0.094 um2 (m1.6). Magic draws via1 as its cut
    plus the 0.055 um metal enclosure, a 0.26 um square.
    """
    h = R.MCON_W / 2
    if li is not None:
        mag.rect("viali", xc - h, yc - h, xc + h, yc + h)
    mag.rect("metal1", xc - m1[0], yc - m1[1], xc + m1[0], yc + m1[1])
    v = R.VIA_W / 2 + R.M1_ENC_VIA
    mag.rect("via1", xc - v, yc - v, xc + v, yc + v)


@dataclass
class Stack:
    """Where a drawn MOS stack put its gates and contact columns (x of left edges)."""
    gates: list = field(default_factory=list)      # (x0, x1) of each gate
    contacts: list = field(default_factory=list)   # x0 of each licon column
    y0: float = 0.0
    y1: float = 0.0


def mos_stack(mag: Mag, kind: str, x0: float, y0: float, w: float, pattern: str,
              l: float | list = 0.15, poly_down: float = 0.0, poly_up: float = 0.0) -> Stack:
    """Diffusion from x0, bottom y0, height w; pattern like 'cgcgc' or 'cg-gc'.

    'c' is a contacted source/drain, '-' an uncontacted one between series gates,
    'g' a gate of length l (one value, or one per gate). Gate poly runs poly_down
    below and poly_up above the diffusion (at least the endcap, poly.8).
    """
    diff, cont, dev = _DEVICE[kind]
    lengths = l if isinstance(l, list) else [l] * pattern.count("g")
    if w < R.CHANNEL_W:
        raise LayoutError(f"{mag.name}: channel width {w} under difftap.2")
    st = Stack(y0=y0, y1=round(y0 + w, 3))
    x = x0
    gi = 0
    for i, ch in enumerate(pattern):
        if ch == "c":
            end = i in (0, len(pattern) - 1)
            before = R.DIFF_ENC_LICON_2 if i == 0 else R.LICON_S_GATE
            after = R.DIFF_ENC_LICON_2 if i == len(pattern) - 1 else R.LICON_S_GATE
            xc = round(x + before, 3)
            nxt = round(xc + R.LICON_W + after, 3)
            mag.rect(diff, x, y0, nxt, y0 + w)
            boxes = licon_column(mag, cont, xc, y0, y0 + w, R.DIFF_ENC_LICON_2)
            # li1 over the column, 0.08 um past the end licons (li.5)
            lo = boxes[0][1] * 0.005 - R.LI_ENC_LICON_2
            hi = boxes[-1][3] * 0.005 + R.LI_ENC_LICON_2
            mag.rect("locali", xc, _snap(lo), xc + R.LICON_W, _snap(hi))
            st.contacts.append(xc)
            x = nxt
            del end
        elif ch in "-=":
            # '-': the narrowest series region (poly.2); '=': as wide as a contacted
            # one, so that its gates line up with a stack of contacted regions
            gap = R.POLY_S if ch == "-" else R.LICON_S_GATE * 2 + R.LICON_W
            nxt = round(x + gap, 3)
            mag.rect(diff, x, y0, nxt, y0 + w)
            x = nxt
        elif ch == "g":
            gl = lengths[gi]
            gi += 1
            nxt = round(x + gl, 3)
            mag.rect(dev, x, y0, nxt, y0 + w)
            down = max(poly_down, R.POLY_EXT_DIFF)
            up = max(poly_up, R.POLY_EXT_DIFF)
            mag.rect("poly", x, y0 - down, nxt, y0)
            mag.rect("poly", x, y0 + w, nxt, y0 + w + up)
            st.gates.append((x, nxt))
            x = nxt
        else:
            raise LayoutError(f"{mag.name}: unknown stack element {ch!r}")
    return st


def mcon(mag: Mag, xc: float, yc: float, vertical: bool = True) -> None:
    """An mcon on li1 with its met1 pad: 0.03 um round it, 0.06 um along one axis
    (m1.4, m1.5); li1 is the caller's (ct.4 asks for no more than the mcon)."""
    h = R.MCON_W / 2
    mag.rect("viali", xc - h, yc - h, xc + h, yc + h)
    a = h + R.M1_ENC_MCON
    # long enough for the least met1 area (m1.6) when the pad stands alone
    b = max(h + R.M1_ENC_MCON_2, _snap_up(R.M1_AREA / (2 * a) / 2))
    if vertical:
        mag.rect("metal1", xc - a, yc - b, xc + a, yc + b)
    else:
        mag.rect("metal1", xc - b, yc - a, xc + b, yc + a)


def poly_contact(mag: Mag, xc: float, yc: float, horizontal: bool = True) -> None:
    """A polycont with its poly pad (licon.8, licon.8a) and li1 pad (li.5)."""
    h = R.LICON_W / 2
    mag.rect("polycont", xc - h, yc - h, xc + h, yc + h)
    a, b = h + R.POLY_ENC_LICON_2, h + R.POLY_ENC_LICON
    if horizontal:
        mag.rect("poly", xc - a, yc - b, xc + a, yc + b)
        mag.rect("locali", xc - h - R.LI_ENC_LICON_2, yc - h, xc + h + R.LI_ENC_LICON_2, yc + h)
    else:
        mag.rect("poly", xc - b, yc - a, xc + b, yc + a)
        mag.rect("locali", xc - h, yc - h - R.LI_ENC_LICON_2, xc + h, yc + h + R.LI_ENC_LICON_2)


def _snap_up(v: float) -> float:
    import math
    return round(math.ceil(v / R.GRID - 1e-9) * R.GRID, 3)


def _snap(v: float) -> float:
    return round(round(v / R.GRID) * R.GRID, 3)
