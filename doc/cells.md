# sky130_rk_sc_hd cell datasheet

sky130_rk_sc_hd is a library of power-gating standard cells for SKY130. You place its cells in
sky130_fd_sc_hd rows, where they abut the kit's own cells and each other in every flip. A
switched domain is built from a header switch that feeds the domain's rail from the always-on
supply, retention flip-flops that keep their state in a balloon latch on the always-on supply
while the rail is off, and always-on well taps that hold the domain's n-well at that supply.
Eight cells are drawn so far: the well tap `aotap_1`, the header switches `hdrsw_1` (x1) and
`hdrsw_4` (x4), the retention flip-flop `rdfxtp_1`, the always-on buffers `aobuf_2` and
`aobuf_4` and the always-on clock buffers `aoclkbuf_2` and `aoclkbuf_4`. The other two cells
of the library (`rdfrtp_1` and `aodecap_4`) are not drawn yet and stand in `signoff/pending`.

## Rows and supplies

A cell is a whole number of `unithd` sites wide and has the kit's row geometry.

| item | value |
|---|---|
| height | 2.72 um |
| site | `unithd`, 0.46 um |
| VGND and VPWR rails | met1, 0.48 um wide, centred on the bottom and top cell edges, li1 rails under them |
| n-well | y = 1.305 um to 2.91 um |
| KAPWR pin | met2 on the first met2 track, x = 0.10 to 0.36 um, y = 0.55 to 2.17 um |
| VIRTPWR pin | met2 on the last met2 track, 0.26 um wide, y = 0.55 to 2.17 um |
| LEF | `CLASS CORE` (the tap `CORE WELLTAP`), `SITE unithd`, `SYMMETRY X Y` |

The supplies are used as follows.

| supply | where | what it is |
|---|---|---|
| VPWR | met1 rail | the row's supply, which in a switched domain is the switched rail |
| VGND | met1 rail | ground |
| KAPWR | met2 pin | the always-on supply |
| VIRTPWR | met2 pin of the header | the header's switched output |
| VPB | n-well | body of the pfets, held at KAPWR by `aotap_1` |
| VNB | p-well | body of the nfets, held at VGND |

KAPWR and VIRTPWR do not come from the shared rails. The KAPWR pins of all cells sit on the
same met2 track, so one vertical met2 strap of the power grid reaches a whole column of
cells, provided you place the cells N or FS only. The VPWR rail of the header and of the AO
cells passes through and touches no device.

The cells contain no taps of their own. The n-well of a switched domain must be biased through
`aotap_1`, and you must place enough of them to meet the latch-up rules (LU.2 and LU.3, 15 um).
Never place the kit's `tapvpwrvgnd_1` in the domain, because it ties the n-well to VPWR and
shorts KAPWR to the switched rail through the well.

Signal pins are drawn on li1. In LEF, a signal pin that reaches met1 is given on met1 alone
and its li1 goes under OBS, as in the kit's LEF. A router then lands on the met1 instead of
dropping its own mcon on the li1, where it could sit closer than 0.19 um (mcon.2) to one of
the cell's mcons. Supply pins are written as Magic writes them.

The schematics (`cells/NAME/NAME.spice`) are written by hand, not extracted from the
layout. The pfets are `sky130_fd_pr__pfet_01v8_hvt` with their body on VPB, and the nfets
`sky130_fd_pr__nfet_01v8` with their body on VNB.

## Figures and the runs that made them

The figures of `aotap_1` are from `signoff run signoff/rekeep.toml` at commit aad37f4
(2026-12-19), and those of `hdrsw_1` from the runs named in its section. The figures of
`rdfxtp_1` are from `signoff run signoff/rekeep.toml` on 2026-12-19 at the tree of commit
55c28bb. Every run simulates the extracted netlists of `signoff extract` with the kit's models
`libs.tech/combined/sky130.lib.spice`.

| corner | process | supply | temperature |
|---|---|---|---|
| tt | tt | 1.80 V | 25 C |
| ss | ss | 1.60 V | 100 C |

Area and wiring capacitance are signoff's figures `CELL.area_um2` and `CELL.wiring_fF`. The
other figures are the values that the benches print, which you find in
`build/signoff/rekeep/spec/BENCH/CORNER/run.log`. Timing, pin capacitance and leakage from
the Liberty views are in `doc/charz.md`.

## sky130_rk_sc_hd__aotap_1: always-on well tap

The tap ties the n-well to KAPWR and the substrate to VGND. An n-tap is connected through
li1, mcon, met1 and via1 to the met2 KAPWR pin, and a p-tap is connected through li1 to the
VGND rail. The cell has no devices. Because the VPWR rail passes over the tap and touches
nothing, the n-well of a switched row is held by KAPWR alone. The Verilog model has no logic.

| pin | direction | layer | function |
|---|---|---|---|
| KAPWR | inout, power | met2, first track | always-on supply, n-well tie |
| VGND | inout, ground | met1 rail | substrate tie |
| VPWR | inout, power | met1 rail | passes through |

| figure | value |
|---|---|
| size | 1 site, 0.46 x 2.72 um, 1.2512 um2 |
| wiring capacitance | 0.558 fF |
| `tap_kapwr_current_a`, `tap_vpwr_current_a` | 0 A at both corners (KAPWR at VDD, VPWR and VGND at 0 V) |

## sky130_rk_sc_hd__hdrsw_1: x1 header switch

The header connects KAPWR to VIRTPWR through an 8-finger pfet_01v8_hvt switch. SLEEP high
turns the switch off and a long-channel nfet bleeder on, which pulls the rail to VGND. SLEEP
low turns the switch on and the bleeder off. SLEEPOUT rises two gate delays after SLEEP rises.
It falls only when the switch is driven on and a rail detector on KAPWR has seen VIRTPWR
near full rail, so the next switch of a chain turns on after the rail is up. x1 is the
trickle stage of such a chain. Every gate of the cell is on KAPWR, with pfet sources on KAPWR
and nfet sources on VGND.

| pin | direction | layer | function |
|---|---|---|---|
| SLEEP | input | li1 (free met1 above) | high: switch off, bleeder on |
| SLEEPOUT | output | li1 label, met1 in LEF | chain output |
| KAPWR | inout, power | met2, first track | always-on supply, switch source |
| VIRTPWR | inout, power | met2, last track (x = 17.58 to 17.84 um) | switched output, switch drain |
| VGND | inout, ground | met1 rail | ground |
| VPWR | inout, power | met1 rail | passes through, touches no device |
| VPB, VNB | inout | n-well, p-well | bodies |

The Verilog model takes the rail as good at once, so its SLEEPOUT follows SLEEP.

