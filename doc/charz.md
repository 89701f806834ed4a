# The characteriser and the library's Liberty

The characteriser takes a drawn cell as `signoff extract` wrote it
(`build/extracted/NAME.spice`), drives it in ngspice with ideal input ramps and capacitive
loads, and measures every table that the cell's Liberty needs: delay and slew of each arc,
setup, hold and minimum pulse width by bisection, pin capacitance, internal energy and
leakage per state. It simulates with the kit's `libs.tech/combined/sky130.lib.spice`, the
library that signoff simulates with, at `tt_025C_1v80` (tt, 1.80 V, 25 C) and
`ss_100C_1v60` (ss, 1.60 V, 100 C). It then adds what each cell states by design (its
function, supplies and power-gating role) and writes one Liberty file for each corner. No
other extraction is used.

The code is in `rekeep/charz/` (architecture section 2.2, issue 8). The Verilog models take
their specify delays from the tt file.

## Running it

You build the Liberty with `make lib`, which needs the extracted netlists (`make extract`)
and the LEF of each cell (for its area). `make views` copies the built files to `lib/`, and
signoff's `rebuilt` check compares the two.

| command | what it does |
|---|---|
| `make lib` | runs `python -m rekeep.charz lib` for both corners |
| `python -m rekeep.charz lib [--corner C ...] [--cores N]` | characterises rdfxtp_1, hdrsw_1, hdrsw_4 and the four AO buffers and writes the library, `nproc` processes unless you give `--cores` |
| `python -m rekeep.charz kit CELL [--corner C ...]` | runs a kit cell's delay and constraint decks into `build/charz/kit/` |
| `python -m rekeep.charz.specify --lib LIB --cell NAME SRC.v OUT.v` | writes a Verilog model with its specify block (`make verilog`) |
| `python -m rekeep.charz.compare --run RUN --out FILE` | writes the comparison with the kit's dfxtp_1 (`make kit-compare`) |

The options `--extracted`, `--lef`, `--out` and `--work` move its folders from the defaults
below.

| output | contents |
|---|---|
| `build/lib/sky130_rk_sc_hd__CORNER.lib` | the Liberty, under the committed file's name |
| `build/charz/CORNER/CELL/DECK/` | each deck (`deck.sp`) and its log (`deck.log`) |
| `build/charz/CORNER/CELL.json` | the cell's tables in SI units |
| `build/charz/cpu.txt` | the CPU time of each deck and the total |

The first stage runs every deck whose loads are known. An arc whose output is probed by
another arc waits for the second stage, because it takes that probe's load grid. While it
runs, the characteriser prints one line for each finished deck, with the corner, the cell,
the table, the deck's CPU time and the count of decks still to run:

    charz: CORNER CELL TABLE SECONDS CPU-s, COUNT left

A leakage deck is reported once its operating point has run, with the CPU time of both
processes. The lines are the rows of `build/charz/cpu.txt`, 32 of them for both corners.

## Decks

Each table is one ngspice deck, written from a template in `rekeep/charz/templates/` and
run as one process with one thread (`set num_threads=1`) in its own folder. Every figure
is read from a `meas` or `echo` line `name = value`. A missing line, or a value that is not
a finite number, fails the run.

| deck | template | what it measures |
|---|---|---|
| delay | `delay.sp` | delay, slew and the output's internal energy of one arc, 7 input slews x 7 loads, one copy of the cell a load, each with its own supplies |
| constraint | `constraint.sp` | setup and hold of D to CLK's rising edge, 3 x 3 (CLK slew x D slew), both edges of D, by bisection on one copy |
| pulse | `pulse.sp` | minimum pulse width of CLK, high and low, 3 slews, by bisection on one copy |
| toggle | `toggle.sp` | pin capacitance and internal energy of the inputs whose edges move no output, 7 slews, in turn on one copy |
| leakage | `leakage.sp`, `leakage_op.sp` | leakage per state, from a transient that drives one copy a state and a DC operating point at gmin 1e-15 S that starts from its node voltages (`.nodeset`) |

