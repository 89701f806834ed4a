# cfgbank block and slice

`cfgbank` is a 32-bit configuration register bank in a switched power domain. Its bits are
retention flip-flops (`sky130_rk_sc_hd__rdfxtp_1`) whose balloon latches sit on the always-on
supply KAPWR, so the bank keeps its contents while the switched rail VPWR is off. A chain of
header switches (`hdrsw_1`) drives VPWR from KAPWR, and `aotap_1` taps bias the domain's
n-well from KAPWR. The clock reaches the flops through an always-on clock tree, and `save`,
`restore` and `sleep` through always-on buffers, all on KAPWR. The write logic is
synthesised to `sky130_fd_sc_hd` cells. Every rekeep cell is instantiated by name in the RTL
(`block/cfgbank.v`), and the netlist is frozen after the repair of the write logic's slew and
capacitance.

`rekeep_slice` is the same RTL at WIDTH 4 and LANE 4. It is a signoff cell whose layout is
the flow's GDS and whose schematic is the frozen netlist written as SPICE, never extracted
from the layout. The sleep benches run on its extracted netlist (`doc/sleep.md`).

![The routed block](block.png)

The picture shows `build/block/6_final.gds` with the n-well, li1 and met1 to met5. The two AO
columns of flops, switches and buffers are on the left of each half, under the met2 KAPWR
straps (red). The orange straps are met4 and the grey bands are met5.

## Ports

