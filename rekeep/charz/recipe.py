"""Cell recipes and input sequences."""
from __future__ import annotations

import dataclasses
import re

# edges and slots, s
QUICK_SLEW = 50e-12   # 20-80 % time of an edge that is not measured
QUICK_SLOT = 2e-9     # slot of a step that is not measured
START = 2e-9          # first step's edges
RAMP = 1 / 0.6        # full ramp over its 20-80 % time
# Write the half ramp in decks as a division, so that ramps end exactly where other edges
# computed alike end.
HALF = "/1.2"

# the kit's grids (sky130_fd_sc_hd del_1_7_7 and vio_3_3_1), s and F
SLEWS = (0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9, 0.650743e-9, 1.5e-9)
CONSTRAINT_SLEWS = (0.01e-9, 0.5e-9, 1.5e-9)
LIGHTEST = 0.0005e-12    # first load of every grid
MAX_TRANSITION = 1.5e-9  # default_max_transition, which sets max_capacitance


class RecipeError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Step:
    levels: dict          # pin -> 0 or 1, the inputs that change (all of them in the first step)
    kind: str = "plain"   # plain, measured ('*') or placed ('~')

    @property
    def measured(self):
        return self.kind == "measured"


def steps(text: str, inputs: list[str]) -> list[Step]:
    """The steps of a sequence, whose first step sets every input."""
    found, levels = [], {}

    # read each step
    for at, part in enumerate(text.split(";")):
        part = part.strip()
        kind = {"*": "measured", "~": "placed"}.get(part[:1], "plain")
        words = part.lstrip("*~").split()
        if not words:
            raise RecipeError(f"empty step {at} in {text!r}")
        step = {}
        for word in words:
            match = re.fullmatch(r"(\w+)=([01])", word)
            if not match or match[1] not in inputs:
                raise RecipeError(f"step {at} of {text!r}: {word!r} is not PIN=0|1 for a pin of {inputs}")
            step[match[1]] = int(match[2])
        if at == 0 and (set(step) != set(inputs) or kind != "plain"):
            raise RecipeError(f"the first step of {text!r} sets {sorted(step)}, not every input {inputs}, or is marked")
        if at and all(levels[pin] == level for pin, level in step.items()):
            raise RecipeError(f"step {at} of {text!r} changes nothing")
        if kind == "placed" and len(step) != 1:
            raise RecipeError(f"step {at} of {text!r}: a placed step moves one pin")
        levels |= step
        found.append(Step(step, kind))

    # check the placed step
    placed = [at for at, step in enumerate(found) if step.kind == "placed"]
    if len(placed) > 1:
        raise RecipeError(f"{text!r} places more than one step")
    for at in placed:
        before, after = found[at - 1].measured, at + 1 < len(found) and found[at + 1].measured
        if not (before or after):
            raise RecipeError(f"{text!r}: a placed step must lie next to a measured one")
    return found


def times(seq: list[Step], settle: float) -> list[float]:
    """The 50 % time of each step's edges, a placed step's at g = 0."""
    found, now = [0.0], START

    # lay out the slots
    for at, step in enumerate(seq[1:], 1):
        if step.kind == "placed":
            found.append(None)
            continue
        found.append(now)
        following = next((other for other in seq[at + 1:] if other.kind != "placed"), None)
        long = step.measured or (following is not None and following.measured)
        now += settle if long else QUICK_SLOT

    # put a placed step on its measured one
    for at, step in enumerate(seq):
        if step.kind == "placed":
            after = at + 1 < len(seq) and seq[at + 1].measured
            found[at] = found[at + 1] if after else found[at - 1]
    return found


def placed_sign(seq: list[Step]) -> int:
    """-1 where the placed step comes before its measured step (a setup), +1 after it."""
    for at, step in enumerate(seq):
        if step.kind == "placed":
            return -1 if at + 1 < len(seq) and seq[at + 1].measured else 1
    raise RecipeError("the sequence places no step")


def end(seq: list[Step], settle: float) -> float:
    """When the last slot ends."""
    last = max(at for at, step in enumerate(seq) if step.kind != "placed")
    return times(seq, settle)[last] + (settle if seq[last].measured else QUICK_SLOT)


