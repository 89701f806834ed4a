# sky130_rk_sc_hd: cells drawn so far

Figures are from `signoff run signoff/rekeep.toml` at commit aad37f4 (2026-12-19, on
the extracted netlists of `signoff extract`, models `libs.tech/combined/sky130.lib.spice`),
at tt (1.80 V, 25 C) and ss (1.60 V, 100 C). Area and wiring capacitance are signoff's
figures `CELL.area_um2` and `CELL.wiring_fF`; the rest are the benches' printed values
(`build/signoff/rekeep/spec/BENCH/CORNER/run.log`). The other eight cells of the
library are not drawn yet (`signoff/pending`).

## sky130_rk_sc_hd__aotap_1: always-on well tap

| figure | value |
|---|---|
| size | 1 site, 0.46 x 2.72 um, 1.2512 um2 |
| wiring capacitance | 0.558 fF |
| pins | KAPWR (met2, first track, y 0.55 to 2.17 um), VGND, VPWR (rails) |
| devices | none: an n-tap to KAPWR (li1, mcon, met1, via1, met2) and a p-tap to the VGND rail |
| `tap_kapwr_current_a`, `tap_vpwr_current_a` | 0 A at both corners (KAPWR at VDD, VPWR and VGND at 0 V) |

The VPWR rail passes over the tap and touches nothing, so the n-well of a switched row
is held by KAPWR alone (architecture 1.2).

## sky130_rk_sc_hd__hdrsw_1: x1 header switch

| figure | tt | ss |
|---|---|---|
| size | 34 sites, 15.64 x 2.72 um, 42.54 um2 | |
| wiring capacitance | 21.46 fF | |
| switch | 8 fingers of pfet_01v8_hvt, W 1.0 um, L 0.15 um: 8 um | |
| on-resistance, \|VDS\| = 50 mV (`ron_ohm`) | 537 ohm | 732 ohm |
| rail at which SLEEPOUT falls, slow rising rail (`vrail_good_pct`) | 89.4 % | 90.7 % |
| rail at which SLEEPOUT rises again, slow falling rail (`vrail_bad_pct`) | 47.3 % | 47.3 % |
| SLEEP to SLEEPOUT, rising, 10 fF (`t_sleepout_rise_ps`) | 207 ps | 311 ps |
| SLEEP to SLEEPOUT, falling, rail up (`t_sleepout_fall_ps`) | 365 ps | 564 ps |
| rail 39 us after SLEEP, 1 pF and 50 nA into it (`vrail_asleep_pct`) | 0.054 % | 0.110 % |
| time for the rail to fall below 10 % (`t_rail_below_10pct_us`) | 0.077 us | 0.141 us |
| bleeder sink with the rail at 10 % (`i_bleed_10pct_a`) | 8.37 uA | 4.13 uA |
| current into VGND awake, rail at VDD - 50 mV (`i_bleed_awake_a`) | 25 pA | 36 pA |
| the cell's own leakage into a collapsed rail (`i_rail_leak_a`) | 26 pA | 21 pA |

Switch width. x1 is the trickle stage, so its width is the low end of the 8 to 10 um
that the device figures suggest. `make devices` (bench `benches/pfet_hvt_device.sp`,
ngspice 45, `combined`, one pfet_01v8_hvt of W 1 um, L 0.15 um, run on 2026-12-19) gives
on-current 133.7 uA/um (tt) and 85.2 uA/um (ss), on-resistance times width 4295 and
5834 ohm um, and off-current 3.3 and 2.3 pA/um. By hand, 4295 / 8 = 537 ohm at tt and
5834 / 8 = 729 ohm at ss, against 537 and 732 ohm simulated on the extracted cell. The
block's switch width per bit comes from the sizing study (architecture 4.2), not built
yet.

Circuit (`cells/sky130_rk_sc_hd__hdrsw_1/sky130_rk_sc_hd__hdrsw_1.spice`): SLEEP drives
two inverters on KAPWR; the second drives the switch gate and a long-channel nfet
bleeder (W 0.42, L 2 um) that collapses the rail while asleep. A Schmitt-type rail
detector on KAPWR, referenced to KAPWR less an nfet threshold, releases SLEEPOUT =
NAND(sleep_b, railgood) near full rail. 25 devices. The 50 nA of leakage in the
bleeder bench is an assumption standing for the switched domain's junction and off
currents; the sleep bench on the slice will measure the real figure.

Layout: left to right, the SLEEPOUT NAND, the railgood inverter, the detector, the
switch over the bias stack and bleeder, and the two driver inverters. KAPWR is the met2
pin on the first met2 track and VIRTPWR the one on the last (architecture 1.1); the
VPWR rail touches no device. SLEEP and SLEEPOUT are li1 pins with free met1 over them
(SLEEPOUT also on met1).

Open for this cell (`signoff/pending`): Liberty (logic, arcs), and the detector's
threshold is 89 to 91 %, not the 95 % that `sleep_ack` should mean (issue 4, case 1).