The delay and toggle decks walk their slews in the `.control` loop with `alterparam` and
`reset`. The bisection decks set their sources with `alter` of the pwl, which needs no
`reset` (0.25 s a step against 0.13 s for the transient, measured in issue 8). The
leakage takes two decks because a transient alone reads too high. A transient held 1 us
read rdfxtp_1 1.4 to 1.5 times and hdrsw_1 asleep 10 times signoff's operating point
(signoff run of issue 8), since stacked inner nodes and a rail behind a bleeder settle
over milliseconds.

## Definitions

Each definition is the kit's own where the kit states one.

| term | definition |
|---|---|
| thresholds | delay at 50 %, slew from 20 to 80 % of the swing, no slew derating |
| input | a straight ramp (20-80 % time / 0.6) from an ideal source, no driver waveform |
| load | a capacitor on the output |
| slew grid | the kit's 7 input slews, 0.01 to 1.5 ns |
| constraint grid | the kit's 3 slews, 0.01, 0.5 and 1.5 ns |
| load grid | 7 loads from 0.5 fF to the output's max_capacitance, geometric |
| max_capacitance | the load at which the output's slower edge reaches 1.5 ns (the kit's default_max_transition) at the fastest input slew, on the straight line through two probe loads (20 and 80 fF), found in the arc's own deck before its table |
| setup, hold, pulse width | the passing end of a bisection of 10 steps over a 3 ns interval, so a resolution of 2.9 ps |
| pass | the output ends at its level, and its last 50 % crossing lies no later than 1.1 times the delay of a run at the far end (the kit's violation_delay_degrade_pct of 10) |
| internal energy | energy from the supplies over a window from 1.3 ns before the edge to 1.3 ns before the next, less half the load's C V^2 for each output edge |
| pin capacitance | the charge from the input's source over the swing, at input slew 0.053 ns |
| leakage | `leakage_power` for each state with `when` over the pins, and `cell_leakage_power` their mean |

The bisection intervals are -1 to 2 ns for setup, -2 to 1 ns for hold and 0 to 3 ns for a
pulse. The plan of architecture section 2.2 has 12 steps, but 10 keep the CPU budget. An
interval end that no step moved holds no answer (the cell never passed, or never
failed), and the deck fails. A run that stops short of its end because ngspice's step
became too small also fails the deck. A pulse width takes the longer of its two cases
(Q rising and Q falling).

The internal energy follows the kit's split, in which rise_power carries half the load's
energy and fall_power gives it back. Leakage in the window (pA over ns) is not taken out,
because the current at the window's end is still the edge's tail (nA).

An input with no quiet toggle (hdrsw_1's SLEEP and the AO buffers' A) takes its pin
capacitance from its delay deck. rdfxtp_1 leaks in 8 states (CLK, D and Q, with SAVE and
RESTORE low), hdrsw_1 in two (SLEEP and !SLEEP) and each AO buffer in two (A and !A).

## Input sequences

Each cell's recipe (`rekeep/charz/cells.py`) drives its inputs with sequences, strings of
steps separated by `;`. The first step sets every input at t = 0, and each later step
changes some inputs at the start of its slot.

| step | meaning |
|---|---|
| `CLK=0 D=1` | the pins take these levels, with edges of 50 ps (20-80 %) |
| `*CLK=1` | a measured step, whose edges take the table's slew (`sl`) |
| `~CLK=0` | a placed step, `g` before the next measured step (a setup) or after the last one (a hold, or a pulse's second edge), with slew `gs`, taking no slot of its own |

A measured step's slot, and the slot before it, last the cell's settle time (8 ns for
rdfxtp_1, 10 ns otherwise). Other slots last 2 ns. For example, CLK to Q with Q rising
and then falling is

    CLK=0 D=0; CLK=1; CLK=0 D=1; *CLK=1; CLK=0 D=0; *CLK=1

and a high pulse of CLK, `g` wide, is

    CLK=0 D=0; CLK=1; CLK=0 D=1; *CLK=1; ~CLK=0

An output edge that the arc makes twice, from different levels of the other inputs, keeps
the slower of the two (signoff's arcs check holds a delay to the slowest side state its
`when` allows). A pulse narrower than its two ramps falls short of the rail, as from a
driver that is cut short.

## ngspice settings

Every deck uses gear integration, reltol 3e-3 and chgtol 1e-16 (`rekeep/charz/decks.py`).
The delay, constraint and pulse decks add trtol 0.5, because at the default trtol the step
grows past a fast output edge. The figures behind these settings were measured in issue 8:

| setting | case | result |
|---|---|---|
| trtol 7 (default) | hdrsw_1, tt, 0.65 ns slew, 3.3 fF | rise slew 132 ps, against 75 ps at trtol 0.15 (signoff's) |
| trtol 0.5 | the same | 76 ps, for 2.3 times the CPU |
| trtol 7 | the kit's dfxtp_1, tt, CLK slew 0.5 and 1.5 ns | setup and hold entries 0.4 to 1.6 ns off their neighbours |
| trtol 0.5 | the same | none off, for 1.8 times the CPU |
| reltol 3e-3 against 1e-3 | rdfxtp_1, tt, CLK to Q | delay 0.3 ps apart |
| KLU solver | a flop's transient | 18 times slower than the default solver, so no deck uses it |

## What each cell states

The models in `rekeep/charz/models.py` give what is stated by design.

| item | Liberty |
|---|---|
| pg_pin | VPWR `primary_power`, VGND `primary_ground`, KAPWR `backup_power`, VIRTPWR `internal_power`, VPB `nwell`, VNB `pwell` |
| rdfxtp_1 | `statetable ("CLK D SAVE RESTORE", "IQ IB")`, Q's `state_function` IQ, `retention_cell`, `retention_pin` on SAVE and RESTORE, which are related to KAPWR |
| hdrsw_1 | `switch_cell_type : coarse_grain`, VIRTPWR `switch_function : "SLEEP"` and `pg_function : "KAPWR"`, SLEEP `switch_pin`, SLEEPOUT's function written `SLEEP & SLEEP` |
| aotap_1 | area and supply pins, `always_on`, no signal pin |
| aobuf_2, aobuf_4, aoclkbuf_2, aoclkbuf_4 | as the kit's lpflow_clkbufkapwr: `always_on`, KAPWR `backup_power`, A and X related to KAPWR and VGND, `clock : "false"` on A, X's `power_down_function` `(!KAPWR + VGND)`, X's function written `A & A`, footprints `sky130_rk_sc_hd__aobuf` and `sky130_rk_sc_hd__aoclkbuf` |
| every cell | `dont_use : true` |

In the retention flop, IQ is the flop (on VPWR) and IB the balloon (on KAPWR). A rising
CLK takes D while SAVE and RESTORE are low. SAVE, with CLK low, copies IQ into IB, and
RESTORE, with CLK low, drives IB into IQ. The rows the protocol forbids give X, and
signoff's `legal` for the cell is `!(CLK & SAVE) & !(CLK & RESTORE) & !(SAVE & RESTORE)`.
RESTORE to Q is a `combinational` non_unate arc, because as `rising_edge` OpenSTA took
RESTORE for a register's clock and reported the 32 flops unclocked (`block/sta.tcl`,
issue 8).

Every cell is `dont_use`, so that Yosys, ABC and OpenROAD's resizer never map logic onto a
rekeep cell, insert one or swap one in. That mark does not stop OpenROAD's `remove_buffers`
and the unbuffer move of `repair_timing`, which delete any instance that OpenSTA takes for a
buffer (one input, one output whose function is that input) and honour no Liberty attribute
but `is_level_shifter` against it. OpenROAD 26Q2 removed both headers of a test netlist with
`dont_use`, `dont_touch`, `always_on` or `is_isolation_cell` on the cell. SLEEPOUT's function
is therefore written `SLEEP & SLEEP`, which states the same logic and which OpenSTA does not
take for a buffer. The AO buffers are buffers by function, so X's function is written
`A & A` for the same reason. `tests/test_keep.py` runs both tools on the committed
views, with two headers and one instance of each AO buffer, and on copies with these marks
taken out. With the marks taken out of every cell, OpenROAD removes the headers and all four
AO buffers. With the marks taken out of one cell at a time, ABC maps its 32-way select fanout
onto that cell, for the header and for each AO buffer.

VIRTPWR is left open in every deck (and in signoff's `bias`). The switch then charges its
own rail only, and asleep the bleeder holds it at VGND, so the leakage asleep is the
switch's off current. The SLEEP to SLEEPOUT fall is the header's own detector on that
small rail. On the domain's rail it is the sleep bench's (step 5). aotap_1's `tap` bench
stands in for logic and arcs.

OpenSTA 3.1.0 and Yosys read both files with no warning (signoff's liberty check), and
`tests/test_charz.py` reads the writer's output with `sta`.

## Figures

These figures are from `make lib` on the working tree of issue 8 (2026-12-20, the `lib/`
committed with this page, `build/charz/`). On these files signoff's logic, liberty and arcs
checks pass for rdfxtp_1 at both corners. Delays are at input slew 0.053 ns and
0.5 fF, and constraints at CLK slew 0.01 ns and D slew 0.01 ns.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| rdfxtp_1 CLK to Q, rise / fall | 0.524 / 0.517 ns | 0.924 / 0.901 ns |
| rdfxtp_1 RESTORE to Q, rise / fall | 0.344 / 0.290 ns | 0.627 / 0.504 ns |
| rdfxtp_1 setup, D rise / fall | 0.075 / 0.102 ns | 0.148 / 0.192 ns |
| rdfxtp_1 hold, D rise / fall | -0.034 / -0.025 ns | -0.066 / -0.031 ns |
| rdfxtp_1 CLK pulse, high / low | 0.316 / 0.290 ns | 0.586 / 0.510 ns |
| rdfxtp_1 pin capacitance CLK / D / SAVE / RESTORE | 1.54 / 1.52 / 3.04 / 3.43 fF | 1.48 / 1.46 / 2.96 / 3.34 fF |
| rdfxtp_1 Q max_capacitance | 0.141 pF | 0.103 pF |
| rdfxtp_1 leakage, least to most of 8 states | 19.8 to 33.2 pW | 42.5 to 47.7 pW |

The AO buffers' figures are from `python3 -m rekeep.charz lib` on the tree of commit 718043d
(2026-12-20, issue 15), with their pfets pfet_01v8_hvt, whose output is that commit's `lib/`.
The groups of rdfxtp_1, hdrsw_1, hdrsw_4 and aotap_1 came out unchanged. On these files signoff's logic,
liberty and arcs checks pass for the four cells at both corners (`signoff run
signoff/rekeep.toml --only logic,liberty,arcs,rebuilt` on the tree of b16f373). Delays and
transitions are at input slew 0.053 ns and 0.5 fF, the first load of every grid.

| cell | corner | A to X, rise / fall | X transition, rise / fall | A capacitance | X max_capacitance | leakage, A / !A |
|---|---|---|---|---|---|---|
| aobuf_2 | tt_025C_1v80 | 0.082 / 0.127 ns | 0.020 / 0.023 ns | 1.83 fF | 0.238 pF | 3.0 / 5.4 pW |
| aobuf_2 | ss_100C_1v60 | 0.126 / 0.186 ns | 0.031 / 0.034 ns | 1.76 fF | 0.171 pF | 13.5 / 5.0 pW |
| aobuf_4 | tt_025C_1v80 | 0.085 / 0.137 ns | 0.019 / 0.025 ns | 2.44 fF | 0.476 pF | 3.5 / 10.8 pW |
| aobuf_4 | ss_100C_1v60 | 0.123 / 0.196 ns | 0.029 / 0.035 ns | 2.37 fF | 0.344 pF | 24.6 / 13.2 pW |
| aoclkbuf_2 | tt_025C_1v80 | 0.078 / 0.094 ns | 0.018 / 0.016 ns | 2.27 fF | 0.282 pF | 2.8 / 5.5 pW |
| aoclkbuf_2 | ss_100C_1v60 | 0.120 / 0.133 ns | 0.027 / 0.025 ns | 2.19 fF | 0.207 pF | 5.3 / 4.9 pW |
| aoclkbuf_4 | tt_025C_1v80 | 0.098 / 0.111 ns | 0.022 / 0.020 ns | 2.21 fF | 0.386 pF | 2.9 / 10.4 pW |
| aoclkbuf_4 | ss_100C_1v60 | 0.153 / 0.158 ns | 0.035 / 0.029 ns | 2.17 fF | 0.273 pF | 6.8 / 8.4 pW |

The headers' figures are from `python3 -m rekeep.charz lib` in `make all` on the working tree
that was committed as e16811d (2026-12-20), with the 4 um bleeder of issue 23. Its output is
the `lib/` of that commit, in which every other cell's group came out unchanged. On these
files signoff's logic, liberty and arcs checks pass for both headers at both corners
(`signoff run signoff/rekeep.toml` on the same tree). Delays are at input slew 0.053 ns and
0.5 fF.

| cell | corner | SLEEP to SLEEPOUT, rise / fall | SLEEP capacitance | leakage, awake / asleep |
|---|---|---|---|---|
| hdrsw_4 | tt_025C_1v80 | 0.139 / 2.446 ns | 2.11 fF | 16.4 / 93.7 pW |
| hdrsw_4 | ss_100C_1v60 | 0.210 / 4.519 ns | 2.06 fF | 38.2 / 80.2 pW |
| hdrsw_1 | tt_025C_1v80 | 0.135 / 2.433 ns | 2.11 fF | 16.4 / 28.6 pW |
| hdrsw_1 | ss_100C_1v60 | 0.204 / 4.501 ns | 2.06 fF | 38.2 / 41.3 pW |

You can find rdfxtp_1 beside the kit's dfxtp_1, on the same decks and beside the kit's own
Liberty, in `doc/charz_compare.md`. That report is made by `make kit-compare`, outside CI,
and its second line names the run that made it.

## CPU time

The runs of issues 8 and 13 characterise 16 decks for both corners, and those of issue 15,
with the four AO buffers, 32.

| run | CPU time |
|---|---|
| `make lib` in `.ci/run` on clean clones of c7d4758, b693663 and 401d0db, 8 cores | 756, 815 and 1038 CPU-s |
| `make lib` in `.ci/run` on 2 cores (`taskset -c 0,1`) | 985 CPU-s |
| `make lib` in the working tree of issue 8, beside other work (`build/charz/cpu.txt`) | 911 CPU-s, 250 s wall |
| `make lib` in `.ci/run` on a clean clone of d2711d9, 8 cores (issue 13) | 417 CPU-s |
| `make lib` in the working tree of issue 13, 8 cores, with the Liberty marks | 425 CPU-s |
| `python3 -m rekeep.charz lib --cores 2` on 3c67f31 with the characteriser of e59f297 (issue 15), beside other work | 585 CPU-s, 298 s wall, of which the AO buffers 139 CPU-s |
| the same on the tree of commit e59f297, beside other work | 745 CPU-s, 382 s wall, of which the AO buffers 186 CPU-s |
| the same on the tree of commit 0ff67dd, with aoclkbuf_2's 1.0 um pfets, beside other work | 708 CPU-s, 359 s wall, of which the AO buffers 184 CPU-s |
| the same on the working tree of commit 1298029, with hdrsw_4 (36 decks), beside other work | 852 CPU-s, 451 s wall, of which hdrsw_4 109 CPU-s |
| `python3 -m rekeep.charz lib` (8 cores) on the tree of commit a15e15b, the AO buffers on pfet_01v8_hvt | 859 CPU-s, 162 s wall, of which the AO buffers 188 CPU-s |
| the same on the tree of commit 718043d, aoclkbuf_4's output pfets 0.68 um | 735 CPU-s, 147 s wall, of which the AO buffers 160 CPU-s |
| the same in `make all` on the working tree of commit e16811d, the headers' bleeders 4 um | 952 CPU-s, of which hdrsw_1 77 CPU-s and hdrsw_4 131 CPU-s |

The runs of issue 8 are over the budget of 12 CPU-minutes (720 s), by 5 to 44 %, and the runs
of issue 13, on the same decks, are 41 to 42 % under it. The runs of issue 15 are 19 % under,
4 % over and 2 % under it for the whole library of seven cells, and 18, 19 and 2 % over it
with hdrsw_4 as well. The run of issue 23 is 32 % over it. The four AO buffers took 139 to 188
CPU-s of that, within the 6 CPU-minutes (360 s) that issue 15 gives them. The budget stays
listed in `signoff/pending` (`charz:budget`) until runs on more than one machine meet it. The
spread is the machine's, because the CPU time of one deck moves with what runs beside it.
Loading the models costs 7 to 10 s a process. With ngspice's default trtol the constraint and
pulse decks took about half as much, with the uneven tables described above. Per corner, the
working-tree run took:

| deck | CPU time |
|---|---|
| rdfxtp_1 CLK to Q | 82 s |
| rdfxtp_1 RESTORE to Q | 106 to 117 s |
| rdfxtp_1 constraints | 117 to 119 s |
| rdfxtp_1 pulses | 46 to 48 s |
| rdfxtp_1 toggles | 17 s |
| rdfxtp_1 leakage, both decks | 26 to 27 s |
| hdrsw_1 delay | 32 to 33 s |
| hdrsw_1 leakage | 20 to 21 s |

Each AO buffer took, per corner, 6.8 to 12.4 s for its delay deck and 9.1 to 14.2 s for its
two leakage decks over the three runs of issue 15 (`build/charz/cpu.txt`). Most of that is the
loading of the models. hdrsw_4 took 42.7 s (tt) and 40.7 s (ss) for its delay deck
and 12.7 and 12.6 s for its leakage decks in the run on 1298029, and the library's 852 CPU-s
are 18 % over the 720 CPU-s budget.

## Verilog models

`python -m rekeep.charz.specify` copies a cell's `cells/NAME/NAME.v` and adds a specify
block before its `endmodule`, in which every value is one entry of the cell's tables in
the tt Liberty. Its first line says that it is generated, and the second names the
library and the table point. A cell with no timing groups (aotap_1) gets no block. Values
are in ns, printed to 1 ps, so the source must say `` `timescale 1ns / 1ps``. Each line ends
with a comment that names its tables, arc and point.

| Liberty | specify |
|---|---|
| combinational | `(A => X) = (rise, fall);` |
| rising_edge (falling_edge) | `(posedge CLK => (Q : D)) = (rise, fall);` (`negedge`) |
| setup_rising with hold_rising | `$setuphold(posedge CLK, D, setup, hold);` |
| min_pulse_width | `$width(posedge CLK, high); $width(negedge CLK, low);` |

Paths take cell_rise and cell_fall. Setup and hold are each the larger of rise_constraint
and fall_constraint, and `$width` takes rise_constraint for the high pulse and
fall_constraint for the low. The paths carry no polarity (`+=>`, `-=>`), because Yosys
0.69's `read_verilog -lib`, which reads these models in the block's synthesis, stops at
one.

The data source of an edge arc is the pin that the flop's ff group names as next_state
when the group is clocked on that edge. Without an ff group it is the one pin with setup
and hold to that edge (D if there are several). An edge arc with neither, such as RESTORE
to Q, is written `(posedge RESTORE => (Q : RESTORE))`.

| table point (0-based) | position | value on the kit's grids |
|---|---|---|
| delay, input slew | 2 | 0.0531 ns |
| delay, output load | 3 | the 4th of 7 loads (the kit's 0.0090 pF) |
| constraint, clock slew | 0 | 0.01 ns |
| constraint, data slew | 1 | 0.5 ns |

Both points lie off the diagonal, so that a table read transposed gives another entry. The
constraint point takes the fastest clock slew, because at 0.5 ns the kit's pulse width is
the ramp itself (0.5 / 0.6 = 0.833 ns).

The generator fails with a message, and writes nothing, on a cell missing from the
library, an arc without one of its tables, a table whose size does not match its index or
that is too small for the point, a timing type or template variable it does not take, a
conditional (`when`) or repeated arc, a setup without its hold, a pin that is not a
fitting port of the module, or a Liberty file that cannot be read. Its Liberty reader
(`rekeep/charz/libread.py`, standard library only) fails in the same way, naming the file
and line, on a brace that closes nothing or is never closed, a string or comment that is
never closed, a statement it cannot read, or a simple attribute given twice in one group.

## The comparison with the kit

`python -m rekeep.charz.compare` writes `doc/charz_compare.md`, one table for each corner.
It reads rdfxtp_1 and dfxtp_1 from the characteriser's JSON (`build/charz/CORNER/` and
`build/charz/kit/CORNER/`) and dfxtp_1 from the kit's own Liberty
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`, or `--kit-lib`). You give the run with
`--run`, its date and `git rev-parse --short HEAD`, and the report states it on its second
line.

| figure | point |
|---|---|
| CLK to Q delay, rise and fall | CLK slew 0.0531 ns, Q loads 0.0005, 0.0034 and 0.0236 pF |
| setup and hold of D, rise and fall | CLK and D slews 0.01 ns, and 0.5 ns |
| Q max_capacitance | |

Each cell has its own loads, so every delay is read linearly between the two loads around
it, as a Liberty reader does. The same holds for a slew that is not a point of the kit's
table (the kit's ss grid is not its tt grid), and the report says so under its table. A
point outside a table's range fails, because nothing is extrapolated. A missing file or
key, a table of the wrong size or a value that is not a number also fails, and no report
is written.

## Second methods

`tests/test_charz.py` checks three figures at one point each against a second method, on
the hand-written buffer `tests/cases/charz/rkt_buf.spice`.

| figure | second method | agreement |
|---|---|---|
| leakage | one hand-written operating point for each state | within 2 %, and the two states differ by more than 5 %, so a swap would show |
| internal energy | C V^2 of the buffer's 50 fF inner node (162 fJ) | fall_power, plus the half C V^2 that the split takes out, between 1.0 and 1.25 times it, and rise_power under a quarter of it |
| max_capacitance | a second simulation with that load as a plain capacitor | the slower edge's slew is 1.5 ns within 3 % |

## Not done here

- Recovery and removal are not characterised, because no cell with a reset is drawn yet
  (rdfrtp_1, step 8).
- SAVE and RESTORE against CLK are not a Liberty check. The protocol is signoff's `legal`
  and the Verilog model's X, and STA does not check it. RESTORE's and SAVE's minimum pulse
  widths are not characterised.
- rdfxtp_1's leakage states hold SAVE and RESTORE low, so leakage with either high is not
  in the file.
- The slice's logic check is listed in `signoff/pending`.
