# The characteriser and the library's Liberty

`make lib` runs `python -m rekeep.charz lib` (`rekeep/charz/`, architecture 2.2, issue 8). It
simulates the netlists that `signoff extract` writes (`make extract`, `build/extracted/`;
no other extraction), with the kit's `libs.tech/combined/sky130.lib.spice`, the library
that signoff simulates with, and writes `build/lib/sky130_rk_sc_hd__tt_025C_1v80.lib` and
`..._ss_100C_1v60.lib`. `make views` copies them to `lib/`, and signoff's `rebuilt` check
compares the two. The Verilog models take their specify delays from the tt file
(`rekeep/charz/specify.py`).

## What it runs

Each table is one ngspice deck, written from a template in `rekeep/charz/templates/`, run
as one process with one thread (`set num_threads=1`) in its own folder under
`build/charz/CORNER/CELL/`; `nproc` processes run at a time. Every figure is a `meas` or
`echo` line `name = value`; a missing or unreadable line fails the run
(`rekeep/charz/run.py`, `decks.value`).

| deck | template | what |
|---|---|---|
| delay | `delay.sp` | one arc: delay (50 % to 50 %), slew (20 to 80 %) and the output's internal energy, 7 input slews x 7 loads; one copy of the cell a load, each with its own supplies; the slews in the `.control` loop (`alterparam`, `reset`) |
| constraint | `constraint.sp` | setup and hold of D to CLK's rising edge, 3 x 3 (CLK slew x D slew), both edges of D, by bisection on one copy |
| pulse | `pulse.sp` | minimum pulse width of CLK, high and low, 3 slews, by bisection on one copy |
| toggle | `toggle.sp` | pin capacitance and internal energy of the inputs whose edges move no output, 7 slews |
| leakage | `leakage.sp`, `leakage_op.sp` | leakage per state: a transient drives one copy a state; its node voltages at the end are the `.nodeset` of a DC operating point at gmin 1e-15 S |

Definitions, each as the kit states its own where the kit states one:

- Thresholds: 50 % delay, 20 / 80 % slew, no slew derating; straight input ramps
  (20-80 % time / 0.6); ideal sources; the load a capacitor on the output.
- Grids: the kit's 7 input slews (0.01 to 1.5 ns) and 3 constraint slews (0.01, 0.5,
  1.5 ns); 7 loads from 0.5 fF to the output's max_capacitance, geometric, as the kit's.
- max_capacitance: the load at which the output's slower edge reaches 1.5 ns (the kit's
  default_max_transition) at the fastest input slew, on the straight line through two
  probe loads (20 and 80 fF), found in the arc's own deck before its table.
- Setup, hold, pulse width: the bisection's passing end, 10 steps over a 3 ns interval
  (setup -1 to 2 ns, hold -2 to 1 ns, pulse 0 to 3 ns): a resolution of 2.9 ps. A run
  passes when the output ends at its level and its last 50 % crossing lies no later than
  1.1 times the delay of a run at the far end (the kit's violation_delay_degrade_pct of
  10). An interval end that no step moved holds no answer, and the deck fails: the cell
  never passed (the answer lies past the last step) or never failed. A run that stops
  short of its end (ngspice's step too small) fails the deck. A pulse takes the longer of
  its two cases (Q rising, Q falling).
- Internal energy: from the supplies over a window that opens 1.3 ns before the edge and
  closes 1.3 ns before the next, less half the load's C V^2 for each output edge (the
  kit's split: rise_power carries half the load's energy, fall_power gives it back).
  Leakage in the window (pA over ns) is not taken out: the current at its end is still
  the edge's tail (nA).