The figures of this section are from `signoff run signoff/rekeep.toml` on the working tree
that was committed as e16811d (2026-12-20). Mismatch figures are 30 samples with signoff's fixed
seeds at tt, but for the 64 samples of the first stage's margin at ss, 1.6 V, 25 C. The
detector's come from `signoff sim signoff/rekeep.toml hdrsw1_detector --samples 30 --corner
tt_025C_1v80` on the same tree.

| figure | tt | ss |
|---|---|---|
| size | 39 sites, 17.94 x 2.72 um, 48.80 um2 | |
| wiring capacitance | 24.09 fF | |
| switch | 8 fingers of pfet_01v8_hvt, W 1.0 um, L 0.15 um: 8 um | |
| on-resistance, \|VDS\| = 50 mV (`ron_ohm`) | 537 ohm | 732 ohm |
| rail at which SLEEPOUT falls, slow rising rail (`vrail_good_pct`) | 88.9 % | 88.5 % |
| the same over 30 mismatch samples | 87.1 to 90.4 % (sigma 0.88 %) | |
| rail at which SLEEPOUT rises again, slow falling rail (`vrail_bad_pct`) | 46.3 % | 45.1 % |
| SLEEP to SLEEPOUT, rising, 10 fF (`t_sleepout_rise_ps`) | 210 ps | 315 ps |
| SLEEP to SLEEPOUT, falling, rail up (`t_sleepout_fall_ps`) | 378 ps | 582 ps |
| rail 39 us after SLEEP, 1 pF and 50 nA into it (`vrail_asleep_pct`) | 0.109 % | 0.214 % |
| time for the rail to fall below 10 % (`t_rail_below_10pct_us`) | 0.151 us | 0.264 us |
| bleeder sink with the rail at 10 % (`i_bleed_10pct_a`) | 4.18 uA | 2.14 uA |
| bleeder sink with the rail at VDD (`i_bleed_full_a`) | 14.0 uA | 7.19 uA |
| current into VGND awake, rail at VDD - 50 mV (`i_bleed_awake_a`) | 27 pA | 40 pA |
| the cell's own leakage into a collapsed rail (`i_rail_leak_a`) | 26 pA | 21 pA |

### Circuit and sizes

The schematic is `cells/sky130_rk_sc_hd__hdrsw_1/sky130_rk_sc_hd__hdrsw_1.spice`, 26 devices.
SLEEP drives two inverters on KAPWR. The second drives the switch gate and the bleeder gate.
A Schmitt-type rail detector releases SLEEPOUT, the NAND of sleep_b and railgood, near full
rail. Sizes are W / L in um.

| devices | size | reason |
|---|---|---|
| switch `xsw0` to `xsw7` | 8 x 1.0 / 0.15, pfet_01v8_hvt | trickle stage, see below |
| first driver inverter (`xinv1p`, `xinv1n`) | p 0.65, n 0.65 | drives the second inverter, the two long bias gates and the NAND |
| second driver inverter (`xinv2p`, `xinv2n`) | p 1.0, n 0.65 | drives 8 um of switch gate and the bleeder gate |
| bleeder `xbleed` | 0.42 / 4 | weak, gated with the switch, on while asleep, see below |
| detector keeper `xkeep` | 0.42 / 2, pfet_01v8_hvt | weak, so the detector can overcome it |
| detector bias `xbiasa`, `xbiasb` | 2 x 0.42 / 2 | weak current that sets the overdrive, enabled by sleep_b |
| detector input `xdetp` | 0.42 / 0.15, pfet_01v8_hvt | gate on VIRTPWR, resets det while the rail is low |
| detector input `xdetn` | 0.65 / 0.39 | gate on VIRTPWR, matched to xfb |
| feedback nfets `xfba`, `xfbb` | 2 x 0.65 / 0.4 | hold det_ref, matched to xdetn |
| railgood inverter | 0.42 / 0.42 | minimum |
| NAND, sleep_b pfet `xndpa` | 1.0 | on the SLEEP to SLEEPOUT rising path |
| NAND, railgood pfet and both nfets | 0.42, 0.65 | railgood pfet minimum |

Switch width. x1 is the trickle stage, so its width is the low end of the 8 to 10 um that the
device figures suggest. `make devices` (bench `benches/pfet_hvt_device.sp`, ngspice 45,
`combined`, one pfet_01v8_hvt of W 1 um, L 0.15 um, run on 2026-12-19) gives on-current
133.7 uA/um (tt) and 85.2 uA/um (ss), on-resistance times width 4295 and 5834 ohm um, and
off-current 3.3 and 2.3 pA/um. By hand, 4295 / 8 = 537 ohm at tt and 5834 / 8 = 729 ohm at
ss, against 537 and 732 ohm simulated on the extracted cell. By the same figures, one x1
switch bounds its in-rush near 1.1 mA at tt and 0.7 mA at ss. An even finger count puts KAPWR
on both outer diffusions and four shared drains on VIRTPWR. The x4 header is planned at four
times this width, 32 um. The block's switch width per bit comes from the sizing study
(architecture section 4.2), which is not built yet.

Rail detector. Six devices form a Schmitt trigger referenced to KAPWR less an nfet
threshold. The feedback nfets `xfba` and `xfbb` (together `xfb`) hold det_ref at KAPWR - Vtn,
less a small overdrive set by the weak bias stack, so `xdetn` (gate VIRTPWR, source det_ref)
conducts only as VIRTPWR nears KAPWR. Because `xdetn` and `xfb` are nfets at one source
voltage, their thresholds cancel and the detector's threshold tracks KAPWR across corners. The
keeper `xkeep`, gated by railgood, holds det high until `xdetn` overcomes it. Then `xfb` and
`xkeep` turn off and det falls at once. `xdetp` (gate VIRTPWR) resets det while the rail is
low and sets the falling threshold. The keeper may be about twice as strong and the detector
still fires, and the detector draws no static current awake or asleep (bench
`benches/hdrsw_1_detector.sp`, `combined`).

Matching. What the two thresholds do not cancel is their mismatch, which moves the rail's
threshold with it. With `xdetn` at 0.42 / 0.15 um and `xfb` at 0.65 / 0.15 um, the rising
threshold spread over 80.7 to 99.3 % of supply in 30 mismatch samples at tt (sigma 3.8 %), in
`signoff sim signoff/rekeep.toml hdrsw1_detector --samples 30 --corner tt_025C_1v80` on the
cell of commit 08d9734. A detector above the rail that its stage can reach under load never
releases SLEEPOUT, and the chain stops there. One of 30 samples did so in the bench
`hdrsw1_wake` on that cell. `xdetn` now has 4.0 times and `xfb` 5.3 times that gate area, and
the spread is 87.1 to 90.4 % (sigma 0.88 %). The ratio of their W / L keeps the nominal
threshold near 89 % at both corners.

Bleeder. The bleeder must hold the rail under 10 % of VDD against 50 nA into the rail. That
50 nA is an assumption that stands for the switched domain's junction and off currents. On
the slice asleep the whole KAPWR current is 0.43 nA at tt and 0.55 nA at ss (`doc/sleep.md`),
which bounds the current into the rail from above. With the rail at 10 % the bleeder sinks
over 40 times the 50 nA, so its length is set by the wake of a chain instead. A stage that is
still asleep sinks `i_bleed_full_a` from a rail that an earlier stage is waking (see below),
and the 4 um length keeps that sink to half of what a 2 um bleeder sinks. A longer bleeder
would slow the collapse of the rail. The slice's rail, about 185 fF behind one hdrsw_1, is at
0.27 % of supply 60 ns after SLEEP rises at ss (`doc/sleep.md`). The figure `i_bleed_awake_a`
above also holds the driver's leakage, so it bounds the bleeder's current while awake from
above.

### Waking the block's domain

`sleep_ack` is the SLEEPOUT of the block's last header, and it must mean that the switched
rail is at 95 % of supply or more (row `ack_rail_good`). The slowest wake is one hdrsw_1
charging the whole switched domain alone against the DC current that the domain draws while
its rail rises. The benches `hdrsw1_wake` and `hdrsw1_chain` load VIRTPWR with the block's
domain, 1.08 pF, and the design wake load, 18.9 kohm to ground, which draws 95.2 uA at tt and
84.7 uA at ss at full rail (see the wake study below).

SLEEPOUT is held by the detector itself. The bias stack that pulls det down through `xdetn`
turns on with sleep_b, when the switch does, and its two 2 um long nfets discharge det slowly.
On the block's domain that takes long enough for the rail to pass 95 % 1.6 ns (tt) and 3.1 ns
(ss) before SLEEPOUT falls, by which time the rail is within 0.2 % of supply of where it
settles. The rail at release can be no higher than that settled level, VDD less the switch's
drop at the load, so the 95 % rests on the load and on the detector's hold. A longer KAPWR
delay would not raise it, and a higher threshold would stall the trickle stages (design
review T9) and, at the spread above, stop some chains. Run with `signoff sim
signoff/rekeep.toml hdrsw1_wake --samples 0 --at cblock=1.08p,2.16p,3.24p,5.4p` on the same
tree, the bench still gives 95.5 % (tt) and 95.3 % (ss) for three times the block's domain,
3.24 pF, and 94.3 % and 94.4 % for 5.4 pF.

A stage stalls when its on-resistance times the current drawn from the rail exceeds VDD less
its detector's threshold. In the block the first stage wakes against the domain's load and
the bleeders of the seven stages still asleep, each of which sinks `i_bleed_full_a`, 98 uA in
all at tt. The bench `hdrsw1_margin` finds the rail at which the first stage settles under
that load, then forces the rail slowly up past the same cell's detector, and prints the
difference of the two, the stage's margin. The margin is smallest with slow transistors at
1.6 V and 25 C, where the first stage settles at 93.1 % against a rising threshold of 88.6 %,
a margin of 4.5 % of supply. Over 64 mismatch samples there the margin is 2.8 to 6.5 % with a
sigma of 0.84 %, nearly all of it from the detector, so the mean less three sigma is 1.9 %
(row `hdrsw1_first_stage_margin_mismatch`, at least 1 %). The chain of eight in
`hdrsw1_chain` wakes in each of 64 mismatch samples at that crossing, its first stage released
9.4 to 12.2 ns after SLEEP falls (`signoff sim signoff/rekeep.toml hdrsw1_chain --corner
ss_100C_1v60 --at temp=25 --samples 64` on the same tree).

The project's corners are tt at 1.8 V and 25 C and ss at 1.6 V and 100 C, and the rows of
the header chain also run at the other crossings of 1.6 and 1.8 V with 25 and 100 C, so the
cells and the block's wake are shown over 25 to 100 C and 1.6 to 1.8 V. Below that range, at
-40 C with slow transistors and 1.6 V, the block's chain of eight still wakes, in each of 64
mismatch samples, but the first stage's margin is 3.4 % and its mean less three sigma 0.70 %,
under the 1 % that the row asks at 25 C (`signoff sim signoff/rekeep.toml hdrsw1_margin
hdrsw1_chain --corner ss_100C_1v60 --at temp=-40 --samples 64` on the same tree). No other
figure of the library is taken at -40 C.

| figure | tt | ss |
|---|---|---|
| one hdrsw_1 alone, rail when SLEEPOUT falls (`vrail_at_sleepout_pct`, rows `hdrsw1_wake_rail`, `hdrsw1_wake_rail_mismatch`) | 97.07 % (97.00 to 97.14 % over 30 samples) | 96.20 % |
| one hdrsw_1 alone, settled rail (`vrail_settled_pct`) | 97.24 % | 96.24 % |
| one hdrsw_1 alone, SLEEP to SLEEPOUT (`t_sleepout_fall_ns`) | 5.34 ns | 8.73 ns |
| one hdrsw_1 alone, SLEEP to the rail at 95 % (`t_rail_95pct_ns`) | 3.72 ns | 5.66 ns |
| one hdrsw_1 alone, SLEEPOUT after the rail reached 95 % (`t_sleepout_after_95pct_ns`) | 1.62 ns (1.39 to 1.92 ns) | 3.07 ns |
| chain of two, first SLEEPOUT (`chain2_vrail_first_pct`, `chain2_t_first_ns`) | 96.63 % at 5.38 ns | 95.86 % at 8.76 ns |
| chain of two, sleep_ack (`chain2_vrail_ack_pct`, `chain2_t_ack_ns`, row `hdrsw1_chain_ack_rail`) | 98.61 % at 7.94 ns | 98.12 % at 13.52 ns |
| chain of eight, first SLEEPOUT (`chain8_vrail_first_pct`, `chain8_t_first_ns`) | 94.08 % at 6.33 ns (93.97 to 94.26 %, 5.84 to 6.83 ns) | 93.82 % at 10.04 ns |
| chain of eight, sleep_ack (`chain8_vrail_ack_pct`, `chain8_t_ack_ns`, rows `hdrsw1_block_chain_ack_rail`, `hdrsw1_block_chain_ack_rail_mismatch`) | 99.65 % at 23.69 ns (99.65 % in every sample, 23.29 to 24.32 ns) | 99.53 % at 42.29 ns |
| chain of eight at ss, 1.6 V, 25 C, sleep_ack (the same figures) | | 99.52 % at 38.03 ns |
| first stage of eight, settled rail (`first_settled_pct`) | 94.21 % | 93.86 % (93.14 % at 25 C) |
| its detector's rising threshold on a slow ramp (`first_threshold_pct`) | 88.87 % | 88.49 % (88.60 % at 25 C) |
| its margin, settled rail less threshold (`first_margin_pct`, row `hdrsw1_first_stage_margin`) | 5.34 % | 5.37 % (4.54 % at 25 C) |
| the same over 64 samples at ss, 1.6 V, 25 C, mean less three sigma (row `hdrsw1_first_stage_margin_mismatch`) | | 1.89 % (2.79 to 6.52 %, sigma 0.84 %) |

Times are from SLEEP's fall and rails are in % of supply. The ranges in brackets are the 30
mismatch samples at tt, but for the last row. The rows `hdrsw1_block_chain_ack_rail` and
`hdrsw1_first_stage_margin` hold at each crossing of 1.6 and 1.8 V with 25 and 100 C at both
corners, with the least sleep_ack rail 99.52 % and the least margin 4.54 %, both at ss, 1.6 V,
25 C.

### Layout

From left to right the cell holds the SLEEPOUT NAND, the railgood inverter, the detector,
the switch over the bias stack, the bleeder under an empty stretch of the pfet row, and the
two driver inverters. The two fingers of
`xfb` sit under the keeper, with KAPWR on their outer contacts. The gate of `xdetp` and
`xdetn` is contacted on the VIRTPWR bus, which leaves the det_ref region to `xdetn`'s longer
gate, and li1 tabs take both det_ref contacts to the met1 track over the nfets. KAPWR is the
met2 pin on the first met2 track and VIRTPWR the one on the last. The met1 above SLEEP is
left free for the router.

### Open items

The Liberty views pass signoff's logic, liberty and arcs checks (`doc/charz.md`). SLEEP to
SLEEPOUT falling is 4.5 to 6.2 ns at ss in the Liberty, within the characteriser's 10 ns slot
for a measured step. The row `ack_rail_good` passes on the slice (99.7 % at tt, 99.8 % at ss,
`doc/sleep.md`). On the cell, the rows above show a rail of 96.2 % or more when one hdrsw_1
wakes the block's domain alone.

The cell's width is set by its nfet row, which holds the detector, the bias stack, the
4 um bleeder and the driver. The pfet row above the bleeder is empty, and a switch of up to
20 fingers would fit in the same 39 sites.

## sky130_rk_sc_hd__hdrsw_4: x4 header switch

The x4 header is hdrsw_1 with four times its switch, 32 fingers of pfet_01v8_hvt of W 1.0 um
and L 0.15 um, 32 um in all, from KAPWR to VIRTPWR. The gate driver, the bleeder, the rail
detector and the SLEEPOUT NAND are hdrsw_1's, device for device, so SLEEP, SLEEPOUT and the
rail detector behave as in that section. The pins and their layers are hdrsw_1's, and the
Verilog model is the same.

| pin | direction | layer | function |
|---|---|---|---|
| SLEEP | input | li1 (free met1 above) | high: switch off, bleeder on |
| SLEEPOUT | output | li1 label, met1 in LEF | chain output |
| KAPWR | inout, power | met2, first track | always-on supply, switch source |
| VIRTPWR | inout, power | met2, last track (x = 22.64 to 22.90 um) | switched output, switch drain |
| VGND | inout, ground | met1 rail | ground |
| VPWR | inout, power | met1 rail | passes through, touches no device |
| VPB, VNB | inout | n-well, p-well | bodies |

The figures are from the working tree that was committed as e16811d (2026-12-20), with that
commit's layouts and netlists: size, wiring capacitance, the checks and the switch figures
(bench `benches/hdrsw_ron.sp`, extracted netlists of both cells) from `signoff run
signoff/rekeep.toml`, and the Liberty figures from `python3 -m rekeep.charz lib` in `make
all`, at input slew 0.053 ns and 0.5 fF. hdrsw_1's figures from the same runs are given
beside them.

| figure | tt | ss |
|---|---|---|
| size | 50 sites, 23.00 x 2.72 um, 62.56 um2 | |
| wiring capacitance | 31.54 fF | |
| switch | 32 fingers of pfet_01v8_hvt, W 1.0 um, L 0.15 um: 32 um | |
| on-resistance, \|VDS\| = 50 mV (`hdrsw4_ron_ohm`) | 134.2 ohm | 183.1 ohm |
| hdrsw_1's, the same bench (`hdrsw1_ron_ohm`) | 536.9 ohm | 732.4 ohm |
| ratio of the two (`ron_ratio`, row `hdrsw4_ron_ratio`, 0.2 to 0.3) | 0.250 | 0.250 |
| off-leakage into the rail held at 0 V, SLEEP high (`hdrsw4_ioff_a`) | 105.7 pA | 83.0 pA |
| hdrsw_1's, the same bench (`hdrsw1_ioff_a`) | 26.4 pA | 20.8 pA |
| ratio of the two (`ioff_ratio`, row `hdrsw4_ioff_ratio`, 3.5 to 4.5) | 4.00 | 4.00 |
| switch gate, 10 to 90 %, rising / falling (`hdrsw4_gate_rise_ps`, `hdrsw4_gate_fall_ps`) | 684 / 398 ps | 931 / 596 ps |
| hdrsw_1's (`hdrsw1_gate_rise_ps`, `hdrsw1_gate_fall_ps`) | 327 / 227 ps | 449 / 336 ps |
| SLEEP to the switch gate at half supply, off / on (`hdrsw4_sleep_to_gate_off_ps`, `hdrsw4_sleep_to_gate_on_ps`) | 543 / 506 ps | 760 / 760 ps |
| hdrsw_1's (`hdrsw1_sleep_to_gate_off_ps`, `hdrsw1_sleep_to_gate_on_ps`) | 294 / 405 ps | 426 / 607 ps |
| SLEEP to SLEEPOUT in the Liberty, rise / fall | 0.139 / 2.446 ns | 0.210 / 4.519 ns |
| SLEEP capacitance in the Liberty | 2.11 fF | 2.06 fF |
| leakage in the Liberty, awake / asleep | 16.4 / 93.7 pW | 38.2 / 80.2 pW |

The on-resistance and the off-leakage follow the width. By the device figures of hdrsw_1's
section, 4295 / 32 = 134 ohm at tt and 5834 / 32 = 182 ohm at ss, and 32 x 3.3 pA = 106 pA at
tt and 32 x 2.3 pA = 74 pA at ss. As for hdrsw_1 and in the device sweep, the off-leakage is
lower at ss than at tt.

Gate driver. The driver is hdrsw_1's, so it drives four times the gate. The switch gate's edges
are 2.1 times (rising, switch off) and 1.8 times (falling, switch on) as long as hdrsw_1's, and
SLEEP reaches the gate's half-supply point 0.10 to 0.33 ns later. That is small beside the
wake of a domain (several ns, see hdrsw_1's section), and the Liberty's SLEEP to SLEEPOUT grows
by 0.004 to 0.006 ns rising and 0.013 to 0.018 ns falling.

### Layout

From left to right the cell holds hdrsw_1's SLEEPOUT NAND, railgood inverter, detector and bias
stack. The 32 fingers start over the bias stack, as in hdrsw_1, and run on past the bleeder
over an empty nfet row, and the two driver inverters follow them. The switch's columns
alternate between KAPWR and VIRTPWR, KAPWR on both outer ones. The bleeder's drain sits under
the switch, where its own li1 tab to the VIRTPWR bus would come within li.3 of the switch's
columns. It stops li.3 under them instead, and an li1 jog joins it to the switch's nearest
VIRTPWR column. Both cells come from `rekeep/layout/header.py`, which takes the finger count
and places the cell in the fewest sites that hold it.

### Bench (`hdrsw_ron`)

Two copies of each cell run with an ideal KAPWR and VPWR tied to VIRTPWR. In the first pair
VIRTPWR is held 50 mV below VDD while SLEEP rises at 5 ns and falls at 15 ns. The current at
4 ns gives the on-resistance, and the gate's edges give the driver's timing. In the second
pair SLEEP is high and VIRTPWR is held at 0 V, so the current into the rail is the switch's
off-leakage at \|VDS\| = VDD. The bleeder has no voltage across it there.

## sky130_rk_sc_hd__rdfxtp_1: retention D flip-flop, balloon latch on KAPWR

The cell is a rising-edge master-slave flip-flop on VPWR whose slave state can be saved into
and restored from a balloon latch on KAPWR. While SAVE is high, the slave's s2 is copied into
the balloon's b through a transmission gate while the balloon's own feedback is cut, so b
holds ~Q. While RESTORE is high, the balloon's bb is driven into the slave's s1 through a
transmission gate while the slave's own feedback is cut, so s1 takes Q. Each device whose
gate or supply is a balloon net (b, bb, SAVE_B, RESTORE_B) sits on KAPWR, and each gate that
touches the balloon is driven by SAVE, SAVE_B, RESTORE or RESTORE_B, none of which collapse in
sleep.

| pin | direction | layer | function |
|---|---|---|---|
| CLK | input | li1 | clock, rising edge |
| D | input | li1 | data |
| SAVE | input | li1 label, met1 in LEF | high: copy the flop into the balloon |
| RESTORE | input | li1 label, met1 in LEF | high: drive the balloon into the flop |
| Q | output | li1, on its drain strip | flop state |
| KAPWR | inout, power | met2, first track | always-on supply of the balloon and its controls |
| VPWR | inout, power | met1 rail | switched supply of the flop |
| VGND | inout, ground | met1 rail | ground |
| VPB, VNB | inout | n-well, p-well | bodies |

You must keep this protocol, which the Liberty view and the Verilog model state as well:

- CLK is low and stable during SAVE and RESTORE.
- SAVE is low before SLEEP rises.
- RESTORE rises only after the switched rail is back.
- SAVE and RESTORE are never high together.

The Verilog model sets the state it would write to x when it sees a break of the first or the
last rule: CLK rising or high while SAVE or RESTORE is high, SAVE and RESTORE high together, or
SAVE or RESTORE at x. The other two rules involve the switched rail, which the model does not
see. Its supplies are ports only, and its flop keeps its state when VPWR falls.

| figure | tt | ss |
|---|---|---|
| size | 32 sites, 14.72 x 2.72 um, 40.04 um2 (`area_um2`) | |
| beside the kit | 2.00 x dfxtp_1 (20.0 um2), 1.60 x dfrtp_1 (25.0 um2) | |
| wiring capacitance (`wiring_fF`) | 23.49 fF | |
| devices | 40: 26 on VPWR (the flop), 14 on KAPWR (balloon, SAVE_B and RESTORE_B inverters) | |
| CLK pin, charge over a rising / falling edge | 1.557 / 1.557 fF | 1.511 / 1.511 fF |
| dfrtp_1's CLK pin, same bench | 2.071 / 2.071 fF | 2.027 / 2.027 fF |
| `rdfxtp_over_dfrtp` (row `clk_pin_rdfxtp`, at most 1.0, design review B4's aim 0.9) | 0.752 | 0.746 |
| CLK pin, small-signal AC at CLK = 0 V / vdd (second method) | 1.343 / 1.297 fF | 1.328 / 1.282 fF |
| charge over AC, the edge farther from 1 (row `clkpin_methods_agree`, 0.7 to 1.4) | 1.180 | 1.158 |
| retained bits lost, P = 0 and P = 1 (`q_mismatches`, row `rdfxtp1_retained`) | 0 | 0 |
| the same over 30 mismatch samples, fixed seeds (row `rdfxtp1_retained_mismatch`) | 0 in every sample | |
| control copies (RESTORE low) that lost the bit (`lost_unrestored_pct`) | 100 % | 100 % |
| VPWR pin at the end of sleep (`vpwr_asleep_pct`, source through 1 kohm) | 0.00081 % | 0.0010 % |
| switched nets found by connectivity and scrambled (`scrambled_nets`) | 14 | 14 |
| KAPWR current of one cell asleep (`kapwr_leak_asleep_pa`, DC point) | 67.9 pA (67.9 to 70.3 pA over the 30 samples) | 81.6 pA |
| VPWR pin to 95 % after the source rises (`t_wake_ns`, bench's 10 ns ramp) | 9.55 ns | 9.55 ns |

These figures come from the benches `clkpin` (`benches/clkpin.sp`) and `rdfxtp1_retention`
(`rekeep/sleep/cell.py`) on the netlist that `signoff extract` gives (c-only parasitics).

### Circuit and sizes

The schematic is `cells/sky130_rk_sc_hd__rdfxtp_1/sky130_rk_sc_hd__rdfxtp_1.spice`. The flop
follows the kit's dfxtp_1, with a D inverter, transmission gates, clocked feedback and a Q
inverter. A device in the slave's feedback stack takes RESTORE and another RESTORE_B, which
cut the feedback during a restore. SAVE_B and RESTORE_B come from inverters on KAPWR. Sizes
are W in um, L 0.15 um.

| devices | size | reason |
|---|---|---|
| CLK inverter | n 0.42, p 0.42 | smaller than dfrtp_1's n 0.42 / p 0.64, so the CLK pin loads one small inverter (design review B4) |
| second clock inverter | n 0.42, p 0.42 | drives clkp (four clocked gates) and restores the internal edge |
| flop storage devices | 0.42 | minimum |
| Q inverter | n 0.65, p 1.0 | as dfxtp_1's |
| balloon | n 0.42, p 0.42 (pfet_01v8_hvt) | minimum, because its feedback is cut while SAVE is high and the write through the save gate is then no ratioed fight, which holds over mismatch |

### Retention bench

The retention bench (architecture section 4.4) runs on the cell before the slice exists. It
holds four copies in one deck per phase (P = 0 and P = 1 restored, and their controls with
RESTORE held low), with KAPWR through 20 ohm and VPWR from a source that falls to 0 V through
1 kohm, which stands for the header and its bleeder. Phase 1 writes P, saves, writes ~P and
collapses VPWR with the clock running. Phase 2 starts from phase 1's node voltages with every
switched node set to the opposite rail of its level at the end of SAVE, wakes with the clock
running, restores with CLK low and reads Q. The fault `balloon_on_vpwr_cell`
(`tests/faults/balloon_on_vpwr.patch`) makes `rdfxtp1_retained` read 2 bits.

Note what the bench does not show. The control copies also lose the bit because the clock
edges during wake write D = ~P into them, so `lost_unrestored_pct` alone does not prove that
the scramble works. The fault does. In a scratch run on the schematic with the balloon's two
pfets on VPWR and the scramble turned off, the cell kept its bit by leftover charge, and with
the scramble it lost it. Switched nodes are set to a full rail, not to the 0.4 to 0.5 V that
leftover charge keeps (design review L1).

### Area

The plan's goal is at most 1.5 x dfxtp_1, 30.0 um2. The cell is 40.04 um2, which is 10.0 um2
(33 %) over. The reasons are these:

- It has 40 devices against dfxtp_1's 24.
- Its pfet row carries both VPWR and KAPWR sources, and five drains must end a chain. This
  splits the diffusion into five chains, and each break costs about 0.5 um.
- In the routing style of the generator (`cells/sky130_rk_sc_hd__rdfxtp_1/layout.py`), every
  n-to-p drain is one li1 strip through the band and every gate contact keeps 0.34 um from it
  (li.3). This widens about twenty gaps by up to 0.125 um. A strip at a chain's end runs
  0.09 um into the break to give back part of it.
- Five met1 tracks run in the band.
- The periphery rules are used throughout (no areaid.sc).

The three crossed control pairs (SAVE and SAVE_B, RESTORE and RESTORE_B, and the master's
clocks) cross in poly. Less width needs a denser router than the generator's fixed tracks.

### Layout

From left to right the cell holds the save side (SAVE_B inverter, balloon feedback, save
gate), the balloon inverter with the RESTORE_B inverter, the restore gate with the slave
feedback and the Q inverter, the second clock inverter with the slave inverter, and the
master with the slave gate, the D inverter and the CLK inverter. KAPWR is the met2 pin on the
first met2 track, taken by a met1 bus under the VPWR rail to the two KAPWR contacts in the
first two chains.

### Open items

The Liberty views pass signoff's logic, liberty and arcs checks (`doc/charz.md`). The
retention rows on the slice (`retained`, `lost_unrestored`) pass at tt and ss
(`doc/sleep.md`).

## sky130_rk_sc_hd__aobuf_2: always-on buffer, x2

The buffer drives X with the level of A through two inverters, both on KAPWR and VGND, so X
keeps driving while the row's VPWR is switched off. It is meant for the power controls
(SLEEP, SAVE and RESTORE) of a switched domain, which must hold their levels while the domain
sleeps. VPWR passes through and touches no device.

| pin | direction | layer | function |
|---|---|---|---|
| A | input | li1 | input, related to KAPWR |
| X | output | li1 | buffered A, related to KAPWR |
| KAPWR | inout, power | met2, first track | always-on supply of both inverters |
| VGND | inout, ground | met1 rail | ground |
| VPWR | inout, power | met1 rail | passes through, touches no device |
| VPB, VNB | inout | n-well, p-well | bodies |

The Verilog model assigns X = A. The Liberty view follows the kit's lpflow_clkbufkapwr
cells: `always_on`, KAPWR as `backup_power`, A and X related to KAPWR, X powered down when
KAPWR is, and `clock : "false"` on A. X's function is written `A & A`, so that OpenSTA does
not take the cell for a buffer and OpenROAD's `remove_buffers` and `repair_timing` keep it
(`doc/charz.md`). Its footprint is `sky130_rk_sc_hd__aobuf`. The cell is `dont_use`, so you instantiate it by name.

The pfets of the four AO buffers are pfet_01v8_hvt under the row's full hvtp band, as in
every other cell, so the buffers abut any neighbour. Architecture section 1.3 would take
pfet_01v8 where hvt costs more than 10 % of delay at ss, and it costs 18 to 25 % here
(`doc/aoclkbuf.md`), but standard-Vt pfets without the band broke hvtp.1 and hvtp.2 at row
corners. That miss stands in `signoff/pending`.

The Liberty figures are from `python3 -m rekeep.charz lib` on the tree of commit 718043d
(2026-12-20), that commit's `lib/`. Delays and transitions are at input slew
0.053 ns, at 0.5 fF (the first load of the grid) and at 10 fF (read linearly between the two
loads around it, as a Liberty reader does).

| figure | tt | ss |
|---|---|---|
| size | 5 sites, 2.30 x 2.72 um, 6.256 um2 | |
| devices | 6, pfet_01v8_hvt and nfet_01v8, L 0.15 um | |
| input inverter | p 0.55 um, n 0.42 um | |
| output inverter | 2 fingers of p 0.84 um and n 0.65 um | |
| A to X, rise / fall, 0.5 fF | 0.082 / 0.127 ns | 0.126 / 0.186 ns |
| X transition, rise / fall, 0.5 fF | 0.020 / 0.023 ns | 0.031 / 0.034 ns |
| A to X, rise / fall, 10 fF | 0.129 / 0.160 ns | 0.192 / 0.235 ns |
| X transition, rise / fall, 10 fF | 0.077 / 0.045 ns | 0.109 / 0.067 ns |
| A capacitance | 1.83 fF | 1.76 fF |
| X max_capacitance | 0.238 pF | 0.171 pF |
| leakage, A high / A low | 3.0 / 5.4 pW | 13.5 / 5.0 pW |
| cell_leakage_power, the mean of the two | 4.2 pW | 9.3 pW |

## sky130_rk_sc_hd__aobuf_4: always-on buffer, x4

The x4 buffer has four output fingers and a wider input inverter than aobuf_2. It drives X
with the level of A from KAPWR, so X keeps driving while the row's VPWR is switched off. Use
it where a power control fans out to many cells. VPWR passes through and touches no device.

| pin | direction | layer | function |
|---|---|---|---|
| A | input | li1 | input, related to KAPWR |
| X | output | li1 | buffered A, related to KAPWR |
| KAPWR | inout, power | met2, first track | always-on supply of both inverters |
| VGND | inout, ground | met1 rail | ground |
| VPWR | inout, power | met1 rail | passes through, touches no device |
| VPB, VNB | inout | n-well, p-well | bodies |

Its Verilog model and Liberty view are written as aobuf_2's, with X's function `A & A`,
and its footprint is `sky130_rk_sc_hd__aobuf`.

The Liberty figures are from `python3 -m rekeep.charz lib` on the tree of commit 718043d
(2026-12-20), at the points given for aobuf_2.

| figure | tt | ss |
|---|---|---|
| size | 6 sites, 2.76 x 2.72 um, 7.5072 um2 | |
| devices | 10, pfet_01v8_hvt and nfet_01v8, L 0.15 um | |
| input inverter | p 0.84 um, n 0.65 um | |
| output inverter | 4 fingers of p 0.84 um and n 0.65 um | |
| A to X, rise / fall, 0.5 fF | 0.085 / 0.137 ns | 0.123 / 0.196 ns |
| X transition, rise / fall, 0.5 fF | 0.019 / 0.025 ns | 0.029 / 0.035 ns |
| A to X, rise / fall, 10 fF | 0.110 / 0.159 ns | 0.159 / 0.227 ns |
| X transition, rise / fall, 10 fF | 0.047 / 0.038 ns | 0.068 / 0.054 ns |
| A capacitance | 2.44 fF | 2.37 fF |
| X max_capacitance | 0.476 pF | 0.344 pF |
| leakage, A high / A low | 3.5 / 10.8 pW | 24.6 / 13.2 pW |
| cell_leakage_power, the mean of the two | 7.1 pW | 18.9 pW |

## sky130_rk_sc_hd__aoclkbuf_2: always-on clock buffer, x2

The clock buffer drives X with the level of A through two inverters on KAPWR and VGND, so a
clock passes through a switched row while its VPWR is off. Against aobuf_2 its output nfets
are narrower (0.42 um against 0.65 um) and its pfets wider (1.0 um in both inverters), so X
rises and falls in nearly equal times, which keeps the clock's duty cycle. VPWR passes
through and touches no device.

| pin | direction | layer | function |
|---|---|---|---|
| A | input | li1 | input, related to KAPWR |
| X | output | li1 | buffered A, related to KAPWR |
| KAPWR | inout, power | met2, first track | always-on supply of both inverters |
| VGND | inout, ground | met1 rail | ground |
| VPWR | inout, power | met1 rail | passes through, touches no device |
| VPB, VNB | inout | n-well, p-well | bodies |

Its Verilog model and Liberty view are written as aobuf_2's, with X's function `A & A`,
and its footprint is `sky130_rk_sc_hd__aoclkbuf`. The kit's lpflow_clkbufkapwr_2, of the same
area and device types, leaks 3.7 pW (A high) and 4.6 pW (A low) in
`sky130_fd_sc_hd__tt_025C_1v80.lib`.

The Liberty figures are from `python3 -m rekeep.charz lib` on the tree of commit 718043d
(2026-12-20), at the points given for aobuf_2.

| figure | tt | ss |
|---|---|---|
| size | 4 sites, 1.84 x 2.72 um, 5.0048 um2 | |
| devices | 6, pfet_01v8_hvt and nfet_01v8, L 0.15 um | |
| input inverter | p 1.0 um, n 0.42 um | |
| output inverter | 2 fingers of p 1.0 um and n 0.42 um | |
| A to X, rise / fall, 0.5 fF | 0.078 / 0.094 ns | 0.120 / 0.133 ns |
| X transition, rise / fall, 0.5 fF | 0.018 / 0.016 ns | 0.027 / 0.025 ns |
| A to X, rise / fall, 10 fF | 0.118 / 0.128 ns | 0.177 / 0.187 ns |
| X transition, rise / fall, 10 fF | 0.065 / 0.047 ns | 0.091 / 0.077 ns |
| A capacitance | 2.27 fF | 2.19 fF |
| X max_capacitance | 0.282 pF | 0.207 pF |
| leakage, A high / A low | 2.8 / 5.5 pW | 5.3 / 4.9 pW |
| cell_leakage_power, the mean of the two | 4.2 pW | 5.1 pW |

## sky130_rk_sc_hd__aoclkbuf_4: always-on clock buffer, x4

The x4 clock buffer has four output fingers and is meant for the root of an always-on clock
tree, with aoclkbuf_2 at its leaves. It drives X from KAPWR, so the clock passes through a
switched row while its VPWR is off, and its rise and fall delays are nearly equal. VPWR
passes through and touches no device.

| pin | direction | layer | function |
|---|---|---|---|
| A | input | li1 | input, related to KAPWR |
| X | output | li1 | buffered A, related to KAPWR |
| KAPWR | inout, power | met2, first track | always-on supply of both inverters |
| VGND | inout, ground | met1 rail | ground |
| VPWR | inout, power | met1 rail | passes through, touches no device |
| VPB, VNB | inout | n-well, p-well | bodies |

Its Verilog model and Liberty view are written as aobuf_2's, with X's function `A & A`,
and its footprint is `sky130_rk_sc_hd__aoclkbuf`.

The Liberty figures are from `python3 -m rekeep.charz lib` on the tree of commit 718043d
(2026-12-20), at the points given for aobuf_2.

| figure | tt | ss |
|---|---|---|
| size | 6 sites, 2.76 x 2.72 um, 7.5072 um2 | |
| devices | 10, pfet_01v8_hvt and nfet_01v8, L 0.15 um | |
| input inverter | p 1.0 um, n 0.42 um | |
| output inverter | 4 fingers of p 0.68 um and n 0.42 um | |
| A to X, rise / fall, 0.5 fF | 0.098 / 0.111 ns | 0.153 / 0.158 ns |
| X transition, rise / fall, 0.5 fF | 0.022 / 0.020 ns | 0.035 / 0.029 ns |
| A to X, rise / fall, 10 fF | 0.130 / 0.135 ns | 0.202 / 0.195 ns |
| X transition, rise / fall, 10 fF | 0.056 / 0.037 ns | 0.084 / 0.057 ns |
| A capacitance | 2.21 fF | 2.17 fF |
| X max_capacitance | 0.386 pF | 0.273 pF |
| leakage, A high / A low | 2.9 / 10.4 pW | 6.8 / 8.4 pW |
| cell_leakage_power, the mean of the two | 6.7 pW | 7.6 pW |

## Wake study (`make wake`)

`make wake` measures the switched domain of the slice and sets the domain and the load that
the hdrsw_1 wake benches put on VIRTPWR. It builds the slice where needed, extracts it with
`signoff extract signoff/rekeep.toml rekeep_slice`, and runs `rekeep/study/wake.py` on
`build/extracted/rekeep_slice.spice` at tt and ss, one ngspice thread, with the `combined`
models. It prints its figures and writes them to `build/study/wake/figures.txt`, with the
current at every rail level in `levels.csv`. It runs outside `make all`. Because the slice
needs the Verilog views, `make wake` first runs `make lib` when the Liberty is out of date,
which takes several CPU-minutes on a pool of processes.

The study simulates a copy of the slice with its internal rail `vpwr` as a port, driven by a
source. SLEEP is held high, so the slice's own header is off, and in the copy the bleeder's
gate is tied to VGND, so that the source feeds the domain alone. KAPWR is at VDD, we, addr,
wdata, save and restore are low, and the outputs are open.

Capacitance. With the clock stopped, the source ramps the rail from 0 to VDD over 200 ns and,
in a second run, over 400 ns. The charge it delivers is integrated to the end of a hold a
quarter of the ramp long. Twice the first charge less the second, over VDD, is the
capacitance, with any DC current's share taken out. A second method reads the small-signal
capacitance at 1 MHz with the rail held at 0 to 100 % of VDD in steps of 10 %, and averages
it over the rail's span. The study fails when the two methods differ by more than a ratio of
0.8 to 1.25, or when DC current gave more than 5 % of the charge. The charge method also
counts the nodes that the domain's latches charge as they power up, in whatever state they
take.

DC wake current. The source holds the rail at 20 to 100 % of VDD in steps of 5 % while the
clock runs into the flops at the block's 10 ns period (`block/cfgbank.sdc`) and every other
input is static. The clock edges are full-swing ramps of 0.375 ns (tt) and 0.575 ns (ss),
whose 20 to 80 % time is the routed block's clk slew at the flops in `make timing`, 0.225 ns
and 0.345 ns. The current is the mean over two periods after two periods of settling.

The block's figures are 8 times the slice's, because the slice holds 4 of the block's 32
bits. That basis leaves out the block's longer VPWR rails and grid straps, and it counts eight
of the slice's nor2b_1 write decoders in place of the block's own. It counts the VIRTPWR side
of eight headers, whose switch drains and detector gates are on the rail, and the benches add
their own cells to that.

The figures are from `make wake` on 2026-12-20 at commit 8e8f1df.

| figure | tt | ss |
|---|---|---|
| slice's domain, charge method (`c_slice_ff`) | 121.7 fF | 134.2 fF |
| slice's domain, small signal averaged over the rail's span (`c_slice_ac_ff`) | 117.6 fF | 116.9 fF |
| charge over small signal (`c_charge_over_ac`) | 1.035 | 1.148 |
| DC share of the charge on the 200 ns ramp (`c_dc_share_pct`) | -0.01 % | -0.13 % |
| block's domain, 8 x the slice (`c_block_pf`) | 0.974 pF | 1.074 pF |
| slice's greatest DC wake current (`i_slice_max_ua`) | 9.44 uA, rail at 100 % | 8.43 uA, rail at 100 % |
| block's, 8 x the slice (`i_block_max_ua`) | 75.5 uA | 67.4 uA |
| slice's greatest current over rail voltage (`g_slice_max_us`) | 5.246 uS, rail at 100 % | 5.266 uS, rail at 100 % |
| CPU time of the two decks (`cpu_s`) | 83 CPU-s | 80 CPU-s |

The slice's DC wake current at each rail level, in uA:

| rail, % of VDD | 40 | 50 | 55 | 60 | 65 | 70 | 80 | 90 | 100 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.05 | 0.49 | 1.08 | 5.43 | 6.00 | 6.49 | 7.46 | 8.44 | 9.44 |
| ss | 0.02 | 0.23 | 0.61 | 0.95 | 4.11 | 5.78 | 6.67 | 7.55 | 8.43 |

Below 40 % the current is under 10 nA. It steps up where the flops' clock inverters begin to
switch, near 60 % at tt and 65 % at ss, and then grows with the rail, as the charge that the
clock moves each cycle does. With their inputs static, the kit's gates show no crowbar peak
at mid-rail.

The benches take a domain of 1.08 pF, the larger corner's block figure rounded up to 10 fF,
and a wake load of 18.9 kohm from the rail to ground. The resistor is the greater corner's
current over rail voltage, times 8 for the block and 1.25 for margin (52.66 uS), rounded down
to 100 ohm. It draws the design DC wake current at full rail, 84.7 uA at ss and 95.2 uA at tt,
and at every lower level at least 1.25 times the block's measured current. The margin stands
for the block's clock net and decoder, which eight copies of the slice only approximate, and
for mismatch. A resistor follows the measured current, which grows with the rail, and unlike
a constant current source it draws nothing from a rail at 0 V while the header is still off.

The study's test (`tests/test_wake.py`) runs both capacitance methods and the current sweep
on a load of 100 fF and 100 Mohm and finds each within 2 % of its hand value.

## Benches

The cell benches are plain ngspice decks in `benches/` that signoff runs on the extracted
cells at both corners. You run one with `signoff sim signoff/rekeep.toml BENCH`, adding
`--corner` or `--schematic` as needed, or alone at tt with `ngspice -b benches/BENCH.sp` from
the project root. Each prints one progress line per phase and its figures as `name = value`.

### Clock pin (`clkpin`)

One ramp, 0 to vdd in 100 ps, drives the CLK pins of rdfxtp_1 and dfrtp_1 through 0 V
ammeters, so both cells see the same edge. D, SAVE and RESTORE are held at 0 V and dfrtp_1's
RESET_B at vdd, and Q is unloaded. A clock cycle at 1 ns writes D = 0, so that on the measured
edges (rising at 5 ns, falling at 9 ns) only the clock nets switch. With `--schematic` both
cells are the schematics, and without it both are extracted (dfrtp_1 from the kit's GDS).

| method | how | figures |
|---|---|---|
| charge | ammeter current integrated from 0.1 ns before each edge to 1.9 ns after, over vdd | `rdfxtp_clk_rise_ff`, `rdfxtp_clk_fall_ff`, the same for dfrtp, and `rdfxtp_over_dfrtp` (the larger rdfxtp_1 edge over the larger dfrtp_1 edge, row `clk_pin_rdfxtp`) |
| small signal | ac at 10 MHz with CLK biased at 0 V (`_lo`) and at vdd (`_hi`), C = Im(I) / (2 pi f) | `rdfxtp_clk_ac_ff_lo`, `rdfxtp_clk_ac_ff_hi`, the same for dfrtp |
| agreement | each edge's charge over the mean of the two ac figures, the edge farther from 1 | `rdfxtp_charge_over_ac` (row `clkpin_methods_agree`) |
| state | largest \|Q\| at 4.9 ns and 11 ns as a share of vdd | `rdfxtp_q_at_edges_pct` (row `clkpin_state_held`) |

The charge method counts all the charge the CLK net takes over a full swing, including the
Miller charge of every capacitance to a net that swings the other way. The ac method counts
only the pin capacitance at a rail, where the first inverter has no gain. The agreement figure
therefore sits above 1, and a factor of 2 or a swapped edge in either method takes it out of
0.7 to 1.4.

### Header bleeder (`hdrsw1_bleeder`)

Five copies of hdrsw_1 run with an ideal KAPWR and VPWR tied to VIRTPWR.

| copy | condition | figures |
|---|---|---|
| `xsleep` | SLEEP rises at 1 us, VIRTPWR carries 1 pF and 50 nA from KAPWR | `vrail_asleep_pct` at 40 us, `t_rail_below_10pct_us` |
| `xon` | SLEEP low, VIRTPWR forced to VDD - 50 mV | `ron_ohm` (50 mV over the switch current), `ron_x_w_ohm_um`, `i_bleed_awake_a` |
| `xhold` | SLEEP high, VIRTPWR forced to 10 % of VDD | `i_bleed_10pct_a`, the bleeder's sink at the limit |
| `xoff` | SLEEP high, VIRTPWR forced to 0 | `i_rail_leak_a`, the cell's own leakage into the rail |
| `xfull` | SLEEP high, VIRTPWR forced to VDD | `i_bleed_full_a`, the sink that each later stage of a waking chain adds to the rail |

The 50 nA is a pessimistic leakage into the rail per header. It stands for the domain's p+
diffusions reverse-biased to the KAPWR n-well and the other switches' off current. An off hvt
pfet leaks 3.3 pA/um at tt (`make devices`), so 50 nA stands for over 10 mm of pfet width.
`i_bleed_awake_a` includes the driver's leakage, so it bounds the bleeder's own current.

### Header detector (`hdrsw1_detector`)

hdrsw_1 runs alone with an ideal KAPWR. A source forces VIRTPWR, SLEEPOUT carries 10 fF and
SLEEP edges take 50 ps. Both thresholds are read at SLEEPOUT's 50 % crossing.

| time | condition | figures |
|---|---|---|
| 0 to 5 ns | rail at VDD, SLEEP high from 1 to 3 ns | `t_sleepout_rise_ps`, `t_sleepout_fall_ps` |
| 1 to 11 us | SLEEP low, VIRTPWR falls from VDD to 0 | `vrail_bad_pct` |
| 13.9 us | awake, rail still at 0 | `sleepout_awake_rail0_pct` (row `hdrsw1_sleepout_held`) |
| 14 to 24 us | VIRTPWR rises from 0 to VDD | `vrail_good_pct` (row `hdrsw1_rail_good`) |

### Header wake (`hdrsw1_wake`)

hdrsw_1 runs alone with an ideal KAPWR. VIRTPWR carries the block's switched domain, `cblock`
= 1.08 pF, and the design wake load, `rwake` = 18.9 kohm to ground, both from `make wake` and
set once in `benches/block_domain.inc`, which both hdrsw_1 wake benches include.
SLEEP falls at 20 ns from the asleep state, the rail at 0 V, and SLEEPOUT carries 10 fF.

| figure | what it reads |
|---|---|
| `vrail_at_sleepout_pct` | the rail at SLEEPOUT's 50 % crossing (rows `hdrsw1_wake_rail`, `hdrsw1_wake_rail_mismatch`) |
| `vrail_settled_pct` | the rail at 79 ns |
| `t_sleepout_fall_ns` | SLEEP to SLEEPOUT |
| `t_rail_95pct_ns`, `t_sleepout_after_95pct_ns` | SLEEP to the rail at 95 %, and from there to SLEEPOUT, printed only where the rail reaches 95 % |

### Header chain (`hdrsw1_chain`)

Two chains of hdrsw_1 share SLEEP and an ideal KAPWR, each on its own rail with `cblock` and
`rwake`. The first has two stages and the second eight, as the block has, so that its first
stage wakes against the bleeders of the seven others. Each stage's SLEEPOUT drives the next
stage's SLEEP, and each chain's last SLEEPOUT (its sleep_ack) carries 10 fF. SLEEP falls at
20 ns. The deck reads each chain's first SLEEPOUT and its sleep_ack, the rail at their 50 %
crossing and the time from SLEEP (`chain2_*` and `chain8_*`). A stage that stalls below its
threshold leaves a measure without a value, which voids the run and fails the rows
`hdrsw1_chain_ack_rail`, `hdrsw1_block_chain_ack_rail` and
`hdrsw1_block_chain_ack_rail_mismatch`.

### Header margin (`hdrsw1_margin`)

Eight hdrsw_1 share one rail with `cblock` and `rwake` and an ideal KAPWR, as the block's
chain does while its first stage wakes. SLEEP is held low on the first stage and high on the
seven others, and the first stage's SLEEPOUT carries 10 fF. An operating point gives the rail
at which the first stage settles (`first_settled_pct`). A source then drives the rail through
1 mohm, at 0 V for 100 ns, so that the detector is reset, then to 80 % of VDD and on to VDD
over 2 us. The rail where the first stage's SLEEPOUT falls through half supply is its
detector's rising threshold (`first_threshold_pct`). Both are read on one cell in one run, so
a mismatch sample moves them together, and `first_margin_pct` is the settled rail less the
threshold, in % of supply. Rows `hdrsw1_first_stage_margin` (each crossing of 1.6 and 1.8 V
with 25 and 100 C) and `hdrsw1_first_stage_margin_mismatch` (64 samples at ss, 1.6 V, 25 C,
mean less three sigma) ask for 1 % or more. At 0 or below, the stage never releases its
SLEEPOUT, and close to 0 the detector takes long to overcome its keeper, so the rows keep 1 %
of supply in hand. By hand at tt, 537 ohm times the 90 uA of the wake load at 94 % of VDD and
the 98 uA of the seven bleeders is 0.101 V, a settled rail of 94.4 %, against 94.2 % from the
bench.

### Tap (`tap`)

One operating point holds KAPWR at vdd and VPWR and VGND at 0 V, and prints the current from
each supply in amperes. A short from KAPWR to either rail would read milliamperes.

### Device sweep (`make devices`)

Three pfet_01v8_hvt devices (W 1 um, L 0.15 um, source and body at VDD) are solved in one
operating point. `xon` (gate and drain at 0) gives Ion, `xlin` (drain at VDD - 50 mV) the
on-resistance and `xoff` (gate at VDD, drain at 0) Ioff. The deck runs at tt as written, and
`make devices` runs it again at ss with its `.lib`, `.temp` and `.param vdd` lines rewritten.