| port | direction | block | slice | domain | function |
|---|---|---|---|---|---|
| `clk` | input | 1 | 1 | always-on net | write clock, into the clock tree's root |
| `we` | input | 1 | 1 | switched | write enable, sampled on the rising edge of `clk` |
| `addr` | input | 2 | 1 | switched | lane select (the slice's one lane is written when `addr` is 0) |
| `wdata` | input | 8 | 4 | switched | data for the addressed lane |
| `cfg` | output | 32 | 4 | switched | every flop's Q, not isolated while asleep |
| `sleep` | input | 1 | 1 | always-on net | asserted high to switch VPWR off, through an aobuf_2 into the switch chain |
| `save` | input | 1 | 1 | always-on net | asserted high to copy each flop into its balloon latch |
| `restore` | input | 1 | 1 | always-on net | asserted high to drive each balloon latch back into its flop |
| `sleep_ack` | output | 1 | 1 | always-on net | the last switch's SLEEPOUT, which falls once VPWR is up |
| `KAPWR` | supply | | | always-on | block pin on met5 |
| `VGND` | ground | | | | block pin on met5 |

The signal pins are placed on met3 at the left and right edges. `sleep`, `save` and `restore`
come from an always-on power controller outside the block, clocked by `clk`. While `cfg` is
not isolated, you must read it only while the domain is awake.

## Supply domains

| net | block pin | supplies |
|---|---|---|
| KAPWR | met5 | clock tree and control buffers, switch drivers and rail detectors, balloon latches, the n-well of the whole domain (VPB, through `aotap_1`) |
| VPWR | none | the write logic and the flops' master-slave stages, from the switches' VIRTPWR pins |
| VGND | met5 | ground and substrate (VNB) |

The pin-to-net table is `block/supplies.txt`. The floorplan and the slice's SPICE both read
it. The kit's `tapvpwrvgnd_1` must never be placed in the domain, because it ties the n-well
to VPWR and so shorts KAPWR to the switched rail.

The AO nets are `clk`, `sleep`, `save`, `restore`, `sleep_ack`, the clock tree's nets
(`clk_root`, `clk_leaf[i]`), the buffered controls (`save_ao`, `restore_ao`) and the switch
chain (`chain[i]`). They may reach only AO cells and the CLK, SAVE and RESTORE pins of
retention flops.

## Clock tree and control buffers

One `aoclkbuf_4` root (`clk_root_buf`) drives four `aoclkbuf_2` leaves (`leaves[i].leaf`),
and each leaf drives the CLK pins of eight flops, bits 8i to 8i + 7. The RTL parameter
`FANOUT` (8) sets the flops per leaf, so the slice has one root and one leaf for its four
flops. Two `aobuf_4` drive `save` and `restore` into every flop (`save_buf`, `restore_buf`),
and an `aobuf_2` drives `sleep` into the first switch (`sleep_buf`). Every one of them is on
KAPWR, so the clock and the controls reach the flops while VPWR is off.

The fanout of eight per leaf is set by the clock edge, not by max slew. A leaf's load is
eight CLK pins of 1.48 fF at ss (1.54 fF at tt) and 4.3 to 5.7 fF of wire along its run of
nine rows, 16.1 to 17.5 fF in all. Into that an aoclkbuf_2 gives an edge of at most 0.114
ns at ss, close to the root's own edge at the leaves' A pins (0.108 ns into its 27.9 fF), so
both stages switch alike and the four leaf nets, nearly equal, hold the skew to 5 ps. Max
slew alone would allow far more, because aoclkbuf_2's `max_capacitance` at ss is 262 fF, the load at
which its edge reaches the Liberty's 1.5 ns, or about 170 CLK pins before wire. From the
Liberty's tables at a 0.1 ns input edge, 16 flops on a leaf (about 35 fF) would give 0.21 ns
at ss with a run of 17 rows, and all 32 on one leaf (about 70 fF, across both columns) 0.41
ns. Eight per leaf also fills the two AO columns with equal runs.

The control buffers are chosen from their loads. `save` and `restore` each reach 32 flop
pins (2.96 and 3.34 fF at ss) through wire that spans both columns, about 125 fF, so each
gets an aobuf_4. `sleep` reaches one SLEEP pin (2.0 fF) and 4.8 fF of wire. There an aobuf_2
is within 0.02 ns of an aobuf_4 at ss (0.168 against 0.150 ns rising, 0.192 against 0.188 ns
falling, from the Liberty at a 0.1 ns input edge), and it is the smaller cell.

| net | driver | sinks | pin / wire at ss | worst edge at a sink, tt / ss |
|---|---|---|---|---|
| `clk_root` | aoclkbuf_4 | 4 leaf A pins | 9.2 / 18.7 fF | 0.079 / 0.108 ns |
| `clk_leaf[0]` to `[3]` | aoclkbuf_2 | 8 CLK pins each | 11.8 / 4.3 to 5.7 fF | 0.082 / 0.114 ns |
| `save_ao` | aobuf_4 | 32 SAVE pins | 94.0 / 27.9 fF | 0.305 / 0.390 ns |
| `restore_ao` | aobuf_4 | 32 RESTORE pins | 106.3 / 19.3 fF | 0.316 / 0.401 ns |
| `chain[0]` | aobuf_2 | 1 SLEEP pin | 2.0 / 4.8 fF | 0.045 / 0.062 ns |

The loads and edges come from OpenROAD's `report_net` and the pins' slews on the routed
block's SPEF of the run on the tree of commit 360c6bd, with that commit's `lib/`. With the
aoclkbuf_2 at 262 fF and the aobuf_4 at 484 fF of `max_capacitance` at ss, every one of these
nets is far inside its driver's limits.

## Stand-ins

Until the remaining cells are drawn, the block uses stand-ins, each a row of
`signoff/pending` (`cfgbank:stand-in:*`):

| stand-in | replaced by | order of work |
|---|---|---|
| every bit is an rdfxtp_1, and there is no `rst_n` | rdfrtp_1 on the lower half | step 8 |
| hdrsw_1 alone, one per four bits | hdrsw_4 and the sizing study's width per bit | step 7 |
| no always-on decap | aodecap_4 | step 8 |

## Building the block

You need Yosys, OpenROAD 26Q2 and the sky130hd platform of OpenROAD-flow-scripts in
`$FLOW_HOME` (default `/opt/orfs/flow`), besides the kit in `$PDK_ROOT`. The flow reads the
platform's technology LEF, KLayout layer map, wire RC (`setRC.tcl`) and OpenRCX rules, and
rekeep's committed Liberty (`lib/`, or the folder that `RK_LIB` names).

    make block     # routed cfgbank in build/block, its GDS, check.txt and figures.txt
    make slice     # the same for rekeep_slice in build/slice, then slice-merge
    make timing    # build/block/timing_CORNER.txt at tt_025C_1v80 and ss_100C_1v60
    make picture   # doc/block.png from build/block/6_final.gds
    make wide      # the 64-bit probe in build/wide, routed, checked and timed

All but `make picture` and `make wide` are part of `make`. The rules are in
`block/flow.mk`, which the Makefile includes. Each design has its own run folder, and each
step appends its CPU time to `cpu.txt` there. OpenROAD runs on 2 threads, Yosys on one.

| step | script | output | what it does |
|---|---|---|---|
| synthesis | `block/synth.tcl` | `1_synth.v` | maps the write logic, with rekeep's cells and the kit's lpflow and probe cells `dont_use` |
| floorplan | `block/floorplan.tcl` | `2_floorplan.odb` | makes the rows, places the taps, switches, flops and AO buffers FIRM in their columns, connects the supplies, sets every AO instance and net `dont_touch` |
| placement | `block/place.tcl` | `3_place.odb`, `3_frozen.v` | places the kit logic and the pins, repairs the write logic's slew and capacitance, writes the frozen netlist, fills with `fill_8` to `fill_1`, runs `check_placement` |
| power grid | `block/pdn.tcl` | `4_pdn.odb` | builds the grid with pdngen |
| routing | `block/route.tcl` | `5_route.odb` | routes the signal nets on met1 to met4, failing on any violation left |
| final | `block/final.tcl` | `6_final.odb`, `.def`, `.v` | writes the final views, and the slice's abstract LEF |
| GDS merge | `rekeep/block/merge.py` | `6_final.gds` | streams the DEF with every cell's layout from the kit's GDS or rekeep's built GDS and draws the pins on their metal |
| check | `rekeep/block/check.py` | `check.txt` | the repair, the frozen netlist, kit taps and AO nets |
| figures | `rekeep/block/figures.py` | `figures.txt` | area, instances, wire and straps from the final DEF |

No stage of OpenROAD-flow-scripts is used whole, because its defaults change the netlist and
the supplies (architecture section 5). Its tap step places `tapvpwrvgnd_1`, its CTS stage adds
switched `clkbuf_8` cells under the AO tree, and `buffer_ports`, `remove_buffers`,
`repair_design` and `repair_timing` add switched buffers to the AO ports or swap rekeep's
buffers for the kit's. The flow therefore has no clock-tree synthesis, no port buffering, no
buffer removal and no kit tap (design review O1, O2, O3, L2). Its one resizer step is the
repair below, run with every AO instance and net `dont_touch`.

The shared procedures are in `block/setup.tcl`: `freeze_ao` (the `dont_touch` marks),
`read_corners` (the Liberty of both corners and the platform's wire RC) and `repair_nets`.
`tests/test_block_repair.py` runs the last two on a small netlist through
`tests/repair_openroad.tcl`.

### AO columns

Tap columns are 60 sites (27.6 um) apart, so no cell lies more than 14 um from an `aotap_1`.
Every row of every tap column holds a tap. The flops, switches and AO buffers are placed one
site to the right of their tap, N or FS as their row, so that their KAPWR pins (x = 0.10 to
0.36 um of each cell) stack under one met2 strap.

The floorplan places whole groups. Each leaf forms a group with the flops on its net, half
of them below it and half above, which keeps every leaf net within its own nine rows. The
switches take the middle of column 0, with the chain running upwards. The control cells
(`restore_buf`, `clk_root_buf`, `save_buf`, `sleep_buf`) and then each group go in turn to
the column with the fewest rows taken. The control cells sit mid column where no chain does,
and the groups go alternately below and above the middle. Each column's stack is centred in
its rows, and the floorplan fails when a column needs more rows than the design has.

| design | rows | column 0 | column 1 |
|---|---|---|---|
| block | 26 | leaf group (bits 8 to 15), 8 switches, leaf group (bits 24 to 31) | 2 rows free, leaf group (bits 0 to 7), control cells, leaf group (bits 16 to 23), 2 rows free |
| slice | 10 | control cells, switch, leaf group (bits 0 to 3) | |

The block needs 26 rows, 6 more than without the tree, because column 0 holds two groups of
nine rows around the eight switches.

### Repair of the write logic

After global placement, `repair_design` mends max slew, max capacitance and max fanout on the
nets it may touch, at both corners, against the placement's wire estimate (the platform's
`setRC.tcl`, signal wires on met1). Its margins of 20 % on slew and capacitance cover the gap
between that estimate and the routed SPEF. Every rekeep instance and every AO net is
`dont_touch` from the floorplan, so it sizes and buffers the write logic alone. The
floorplan's supply connections are applied again for the cells it adds. After detailed
placement the netlist is written as `3_frozen.v`, which the block check, the slice's SPICE
and the slice's Verilog view take as the frozen netlist.

Note that the resizer cannot put a buffer ahead of a `dont_touch` pin. A flop's D net that
breaks a limit would stop the repair with RSZ-3006, and the flow would fail there rather
than leave the violation. That has not happened in the block, the slice or the 64-bit probe.

| design | what the repair changed (`check.txt`) |
|---|---|
| block | one kit `clkbuf_2` (`max_cap1`) after the `we` decoder's nor3b_1, taking 5 of its 8 mux2_1 select pins |
| slice | nothing |
| 64-bit probe | four kit buf_2 and one buf_4 after the decoder's nor4 and nand4 gates, and four of those gates resized to their x2 cells |

### Power grid

| layer | nets | straps |
|---|---|---|
| met1 | VPWR, VGND | followpins, 0.48 um |
| met2 | KAPWR | one over each tap column, covering the tap's pin and the AO cells' (0.72 um) |
| met2 | VPWR | one over the switches' VIRTPWR pins, with via1 to every VPWR followpin |
| met4 | VGND, KAPWR | between the columns, 1.60 um |
| met5 | KAPWR, VGND | across the block, 1.60 um, with the block pins on them |

The KAPWR strap's width is taken from the met2 KAPWR pins of every rekeep master in the
design. The grid is built after placement, because OpenROAD's `check_placement` fails a cell
whose met2 pin lies under a met2 strap ("Blocked layers", DPL-0010), even when both are
KAPWR. OpenROAD 26Q2 cannot route a supply pin as a signal, so every supply pin is met by a
strap. pdngen's own switch insertion (`define_power_switch_cell`) crashed with signal 11 in
three probes, so the switches are placed in columns like every other AO cell.

### Fault patches on the slice

`make slice` ends with `make slice-merge`, which streams the routed slice again with the
cells' current GDS and writes its SPICE again from the frozen netlist, placing and routing
nothing. A fault patch that changes a cell therefore reaches the slice in seconds. With
`tests/faults/header_gate_inverted.patch` applied to a copy of the CI run's clone of commit
82511e2, `make cells slice-merge` took 3.3 s wall and 3.3 CPU-s, left the routed database as
it was, and gave the slice a new GDS holding the patched hdrsw_1 (run outside CI on
2026-12-20). An earlier copy of the working tree also passed the slice's LVS with the patch.
signoff's slice faults `header_gate_inverted`, `balloon_on_vpwr` and `aoclkbuf_on_vpwr` build the slice this way
(`signoff/rekeep.toml`).

## Results

Unless a table names another run, every figure below comes from `make all` in an empty
`build/`, then `make kapwr` and `make wide`, on the working tree that was committed as
e16811d (2026-12-20, outside CI, with that commit's `lib/`), whose hdrsw_1 is 39 sites wide.
The flow's figures are in `build/block/figures.txt` and `build/slice/figures.txt`. On the
tree of commit 360c6bd a second clean run of `make block slice` gave the same DEF and frozen
netlist, byte for byte.

### Floorplan and area

| figure | block | slice |
|---|---|---|
| RTL parameters | WIDTH 32, LANE 8, FANOUT 8 | WIDTH 4, LANE 4, FANOUT 8 |
| rows | 26 | 10 |
| die | 64.86 x 81.60 um, 5292.6 um2 | 37.26 x 38.08 um, 1418.9 um2 |
| core | 55.66 x 70.72 um, 3936.3 um2 | 28.06 x 27.20 um, 763.2 um2 |
| utilisation (every cell but fill, over the core) | 56.2 % (2210.9 um2) | 41.8 % (319.1 um2) |
| rdfxtp_1 | 32 | 4 |
| hdrsw_1, in one chain | 8 | 1 |
| aoclkbuf_4 / aoclkbuf_2 | 1 / 4 | 1 / 1 |
| aobuf_4 / aobuf_2 | 2 / 1 | 2 / 1 |
| aotap_1 | 78 | 20 |
| kit logic (sky130_fd_sc_hd) | 37 | 5 |
| kit fill (fill_1 to fill_8) | 233 | 60 |
| AO columns | 2, and a column of taps alone | 1, and a column of taps alone |
| met2 straps, KAPWR / VPWR | 3 / 1 | 2 / 1 |
| met4 straps, KAPWR / VGND | 2 / 2 | 1 / 1 |
| met5 straps, KAPWR / VGND | 7 / 6 | 3 / 2 |
| signal wire (met1 + met2 + met3 + met4) | 3175 um (853 + 1082 + 1199 + 41) | 367 um (162 + 108 + 97 + 0) |

The kit logic is the write port. The block has 32 mux2_1, a 2-to-4 lane decoder (nor3b_1,
nand3b_1, nand3_1) and the repair's clkbuf_2, and the slice has 4 mux2_1 and a nor2b_1.
Yosys reports 387.9 um2 of kit logic for the block, and the clkbuf_2 adds 5.0 um2. With
rekeep's cells at their LEF sizes that gives the 2210.9 um2 above (32 x 40.04 + 8 x 48.80 +
78 x 1.25 + 2 x 7.51 + 6.26 + 4 x 5.00 + 7.51 + 392.9). The six rows added for the tree are
why the utilisation fell from 68.8 % (commit 82511e2).

### CPU time

User plus system time of each step, from `build/*/cpu.txt` of this run:

| step | block | slice |
|---|---|---|
| synthesis | 1.9 s | 1.4 s |
| floorplan | 0.4 s | 0.3 s |
| placement, repair and fill | 1.8 s | 1.4 s |
| power grid | 0.2 s | 0.1 s |
| routing | 76.9 s | 11.5 s |
| final | 0.2 s | 0.2 s |
| GDS merge | 0.6 s | 0.5 s |
| all | 82.1 s | 15.5 s |

Through routing the two take 96.0 CPU-s, against the 10 CPU-minutes of architecture section
10. The block's router took 18.6 CPU-s on the tree of commit 360c6bd, with the 34-site
hdrsw_1. The 64-bit probe took 33.6 CPU-s through routing, 29.7 of them in the router.

### Block check

`rekeep/block/check.py` runs in `make block` and `make slice`, so `make` and CI fail when it
fails. It reads the synthesised netlist, the frozen netlist and the final DEF, and fails
when:

- the repair adds, drops or changes a rekeep instance, or changes the pins on any AO net (a
  kit buffer on an AO net moves some of its pins to a new net),
- an instance of the final DEF is added, dropped or of another master than in the frozen
  netlist (fill_1 to fill_8 alone are exempt),
- a pin moves to another net,
- a kit cell that the kit LEF makes CLASS CORE WELLTAP is placed,
- a kit master is missing from the LEF given,
- an AO net, followed from the AO ports through the AO buffers and switches, reaches anything
  but an AO cell or a retention flop's CLK, SAVE or RESTORE.

| figure (`check.txt`) | block | slice |
|---|---|---|
| instances synthesised | 162 | 35 |
| kit cells the repair added / resized / removed | 1 / 0 / 0 | 0 / 0 / 0 |
| instances in the frozen netlist | 163 | 35 |
| instances in the final DEF | 396 | 95 |
| of them fill | 233 | 60 |
| AO nets | 20 | 10 |
| AO pins | 128 | 24 |
| failures | 0 | 0 |

Its tests (`tests/test_block_check.py`) plant one extra buffer, a decap among the fill, a kit
tap, another master, a switched clock buffer (in the DEF alone and in both), a flop's D on
`save`, a kit master missing from the LEF, and missing, cut-off and garbled inputs. Each must
fail. On a case with the tree and the buffered controls (`tests/cases/block/tree.v`), a kit
buffer that a repair puts on `clk_root`, `clk_leaf`, `save_ao`, `restore_ao` or `chain[0]`
must fail both the repair and the AO check, and so must a repair that changes an aobuf_4 or
turns the root into a kit clkbuf_4. A kit buffer on the write logic's `sel` net and a resized
mux2_1 pass. `tests/test_block_repair.py` runs the flow's own `freeze_ao` and `repair_nets` in
OpenROAD on that case with every net limited to 5 fF. With the AO nets frozen the repair adds
11 kit buffers to the write logic and the check passes. Without `freeze_ao` it adds 21 and
puts kit buffers on `clk`, `save`, `restore` and `sleep`, and the check fails.

### Sign-off

From `signoff run signoff/rekeep.toml` on this run's build:

| item | result |
|---|---|
| `routed` LVS, `build/block/6_final.odb` and `.gds` | 1968 devices match |
| `routed` DRC | no violation in Magic's full rules or the kit's KLayout deck |
| `routed` `uses/` | passes for aobuf_2, aobuf_4, aoclkbuf_2, aoclkbuf_4, aotap_1, hdrsw_1 and rdfxtp_1 as now drawn |
| `rekeep_slice` drc | no violation |
| `rekeep_slice` lvs | 282 devices and 17 ports match, ports in the configuration's order |
| `rekeep_slice` pex | 260.8 fF of wiring |
| `rekeep_slice` lef | 17 pins, 37.26 x 38.08 um, no metal outside a PIN or OBS |
| `rekeep_slice` original | passes |

The three cells not drawn yet stand in `signoff/pending` (`rekeep:routed:CELL`), each naming
its stand-in.

OpenROAD's `write_verilog` lists the ports in another order than Yosys. The slice's SPICE
therefore takes its `.subckt` port order from the synthesised netlist (`--port-order`), which
the `lvs` item checks against the configuration's `ports`.

A signal pin that reaches met1 is given in LEF on met1 alone, with its li1 under OBS, as the
kit gives dfrtp_1's RESET_B (`rekeep/layout/lefpins.py`). While rdfxtp_1's SAVE was given on
li1, the router dropped an mcon next to the cell's own mcon, which LEF does not show, and the
routed block failed mcon.2 at that place.

### Timing

`make timing` extracts the routed block with OpenRCX (`block/extract.tcl`, the platform's
`rcx_patterns.rules`) into `build/block/6_final.spef`, then times it with OpenSTA inside
OpenROAD 26Q2 (`block/sta.tcl`) at each corner. The SPEF holds the block's 100 signal nets,
with coupling under 0.1 fF grounded. The platform has one rules file and one process corner,
so both timing corners read the same SPEF.

At each corner the kit's `sky130_fd_sc_hd__CORNER.lib` and rekeep's committed
`lib/sky130_rk_sc_hd__CORNER.lib` are read (set `RK_LIB` to read another folder). The
corners are tt_025C_1v80 (tt, 1.80 V, 25 C) and ss_100C_1v60 (ss, 1.60 V, 100 C). The 233
fill cells have neither Liberty nor a signal pin and are left out. Every other instance is
timed.

The constraints are in `block/cfgbank.sdc`:

| constraint | value |
|---|---|
| clock period | 10 ns (100 MHz), propagated through the AO tree |
| clock uncertainty | 0.25 ns setup, 0.05 ns hold |
| input and output delay | 3 ns (30 % of the period) on every port but `clk`, including `save`, `restore` and `sleep` |
| input drive | kit buf_2, and kit clkbuf_2 on `clk` |
| output load | 5 fF |
| false path | `sleep` to `sleep_ack` |

The period is chosen for the register bus that writes the bank, as architecture section 5
states none. The write port is one decoder level and a mux2_1 ahead of each flop, so the bus,
not the block, sets the period. `clk` and each power control now load one AO buffer, so an
ordinary kit driver stands for the controller outside. `sleep_ack` falls only once the
switched rail is up, a handshake that the controller waits for over many cycles, so its path
from `sleep` is false and its delay is reported on its own.

`block/sta.tcl` fails when an instance with signal pins has no Liberty cell or pin, when a
driver has no parasitics from the SPEF (the kit's Liberty would otherwise fall back on its
wire-load model without a word), or when `check_setup` finds an unconstrained endpoint, a
port without a delay, an unclocked flop or a loop. It writes `build/block/timing_CORNER.txt`
with the figures as `name = value` lines, then the worst setup and hold paths, every
violated check and the clock tree's nets.

The insertion delay runs from the clock edge at the `clk` pin to each flop's CLK, on the
rising edge, and includes the SDC's clkbuf_2 driving the pin's net. The skew is the spread of
that delay over all 32 flops. OpenSTA's `report_clock_skew` gives 0 here, because each flop's
only register-to-register path is its own hold loop.

The table is from this run.

| figure (`timing_CORNER.txt`) | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| worst setup slack (`setup_wns_ns`) | 2.814 ns | 2.219 ns |
| worst hold slack (`hold_wns_ns`) | 0.734 ns | 1.334 ns |
| endpoints timed, setup / hold | 64 / 64 | 64 / 64 |
| insertion delay, min / max | 0.375 / 0.379 ns | 0.592 / 0.597 ns |
| clock skew | 0.004 ns | 0.005 ns |
| worst edge at a flop's CLK | 0.108 ns | 0.145 ns |
| minimum pulse width slack on CLK | 4.607 ns | 4.335 ns |
| max slew / max capacitance violations | 0 / 0 | 0 / 0 |
| worst max slew, the nor3b_1's output | 0.615 of 1.497 ns | 1.013 of 1.469 ns |
| worst max capacitance, the same pin | 19 of 49 fF | 19 of 27 fF |
| `sleep` to `sleep_ack`, rise / fall | 1.709 / 20.191 ns | 2.658 / 37.354 ns |

The worst setup path at both corners runs from the `restore` port through `restore_buf` and
a flop's RESTORE to Q to its `cfg` output, with 3 ns of input delay and 3 ns of output delay.
The aobuf_4 takes 0.369 ns of it at tt and rekeep's combinational RESTORE to Q arc 0.536 ns.
The worst hold path is a flop's Q through its mux2_1 back to its own D.

Before the tree and the repair (commit 238d04d, ss), the `we` decoder's nor3b_1 drove all 8
mux2_1 select pins, saw 33 fF against its 27 fF limit and gave a 1.687 ns edge against 1.469
ns, which made 9 slew and 1 capacitance violations (design review T4). The repair's clkbuf_2
now takes 5 of those pins. `sleep_ack` falls through `sleep_buf` and the 8 hdrsw_1 of the
chain. Each SLEEP to SLEEPOUT fall is the switch's own rail detector.

Extraction took 0.2 CPU-s, and STA 1.1 CPU-s at tt and 0.9 CPU-s at ss
(`build/block/cpu.txt`).

### Always-on clock energy

The clock tree draws its energy from KAPWR on every cycle, asleep or awake. Two methods give
it, and they are compared on the slice, where both can run.

The bench `clock_energy` (`python3 -m rekeep.study.clock_energy slice`, run by signoff on the
extracted slice) holds SLEEP high and feeds the switched rail from a source of its own, so
that the flops stay awake while KAPWR feeds only the always-on cells. The write port is idle,
so no flop changes state. An ideal clock with 100 ps edges drives the `clk` pin for six
10 ns cycles, and the KAPWR charge over the last four, less the static current taken before
the first edge, gives the energy per cycle. The energy of the `clk` pin's own driver is not
counted. The second method sums, for each buffer of the tree, its Liberty internal energy of
one rising and one falling edge at its input slew and load, and C V^2 of the net it drives,
with the net's extracted wire capacitance and the Liberty capacitance of the pins on it. Row
`clock_energy_methods_agree` bounds the ratio of the two between 0.7 and 1.4.

`make clock-energy` applies the second method to the routed block's own tree, from the
frozen netlist `build/block/3_frozen.v`, the SPEF of `make timing` and the committed Liberty,
with a 0.06 ns edge at the `clk` pin.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| slice, transient (`tree_energy_fj`) | 123.6 fJ | 97.9 fJ |
| slice, Liberty and extracted wire (`tree_energy_liberty_fj`) | 131.3 fJ | 103.6 fJ |
| ratio of the two (row `clock_energy_methods_agree`) | 0.941 | 0.944 |
| block, Liberty and SPEF (`block_tree_energy_liberty_fj`) | 463.4 fJ | 362.5 fJ |
| block, the same times the slice's ratio | 436 fJ | 342 fJ |
| block at 100 MHz, from the line above | 44 uW | 34 uW |
| slice, switched energy of the four flops' clocking, from the rail's source | 173.6 fJ | 137.8 fJ |

The slice figures are from the bench `clock_energy` in `signoff run signoff/rekeep.toml` and
the block's from `make clock-energy` in `make all`, both on this run's tree. Of the block's
463.4 fJ at tt, the root takes 123.6 fJ (40.8 fJ internal, 82.8 fJ for 25.6 fF) and each
leaf 83 to 86 fJ.
Scaling the slice's transient by the bits alone (32 / 4, 993 fJ at tt) would count a root and a leaf for every four bits, where the block
has one root and a leaf for every eight, so the block's figure is taken from its own tree.
The bench's ngspice run takes about 18 CPU-s a corner.

### 64-bit probe

`make wide` builds `cfgbank` at WIDTH 64, LANE 8, with 16 switches in 4 AO columns of 27
rows, through routing, the block check and both timing corners (outside `make all`). The
same RTL gives it one root, eight leaves and the same three control buffers. Before the AO
buffers and the repair, a 64-bit variant broke 166 slew and 6 capacitance limits (design
review T4).

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| max slew / max capacitance violations | 0 / 0 | 0 / 0 |
| worst max slew | a flop's RESTORE, 0.818 of 1.500 ns | the same pin, 1.107 of 1.500 ns |
| worst setup / hold slack | 2.420 / 0.733 ns | 1.627 / 1.334 ns |
| insertion delay, min / max; skew | 0.469 / 0.473 ns; 0.004 ns | 0.745 / 0.751 ns; 0.006 ns |

Its block check passes with 32 AO nets. The repair added 5 kit buffers and resized 4 kit
cells (`build/wide/check.txt`).

### KAPWR supply impedance

The sleep bench feeds the slice's KAPWR through a resistance and an inductance in series,
never from an ideal source. `rekeep/block/kapwr.py` writes both into `block/kapwr.txt`, and
the bench reads that file with `read_fixture`, which fails on a missing or repeated name and
on a value that is not a finite number of at least 0. After the grid changes, run
`make kapwr` (outside `make`) to write the file again from `build/block/6_final.def`.
`tests/test_kapwr.py` fails while the committed file differs from what the generator writes.

The grid resistance is that of a single path along the straps. The supply enters at the ends
of the five met5 KAPWR straps on the die edge, where pdngen places the pin squares. A path
runs along met5, down a stack of via4, via3 and via2 to a met2 strap, and along that strap to
a cell's met2 KAPWR pin. It may also cross between met5 straps on a met4 strap. For every
KAPWR pin of a flop, switch or tap, the generator finds the path of least resistance, and the
largest of these is the block's figure. Because parallel straps are not combined, the figure
lies above the grid's own resistance to that pin. The cuts of a via array do count in
parallel. A bench that puts the whole current through this one resistance overstates the
drop further, because no point of the grid drops more than the largest single-path resistance
times the total current. pdngen also
marks the met2 and met4 strap ends at the top and bottom edges as pins. They are not used as
sources, because the block is connected from above on met5. The met3 and met4 landing pads of
each stack are left out, and every strap is taken at its drawn width.

The sheet and via resistances are the kit's high-resistance corner (`res_high__cap_low`, the
corner of the `hl` section of `sky130.lib.spice`), raised from the models' tnom of 30 C to
100 C with the kit's own temperature coefficients. This bounds both corners of the bench,
because tt_025C_1v80 and ss_100C_1v60 both read the typical file (`res_typical__cap_typical`)
at 25 C and 100 C. The files are under `$PDK_ROOT/sky130A/libs.tech/ngspice/`, and a test
compares each value with its line there.

