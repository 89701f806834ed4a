# Sleep benches

The sleep benches show that the block keeps its state and its clock through sleep. The
main bench, `sleep`, runs the whole sleep sequence on the extracted block slice
`rekeep_slice` (four bits, one hdrsw_1, the write logic), at tt and ss. A cell bench,
`rdfxtp1_retention`, runs the same two phases on one `rdfxtp_1` behind a resistor that
stands for the header. Both are `command` benches in `signoff/rekeep.toml`, written in
Python under `rekeep/sleep/`:

| file | what it holds |
|---|---|
| `rekeep/sleep/slice.py` | the slice bench, run as `sleep`, `sleep_retained` and `sleep_collapsed` |
| `rekeep/sleep/cell.py` | the rdfxtp_1 bench, run as `rdfxtp1_retention` |
| `rekeep/sleep/switched.py` | the switched-node finder that both use |
| `rekeep/sleep/spice.py` | the deck writer, the scramble, the ngspice runner and the readers that both use |
| `rekeep/sleep/picture.py` | the waveform picture below |

## The sequence

A sleep is proven in two ngspice runs. Phase 1 writes a pattern P through the block's write
port, stops the clock low, pulses SAVE and records every node at its end. It then writes
the complement ~P, raises SLEEP and lets the header's own bleeder collapse the switched
rail, with the clock running. Phase 2 starts from phase 1's final node voltages, carried by
`.ic`, except that every switched node is set to the complement of its level at the end of
SAVE: 0 V where it was above VDD/2, and VDD otherwise. Phase 2 then lowers SLEEP, waits for
sleep_ack, pulses RESTORE with the clock low and reads every Q.

The scramble is what makes the proof hold. A collapsed latch keeps about |Vtp| (0.4 to
0.5 V) on its high node through the KAPWR well's junction leakage and wakes in its old
state, so without the scramble a flop with no balloon would pass. On the extracted slice,
a bench without the scramble kept every bit after 2 us and after 1 ms asleep, at tt and ss,
in the control run and under the balloon fault alike (design review T2). The complement is
taken of the level at the end of SAVE, not of the level before sleep, because after the ~P
write the two are each other's complement and the level before sleep would put P back
(design review R1).

![Waveforms of one run](sleep.png)

The picture shows copy p of the full bench at tt (`make sleep-picture`, which names the
commit in its title). The switched rail is red.

## Slice bench

### Fixture

Each copy of the slice is a separate instance in one deck with its own KAPWR source. The
inputs are shared.

