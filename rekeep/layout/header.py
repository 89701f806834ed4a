"""Header switches on KAPWR."""
from __future__ import annotations

import math

from . import row
from . import rules as R
from .devices import mcon, poly_contact
from .gates import (KAP_BUS, LIC, NPC_BAND, Y_KAP, YP, YPAD, col, gate_poly, hline, inverter,
                    kapwr, li_v, nstack, pstack, supply_pin, to_rail)
from .mag import LayoutError, Mag

PORTS = "SLEEP SLEEPOUT KAPWR VIRTPWR VGND VNB VPB VPWR"
EDGE = R.DIFF_S / 2            # last diffusion to the right edge, half difftap.3

# met1 tracks under the KAPWR bus: VIRTPWR bus (railgood and SLEEPOUT links further left),
# sleep_b, det_ref (and sleep_b's first stretch)
Y_VIR, Y_MID, Y_LOW = 1.74, 1.16, 0.50         # mcon centres
VIR_BUS, MID_BUS, LOW_BUS = (1.62, 1.86), (1.045, 1.275), (0.385, 0.615)
BIAS_BRIDGE = (0.73, 0.88)     # poly joining the bias gates, 0.075 um over their diffusion
STRAP = (1.26, 1.41)           # switch gate strap, 0.075 um under the switch's diffusion
# A stage asleep sinks this bleeder's saturation current from a rail that an earlier stage of
# its chain is waking, so the length is what keeps a chain's first stage clear of its detector.
BLEED_L = 4.0


def header(name, fingers) -> Mag:
    """A header switch of `fingers` fingers of 1.0 um pfet_01v8_hvt from KAPWR to VIRTPWR,
    with its gate driver, bleeder, rail detector and SLEEPOUT NAND, in the fewest sites
    that hold it."""
    if fingers < 1:
        raise LayoutError(f"{name}: a switch of {fingers} fingers")

    # draw it once in a wide cell for its reach, then in the fewest sites
    _, reach = draw(name, fingers, 200)
    sites = math.ceil(round((reach + EDGE) / row.SITE, 6))
    mag, _ = draw(name, fingers, sites)
    return mag


