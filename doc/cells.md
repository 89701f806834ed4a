# sky130_rk_sc_hd: cells drawn so far

Figures are from `signoff run signoff/rekeep.toml` at commit aad37f4 (2026-12-19, on
the extracted netlists of `signoff extract`, models `libs.tech/combined/sky130.lib.spice`),
at tt (1.80 V, 25 C) and ss (1.60 V, 100 C). Area and wiring capacitance are signoff's
figures `CELL.area_um2` and `CELL.wiring_fF`; the rest are the benches' printed values
(`build/signoff/rekeep/spec/BENCH/CORNER/run.log`). The other seven cells of the
library are not drawn yet (`signoff/pending`). The figures of rdfxtp_1 (below) are from
`signoff run signoff/rekeep.toml` on 2026-12-19 at the tree of commit 55c28bb.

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

## sky130_rk_sc_hd__rdfxtp_1: retention D flip-flop, balloon latch on KAPWR

Figures: `signoff run signoff/rekeep.toml` on 2026-12-19 at the tree of commit 55c28bb,
on the netlist that `signoff extract` gives (c-only parasitics), models
`libs.tech/combined/sky130.lib.spice`; benches `clkpin` (`benches/clkpin.sp`) and
`rdfxtp1_retention` (`rekeep/retention.py`), run logs under
`build/signoff/rekeep/spec/BENCH/CORNER/`.

| figure | tt (1.80 V, 25 C) | ss (1.60 V, 100 C) |
|---|---|---|
| size | 32 sites, 14.72 x 2.72 um, 40.04 um2 (`area_um2`) | |
| beside the kit | 2.00 x dfxtp_1 (20.0 um2), 1.60 x dfrtp_1 (25.0 um2) | |
| wiring capacitance (`wiring_fF`) | 23.49 fF | |
| devices | 40: 26 on VPWR (the flop), 14 on KAPWR (balloon, SAVE_B and RESTORE_B inverters) | |
| CLK pin, charge over a rising / falling edge | 1.557 / 1.557 fF | 1.511 / 1.511 fF |
| dfrtp_1's CLK pin, same bench | 2.071 / 2.071 fF | 2.027 / 2.027 fF |
| `rdfxtp_over_dfrtp` (row `clk_pin_rdfxtp`, at most 1.0; B4's aim 0.9) | 0.752 | 0.746 |
| CLK pin, small-signal AC at CLK = 0 V / vdd (second method) | 1.343 / 1.297 fF | 1.328 / 1.282 fF |
| charge over AC, the edge farther from 1 (row `clkpin_methods_agree`, 0.7 to 1.4) | 1.180 | 1.158 |
| retained bits lost, P = 0 and P = 1 (`q_mismatches`, row `rdfxtp1_retained`) | 0 | 0 |
| the same over 30 mismatch samples, fixed seeds (row `rdfxtp1_retained_mismatch`) | 0 in every sample | |
| control copies (RESTORE low) that lost the bit (`lost_unrestored_pct`) | 100 % | 100 % |
| VPWR pin at the end of sleep (`vpwr_asleep_pct`; source through 1 kohm) | 0.00081 % | 0.0010 % |
| switched nets found by connectivity and scrambled (`scrambled_nets`) | 14 | 14 |
| KAPWR current of one cell asleep (`kapwr_leak_asleep_pa`, DC point) | 67.9 pA (67.9 to 70.3 pA over the 30 samples) | 81.6 pA |
| VPWR pin to 95 % after the source rises (`t_wake_ns`, bench's 10 ns ramp) | 9.55 ns | 9.55 ns |

Circuit (`cells/sky130_rk_sc_hd__rdfxtp_1/sky130_rk_sc_hd__rdfxtp_1.spice`): a
master-slave flop on VPWR as the kit's dfxtp_1 (D inverter, transmission gates, clocked
feedback, Q inverter n 0.65 / p 1.0), with a CLK inverter of n 0.42 / p 0.42 (smaller than
dfrtp_1's n 0.42 / p 0.64). The balloon is two minimum inverters on KAPWR; SAVE copies the
slave's s2 into it through a transmission gate while its own feedback is cut, and
RESTORE drives its bb back into the slave's s1 through a transmission gate while the
slave's feedback is cut (a device in that feedback stack takes RESTORE, another
RESTORE_B). SAVE_B and RESTORE_B come from inverters on KAPWR. Protocol (the Verilog
model's comments): CLK low and stable during SAVE and RESTORE, SAVE low before SLEEP
rises, RESTORE only after the switched rail is back, never SAVE and RESTORE together.

Retention bench (architecture 4.4, on the cell before the slice exists): four copies in
one deck per phase (P = 0 and P = 1 restored, and their controls with RESTORE held low),
KAPWR through 20 ohm, VPWR from a source that falls to 0 V through 1 kohm (standing for
the header and its bleeder). Phase 1 writes P, saves, writes ~P and collapses VPWR with
the clock running; phase 2 starts from phase 1's node voltages with every switched node
set to the opposite rail of its level at the end of SAVE, wakes with the clock running,
restores with CLK low and reads Q. The fault `balloon_on_vpwr_cell`
(`tests/faults/balloon_on_vpwr.patch`) makes `rdfxtp1_retained` read 2 bits. What the
bench does not show: the control copies also lose the bit because the clock edges during
wake write D = ~P into them, so `lost_unrestored_pct` alone does not prove the scramble
works; the fault does (in a scratch run on the schematic with the balloon's two pfets on
VPWR and the scramble turned off, the cell kept its bit by leftover charge; with the
scramble it lost it). Switched nodes are set to a full rail, not to the
0.4 to 0.5 V that leftover charge keeps (design review L1).

Area. The plan's goal is at most 1.5 x dfxtp_1, 30.0 um2; the cell is 40.04 um2, 10.0
um2 (33 %) over. Why: 40 devices against dfxtp_1's 24; a pfet row that carries both VPWR
and KAPWR sources and five drains that must end a chain, which split the diffusion into
five chains (each break costs about 0.5 um); and the routing style of the generator
(`cells/sky130_rk_sc_hd__rdfxtp_1/layout.py`): every n-to-p
drain is one li1 strip through the band and every gate contact keeps 0.34 um from it
(li.3), which widens about twenty gaps by up to 0.125 um (a strip at a chain's end
runs 0.09 um into the break to give back part of it); five met1 tracks in the band; the
periphery rules throughout (no areaid.sc). The three crossed control pairs (SAVE /
SAVE_B, RESTORE / RESTORE_B, and the master's clocks) cross in poly. Less width needs a
denser router than this generator's fixed tracks.

Layout, left to right: the save side (SAVE_B inverter, balloon feedback, save gate), the
balloon inverter with the RESTORE_B inverter, the restore gate with the slave feedback
and the Q inverter, the second clock inverter with the slave inverter, and the master
with the slave gate, the D inverter and the CLK inverter. KAPWR is the met2 pin on the first
met2 track, taken by a met1 bus under the VPWR rail to the two KAPWR contacts; pins
SAVE, RESTORE, D, CLK and Q are li1.

Open for this cell (`signoff/pending`): Liberty (logic, arcs), the characteriser's issue.
