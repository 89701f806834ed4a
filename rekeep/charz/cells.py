"""The recipes of the cells that are characterised: rekeep's drawn cells with logic, and the
kit's dfxtp_1 for the comparison beside rdfxtp_1 (architecture 4.3).

aotap_1 has no signal pin and no recipe: its Liberty holds area and supply pins only, and
its `tap` bench stands in for logic and arcs (signoff/rekeep.toml).
"""
from .recipe import Arc, Cell, Constraint, Pulse, Quiet

FLOP = "CLK=0 D=0 SAVE=0 RESTORE=0"       # the retention flop's first step: every input low

# The state a flop's leakage is taken in: Liberty's when, then the sequence that leaves it.
def _flop_states(first, extra=""):
    seqs = {}
    for clk in (0, 1):
        for d in (0, 1):
            for q in (0, 1):
                # clock q in, then bring CLK and D to their levels (D moves while CLK is high
                # or after it falls; either way Q keeps q)
                seq = [first.replace("D=0", f"D={q}"), "CLK=1"]
                if clk == 0:
                    seq.append("CLK=0")
                if d != q:
                    seq.append(f"D={d}")
                when = "&".join(("" if v else "!") + p for p, v in (("CLK", clk), ("D", d), ("Q", q)))
                seqs[when + extra] = "; ".join(seq)
    return seqs


def _d_constraints(first):
    # the clock captures once (the prelude), falls, and rises again (measured)
    return Constraint(pin="D", related="CLK", output="Q", seq=f"{first}; CLK=1; CLK=0; *CLK=1")


RDFXTP_1 = Cell(
    name="sky130_rk_sc_hd__rdfxtp_1",
    inputs={"CLK": "VPWR", "D": "VPWR", "SAVE": "KAPWR", "RESTORE": "KAPWR"},
    outputs={"Q": "VPWR"},
    supplies={"VPWR": "vdd", "KAPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
    clock=("CLK",),
    arcs=[
        Arc("CLK", "Q", "rising_edge", "non_unate",
            f"{FLOP}; CLK=1; CLK=0 D=1; *CLK=1; CLK=0 D=0; *CLK=1", probe=True),
        # RESTORE with CLK low: the balloon (saved P) drives the slave, which holds ~P. D's
        # level is a side state that does not reach the slave while CLK is low; it is 0 at
        # the first edge and 1 at the second (signoff's arcs check tries both). A
        # combinational arc: as a rising_edge arc OpenSTA takes RESTORE for a register's
        # clock and reports the flops unclocked (block/sta.tcl, seen in this issue)
        Arc("RESTORE", "Q", "combinational", "non_unate",
            "CLK=0 D=1 SAVE=0 RESTORE=0; CLK=1; CLK=0; SAVE=1; SAVE=0 D=0; CLK=1; CLK=0; *RESTORE=1; "
            "RESTORE=0 D=0; CLK=1; CLK=0; SAVE=1; SAVE=0 D=1; CLK=1; CLK=0; *RESTORE=1"),
    ],
    constraints=[_d_constraints(FLOP)],
    # a high pulse moves Q at its first edge, a low one at its second; Q moves either way
    pulses=[Pulse("CLK", "Q", cases=[
        ("rise", f"{FLOP}; CLK=1; CLK=0 D=1; *CLK=1; ~CLK=0", 1),
        ("rise", "CLK=0 D=1 SAVE=0 RESTORE=0; CLK=1; CLK=0 D=0; *CLK=1; ~CLK=0", 0),
        ("fall", f"{FLOP}; CLK=1; D=1; *CLK=0; ~CLK=1", 1),
        ("fall", "CLK=0 D=1 SAVE=0 RESTORE=0; CLK=1; D=0; *CLK=0; ~CLK=1", 0)])],
    # one sequence on one copy, fragment after fragment (Quiet): CLK with D = Q = 0 and with
    # D = Q = 1; D with CLK low (the master moves) and high; SAVE with the balloon already
    # holding the flop's value and with it flipping; RESTORE with the two equal
    quiet=[
        Quiet("CLK", f"{FLOP}; CLK=1; CLK=0; *CLK=1; *CLK=0"),
        Quiet("CLK", "D=1; CLK=1; CLK=0; *CLK=1; *CLK=0"),
        Quiet("D", "*D=0; *D=1", when="!CLK"),
        Quiet("D", "CLK=1; *D=0; *D=1", when="CLK"),
        Quiet("SAVE", "CLK=0; SAVE=1; SAVE=0; *SAVE=1; *SAVE=0"),
        Quiet("SAVE", "D=0; CLK=1; CLK=0; *SAVE=1; *SAVE=0"),
        Quiet("RESTORE", "*RESTORE=1; *RESTORE=0"),
    ],
    leakage=_flop_states(FLOP, "&!SAVE&!RESTORE"),
    settle=8e-9,   # Q settles within 4 ns of a clock edge at 1.5 ns slew and max_capacitance
)

HDRSW_1 = Cell(
    name="sky130_rk_sc_hd__hdrsw_1",
    inputs={"SLEEP": "KAPWR"},
    outputs={"SLEEPOUT": "KAPWR"},
    # VIRTPWR is left open: the switch charges only its own rail, and while asleep the
    # bleeder holds it at VGND, so leakage asleep is the switch's off current (the domain's
    # own rail and load are the sleep bench's, architecture 4.4)
    supplies={"KAPWR": "vdd", "VPB": "vdd", "VPWR": "vdd", "VGND": "0", "VNB": "0", "VIRTPWR": "open"},
    arcs=[Arc("SLEEP", "SLEEPOUT", "combinational", "positive_unate",
              "SLEEP=1; *SLEEP=0; *SLEEP=1", edges=("fall", "rise"), probe=True)],
    # SLEEP always moves SLEEPOUT: no quiet toggle; its capacitance comes from the delay
    # deck, and its energy is SLEEPOUT's internal power
    quiet=[],
    leakage={"SLEEP": "SLEEP=0; SLEEP=1", "!SLEEP": "SLEEP=1; SLEEP=0"},
)

KIT_FLOP = "CLK=0 D=0"
DFXTP_1 = Cell(
    name="sky130_fd_sc_hd__dfxtp_1",
    inputs={"CLK": "VPWR", "D": "VPWR"},
    outputs={"Q": "VPWR"},
    supplies={"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
    clock=("CLK",),
    arcs=[Arc("CLK", "Q", "rising_edge", "non_unate",
              f"{KIT_FLOP}; CLK=1; CLK=0 D=1; *CLK=1; CLK=0 D=0; *CLK=1", probe=True)],
    constraints=[_d_constraints(KIT_FLOP)],
    quiet=[],
    leakage={},
)

LIBRARY = {cell.name: cell.check() for cell in (RDFXTP_1, HDRSW_1)}
KIT = {DFXTP_1.name: DFXTP_1.check()}