| element | value |
|---|---|
| KAPWR | ideal VDD source through 60.0 ohm and 40 nH, no decap (`block/kapwr.txt`, `kapwr_r_slice_ohm`, `kapwr_l_slice_nh`, `kapwr_decap_per_bit_ff`) |
| VGND | 0 V |
| clk, we, save, restore, sleep, wdata | ideal sources, 100 ps edges |
| addr[0] | 0 V (the slice's one lane) |
| cfg[3:0], sleep_ack | 5 fF each |

The KAPWR source stands for the block's KAPWR grid and package, each times 32/4 because the
slice carries four of the block's 32 bits. `doc/block.md` (KAPWR supply impedance) gives how
the grid resistance and the package inductance are found. The block has no KAPWR decap until
`aodecap_4` is drawn, so the fixture has none.

P is 0101 on cfg[3:0] (cfg[0] = 1), so that P and ~P cover every bit at both values.

| copy | pattern | RESTORE | in bench |
|---|---|---|---|
| p | P | pulsed | `sleep`, `sleep_retained`, `sleep_collapsed` |
| n | ~P | pulsed | `sleep`, `sleep_retained` |
| cp | P | held low (control) | `sleep` |
| cn | ~P | held low (control) | `sleep` |

### Phase 1

| time (ns) | event |
|---|---|
| 2 to 12 | we high, wdata = pattern, clk rises at 5 |
| 15 to 25 | SAVE high, clock stopped low |
| 26 | every node read (end of SAVE) |
| 27 | wdata = complement |
| 28 to 37 | we high, clk rises at 30 |
| 39 | Q read before sleep |
| 40 | SLEEP rises |
| 50 to 95 | clk runs with a 10 ns period (the block's, `block/cfgbank.sdc`) |
| 100 | every node read (end of phase 1), the rail read |

### Phase 2

Times after sleep_ack depend on the run. A run of the same phase 2 with copy p alone, up to
30 ns after SLEEP falls, finds when sleep_ack falls. The full phase 2 then places RESTORE and
everything after it from that time (t_ack). RESTORE starts 2 ns after sleep_ack falls.

| time (ns) | event |
|---|---|
| 0 | start from phase 1's voltages, switched nodes scrambled, SLEEP high |
| 5, 15, ... | clk rises every 10 ns while asleep and waking, until t_ack |
| 20 | SLEEP falls |
| t_ack | sleep_ack falls, the rail read; the clock stays low from here |
| t_ack + 2 to t_ack + 7 | RESTORE high on the restored copies |
| t_ack + 9 | Q read with the clock low (first read) |
| t_ack + 12, t_ack + 22 | two clock edges with the write port idle |
| t_ack + 31 | Q read again (second read) |
| t_ack + 34 to t_ack + 78 | we high, wdata flipped after each edge so that every bit toggles on the edges at t_ack + 42, 52, 62 and 72 (full bench only) |

If sleep_ack does not fall within 30 ns of SLEEP falling, RESTORE goes 2 ns after that
window, `vpwr_at_ack_pct` reads 0 and the bench goes on, so that its rows fail rather than
the bench.

### Switched nodes

`rekeep/sleep/switched.py` reads the subcircuit from the netlist under test on every run and
never judges a net by its name. It names only the ports, by their role. The rules are these:

1. Nodes joined by a resistor are one net, as the pieces `NAME__N` of an rc extraction.
2. VGND is low and KAPWR high. SAVE and RESTORE are low, and SLEEP is high (asleep). Then,
   until nothing changes, an nfet and a pfet with a common gate of known level and a common
   channel node, the nfet's other channel node on VGND and the pfet's on KAPWR, give that
   node the complement of the gate. This is how the header's switch gate is found high from
   SLEEP through its driver.
3. A transistor whose gate is at its off level is open. Every other transistor and every
   resistor conducts.
4. The switched rail is the net, besides KAPWR, on which the most pfet channels end. On
   the cell, it is the VPWR port.
5. A net is switched when a walk from the rail reaches it and a walk from KAPWR does not.
   Neither walk passes through an input, supply or ground, and a net that no transistor's
   drain, gate or source is on holds no state and is left out.

Rule 5 leaves out the always-on nets that are low or float while asleep (the header's
sleep_b, the stack node of its SLEEPOUT NAND). Under the fault `header_gate_inverted` the
switch is on while asleep, KAPWR reaches the rail and the bench finds no switched net. It
prints `scrambled_nets = 0` and goes on, so that its rows fail.

The clean slice gives 88 switched nets: 14 in each flop, 7 in each mux2_1, 3 in the nor2b_1
and the rail. `tests/cases/sleep/slice_switched.txt` gives that count from the schematic, and
a test compares it with the extracted slice.

### Input checks

The bench fails, and signoff with it, when:

- a device terminal of the netlist is on node 0, which the deck would read as ground (the
  devices are named)
- the slice's ports differ from those of `signoff/rekeep.toml`
- a net name clashes with another once `[i]` is written `_i`, which the bench does so that
  ngspice's control language can read every node
- a flop's CLK net of the frozen netlist's SPICE (`build/slice/rekeep_slice.spice`) is not in
  the extracted netlist
- ngspice fails or prints a line that voids a run, including a dropped `.ic`
- a value is missing, printed twice or not a finite number, or a waveform file is garbled

The first check exists because signoff's extraction named the synthesised net `_0_` (the
write select) `0`, so no write could land (design review T1). The block's synthesis now names
every net after its driver (Yosys `autoname`), and the block check fails a net whose name is
a bare number once its underscores are stripped.

### Figures

| figure | meaning | unit | row and limit |
|---|---|---|---|
| `q_mismatches` | restored bits whose Q at either read is not the pattern (a Q within 10 % of neither rail counts) | bits | `retained`, at most 0 |
| `lost_unrestored_pct` | control bits whose first read is the complement of the pattern | % of bits | `lost_unrestored`, at least 100 |
| `write_errors` | bits whose Q was not the pattern at the end of SAVE or not its complement before sleep | bits | `sleep_written`, at most 0 |
| `scrambled_nets` | switched nets found and scrambled | nets | `sleep_scrambled`, at least 88 |
| `vpwr_asleep_pct` | highest rail of the copies at the end of phase 1 | % of VDD | `collapsed`, at most 10 |
| `vpwr_awake_pct` | lowest rail of the copies 0.1 ns before RESTORE rises | % of VDD | `woken`, at least 95 |
| `vpwr_at_ack_pct` | lowest rail of the copies where its sleep_ack falls | % of VDD | `ack_rail_good`, at least 95 |
| `vpwr_loaded_min_pct` | lowest rail of the copies while every bit toggles | % of VDD | `loaded`, at least 95 |
| `clk_asleep_swing_pct` | smallest swing at a flop CLK pin while asleep, over the mean KAPWR | % of KAPWR | `clock_survives`, at least 95 |
| `clk_asleep_missed_edges` | rising edges the bench drives while asleep against those seen at a pin, missing or extra, the worst pin | edges | `clock_edges_asleep`, at most 0 |
| `t_wake_ns`, `t_ack_ns` | from SLEEP falling to the rail at 95 % and to sleep_ack falling, the slowest copy | ns | none |
| `t_rail_10_80_ns` | the rail from 10 % to 80 % | ns | second method |
| `ron_ohm`, `c_domain_ff` | the switch at \|VDS\| = 50 mV and the domain at 87.5 % of VDD, DC and AC analyses on the netlist with the rail as a port | ohm, fF | second method |
| `wake_methods_ratio` | `t_rail_10_80_ns` over ln(4.5) x (`ron_ohm` + KAPWR resistance) x `c_domain_ff` | ratio | `sleep_wake_methods_agree`, 0.7 to 1.4 |
| `kapwr_inrush_ma`, `kapwr_droop_pct` | peak KAPWR current from SLEEP falling to the end, and the lowest KAPWR at the slice's pin | mA, % of VDD | none |
| `kapwr_awake_na` | KAPWR current at 1 ns of phase 1, awake, inputs low | nA | none |
| `kapwr_asleep_na` | KAPWR current of copy p asleep, averaged over the last 10 us of a 100 us run from phase 1's end with the clock stopped | nA | none |
| `kapwr_asleep_op_na` | the same at the DC operating point asleep, from phase 1's state | nA | second method |
| `kapwr_asleep_methods_ratio` | the two above | ratio | `sleep_leak_methods_agree`, 0.7 to 1.4 |

The clock rows measure the flops' CLK nets of the extracted slice, which the frozen
netlist's SPICE names: the outputs of the AO clock tree's leaf. The bench's ideal source
drives only the slice's `clk` pin, so a tree stage that loses its supply while asleep shows
at the flops. Note that the swing row alone cannot see a clock that sticks high after one
edge, since its swing is still full. The edge count can.

The transient asleep is not taken from phase 1, whose end lies 60 ns after SLEEP rises with
the clock running. There, KAPWR still carried 47 to 100 nA of relaxation current in a run at
tt, against 0.37 nA at the operating point.

### Lean benches

A fault re-simulates only the row it names, at both corners, so each slice fault names a row
on a bench that runs only what it needs.

| bench | runs | row | fault |
|---|---|---|---|
| `sleep_collapsed` | phase 1, copy p | `sleep_collapsed`: `vpwr_asleep_pct` at most 10 | `header_gate_inverted` |
| `sleep_collapsed` | phase 1, copy p | `sleep_clock_lean`: `clk_asleep_missed_edges` at most 0 | `aoclkbuf_on_vpwr` |
| `sleep_collapsed` | phase 1, copy p | `sleep_clock_swing_lean`: `clk_asleep_swing_pct` at least 95 | none |
| `sleep_retained` | both phases, copies p and n, no control or toggling | `sleep_retained`: `q_mismatches` at most 0 | `balloon_on_vpwr` |

`sleep_collapsed` measures the clock asleep as the full bench does, on copy p alone. The
fault `aoclkbuf_on_vpwr` takes every pfet of aoclkbuf_2 and aoclkbuf_4 from VPWR in place of
KAPWR, so the tree loses its supply with the rail and the flops see no clock edge asleep. An
earlier form of the fault moved only the input pfet, with output finger 0 that shares its
source column. On standard-Vt buffers it was caught with 1 missed edge at tt (0 at ss, the
run `faults` on the code of dee13c9). On the hvt buffers it was missed: finger 0 held the rail
at 20 % (tt) and 52 % (ss), and the clock kept every edge (the CI run on b0b81d5). The whole-buffer fault is caught with 5 missed edges of 5 at tt and ss, a swing of 13.3 %
and 0.4 % of KAPWR, and the rail collapsed (`signoff run signoff/rekeep.toml --only faults` on
the tree of commit e23a24c with this patch).

### Results

The figures below come from `signoff run signoff/rekeep.toml` on the working tree that was
committed as e16811d, whose slice has the hdrsw_1 with the 4 um bleeder. They simulate
signoff's extracted slice (c-only parasitics) with the kit's `combined` models. The slice has
its AO clock tree (an aoclkbuf_4 root and an aoclkbuf_2 leaf) and its AO control buffers (an
aobuf_4 on `save` and on `restore`, an aobuf_2 on `sleep`), all on pfet_01v8_hvt.

| figure | tt | ss |
|---|---|---|
| restored bits lost (`q_mismatches`, row `retained`) | 0 | 0 |
| control bits lost (`lost_unrestored_pct`, row `lost_unrestored`) | 100 % | 100 % |
| write errors (`write_errors`) | 0 | 0 |
| switched nets scrambled (`scrambled_nets`) | 88 | 88 |
| rail asleep (`vpwr_asleep_pct`, row `collapsed`) | -0.007 % | 0.266 % |
| rail before RESTORE (`vpwr_awake_pct`, row `woken`) | 99.998 % | 99.990 % |
| rail at sleep_ack (`vpwr_at_ack_pct`, row `ack_rail_good`) | 99.70 % | 99.81 % |
| lowest rail, every bit toggling (`vpwr_loaded_min_pct`, row `loaded`) | 90.31 %, under 95 | 92.18 %, under 95 |
| clock swing asleep (`clk_asleep_swing_pct`) | 109.5 % | 113.3 % |
| clock edges missed asleep, of 5 (`clk_asleep_missed_edges`) | 0 | 0 |
| SLEEP falling to the rail at 95 % (`t_wake_ns`) | 1.18 ns | 1.82 ns |
| SLEEP falling to sleep_ack falling (`t_ack_ns`) | 2.79 ns | 4.95 ns |
| rail from 10 % to 80 % (`t_rail_10_80_ns`) | 0.193 ns | 0.232 ns |
| switch at \|VDS\| = 50 mV (`ron_ohm`) | 536.9 ohm | 732.4 ohm |
| domain at 87.5 % of VDD (`c_domain_ff`) | 184.8 fF | 188.5 fF |
| wake time over the RC estimate (`wake_methods_ratio`) | 1.16 | 1.03 |
| peak KAPWR current during wake and toggling (`kapwr_inrush_ma`) | 0.503 mA | 0.262 mA |
| lowest KAPWR at the slice (`kapwr_droop_pct`) | 7.18 % below VDD | 3.29 % below VDD |
| KAPWR current awake (`kapwr_awake_na`) | 0.363 nA | 0.430 nA |
| KAPWR current asleep, transient (`kapwr_asleep_na`) | 0.431 nA | 0.552 nA |
| KAPWR current asleep, DC point (`kapwr_asleep_op_na`) | 0.429 nA | 0.548 nA |
| transient over DC point (`kapwr_asleep_methods_ratio`) | 1.00 | 1.01 |
| lean benches: `sleep_retained` bits lost, `sleep_collapsed` rail | 0, -0.014 % | 0, 0.233 % |
| lean bench `sleep_collapsed`: clock edges missed asleep, swing | 0, 112.1 % | 0, 113.4 % |

`loaded` fails at both corners and stands in `signoff/pending`. The slice has one hdrsw_1
(8 um) for its four bits, the stand-in for the block's width per bit, and the rail dips while
every bit toggles, because KAPWR comes through 60.0 ohm and 40 nH with no decap. The header
sizing study (`doc/sizing.md`) gives the block's width per bit, which the block and slice do
not carry yet.

The clock now reaches the flops through the AO tree on KAPWR, so the swing at a CLK pin
follows KAPWR, which rings through the package inductance when the clock edges draw current.
The swing is taken from the lowest to the highest sample and is over the mean KAPWR, so it
reads above 100 %.

Note that the wake at tt is faster than at ss but draws more peak current, so KAPWR droops
more at tt. The wake of one hdrsw_1 on the block's whole domain, the slowest case, is
covered by the hdrsw_1 benches `hdrsw1_wake` and `hdrsw1_chain` (`doc/cells.md`).

In that run the full bench's ngspice runs took 168 CPU-s at tt and 163 CPU-s at ss (its own
`ngspice_cpu_s`, beside other simulations), `sleep_retained` 99 CPU-s and `sleep_collapsed`
20 CPU-s over both corners (the same figure).

