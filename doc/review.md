# Design review: where each finding is covered

One row per finding of the project's design review of the plan (IDs as there). "Run"
means an item of `signoff run signoff/rekeep.toml`; "step" is a step of the plan's
order of work (architecture section 11) that builds what the finding asks for and has
not been built yet. Rows whose cover is a step stand in `signoff/pending` as the
items they gate.

| ID | finding (short) | covered by |
|---|---|---|
| O1 | kit taps tie the KAPWR well to the switched rail | In part. `aotap_1` ties the n-well to KAPWR only: spec rows `tap_kapwr_isolated` and `tap_vpwr_isolated` (bench `benches/tap.sp` on the extracted tap) and the planted fault `tests/faults/tap_well_on_vpwr.patch` (the tap's li1 run into the VPWR rail), which LVS of aotap_1 catches: extraction finds KAPWR and VPWR shorted, so the bench gets no netlist. The flow that places only `aotap_1`, and the check that no kit tap sits in the domain: step 3. |
| O2 | CTS adds switched clock buffers under the AO tree | Step 3 (own OpenROAD steps, no CTS; the AO-net check). |
| O3 | flow adds instances, so the slice's LVS fails | Step 3 (netlist frozen after synthesis; the frozen-netlist check). |
| O4 | budgets fit only 8 cores | `.ci/run` prints its wall and CPU time on every run. Measured on 2026-12-19 on a clean clone with an empty HOME: 45 s wall and 88 s CPU on 8 cores; under `taskset -c 0,1`, 63 s wall and 89 s CPU. The 2-core measurement is taken again at each review. |
| O5 | retention flops fail signoff's logic check | Step 2 (`statetable` in Liberty and Verilog, the protocol as `legal`). |
| O6 | rebuilt Liberty not paired by name | Built views carry the committed names: `[[rebuilt]]` pairs `lef/NAME.lef` with `build/lef/NAME.lef` and `verilog/NAME.v` with `build/verilog/NAME.v` (run: `rebuilt`). Liberty: step 2, as `build/lib/sky130_rk_sc_hd__CORNER.lib`. |
| L1 | the sleep bench cannot tell retention from leftover charge | In part. `hdrsw_1` has the bleeder: spec row `hdrsw1_collapsed` (bench `benches/hdrsw_1_bleeder.sp`, extracted cell, both corners) holds the rail under 10 % against an assumed 50 nA into it. On the cell, the two-phase retention bench `rdfxtp1_retention` (`rekeep/retention.py`) sets every switched node, found by connectivity on the netlist under test (`rekeep/switched.py`), to the opposite rail of its level at the end of SAVE; the fault `balloon_on_vpwr_cell` fails `rdfxtp1_retained` with it (2 bits at tt and ss) and, in a scratch run on the schematic with the balloon's two pfets on VPWR, kept its bit by leftover charge without the scramble. Rows `rdfxtp1_retained`, `rdfxtp1_lost_unrestored`, `rdfxtp1_scrambled`, `rdfxtp1_written`, 30 mismatch samples. The slice's sleep bench: step 5. |
| L2 | switched buffers on always-on nets | Step 3 (no resizer or port buffering; the AO-net check). |
| L3 | nothing tests the header under load | In part. Spec row `hdrsw1_ron` bounds the x1 switch's resistance on the extracted cell. The `loaded` row, the block's width per bit in the slice and the 100 ps sizing window: steps 4 and 5. |
| L4 | the switch chain does not bound in-rush | In part. `hdrsw_1`'s SLEEPOUT falls only when its switch is driven on and a rail detector on KAPWR has seen VIRTPWR near full rail: spec rows `hdrsw1_rail_good` (threshold at least 85 % of the supply) and `hdrsw1_sleepout_held` (bench `benches/hdrsw_1_detector.sp`). KAPWR through a stated source impedance, in-rush and droop: step 4. |
| B1 | characterisation would cost about 210 CPU-minutes | Step 2 (one process a table, bisection in the deck's `.control` loop). |
| B2 | the budget table assumes 8 cores | As O4. |
| B3 | each planted fault repeats the slow chain | The fault `tap_well_on_vpwr` rebuilds only the cells' layouts (`make cells`, Magic only). The two faults of architecture section 8: step 4. |
| B4 | the clock-pin target has no margin | rdfxtp_1's CLK inverter is n 0.42 / p 0.42 against dfrtp_1's n 0.42 / p 0.64. Bench `benches/clkpin.sp` (the extracted rdfxtp_1 and dfrtp_1 on one ramp): 0.752 of dfrtp_1's pin at tt and 0.746 at ss (row `clk_pin_rdfxtp`, at most 1.0; the aim 0.9 met), with an AC second method (row `clkpin_methods_agree`). Run: `signoff run signoff/rekeep.toml`, 2026-12-19, tree of commit 55c28bb. |