| layer | `r+c/res_high__cap_low.spice` | at 30 C | tc1, tc2 (`sky130_fd_pr__model__r+c.model.spice`) | at 100 C |
|---|---|---|---|---|
| met2 | `rm2`, line 25 | 0.145 ohm/sq | 3.161e-3, -7.272e-7 (lines 34, 35) | 0.1766 ohm/sq |
| met4 | `rm4`, line 27 | 0.056 ohm/sq | 3.424e-3, -7.739e-7 (lines 38, 39) | 0.0692 ohm/sq |
| met5 | `rm5`, line 28 | 0.0358 ohm/sq | 3.500e-3, -7.500e-7 (lines 40, 41) | 0.0444 ohm/sq |
| via2 | `rcvia2`, line 33 | 8 ohm per cut | 2.366e-3, -1.025e-5 (lines 54, 55) | 8.923 ohm per cut |
| via3 | `rcvia3`, line 34 | 8 ohm per cut | 2.366e-3, -1.025e-5 (lines 56, 57) | 8.923 ohm per cut |
| via4 | `rcvia4`, line 35 | 0.891 ohm per cut | 1.77e-3, -1.60e-7 (lines 58, 59) | 1.001 ohm per cut |

The worst pin is that of `bits[22].flop`, near the top of the second AO column (x = 32.66
um), whose pin centre (y = 66.64 um) it shares with `tap[48].cell`. Its path starts at the
right end of the met5 KAPWR strap at y = 62.00 um. The parts below are the file's
`grid_r_LAYER_ohm` lines, and they can be checked by hand from the geometry. The met4 straps
carry none of it.