def pwl(seq: list[Step], pin: str, settle: float, high: str = "vdd", slew: str = "sl",
        gap: str = "g", gslew: str = "gs") -> str:
    """An ngspice pwl() of straight ramps for one input.

    A pulse narrower than its two ramps falls short of the rail, as from a driver that is
    cut short.
    """
    at_times = times(seq, settle)
    level, points = seq[0].levels[pin], []
    points.append(("0", str(level)))
    at = 1
    while at < len(seq):
        step, when = seq[at], at_times[at]
        if pin not in step.levels or step.levels[pin] == level:
            at += 1
            continue
        new = step.levels[pin]
        pair = at + 1 < len(seq) and seq[at + 1].kind == "placed" and pin in seq[at + 1].levels
        # write a pulse as one shape
        if step.measured and pair:
            # Write min and max as sums, so that the same text serves a .param and a
            # .control let.
            r, lo = f"({slew}/0.6)", f"{when:.6g}-{slew}{HALF}"
            least, most = (f"(({gap}+{r}{sign}abs({gap}-{r}))/2)" for sign in ("-", "+"))
            share = f"{least}/{r}"
            peak = f"{share}" if new else f"1-{share}"
            points += [(lo, str(level)), (f"{lo}+{least}", peak),
                       (f"{lo}+{most}+1e-14", peak), (f"{when:.6g}+{gap}+{r}/2", str(level))]
            at += 2
            continue

        # write one ramp
        if step.kind == "placed":
            sign = placed_sign(seq)
            centre = f"{when:.6g}{'-' if sign < 0 else '+'}{gap}"
            half = f"{gslew}{HALF}"
        elif step.measured:
            centre, half = f"{when:.6g}", f"{slew}{HALF}"
        else:
            centre, half = f"{when:.6g}", f"{QUICK_SLEW * RAMP / 2:.6g}"
        points += [(f"{centre}-{half}", str(level)), (f"{centre}+{half}", str(new))]
        level = new
        at += 1
    return "pwl(" + " ".join(f"{{{t}}} {{({v})*{high}}}" for t, v in points) + ")"


@dataclasses.dataclass
class Arc:
    """A delay arc, with one measured step for each output edge in `edges`."""
    related: str
    pin: str
    kind: str                 # combinational, rising_edge
    sense: str                # positive_unate, negative_unate, non_unate
    seq: str
    edges: tuple = ("rise", "fall")
    probe: bool = False       # finds the output's max_capacitance and loads


@dataclasses.dataclass
class Constraint:
    """Setup and hold of `pin` to the rising edge of `related`.

    `pin`'s own levels in `seq` are not used, because the deck drives it in each case of
    decks.CASES.
    """
    pin: str
    related: str
    output: str
    seq: str


@dataclasses.dataclass
class Pulse:
    """Minimum pulse width of `pin`, with cases of (edge, seq, the output's level after)."""
    pin: str
    output: str
    cases: list


@dataclasses.dataclass
class Quiet:
    """An input toggle that moves no output, two measured edges.

    seq is a fragment of one sequence that runs every quiet toggle of the cell in turn, so
    only the first fragment sets every input.
    """
    pin: str
    seq: str
    when: str = ""            # Liberty when of the energy


@dataclasses.dataclass
class Cell:
    name: str
    inputs: dict              # pin -> related power port
    outputs: dict             # pin -> related power port
    supplies: dict            # port -> "vdd", "0" or "open"
    arcs: list
    quiet: list
    leakage: dict             # Liberty when -> seq (the state at its end)
    constraints: list = dataclasses.field(default_factory=list)
    pulses: list = dataclasses.field(default_factory=list)
    settle: float = 10e-9     # slot of a measured step, s
    clock: tuple = ()         # input pins that are clocks

    def check(self):
        """The cell, once every sequence reads."""
        names = list(self.inputs)
        for arc in self.arcs:
            seq = steps(arc.seq, names)
            if sum(step.measured for step in seq) != len(arc.edges):
                raise RecipeError(f"{self.name} {arc.related}->{arc.pin}: {len(arc.edges)} edges, "
                                  f"{sum(step.measured for step in seq)} measured steps")
        if self.quiet:
            seq = steps("; ".join(quiet.seq for quiet in self.quiet), names)
            if sum(step.measured for step in seq) != 2 * len(self.quiet):
                raise RecipeError(f"{self.name}: each quiet fragment has two measured steps")
        for when, seq in self.leakage.items():
            steps(seq, names)
        return self
