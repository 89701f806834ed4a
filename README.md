# rekeep

`sky130_rk_sc_hd` is a library of power-gating standard cells for SKY130: retention
flip-flops with a balloon latch on the always-on supply, header switches, always-on
buffers and clock buffers, an always-on well tap and decap. Cells sit in
`sky130_fd_sc_hd` rows (site `unithd`, 2.72 um) and abut the kit's own cells; the
always-on supply KAPWR and the header's switched output VIRTPWR are met2 pins, never
the shared rails. A 32-bit register bank in a switched domain, `cfgbank`, is the block that
proves them: `make block` routes it with the cells drawn so far by the project's own
OpenROAD steps, and `make slice` its 4-bit slice (`doc/block.md`); `make timing` times it
with OpenSTA at both corners. `make lib` characterises the drawn cells on signoff's
extracted netlists and writes their Liberty at tt and ss (`doc/charz.md`). The plan is
`architecture.md` of the project's shared folder.

## Set up and run (a fresh machine of this kind)

    make          # every cell from source (.mag, GDS, LEF), its extraction and Liberty, the Verilog
                  # models, the block and the slice, the block's timing, the results table
    make test     # the project's tests (pytest)

`make devices` runs the pfet_01v8_hvt device bench at tt and ss; `make kit-compare` runs
the kit's dfxtp_1 through the characteriser's decks (outside CI, `doc/charz_compare.md`).
The cells' figures and the runs that made them are in `doc/cells.md` and `doc/charz.md`.

`make test` makes a venv from `pyproject.toml` in `build/` for pytest. `.ci/run` runs both, then the sign-off
(`signoff run signoff/rekeep.toml`) and prints `signoff/pending` and its own time.

## Tools it needs

- `signoff` (required): the project's sign-off. It judges DRC, abutment, LVS,
  extraction, LEF, originality, models and the specification rows. Only a last line
  of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the
  pending list, `signoff/pending`, which CI prints.
- Magic (batch, with the kit's `sky130A.magicrc`), netgen, KLayout, ngspice 45, Icarus
  Verilog, OpenSTA (`sta`), Python 3.11 with KLayout's module (`klayout`), GNU make; the kit in
  `$PDK_ROOT/sky130A` (`PDK_ROOT` defaults to `/opt/pdk`). `.ci/run` installs
  Debian's packages of any that are missing.
- For the block: Yosys, OpenROAD (26Q2, with OpenSTA) and the sky130hd platform of
  OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), whose technology LEF
  and KLayout layer map the flow reads; no stage of OpenROAD-flow-scripts is run.

## Where things are

| what | source (committed) | built (`build/`, never committed) | committed view |
|---|---|---|---|
| layout | `cells/NAME/layout.py` (writes .mag) | `build/mag/NAME.mag`, `build/gds/NAME.gds` | none |
| schematic | `cells/NAME/NAME.spice`, written apart from the layout | | the source |
| Verilog model | `cells/NAME/NAME.v`; specify delays from the tt Liberty | `build/verilog/NAME.v` | `verilog/NAME.v` |
| LEF | Magic `lef write` of the .mag | `build/lef/NAME.lef` | `lef/NAME.lef` |
| Liberty | `rekeep/charz/` on `build/extracted/NAME.spice` (`signoff extract`) | `build/lib/sky130_rk_sc_hd__CORNER.lib` | `lib/sky130_rk_sc_hd__CORNER.lib` |
| block, slice | `block/` (RTL, Yosys and OpenROAD Tcl, `flow.mk`), `rekeep/block/` | `build/block/`, `build/slice/` | `doc/block.png` |

The layout generator is `rekeep/layout/` (rules with their names in the kit's
design-rule manual, the .mag writer, devices, the row template, the Magic batch
driver); the characteriser is `rekeep/charz/`. `make views` copies rebuilt LEF, Liberty
and Verilog over the committed views after a change; signoff's `rebuilt` check compares the two. The sign-off configuration is
`signoff/rekeep.toml`, which includes the locked limits `signoff/rekeep.limits.toml`
(a copy that is never edited).
