"""sky130_rk_sc_hd__aotap_1 layout."""
import sys
from pathlib import Path

from rekeep.layout import row
from rekeep.layout.devices import tap_column, via1_stack

NAME = "sky130_rk_sc_hd__aotap_1"


def build():
    mag = row.new_cell(NAME, 1, "KAPWR VGND VPWR", welltap=True)
    x0, x1 = 0.145, 0.315                       # one licon wide, centred on the site

    # draw the p-tap to the VGND rail
    # Keep it under y = 0.975 um, where the p+ band meets the kit's.
    tap_column(mag, "p", x0, 0.315, x1, 0.85, contacts=1)
    mag.rect("locali", x0, 0.0, x1, 0.75)

    # draw the n-tap up to the met2 KAPWR pin
    tap_column(mag, "n", x0, 1.53, x1, 2.28, contacts=2)
    mag.rect("locali", x0, 1.57, x1, 2.24)
    xm = row.m2_track(0, mag.width)
    via1_stack(mag, xm, 1.93, li=(x0, x1))
    mag.rect("metal2", xm - 0.13, 0.55, xm + 0.13, 2.17)
    mag.port("KAPWR", "metal2", (xm - 0.13, 0.55, xm + 0.13, 2.17), "power", "inout")

    # set implants as the kit's tap cells
    # The strips under the rails continue the neighbours' bands.
    w = mag.width
    mag.prop("MASKHINTS_PSDM", row.bands(w, (0.19, 0.975), (2.53, 2.91)))
    mag.prop("MASKHINTS_NSDM", row.bands(w, (-0.19, 0.19), (1.395, 2.53)))
    return mag


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    out.mkdir(parents=True, exist_ok=True)
    build().write(out / f"{NAME}.mag")