- Pin capacitance: the charge from the input's source over the swing, at input slew
  0.053 ns; an input with no quiet toggle (hdrsw_1's SLEEP) takes it from its delay deck.
- Leakage: `leakage_power` per state with `when` over the pins (rdfxtp_1: the 8 states of
  CLK, D and Q with SAVE and RESTORE low; hdrsw_1: SLEEP and !SLEEP);
  `cell_leakage_power` their mean.

ngspice options (`rekeep/charz/decks.py`): gear, reltol 3e-3, chgtol 1e-16; the delay,
constraint and pulse decks add trtol 0.5. Measured in this issue on hdrsw_1 at tt, 0.65 ns
slew, 3.3 fF: the default trtol (7) gave a rise slew of 132 ps against 75 ps at trtol 0.15
(signoff's), and 0.5 gave 76 ps for 2.3 times the CPU. At trtol 7 the kit's dfxtp_1 also
gave setup and hold entries 0.4 to 1.6 ns off their neighbours (tt, CLK slew 0.5 and
1.5 ns), at 0.5 none, for 1.8 times the CPU. reltol 3e-3 against 1e-3 moved rdfxtp_1's CLK
to Q by 0.3 ps. ngspice 45's KLU solver ran a flop's transient 18 times slower than its
default one, so no deck uses it. Bisection and pulse decks set their sources with `alter`
of the pwl, which needs no `reset` (0.25 s a step against 0.13 s for the transient).

## What each cell states (rekeep/charz/models.py)

- pg_pin: VPWR `primary_power`, VGND `primary_ground`, KAPWR `backup_power`, VIRTPWR
  `internal_power`, VPB `nwell`, VNB `pwell`.
- rdfxtp_1: a `statetable ("CLK D SAVE RESTORE", "IQ IB")` (IQ the flop, IB the balloon),
  Q's `state_function` IQ, `retention_cell` and `retention_pin` on SAVE and RESTORE,
  SAVE and RESTORE related to KAPWR. The rows the protocol forbids give X; signoff's
  `legal` for the cell is `!(CLK & SAVE) & !(CLK & RESTORE) & !(SAVE & RESTORE)`.
  RESTORE to Q is a `combinational` non_unate arc: as `rising_edge`, OpenSTA took RESTORE
  for a register's clock and reported the 32 flops unclocked (`block/sta.tcl`, this issue).
- hdrsw_1: `switch_cell_type : coarse_grain`; VIRTPWR `switch_function : "SLEEP"`,
  `pg_function : "KAPWR"`; SLEEP `switch_pin`; SLEEPOUT's function SLEEP. VIRTPWR is left
  open in every deck (and in signoff, `bias`): the switch charges its own rail only, and
  asleep the bleeder holds it at VGND, so leakage asleep is the switch's off current. The
  SLEEP to SLEEPOUT fall is the header's own detector on that small rail; on the domain's
  rail it is the sleep bench's (step 5).
- aotap_1: area and supply pins, `always_on`; no signal pin. Its `tap` bench stands in for
  logic and arcs.

OpenSTA 3.1.0 and Yosys read both files with no warning (signoff's liberty check;
`tests/test_charz.py` reads the writer's output with `sta`).

## Figures

From `make lib` on the working tree of this issue (2026-12-20, the `lib/` committed with
this page; `build/charz/`); signoff's logic, liberty and arcs pass for rdfxtp_1 and
hdrsw_1 at both corners on these files.
Delays at input slew 0.053 ns and 0.5 fF; constraints at CLK slew 0.01 ns, D slew 0.01 ns.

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
| hdrsw_1 SLEEP to SLEEPOUT, rise / fall | 0.133 / 2.209 ns | 0.201 / 4.242 ns |
| hdrsw_1 SLEEP capacitance | 2.11 fF | 2.06 fF |
| hdrsw_1 leakage, awake / asleep | 16.3 / 28.6 pW | 34.1 / 39.7 pW |

rdfxtp_1 beside the kit's dfxtp_1 on the same decks, and beside the kit's own Liberty:
`doc/charz_compare.md` (`make kit-compare`, outside CI).

## CPU time

16 decks for both corners, the same decks in every run: `make lib` in `.ci/run` on clean
clones took 756, 815 and 1038 CPU-s (c7d4758, b693663, 401d0db; 8 cores), 985 on 2 cores
(`taskset -c 0,1`), and 911 (250 s wall) in the working tree (`build/charz/cpu.txt`):
against the issue's 12 CPU-minutes (720 s), over by 5 to 44 %, and listed in
`signoff/pending` (`charz:budget`). The spread is the machine's: the CPU time of one deck
moves with what runs beside it. Per corner in the working-tree run: rdfxtp_1 CLK to Q 82 s, RESTORE to Q 106 to 117 s,
constraints 117 to 119 s, pulses 46 to 48 s, toggles 17 s, leakage (both decks) 26 to
27 s; hdrsw_1 delay 32 to 33 s, leakage 20 to 21 s. Loading the models costs 7 to 10 s
a process. With ngspice's default trtol the constraint and pulse decks took about half
as much, with the uneven tables above.

## Second methods (tests/test_charz.py, on the hand-written buffer tests/cases/charz/rkt_buf.spice)

- Leakage: each state's figure against one operating point written by hand in the test,
  within 2 %; the two states differ by more than 5 %, so a swap would show.
- Internal energy: the buffer's inner node carries 50 fF; its output's fall_power (plus
  the half C V^2 the split takes out) lies between 1.0 and 1.25 times C V^2 = 162 fJ of
  that node, and its rise_power under a quarter of it: a factor 2 or a swapped edge fails.
- max_capacitance: a second simulation with that load as a plain capacitor gives the
  slower edge's slew 1.5 ns within 3 %.

## Not done here

- Recovery and removal: no cell with a reset is drawn (rdfrtp_1, step 8).
- SAVE and RESTORE against CLK: the protocol is signoff's `legal` and the Verilog
  model's x, not a Liberty check; STA does not check it. RESTORE's and SAVE's minimum
  pulse widths are not characterised.
- rdfxtp_1's leakage states hold SAVE and RESTORE low; leakage with either high is not in
  the file.
- The slice's logic check: see `signoff/pending`.
- The budget, above.