| part | geometry | resistance at `res_high__cap_low`, 100 C |
|---|---|---|
| met5 | 32.20 um of a 1.60 um strap, 20.1 squares | 0.894 ohm |
| via4 | 1 cut | 1.001 ohm |
| via3 | 4 cuts | 2.231 ohm |
| via2 | 4 cuts | 2.231 ohm |
| met2 | 4.64 um of a 0.72 um strap, 6.4 squares | 1.138 ohm |
| total | | 7.49 ohm |

The via stack is 5.46 ohm of the 7.49 ohm. With the typical file at 25 C, the same model gives
3.42 ohm (`grid_r_block_typical_ohm`, for comparison only).

The package inductance uses the rule of thumb of 1 nH per mm of bond wire, as given on the
RF Toolbox page "Bond Wire & Via Inductance Calculator". Grover's formula on the same page,
0.2 l (ln(2l/d) - 0.75) nH with l and d in mm, gives 1.73 nH for 2 mm of 25 um wire, below the
rule's 2 nH. One KAPWR pad is assumed, with 2 mm of bond wire and 3 mm of lead,
which gives 5 nH. The lead is counted at the wire's rate, although a lead frame finger is
wider and has less inductance per mm. These lengths are assumptions, because the project
names no package. More KAPWR pads would divide the figure by their number.

