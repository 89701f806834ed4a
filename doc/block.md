# The block cfgbank and its slice

The register bank of architecture section 5, hardened by the project's own flow
(`block/`, `make block`), and its 4-bit slice of section 6 (`make slice`). Every figure
below comes from one run: `.ci/run` on a clean clone of commit 82511e2 with an empty HOME,
2026-12-20, 8 cores (the flow's own figures are in `build/block/figures.txt` and
`build/slice/figures.txt`, written by `rekeep/block/figures.py` from the final DEF; the
signoff items from that run's `build/signoff/rekeep/report.json`). Two clean runs of
`make block slice` gave the same DEF, byte for byte.

![The routed block](block.png)

`doc/block.png` is drawn by `make picture` (`rekeep/block/picture.py`, KLayout) from
`build/block/6_final.gds`: n-well, li1 and met1 to met5. The two AO columns of flops and
switches are on the left of each half, under the met2 KAPWR straps (red); the orange
straps are met4, the grey bands met5.

## What is in it

| | block | slice |
|---|---|---|
| RTL parameters | WIDTH 32, LANE 8 | WIDTH 4, LANE 4 |
| die | 64.86 x 65.28 um, 4234.1 um2 | 37.26 x 24.48 um, 912.1 um2 |
| core | 55.66 x 54.40 um, 3027.9 um2 | 28.06 x 13.60 um, 381.6 um2 |
| utilisation (cells but fill, over the core) | 68.8 % (2084.5 um2) | 69.8 % (266.5 um2) |
| rdfxtp_1 | 32 | 4 |
| hdrsw_1 (one chain) | 8 | 1 |
| aotap_1 | 60 | 10 |
| kit logic (sky130_fd_sc_hd) | 36 | 5 |
| kit fill (fill_1 to fill_8) | 148 | 17 |
| AO columns | 2, and a column of taps alone | 1, and a column of taps alone |
| met2 straps: KAPWR / VPWR | 3 / 1 | 2 / 1 |
| met4 straps: KAPWR / VGND | 2 / 2 | 1 / 1 |
| met5 straps: KAPWR / VGND | 5 / 5 | 2 / 1 |
| signal wire (met1 + met2 + met3) | 2774 um (563 + 942 + 1269) | 318 um (108 + 74 + 136) |

The kit logic is the write port: 32 mux2_1 and a 2-to-4 lane decoder (nor3b_1,
nand3b_1, nand3_1) in the block; 4 mux2_1 and a nor2b_1 in the slice. Yosys put the
block's cells at 387.9 um2 of kit logic; with rekeep's cells at their LEF sizes that is
the 2084.5 um2 above (32 x 40.04 + 8 x 42.54 + 60 x 1.25 + 387.9).

Stand-ins until the cells that take their place are drawn, each a row of
`signoff/pending` (`cfgbank:stand-in:*`): every bit is an rdfxtp_1 and there is no
`rst_n` (rdfrtp_1, step 8); clk, save, restore and sleep reach the flops and the first
switch from the block's pins with no buffer (aoclkbuf and aobuf, step 6); the switches
are hdrsw_1 alone, one per four bits (hdrsw_4 and the sizing study, step 7); no
aodecap_4 (step 8).

## The flow

`block/flow.mk`, included by the Makefile; one run folder a design (`build/block/`,
`build/slice/`); OpenROAD with the 2 threads that the Makefile states; Yosys on one.

1. **Synthesis** (`block/synth.tcl`): the RTL `block/cfgbank.v`; rekeep's cells are
   black boxes from their Verilog views and `dont_use`, with the kit's lpflow and probe
   cells. The netlist `1_synth.v` is frozen from here.
2. **Floorplan and AO columns** (`block/floorplan.tcl`): tap columns every 60 sites
   (27.6 um), so no cell lies more than 14 um from an aotap_1; a tap in every row of
   every column; the flops and switches FIRM one site to the right of their tap, N or FS
   as their row, so their KAPWR pins (x = 0.10 to 0.36 um of each cell) stack under one
   strap. The switches take the middle rows of column 0, the chain running upwards.
   Supplies by `block/supplies.txt` (VPB to KAPWR, VIRTPWR to VPWR); every AO instance
   and AO net is `dont_touch`.
3. **Placement and fill** (`block/place.tcl`): global and detailed placement of the kit
   logic, the pins on met3 at the left and right edges, fill with `fill_8` to `fill_1`
   only, `check_placement`.
4. **Power grid** (`block/pdn.tcl`, pdngen): met1 followpins VPWR and VGND; a met2
   KAPWR strap 0.72 um wide over each tap column (it covers the tap's pin and the AO
   cell's); a met2 VPWR strap over the switches' VIRTPWR pins, with via1 to every VPWR
   followpin; met4 straps of VGND and KAPWR between the columns; met5 straps of KAPWR and
   VGND across, with the block's pins on them. The grid comes after placement:
   OpenROAD's `check_placement` fails a cell whose met2 pin lies under a met2 strap
   ("Blocked layers", DPL-0010), even when both are KAPWR, as the columns mean them to be.
5. **Routing** (`block/route.tcl`): global and detailed routing of the signal nets on
   met1 to met4; the step fails if the detailed router leaves a violation (it left none).
6. **Final** (`block/final.tcl`): `6_final.odb` (signoff's `[routed]`), DEF, netlist, and
   for the slice its abstract LEF (`rekeep/block/abstract.py` drops the PIN that
   `write_abstract_lef` gives VPWR, an inside net). The GDS merge
   (`rekeep/block/merge.py`, KLayout with the sky130hd platform's layer map) streams the
   DEF with every cell's layout from the kit's GDS or rekeep's built GDS and draws the
   pins on their metal.

No clock-tree synthesis, no resizer, no port buffering and no kit tap: no step calls
them (design review O1, O2, O3, L2).

`make slice` ends with `slice-merge`: the routed slice streamed again with the cells'
current GDS and its SPICE written again from the frozen netlist
(`rekeep/block/spice.py`), placing and routing nothing. With the fault patch
`tests/faults/header_gate_inverted.patch` applied to a copy of the CI run's clone,
`make cells slice-merge` took 3.3 s wall and 3.3 CPU-s, left the routed database as it
was, and gave the slice a new GDS holding the patched hdrsw_1 (by hand, 2026-12-20; an
earlier copy of the working tree also passed the slice's LVS with the patch). signoff
builds the slice faults only once their bench exists (step 5).

CPU time of each step (user + system, the CI run above):

| step | block | slice |
|---|---|---|
| synthesis | 1.3 s | 1.8 s |
| floorplan | 0.5 s | 0.6 s |
| placement and fill | 0.5 s | 0.3 s |
| power grid | 0.4 s | 0.3 s |
| routing | 27.8 s | 16.5 s |
| final | 0.2 s | 0.3 s |
| GDS merge | 0.6 s | 0.7 s |
| all | 31.4 s | 20.5 s |

Together 52 CPU-s, against the 10 CPU-minutes of architecture section 10.

## The project's own check

`rekeep/block/check.py` runs in `make block` and `make slice` (`build/*/check.txt`), so
`make` and CI fail when it fails. On the final DEF against the frozen netlist it fails
when an instance is added, dropped or of another master (fill_1 to fill_8 alone
exempt), when a pin moves to another net, when a kit cell that the kit LEF makes CLASS
CORE WELLTAP is placed, when a kit master is missing from the LEF given, and when an AO
net (clk, sleep, save, restore, sleep_ack and the switch chain, followed through AO
cells) reaches anything but an AO cell or a retention flop's CLK, SAVE or RESTORE. In
the CI run: block 136 instances synthesised and 284 final (148 of them fill), 12 AO nets
with 112 AO pins, no failure; slice 20 and 37 (17 fill), 5 AO nets, 14 AO pins. Its
tests (`tests/test_block_check.py`) plant one extra buffer, a decap among the fill, a
kit tap, another master, a switched clock buffer (in the DEF alone and in both), a
flop's D on `save`, a kit master missing from the LEF, and missing, cut-off and garbled
inputs; each must fail.

## Sign-off

From the same run, `signoff run signoff/rekeep.toml`:

- `routed` on `build/block/6_final.odb` and `.gds`: LVS 1894 devices match; Magic's full
  rules and the kit's KLayout deck find no violation; `uses/` passes for aotap_1,
  hdrsw_1 and rdfxtp_1 as now drawn. The seven cells not drawn yet stand in
  `signoff/pending` (`rekeep:routed:CELL`), each naming its stand-in.
- `rekeep_slice`: drc no violation; lvs 239 devices and 17 ports match; pex 196.8 fF of
  wiring; lef 17 pins, 37.26 by 24.48 um, no metal outside a PIN or OBS; original
  passes. Its logic and arcs wait for Liberty (step 4).

Before the LEF change of this issue, the routed block failed mcon.2 at one place: the
router had dropped an mcon on rdfxtp_1's SAVE li1 next to the cell's own mcon, which
LEF does not show. A signal pin that reaches met1 is now given on met1 alone, its li1
under OBS, as the kit's LEF gives dfrtp_1's RESET_B (`rekeep/layout/lefpins.py`).

## Timing

`make timing` (in `make all`) times the routed block at both corners; OpenRCX and OpenSTA
run inside OpenROAD 26Q2 on the 2 threads that the Makefile states.

- Parasitics (`block/extract.tcl`): `extract_parasitics` on `6_final.odb` with the sky130hd
  platform's `rcx_patterns.rules`, written to `build/block/6_final.spef`: the block's 91
  signal nets, coupling under 0.1 fF grounded. The platform has one rules file, one
  process corner, so both timing corners read the same SPEF.
- Liberty: the kit's `sky130_fd_sc_hd__CORNER.lib` and rekeep's
  `lib/sky130_rk_sc_hd__CORNER.lib`, at tt_025C_1v80 (tt, 1.80 V, 25 C) and ss_100C_1v60
  (ss, 1.60 V, 100 C). The 148 fill cells have neither Liberty nor a signal pin and are
  left out; every other instance is timed.
- Constraints (`block/cfgbank.sdc`): clk at 10 ns (100 MHz), a period chosen for the
  register bus that writes the bank, as architecture section 5 states none; propagated
  from the pin straight to the 32 flops, as there is no clock tree before step 6;
  uncertainty 0.25 ns setup, 0.05 ns hold. Every other port has an input or output
  delay of 30 % of the period (3 ns), save, restore and sleep included, as the always-on
  controller outside drives them on clk. Inputs are driven by a kit buf_2, clk by a kit clkbuf_4; every
  output drives 5 fF. sleep to sleep_ack is a false path (a handshake that the
  controller waits for over many cycles); its delay is reported on its own.
- `block/sta.tcl` fails when an instance with signal pins has no Liberty cell or pin,
  when a driver has no parasitics from the SPEF (the kit's Liberty would otherwise fall
  back on its wire-load model without a word), or when `check_setup` finds an
  unconstrained endpoint, a port without a delay, an unclocked flop or a loop. It
  writes `build/block/timing_CORNER.txt`: the figures, then the worst setup and hold
  paths and every violated check.

Figures from `make timing` on commit 238d04d (2026-12-20, the `lib/` of issue 8;
`build/block/timing_CORNER.txt`); the CI run of c7d4758 printed the same slacks:

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| worst setup slack | 2.758 ns | 2.044 ns |
| worst hold slack | 0.748 ns | 1.356 ns |
| endpoints timed, setup / hold | 64 / 64 | 64 / 64 |
| minimum pulse width slack on CLK | 4.559 ns | 4.317 ns |
| clock arrival at the flops, first to last | 0.164 to 0.167 ns | 0.261 to 0.264 ns |
| max slew / max capacitance violations | 0 / 0 | 9 / 1 |
| sleep to sleep_ack, rise / fall | 1.495 / 18.203 ns | 2.331 / 34.945 ns |

- The worst setup path at both corners runs from the `restore` port through a flop's
  RESTORE to Q (rekeep's combinational RESTORE to Q arc, 0.565 ns at tt) to its `cfg`
  output: 3 ns of input delay, 3 ns of output delay.
- The worst hold path is a flop's Q through its mux2_1 back to its own D.
- At ss, the kit's nor3b_1 `_04_`, driven from `we`, drives the 8 mux2_1 select pins: 33 fF
  against its 27 fF limit, a 1.687 ns slew against 1.469 ns; the 9 slew violations are
  its output and those 8 pins. The flow has no resizer (design review), so nothing
  mends it; rekeep's cells are on no violating net.
- sleep to sleep_ack falls through the 8 hdrsw_1 of the chain, each SLEEP to SLEEPOUT
  fall (2.3 ns at tt, at the Liberty's load) being the header's own detector; the
  domain's rail is the sleep bench's (step 5).

CPU time: extraction 0.3 s, STA 1.4 s at tt and 1.3 s at ss (`build/block/cpu.txt`, same run).

## Second methods

- Utilisation: 68.8 % from the DEF and the LEF sizes; OpenROAD's `report_design_area`
  on the same database: "2084 um^2 69% utilization".
- Wire length: 2774.1 um from the DEF's routed segments (`rekeep/block/figures.py`);
  OpenROAD's `report_wire_length -detailed_route` on the same database: 560.6 + 941.9 +
  1262.2 = 2764.7 um (met3 differs by 7 um, the segments that end on a block pin).
  Both read on the CI run's `build/block/6_final.odb`.
- Timing: OpenSTA alone (`sta`, 3.1.0) on `6_final.v` with the same SPEF, SDC and
  Liberty (it black-boxes the fill cells): worst setup slack 2.758 ns at tt and 2.044 ns
  at ss, worst hold slack 0.748 ns and 1.356 ns, as above (same commit).

## Not done here

- The sleep bench on the extracted slice (step 5): the slice's `signoff extract`
  netlist exists (pex) but no bench reads it yet.
- Antennas and density are not checked (signoff's routed check leaves them out).
- IR drop on KAPWR and VPWR: not computed. The VPWR strap is 0.26 um wide, the pin's
  width; a sizing study (step 7) sets the switches, and the strap may need to widen then.
