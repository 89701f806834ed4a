# Retention bench

The retention bench shows that `sky130_rk_sc_hd__rdfxtp_1` keeps its bit in the balloon
latch on KAPWR while VPWR is collapsed, and that the bit does not survive in the switched
nodes by leftover charge. It runs on the cell alone, on the netlist that signoff gives
it, so that a flop's retention is shown before the sleep bench on the block slice exists.
The bench is `rekeep/retention.py`, a `command` bench named `rdfxtp1_retention` in
`signoff/rekeep.toml`, and it finds the switched nodes with `rekeep/switched.py` on every
run.

## Running the bench

signoff runs the bench once per corner and once per mismatch sample, from the project's
root. To run it by itself, use:

    signoff sim signoff/rekeep.toml rdfxtp1_retention [--schematic] [--corner tt_025C_1v80] [--samples 30]

Without `--schematic` the cell is the netlist of `signoff extract`. signoff sets
`SIGNOFF_VDD`, `SIGNOFF_TEMP`, `SIGNOFF_CORNER`, `SIGNOFF_SEED`, `SIGNOFF_DIR`,
`SIGNOFF_HEADER` (models, `.option seed`, `.temp`, `.param vdd`) and `SIGNOFF_NETLIST` (the
cell's flat subcircuit). Run outside signoff, the bench stops with `SIGNOFF_VDD is not set`.

As it runs, the bench prints one line per step:

    finding the switched nodes of sky130_rk_sc_hd__rdfxtp_1 in cells.spice
    phase 1: write P, SAVE, write ~P, sleep
    phase 2: scrambled start, wake, RESTORE, read Q, leakage asleep

The figures follow as `name = value` lines. Each run leaves these files in `SIGNOFF_DIR`:

| file | contents |
|---|---|
| `phase1.sp`, `phase1.log` | phase 1's deck and ngspice's output |
| `phase2.sp`, `phase2.log` | phase 2's deck and ngspice's output |
| `nodes.csv` | every node of every copy, whether it is switched, and its voltage at the end of SAVE, at the end of phase 1 and at the start of phase 2 |
| `copies.csv` | each copy's readings behind the figures |

## Fixture

Four copies of the cell share their inputs, and each copy has its own supplies.

| element | value |
|---|---|
| KAPWR and VPB | ideal VDD source through 20 ohm |
| VPWR | source ramping between VDD and 0 V in 10 ns, through 1 kohm, 20 fF on the pin |
| VGND and VNB | 0 V |
| Q load | 5 fF |
| CLK, D, SAVE, RESTORE | ideal sources, 100 ps edges |

The VPWR source and its 1 kohm stand for hdrsw_1, whose switch is 537 ohm at tt and 729 ohm
at ss by hand from the `make devices` figures in `doc/cells.md`, and whose bleeder sinks
the rail through more. The header itself joins in the slice's sleep bench.

| copy | P | RESTORE |
|---|---|---|
| p0 | 0 | pulsed, restored |
| p1 | 1 | pulsed, restored |
| c0 | 0 | held low, control |
| c1 | 1 | held low, control |

## Sequence

Phase 1 runs from 0 to 100 ns.

| time (ns) | event |
|---|---|
| 0 | D = P |
| 5 to 10 | CLK high, P written |
| 15 to 25 | SAVE high |
| 26 | every node read (end of SAVE) |
| 30 | D = ~P, held until the end of phase 2 |
| 35 to 40 | CLK high, ~P written |
| 44 | Q read before sleep |
| 45 to 55 | VPWR source falls |
| 60 to 100 | CLK toggles with a 10 ns period, low from 95 ns |
| 100 | every node read (end of phase 1) |

Phase 2 runs from 0 to 85 ns and starts from phase 1's voltages at 100 ns, given as `.ic`
without `uic`. Every switched node is first set to the complement of its level at the end
of SAVE, 0 V where it was above VDD/2 and VDD otherwise.

| time (ns) | event |
|---|---|
| 5 to 50 | CLK toggles (rises at 5, 15, 25, 35 and 45), low from 50 ns |
| 20 to 30 | VPWR source rises |
| 55 | VPWR pin read |
| 60 to 70 | RESTORE high on p0 and p1 |
| 80 | Q read, CLK still low |

The complement is taken of the level at the end of SAVE, not of the level before sleep.
After the ~P write the two are each other's complement on the flop's nodes, so the level
before sleep would put P back. A switched latch keeps about |Vtp| (0.4 to 0.5 V) on its
high node through the KAPWR well's junction leakage and can wake in its old state
(design review, L1). Without the scramble, a flop with no balloon or a balloon on VPWR
could pass.

## Switched nodes

`rekeep/switched.py` reads the cell's subcircuit from the netlist and never judges a net by
its name. Only the ports are named, by their role. A net is switched when no channel path
reaches KAPWR with SAVE and RESTORE low. The rule is applied in these steps:

1. Nodes joined by a resistor are one net, as the pieces `NAME__N` of an rc extraction.
2. VGND is low, KAPWR high, SAVE and RESTORE low. Then, until nothing changes, an nfet
   and a pfet with a common gate of known level and a common channel node, the nfet's
   other channel node on VGND and the pfet's on KAPWR, give that node the complement of
   the gate. Source and drain are taken in either order.
3. A transistor whose gate is at its off level (nfet low, pfet high) is open. Every other
   transistor and every resistor conducts.
4. The walk starts from KAPWR and never passes through a supply, ground, body net or
   input port. A net that is not reached is switched when a transistor's drain, gate or
   source is on it, because a net of capacitors alone holds no state.

The reader accepts comment lines, `+` continuations, one `.subckt` ... `.ends` per cell,
X devices of `sky130_fd_pr__nfet_*` and `sky130_fd_pr__pfet_*` (d g s b),
`sky130_fd_pr__res_*`, `sky130_fd_pr__cap_*` and `sky130_fd_pr__diode_*`, and C, R and M
lines. Any other line fails. You can list the switched nets of a netlist with:

    python3 -m rekeep.switched NETLIST sky130_rk_sc_hd__rdfxtp_1

## Leakage asleep

After phase 2's transient, a DC operating point with the VPWR sources at their dc value of
0 V gives each copy's KAPWR current. It starts from `.nodeset` at phase 1's final voltage
for every node that is not switched, with `.option itl1=1000` in both decks. ngspice's gmin
stepping drops nodesets, and without them the balloons settled in their other state, or at
their metastable point drawing microamperes, in some mismatch samples. The bench fails
when a node that was within 10 % of a rail at the end of phase 1 ends on the other side of
VDD/2. The transient is not used for this figure, because 45 ns after the rail falls KAPWR
still carries nanoamperes of relaxation current.

## Mismatch

Both phases hold the same elements in the same order, so the kit's mismatch draws, seeded
by the header's `.option seed`, fall on the same devices. Each phase prints every
transistor's `delvto`, and the bench fails when the two phases differ.

## Results

| figure | meaning | unit | row and limit |
|---|---|---|---|
| `q_mismatches` | restored copies whose Q at 80 ns is not P (a Q within 10 % of neither rail counts) | bits | `rdfxtp1_retained`, at most 0, and `rdfxtp1_retained_mismatch`, at most 0 in each of 30 samples |
| `lost_unrestored_pct` | control copies whose Q is ~P | % of control copies | `rdfxtp1_lost_unrestored`, at least 100 |
| `write_errors` | copies whose Q was not P at the end of SAVE or not ~P before sleep | copies | `rdfxtp1_written`, at most 0 |
| `vpwr_asleep_pct` | highest VPWR pin of the copies at the end of phase 1 | % of VDD | `rdfxtp1_collapsed`, at most 10 |
| `scrambled_nets` | switched nets of the cell | nets | `rdfxtp1_scrambled`, at least 14 |
| `vpwr_awake_pct` | lowest VPWR pin of the copies at 55 ns of phase 2 | % of VDD | none |
| `t_wake_ns` | longest time from the VPWR source's rise to the pin at 95 % of VDD | ns | none |
| `kapwr_leak_asleep_pa` | largest KAPWR current of a copy asleep, at the DC point | pA | none |
| `ngspice_cpu_s` | CPU time of the two ngspice runs | s | none |

The figures of the last full run, at tt and ss, are in `doc/cells.md`. The clean schematic
gives 14 switched nets, 18 with the balloon's two pfets on VPWR, and 20 with
`tests/faults/balloon_on_vpwr.patch`, which also moves the SAVE_B and RESTORE_B inverters.

Note that the control copies also lose the bit because the clock edges during wake write
D = ~P into them, so `lost_unrestored_pct` alone does not show that the scramble removes
leftover charge. The fault `balloon_on_vpwr_cell` shows it, because it fails
`rdfxtp1_retained`.

The bench exits non-zero, and signoff fails the run, when:

- ngspice fails or prints a line that voids a run, including a dropped `.ic` or
  `.nodeset` (non-existent node), since a scramble that misses its node must not pass
- a `meas` or `print` value is missing, printed twice or not a finite number
- the netlist has a line the reader does not accept, or the cell's ports differ from
  CLK D SAVE RESTORE KAPWR VGND VNB VPB VPWR Q
- no switched node is found
- the asleep operating point leaves phase 1's state
- the mismatch differs between the phases

## Slice sleep bench (not built yet)

The sleep bench of architecture section 4.4 on the extracted block slice is order of work
step 5, and its rows stand in `signoff/pending`. Besides the architecture, it must keep
these rules from the design review (`doc/design_review.rst`, cases 1 to 3):

- RESTORE starts from `sleep_ack` falling, and `woken` and `vpwr_at_ack_pct` are sampled
  at that edge. `vpwr_at_ack_pct` must be at least 95 % (row `ack_rail_good`).
- KAPWR comes through the block's grid resistance and package inductance multiplied by
  32/4, because the slice draws 4/32 of the block's current. KAPWR decoupling and
  trickle-switch width per bit equal the block's.
- The clock at every flop's CLK pin is measured while asleep. Its swing must be at least
  95 % of KAPWR (row `clock_survives`), and no edge driven into the AO tree may be missing
  there (row `clock_edges_asleep`), at both corners.