def draw(name, fingers, sites):
    """The header in `sites` sites, and the x of its rightmost diffusion."""
    mag = row.new_cell(name, sites, PORTS)
    w = mag.width
    row.body_ports(mag)

    # draw the SLEEPOUT NAND2 (sleep_b, railgood)
    n1 = nstack(mag, 0.60, "cgsgc", 0.65)
    p1 = pstack(mag, 0.60, "cgcgc", [1.0, 0.42])
    gate_poly(mag, n1, 0, 0.8, 1.62)
    gate_poly(mag, n1, 1, 0.8, 2.0)
    to_rail(mag, n1, 2)
    kapwr(mag, p1, 1)

    # join SLEEPOUT's drains
    li_v(mag, n1, 0, n1.li[0][0], p1.li[0][1])
    li_v(mag, p1, 2, 1.655, p1.li[2][1])
    mcon(mag, col(p1, 0), Y_VIR)
    mcon(mag, col(p1, 2), Y_VIR)
    hline(mag, "metal1", col(p1, 0) - 0.145, col(p1, 2) + 0.145, VIR_BUS)
    out_pin = (col(n1, 0) - 0.085, 1.3, col(n1, 0) + 0.085, 1.47)

    # contact sleep_b left of the output strip
    poly_contact(mag, 0.325, YPAD)
    mag.rect("poly", 0.325, 1.085, n1.gates[0][1], 1.235)
    mcon(mag, 0.325, Y_MID, vertical=False)

    # contact railgood right of the stack
    x_rg = round(n1.gates[1][1] + 0.13, 3)
    poly_contact(mag, x_rg, YPAD)
    mag.rect("poly", n1.gates[1][0], 1.085, x_rg, 1.235)

    # draw the railgood inverter
    b = round(max(n1.x1, p1.x1) + 0.27, 3)
    n2, p2 = inverter(mag, b, 0.42, 0.42)
    mag.rect("locali", x_rg, 1.075, col(n2, 0), 1.245)
    mcon(mag, col(n2, 0), Y_VIR, vertical=False)

    # draw the detector's pfets: KAPWR, xkeep, det, xdetp, KAPWR
    c = round(n2.x1 + 0.27, 3)
    p3 = pstack(mag, c, "cgcgc", 0.42, [2.0, 0.15])
    kapwr(mag, p3, 0)
    kapwr(mag, p3, 2)

    # draw xfb in two fingers under xkeep: KAPWR, xfb, det_ref, xfb, KAPWR
    n3a = nstack(mag, c, "cgcgc", 0.65, 0.4)
    li_v(mag, n3a, 0, n3a.li[0][0], p3.li[0][1])
    li_v(mag, n3a, 2, n3a.li[2][0], Y_KAP + 0.085)
    kapwr(mag, n3a, 2)

    # draw the nfet row: det, xdetn, det_ref, biasa, biasb, VGND, bleeder, VIRTPWR
    # xdetn is long and wide to match xfb. Its gate contact sits up on the VIRTPWR bus, so
    # the det_ref region needs no room for it.
    n3b = nstack(mag, round(p3.gates[1][0] - 0.285, 3), "cgcg=gcgc", [0.65, 0.42, 0.42, 0.42],
                 [0.39, 2.0, 2.0, BLEED_L])
    to_rail(mag, n3b, 3)
    li_v(mag, n3b, 0, n3b.li[0][0], p3.li[1][1])

    # join the det gates (railgood inverter, xfb) to the det strip
    gate_poly(mag, n3a, 0, 0.8, 1.235)
    gate_poly(mag, n3a, 1, 0.8, 1.235)
    x_detc = round(n3b.contacts[0] - 0.165, 3)
    mag.rect("poly", n2.gates[0][0], 1.085, x_detc, 1.235)
    poly_contact(mag, x_detc, YPAD)
    mag.rect("locali", x_detc, 1.075, col(n3b, 0), 1.245)

    # contact xkeep's gate below its diffusion, on the railgood link
    x_keep = round(n3a.contacts[0] + LIC + 0.17 + 0.165, 3)
    mag.rect("poly", x_keep - 0.165, 1.8, x_keep + 0.165, 2.0)
    poly_contact(mag, x_keep, Y_VIR)
    mcon(mag, x_keep, Y_VIR, vertical=False)
    hline(mag, "metal1", b, x_keep + 0.185, VIR_BUS)

    # contact the xdetp and xdetn gate on the VIRTPWR bus
    # xdetn's longer gate stops 0.075 um under xdetp's diffusion (poly.4), where xdetp's
    # own gate continues it.
    gate_poly(mag, n3b, 0, 0.6, round(YP - 0.42 - 0.075, 3))
    gate_poly(mag, p3, 1, 1.9, 2.2)
    x_det = round(p3.gates[1][1] + 0.13, 3)
    poly_contact(mag, x_det, Y_VIR)
    mcon(mag, x_det, Y_VIR, vertical=False)

    # join det_ref on met1, each mcon on an li1 tab 0.43 um right of the column before it
    refs = [round(col(st, 0) + 0.43, 3) for st in (n3a, n3b)]
    for st, x_ref in zip((n3a, n3b), refs):
        mag.rect("locali", x_ref - 0.085, Y_LOW - 0.085, col(st, 1) + 0.085, Y_LOW + 0.085)
        mcon(mag, x_ref, Y_LOW, vertical=False)
    hline(mag, "metal1", refs[0] - 0.145, refs[1] + 0.145, LOW_BUS)

    # bridge the bias gates and contact them to sleep_b
    # The bridge runs low, just over the diffusion, so the switch's gate strap passes above
    # it; the contact stands 0.075 um clear of xdetn's wider diffusion (poly.4).
    gate_poly(mag, n3b, 1, 0.6, BIAS_BRIDGE[1])
    gate_poly(mag, n3b, 2, 0.6, BIAS_BRIDGE[1])
    mag.rect("poly", n3b.gates[1][0], BIAS_BRIDGE[0], n3b.gates[2][1], BIAS_BRIDGE[1])
    x_bias = round(n3b.contacts[1] + LIC + 0.04 + 0.075 + 0.165, 3)
    mag.rect("poly", x_bias - 0.165, BIAS_BRIDGE[0], x_bias + 0.165, YPAD)
    poly_contact(mag, x_bias, YPAD)
    mcon(mag, x_bias, Y_MID, vertical=False)

    # tie the bleeder's gate to the switch strap
    gate_poly(mag, n3b, 3, 0.6, STRAP[1])

    # draw the switch over the bias stack and on past it
    # Its gate strap starts 0.21 um past the bias contact's poly (poly.2).
    f = round(max(p3.x1 + 0.27, x_bias + 0.165 + 0.21 - 0.285), 3)
    sw = pstack(mag, f, "c" + "gc" * fingers, 1.0)

    # tie even columns to KAPWR, odd to VIRTPWR
    for i in range(fingers + 1):
        if i % 2 == 0:
            kapwr(mag, sw, i)
        else:
            mcon(mag, col(sw, i), Y_VIR, vertical=False)
    for i in range(fingers):
        gate_poly(mag, sw, i, STRAP[0], STRAP[1] + 0.05)

    # tie the bleeder's drain to VIRTPWR
    # Where the switch reaches over the drain column, its li1 tab would come within li.3 of
    # the switch's columns, so it stops li.3 under them and a jog joins it to the nearest
    # VIRTPWR column, which is stretched down to meet it.
    x_bl = n3b.contacts[4]
    jog_end = 0.0
    if all(abs(x - x_bl) >= LIC + R.LI_S for x in sw.contacts):
        li_v(mag, n3b, 4, n3b.li[4][0], Y_VIR + 0.085)
        mcon(mag, col(n3b, 4), Y_VIR, vertical=False)
    else:
        top = round(sw.li[0][0] - R.LI_S, 3)
        k = min(range(1, fingers + 1, 2), key=lambda i: abs(sw.contacts[i] - x_bl))
        jog_end = max(x_bl, sw.contacts[k]) + LIC
        li_v(mag, n3b, 4, n3b.li[4][0], top)
        li_v(mag, sw, k, top - LIC, sw.li[k][0])
        mag.rect("locali", min(x_bl, sw.contacts[k]), top - LIC, jog_end, top)

    # draw the gate inverter (sleep_b to gate) past the bleeder, the switch and the jog
    # The jog ends only 0.045 um above the li1 of the gate contact 0.275 um left of the
    # inverter, so that contact keeps li.3 to the jog sideways.
    e = round(max(n3b.x1 + 0.55, sw.x1 + R.DIFF_S, jog_end + R.LI_S + 0.165 + 0.275), 3)
    n5, p5 = inverter(mag, e, 0.65, 1.0)

    # join its output to the switch gate strap
    x_g = round(e - 0.275, 3)
    poly_contact(mag, x_g, YPAD)
    mag.rect("locali", x_g, 1.075, col(n5, 0), 1.245)
    mag.rect("poly", sw.gates[0][0], STRAP[0], round(e - 0.075, 3), STRAP[1])
    x_in2 = round(n5.gates[0][1] + 0.13, 3)
    poly_contact(mag, x_in2, YPAD)

    # draw the sleep_b inverter (SLEEP to sleep_b)
    d = round(n5.x1 + 0.27, 3)
    n4, p4 = inverter(mag, d, 0.65, 0.65)

    # run sleep_b to the gate inverter and left on its own track
    mag.rect("locali", x_in2, 1.075, col(n4, 0), 1.245)
    mcon(mag, col(n4, 0), Y_MID, vertical=False)
    hline(mag, "metal1", 0.18, col(n4, 0) + 0.145, MID_BUS)

    # contact SLEEP under free met1
    x_sleep = round(n4.gates[0][1] + 0.13, 3)
    poly_contact(mag, x_sleep, YPAD)
    sleep_pin = (x_sleep - 0.085, 1.075, x_sleep + 0.085, 1.245)

    # draw the KAPWR and VIRTPWR buses
    hline(mag, "metal1", 0.10, w - 0.10, KAP_BUS)
    hline(mag, "metal1", x_det - 0.145, w - 0.10, VIR_BUS)

    # drop the buses to the met2 pins, first and last track
    # The KAPWR via sits inside the pin's 0.55 to 2.17 um, so its met1 jogs up to the bus.
    supply_pin(mag, "KAPWR", row.m2_track(0, w), 1.90, KAP_BUS[1])
    supply_pin(mag, "VIRTPWR", row.m2_track(-1, w), Y_VIR)

    # set the NPC band, widened up to the gate contacts of xkeep and of xdetp and xdetn
    # A full-width band between the diffusions, as the kit draws it, meets the neighbours'.
    mag.prop("MASKHINTS_NPC", row.bands(w, NPC_BAND) + " " + " ".join(
        str(round(v / 0.005)) for x in (x_keep, x_det)
        for v in (x - 0.265, NPC_BAND[0], x + 0.265, Y_VIR + 0.185)))

    # label the signal pins
    mag.port("SLEEP", "locali", sleep_pin, "signal", "input")
    mag.port("SLEEPOUT", "locali", out_pin, "signal", "output")
    reach = max(n4.x1, p4.x1)
    if reach + EDGE > w + 1e-9:
        raise LayoutError(f"{name}: the header reaches {reach} um in a cell {w} um wide")
    return mag, reach