### Running the bench

signoff runs each bench once per corner from the project's root. To run one by itself, use:

    signoff sim signoff/rekeep.toml sleep [--corner tt_025C_1v80]

Each run leaves its decks, logs and waveform files in its folder under
`build/signoff/rekeep.sim.sleep/spec/sleep/`: `phase1.sp`, `wake.sp` (the run that finds
sleep_ack), `phase2.sp`, `asleep.sp` and `wake_check.sp` with their `.log` files,
`phase1.txt`, `wake.txt` and `phase2.txt` (ngspice's `wrdata`), `netlist.spice` (the
extracted netlist with `[i]` written `_i`) and `nodes.csv` (every node's voltage at the end
of SAVE, at the end of phase 1 and at the start of phase 2).

## Cell bench

`rdfxtp1_retention` runs the same two phases on four copies of the extracted rdfxtp_1 (P = 0
and P = 1, each restored and as a control), with KAPWR through 20 ohm and VPWR from a source
that falls to 0 V through 1 kohm, which stands for the header and its bleeder. Its rows are
`rdfxtp1_retained` (also over 30 mismatch samples at tt), `rdfxtp1_lost_unrestored`,
`rdfxtp1_written`, `rdfxtp1_collapsed` and `rdfxtp1_scrambled` (14 switched nets), and the
fault `balloon_on_vpwr_cell` fails `rdfxtp1_retained`. The figures of its last run are in
`doc/cells.md`.

Both phases hold the same elements in the same order, so the kit's mismatch draws, seeded by
the header's `.option seed`, fall on the same devices. Each phase prints every transistor's
`delvto`, and the bench fails when the two phases differ. The slice bench does the same when
signoff's header turns mismatch on (`MC_MM_SWITCH=1`), which no slice row asks for today.

The asleep KAPWR current of the cell is a DC operating point with the VPWR sources at 0 V,
started from `.nodeset` at phase 1's final voltage for every node that is not switched, with
`.option itl1=1000`. ngspice's gmin stepping drops nodesets, and without them the balloons
settled in their other state in some mismatch samples. The bench fails when a node that was
within 10 % of a rail at the end of phase 1 ends on the other side of VDD/2.