The slice holds 4 of the block's 32 bits and draws 4/32 of its current, so its resistance and
inductance are the block's times 32/4 (architecture section 4.4). The decap per bit is 0,
because the block has no KAPWR decap until `aodecap_4` is drawn (order of work step 8).

| figure | name in `block/kapwr.txt` | block | slice |
|---|---|---|---|
| KAPWR grid resistance, `res_high__cap_low` at 100 C | `grid_r_block_ohm`, `kapwr_r_slice_ohm` | 7.49 ohm | 60.0 ohm |
| package inductance | `package_l_block_nh`, `kapwr_l_slice_nh` | 5 nH | 40 nH |
| scale | `slice_scale` | | 8 |
| KAPWR decap per bit | `kapwr_decap_per_bit_ff` | 0 fF | 0 fF |

These figures come from `make kapwr` on this run's block. The block's extra
rows moved the worst pin nearer a met5 strap, so the figure fell from the 8.16 ohm of the
block without its AO tree (commit cf9bf71).

### Second methods

| figure | flow | second method | agreement |
|---|---|---|---|
| utilisation | 56.2 % from the DEF and the LEF sizes | OpenROAD `report_design_area` ("2211 um^2 56% utilization") | agrees to the rounding |
| signal wire | 3175.1 um from the DEF's routed segments (`rekeep/block/figures.py`) | OpenROAD `report_wire_length -detailed_route`, 852.3 + 1082.2 + 1191.7 + 41.5 = 3167.7 um | met3 differs by 7 um, the segments that end on a block pin |
| worst setup slack | 2.814 ns (tt), 2.219 ns (ss) | OpenSTA 3.1.0 alone (`sta`) on `6_final.v` with the same SPEF, SDC and Liberty | same |
| worst hold slack | 0.734 ns (tt), 1.334 ns (ss) | the same OpenSTA run | same |
| insertion delay and skew | 0.375 to 0.379 ns (tt), 0.592 to 0.597 ns (ss) | `report_clock_latency` in the same OpenSTA run | same |

The area and wire figures were both read on this run's `build/block/6_final.odb`. The
OpenSTA run black-boxes the fill cells.

## Limitations

- Antennas and density are not checked, because signoff's routed check leaves them out.
- IR drop on KAPWR and VPWR is not computed. The VPWR strap is 0.26 um wide, the width of
  the VIRTPWR pin. The sizing study (step 7) sets the switches, and the strap may need to
  widen then.
- The tree is balanced by equal leaf groups alone. The root sits in column 1, so its wire to
  the two leaves in column 0 crosses the 27.6 um between the columns, and the 5 ps of skew
  includes that.
