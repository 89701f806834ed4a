"""sky130_rk_sc_hd__aotap_1: always-on well tap, one site.

n-tap in the n-well, through li1, mcon, met1 and via1, to the met2 KAPWR pin on the
first met2 track (architecture 1.1); p-tap to the VGND rail through li1; the VPWR rail
passes through and touches nothing.

    python cells/sky130_rk_sc_hd__aotap_1/layout.py OUTDIR   -> OUTDIR/NAME.mag
"""
import sys
from pathlib import Path

from rekeep.layout import row
from rekeep.layout.devices import tap_column, via1_stack

NAME = "sky130_rk_sc_hd__aotap_1"


def build():
    mag = row.new_cell(NAME, 1, "KAPWR VGND VPWR", welltap=True)
    x0, x1 = 0.145, 0.315                       # one licon wide, centred on the site
    # p-tap to the VGND li1 rail (kept under 0.975 um so p+ implant meets the kit's band)
    tap_column(mag, "p", x0, 0.315, x1, 0.85, contacts=1)
    mag.rect("locali", x0, 0.0, x1, 0.75)
    # n-tap to KAPWR: li1 -> mcon -> met1 pad -> via1 -> met2 pin
    tap_column(mag, "n", x0, 1.53, x1, 2.28, contacts=2)
    mag.rect("locali", x0, 1.57, x1, 2.24)
    xm = row.m2_track(0, mag.width)
    via1_stack(mag, xm, 1.93, li=(x0, x1))
    mag.rect("metal2", xm - 0.13, 0.55, xm + 0.13, 2.17)
    mag.port("KAPWR", "metal2", (xm - 0.13, 0.55, xm + 0.13, 2.17), "power", "inout")
    # implants as the kit's tap rows: p+ over the p-tap, n+ over the n-tap, and strips
    # under the rails that continue the neighbours' bands
    w = mag.width
    mag.prop("MASKHINTS_PSDM", row.bands(w, (0.19, 0.975), (2.53, 2.91)))
    mag.prop("MASKHINTS_NSDM", row.bands(w, (-0.19, 0.19), (1.395, 2.53)))
    return mag


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    out.mkdir(parents=True, exist_ok=True)
    build().write(out / f"{NAME}.mag")
