# rekeep

`sky130_rk_sc_hd` is a library of power-gating standard cells for SKY130. It holds retention
flip-flops with a balloon latch on the always-on supply, header switches, always-on buffers
and clock buffers, an always-on well tap and an always-on decap. The cells sit in
`sky130_fd_sc_hd` rows (site `unithd`, 2.72 um high) and abut the kit's own cells. The
always-on supply KAPWR and the header's switched output VIRTPWR are met2 pins and never use
the shared rails. The project's runs show the cells and the block's wake over 25 to 100 C
and 1.6 to 1.8 V, with typical and slow transistors. At -40 C the block's header chain still
wakes, but with less margin than its rows ask, and nothing else is run there (`doc/cells.md`,
Waking the block's domain).

A 32-bit register bank in a switched domain, `cfgbank`, is the block that proves the cells.
Its state and clock must survive sleep. The project routes it, and its 4-bit slice, with its
own OpenROAD steps (`doc/block.md`).

| document | what it covers |
|---|---|
| `doc/cells.md` | the datasheet of each drawn cell |
| `doc/charz.md` | how the Liberty is characterised, and its figures |
| `doc/block.md` | the block and its slice, how they are built, area, timing and the always-on clock energy |
| `doc/aoclkbuf.md` | the AO buffers' design, the clock buffers beside the kit's lpflow_clkbufkapwr, and the hvt study |
| `doc/sweeps.md` | the reference deck's sweeps of pfet_01v8 and pfet_01v8_hvt, Ion, Ron x W and Ioff per um |
| `doc/sizing.md` | the block's peak switched current, the switched grid's drop and the header sizing |
| `doc/sleep.md` | the sleep benches on the slice and on the flip-flop |
| `doc/design_review.rst` | the findings of the plan's reviews and what covers each |

## Building

You build everything from source with `make` and run the project's tests with `make test`.

| command | what it does |
|---|---|
| `make` | every cell (.mag, GDS, LEF), its extraction and Liberty, the Verilog models, the block and the slice, the block's timing and clock energy and the results table |
| `make test` | the tests (pytest, in a venv that it makes in `build/` from `pyproject.toml`) |
| `make lib` | characterises the drawn cells on signoff's extracted netlists at tt and ss |
| `make block`, `make slice` | the routed block and its slice |
| `make timing` | OpenSTA on the routed block at both corners |
| `make clock-energy` | the always-on clock tree's energy per cycle of the routed block from Liberty and SPEF, at both corners |
| `make wide` | the block at 64 bits through routing and timing, a probe of the flow's limits (outside CI) |
| `make aoclkbuf-picture` | the clock-buffer comparison and the hvt study at both corners, `doc/aoclkbuf.png` (outside CI; installs matplotlib in the venv) |
| `make views` | copies rebuilt LEF, Liberty and Verilog over the committed views after a change |
| `make devices` | the pfet_01v8_hvt device bench at tt and ss |
| `make sweeps` | transfer and output sweeps of pfet_01v8 and pfet_01v8_hvt with both kit libraries at tt and ss, their Ion, Ron x W and Ioff, and `doc/sweeps_*.png` (outside CI; installs matplotlib in the venv) |
| `make peak-current` | the whole block's transistor netlist at tt and ss with every bit toggling on one edge, its peak switched current over 100 ps (outside CI, about 4 CPU-minutes a corner) |
| `make grid-drop` | the switched grid's static drop at the peak current, by the project's nodal solve and by OpenROAD's `analyze_power_grid` (outside CI, after `make peak-current`) |
| `make sizing` | the header width and counts from the peak current, Ron x W and the droop budget, `doc/sizing.md` (outside CI, after `make peak-current` and `make devices`) |
| `make wake` | the slice's switched-domain capacitance and DC wake current at tt and ss, which the hdrsw_1 wake benches use (outside CI) |
| `make kapwr` | the slice sleep bench's KAPWR source impedance, `block/kapwr.txt`, from the routed block |
| `make sleep-picture` | the waveforms of one sleep bench run, `doc/sleep.png` (outside CI; installs matplotlib in the venv) |
| `make kit-compare` | the kit's dfxtp_1 through the characteriser's decks (outside CI, `doc/charz_compare.md`) |

`.ci/run` installs what is missing, runs `make` and `make test`, then the sign-off, and
prints `signoff/pending` and its own wall and CPU time.

## Sign-off

The project's sign-off is `signoff`, a tool that this project needs and does not contain.
Run it as `signoff run signoff/rekeep.toml`. It judges DRC, abutment, LVS, extraction, LEF,
originality, models and the specification's rows. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, with its
reason, and CI prints that list. The configuration `signoff/rekeep.toml` includes the locked
limits `signoff/rekeep.limits.toml`, a copy that is never edited.

## Tools

| tool | used for |
|---|---|
| `signoff` | the sign-off (required) |
| Magic (batch, the kit's `sky130A.magicrc`), netgen, KLayout | layout, LVS, GDS merge |
| ngspice 45 | characterisation and benches |
| Yosys, OpenROAD 26Q2 with OpenSTA, `sta` | the block's synthesis, place and route, and timing |
| Icarus Verilog | the Verilog models' tests |
| Python 3.11 with KLayout's module, GNU make | generators and scripts |

The kit is read from `$PDK_ROOT/sky130A` (`PDK_ROOT` defaults to `/opt/pdk`). The block reads
the technology LEF and KLayout layer map of the sky130hd platform of OpenROAD-flow-scripts in
`$FLOW_HOME` (default `/opt/orfs/flow`). No stage of OpenROAD-flow-scripts is run. `.ci/run`
installs Debian's packages of any tool that is missing.

## Using the views in your own flow

The committed views are `lef/`, `lib/` (tt and ss) and `verilog/`. Every rekeep cell is
`dont_use` in its Liberty, so that synthesis and OpenROAD's resizer never map logic onto it
or swap it in. Instantiate the cells by name, as `block/cfgbank.v` does. OpenROAD's
`remove_buffers` and `repair_timing` would otherwise delete a header, whose SLEEPOUT follows
SLEEP like a buffer's output, and an always-on buffer, whose X follows A. Their Liberty
functions are therefore written as `SLEEP & SLEEP` and `A & A`, which OpenSTA does not take
for buffers (`tests/test_keep.py` runs both tools on the views).

## Where things are

| what | source (committed) | built (`build/`, never committed) | committed view |
|---|---|---|---|
| layout | `cells/NAME/layout.py` (writes .mag) | `build/mag/NAME.mag`, `build/gds/NAME.gds` | none |
| schematic | `cells/NAME/NAME.spice`, written apart from the layout | | the source |
| Verilog model | `cells/NAME/NAME.v`, specify delays from the tt Liberty | `build/verilog/NAME.v` | `verilog/NAME.v` |
| LEF | Magic's `lef write` of the .mag | `build/lef/NAME.lef` | `lef/NAME.lef` |
| Liberty | `rekeep/charz/` on `build/extracted/NAME.spice` (`signoff extract`) | `build/lib/sky130_rk_sc_hd__CORNER.lib` | `lib/sky130_rk_sc_hd__CORNER.lib` |
| block, slice | `block/` (RTL, Yosys and OpenROAD Tcl, `flow.mk`), `rekeep/block/` | `build/block/`, `build/slice/` | `doc/block.png` |

The layout generator is `rekeep/layout/`: the design rules with their names in the kit's
design-rule manual, the .mag writer, devices, the row template, the stacks and wiring that
several cells share (`gates.py`), the two-inverter buffer that the four AO buffers are drawn
with (`buffer.py`) and the Magic batch driver.
The characteriser is `rekeep/charz/`. signoff's `rebuilt` check compares the committed views
with the rebuilt ones.
