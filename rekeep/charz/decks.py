"""ngspice decks and the tables read back from them."""
from __future__ import annotations

import dataclasses
import math
import os
import re
import string
from pathlib import Path

from . import recipe
from .recipe import (CONSTRAINT_SLEWS, LIGHTEST, MAX_TRANSITION, RAMP, SLEWS, RecipeError,
                     end, pwl, steps, times)

TEMPLATES = Path(__file__).parent / "templates"
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"   # the library signoff simulates with

# simulator options
OPTIONS = "method=gear reltol=3e-3 chgtol=1e-16 abstol=1e-13"
# Decks that time an edge take trtol 0.5. At ngspice's default (7) the step grows past a fast
# output edge, whose crossings then come from a straight line between far points, and a
# bisection's pass or fail rests on such a crossing too.
DELAY_OPTIONS = OPTIONS + " trtol=0.5"
DELAY_TMAX = "1n"   # trtol sets the step at an edge, and between edges nothing moves
TSTEP, TMAX = "20p", "200p"

# grids, bisections and windows
PROBE_LOADS = (20e-15, 80e-15)   # in the output's linear range, F
BISECT_STEPS = 10                # 3 ns / 2^10 = 2.9 ps
PUSHOUT = 1.1                    # the kit's violation_delay_degrade_pct of 10
MARGIN = 1.3e-9                  # a window opens this long before its edge, over half the longest ramp
# Bisection intervals of the gap, s: the low end, which must fail, the high end, which must
# pass, and the far gap of the reference run. A setup's data edge leads the clock by the
# gap, a hold's trails it, and a pulse is the gap wide.
INTERVALS = {"setup": (-1e-9, 2e-9, 3e-9), "hold": (-2e-9, 1e-9, 2e-9), "pulse": (0.0, 3e-9, 3.5e-9)}
BISECT_SETTLE = 6e-9             # slot of a bisection's measured step, s
TOGGLE_SETTLE = 5e-9             # slot of a toggle's measured step, s


class DeckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {"tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25),
           "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 1.6, 100)}


# Fields are written @name, because ngspice's control language takes $.
class Template(string.Template):
    delimiter = "@"


def fill(name: str, **fields) -> str:
    text = (TEMPLATES / name).read_text()
    try:
        return Template(text).substitute({key: str(value) for key, value in fields.items()})
    except (KeyError, ValueError) as error:
        raise DeckError(f"template {name}: {error}") from None


def models() -> str:
    path = os.path.expandvars(MODELS)
    if "$" in path or not Path(path).is_file():
        raise DeckError(f"no device models at {path} (is PDK_ROOT set?)")
    return path


def ports(netlist: Path, cell: str) -> list[str]:
    """The port order of the cell's .subckt line in the extracted netlist."""
    if not netlist.is_file():
        raise DeckError(f"no extracted netlist at {netlist}: run `signoff extract` (make extract) first")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise DeckError(f"{netlist} has no .subckt {cell}")
    return match[1].split()


def si(value: float) -> str:
    return f"{value:.6g}"


class Deck:
    """The corner, the netlist and copies of the cell."""

    kind = ""

    def __init__(self, cell: recipe.Cell, corner: Corner, netlist: Path, name: str):
        self.cell, self.corner, self.netlist, self.name = cell, corner, Path(netlist), name
        self.ports = ports(self.netlist, cell.name)
        missing = [pin for pin in [*cell.inputs, *cell.outputs, *cell.supplies] if pin not in self.ports]
        extra = [port for port in self.ports if port not in [*cell.inputs, *cell.outputs, *cell.supplies]]
        if missing or extra:
            raise DeckError(f"{cell.name}: the recipe and {self.netlist} disagree on ports "
                            f"(missing {missing}, not in the recipe {extra})")
        self.mid, self.v20, self.v80 = (f * corner.vdd for f in (0.5, 0.2, 0.8))
        self.settle = cell.settle

    def powered(self):
        return [port for port, level in self.cell.supplies.items() if level == "vdd"]

    def copy(self, tag: str, shared_inputs: bool) -> list[str]:
        """One copy's supply sources and instance, whose outputs are OUT_tag."""
        nodes = []
        for port in self.ports:
            if port in self.cell.inputs:
                nodes.append(port.lower() if shared_inputs else f"{port.lower()}_{tag}")
            elif port in self.cell.outputs:
                nodes.append(f"{port.lower()}_{tag}")
            elif self.cell.supplies[port] == "0":
                nodes.append("0")
            else:
                nodes.append(f"{port.lower()}_{tag}")
        lines = [f"v{port.lower()}_{tag} {port.lower()}_{tag} 0 {{vdd}}" for port in self.powered()]
        return lines + [f"x{tag} {' '.join(nodes)} {self.cell.name}"]

    def sources(self, seq, tag: str | None) -> list[str]:
        suffix = f"_{tag}" if tag is not None else ""
        return [f"v{pin.lower()}{suffix} {pin.lower()}{suffix} 0 {pwl(seq, pin, self.settle)}"
                for pin in self.cell.inputs]

    def energy(self, prefix: str, tag: str, t0: float, t1: float) -> list[str]:
        return [f"  meas tran {prefix}_q{port.lower()}_$&k integ i(v{port.lower()}_{tag}) from={si(t0)} to={si(t1)}"
                for port in self.powered()]

    def joules(self, values: dict, prefix: str, k: int) -> float:
        """Energy from the supplies over the window.

        Leakage is left in, because the current at the window's end is still the edge's tail
        and taking it out as leakage would be wrong.
        """
        return sum(-self.corner.vdd * value(values, f"{prefix}_q{port.lower()}_{k}") for port in self.powered())

    def head(self, template: str, title: str, **fields) -> str:
        return fill(template, title=title, models=models(), section=self.corner.section,
                    netlist=self.netlist.resolve(), temp=si(self.corner.temp), vdd=si(self.corner.vdd),
                    **fields)


def alters(source: str, text: str, prefix: str, pad: str = "") -> tuple[list[str], list[str]]:
    """Control lines that `alter` a source's pwl() from its points, and the lines that make
    those vectors first, outside any loop."""
    points = re.findall(r"\{([^{}]*)\}", text)
    if not points or len(points) % 2:
        raise DeckError(f"cannot read the pwl of {source}: {text}")
    made = [f"let {prefix}{i} = 0" for i in range(len(points))]
    lines = [f"{pad}let {prefix}{i} = {expr}" for i, expr in enumerate(points)]
    lines.append(f"{pad}alter @{source}[pwl] = [ " + " ".join(f"$&{prefix}{i}" for i in range(len(points))) + " ]")
    return lines, made


def value(values: dict, name: str) -> float:
    if name not in values:
        raise DeckError(f"no line '{name} = ...' in the deck's output")
    return values[name]


def crossing(name: str, node: str, volts: float, edge: str, td: float, which: str = "1") -> str:
    return f"  meas tran {name} when v({node})={si(volts)} {edge}={which} td={si(td)}"


def edge_of(step: recipe.Step, pin: str, before: int) -> str:
    return "rise" if step.levels[pin] > before else "fall"


class DelayDeck(Deck):
    """Delay, slew and internal energy of one arc at 7 slews x 7 loads."""

    kind = "delay"

    def __init__(self, cell, corner, netlist, arc: recipe.Arc, loads=None):
        super().__init__(cell, corner, netlist, f"{arc.related}_{arc.pin}")
        self.arc, self.loads = arc, loads
        if not arc.probe and loads is None:
            raise DeckError(f"{cell.name} {arc.related}->{arc.pin} needs the load grid of its output's probe")
        self.seq = steps(arc.seq, list(cell.inputs))
        self.at = times(self.seq, cell.settle)
        # A related pin with no quiet toggle takes its capacitance here, from the charge of
        # its source, which the 7 copies share.
        self.input_charge = arc.related not in [quiet.pin for quiet in cell.quiet]
        self.measured = [at for at, step in enumerate(self.seq) if step.measured]
        if len(self.measured) != len(arc.edges):
            raise RecipeError(f"{cell.name} {arc.related}->{arc.pin}: edges and measured steps differ")

    def windows(self):
        # a window closes MARGIN before the next step, whose ramp may start that early
        return [(self.at[m] - MARGIN, self.at[m] + self.settle - MARGIN) for m in self.measured]

    def text(self) -> str:
        cell, out = self.cell, self.arc.pin.lower()
        initial = PROBE_LOADS + (LIGHTEST,) * 5 if self.arc.probe else self.loads

        # place one copy a load
        circuit = self.sources(self.seq, None)
        for c in range(7):
            circuit += self.copy(str(c), shared_inputs=True) + [f"c{out}_{c} {out}_{c} 0 {{cl{c}}}"]

        # measure each edge of each copy
        measures = []
        for m, (edge, (t0, t1)) in enumerate(zip(self.arc.edges, self.windows())):
            for c in range(7):
                node = f"{out}_{c}"
                measures += [crossing(f"d{m}_{c}_$&k", node, self.mid, edge, t0),
                             crossing(f"l{m}_{c}_$&k", node, self.v20, edge, t0),
                             crossing(f"h{m}_{c}_$&k", node, self.v80, edge, t0)]
                measures += self.energy(f"e{m}_{c}", str(c), t0, t1)
            if self.input_charge:
                measures.append(f"  meas tran q{m}_$&k integ i(v{self.arc.related.lower()}) from={si(t0)} to={si(t1)}")
        return self.head("delay.sp", f"{cell.name} {self.arc.related} to {self.arc.pin}, {self.corner.name}",
                         slew0=si(SLEWS[0]), nslews=len(SLEWS),
                         params=".param " + " ".join(f"cl{c}={si(load)}" for c, load in enumerate(initial)),
                         circuit="\n".join(circuit), options=DELAY_OPTIONS,
                         probe=self.probe() if self.arc.probe else "* take the loads of the output's probe",
                         slews="\n".join(f"let slews[{k}] = {si(s)}" for k, s in enumerate(SLEWS)),
                         tstep=TSTEP, tmax=DELAY_TMAX, tstop=si(end(self.seq, self.cell.settle)),
                         measures="\n".join(measures))

    def probe(self) -> str:
        """Control lines that find max_capacitance and the load grid at the fastest slew."""
        out, lines = self.arc.pin.lower(), ["* probe max_capacitance at the fastest slew",
                                            "let s = slews[0]", "alterparam sl = $&s", "reset",
                                            f"tran {TSTEP} {si(end(self.seq, self.cell.settle))} 0 {DELAY_TMAX}"]
        (c0, c1), names = PROBE_LOADS, []

        # fit a line through each edge's two probe slews
        for m, (edge, (t0, _)) in enumerate(zip(self.arc.edges, self.windows())):
            for c in (0, 1):
                lines += [f"let pl{m}{c} = -1", f"let ph{m}{c} = -1",
                          crossing(f"pl{m}{c}", f"{out}_{c}", self.v20, edge, t0).strip(),
                          crossing(f"ph{m}{c}", f"{out}_{c}", self.v80, edge, t0).strip(),
                          f"let ps{m}{c} = abs(ph{m}{c} - pl{m}{c})",
                          f"echo \"probe_slew_{m}_{c} = $&ps{m}{c}\""]
            lines += [f"let pb{m} = (ps{m}1 - ps{m}0) / {si(c1 - c0)}",
                      f"let pc{m} = {si(c0)} + ({si(MAX_TRANSITION)} - ps{m}0) / pb{m}"]
            names.append(f"pc{m}")

        # keep the worse edge, then spread the loads geometrically
        lines.append(f"let cm = {names[0]}")
        for name in names[1:]:
            lines += [f"if {name} < cm", f"  let cm = {name}", "end"]
        lines += ["echo \"max_capacitance = $&cm\"", f"let lr = ln(cm / {si(LIGHTEST)}) / 6"]
        for c in range(7):
            lines += [f"let ld{c} = {si(LIGHTEST)} * exp({c} * lr)", f"alterparam cl{c} = $&ld{c}",
                      f"echo \"load_{c} = $&ld{c}\""]
        return "\n".join(lines + ["destroy all"])

    def tables(self, values: dict) -> dict:
        """{"loads": [...], "max_capacitance": F (probe only), edge: {"delay", "slew", "energy"}: 7 x 7}."""
        found = {}

        # check the probe's loads
        if self.arc.probe:
            found["max_capacitance"] = value(values, "max_capacitance")
            loads = [value(values, f"load_{c}") for c in range(7)]
            for m in range(len(self.arc.edges)):
                for c in (0, 1):
                    if value(values, f"probe_slew_{m}_{c}") <= 0 or value(values, f"probe_slew_{m}_{c}") > 1e-6:
                        raise DeckError(f"{self.cell.name} {self.arc.pin}: the probe run found no edge at load {c}")
            if not all(b > a for a, b in zip(loads, loads[1:])) or loads[0] <= 0:
                raise DeckError(f"{self.cell.name} {self.arc.pin}: the probe's load grid does not rise: {loads}")
        else:
            loads = list(self.loads)
        found["loads"] = loads

        # read each side state, then keep the slowest
        sides = {}
        for m, (edge, (t0, t1)) in enumerate(zip(self.arc.edges, self.windows())):
            delay, slew, energy = [], [], []
            for k in range(len(SLEWS)):
                row_d, row_s, row_e = [], [], []
                for c in range(7):
                    t50 = value(values, f"d{m}_{c}_{k}")
                    row_d.append(t50 - self.at[self.measured[m]])
                    row_s.append(abs(value(values, f"h{m}_{c}_{k}") - value(values, f"l{m}_{c}_{k}")))
                    # split as the kit does, less half the load's C V^2
                    row_e.append(self.joules(values, f"e{m}_{c}", k) - 0.5 * loads[c] * self.corner.vdd ** 2)
                delay.append(row_d), slew.append(row_s), energy.append(row_e)
            sides.setdefault(edge, []).append({"delay": delay, "slew": slew, "energy": energy})
        for edge, tables in sides.items():
            found[edge] = worst(tables)

        # take the related pin's capacitance from its charge
        if self.input_charge:
            caps, level = {}, self.seq[0].levels[self.arc.related]
            for m, i in enumerate(self.measured):
                new = self.seq[i].levels[self.arc.related]
                edge = "rise" if new > level else "fall"
                caps.setdefault((self.arc.related, edge), []).append(
                    [abs(value(values, f"q{m}_{k}")) / 7 / self.corner.vdd for k in range(len(SLEWS))])
                level = new
            found["capacitance"] = {key: [sum(column) / len(column) for column in zip(*rows)] for key, rows in caps.items()}
        return found


def worst(sides: list[dict]) -> dict:
    """Entry by entry, the side state with the longest delay, with its own slew and energy."""
    if not sides:
        raise DeckError("no side state to choose from")
    chosen = {kind: [list(row) for row in sides[0][kind]] for kind in ("delay", "slew", "energy")}
    for side in sides[1:]:
        for k, row in enumerate(side["delay"]):
            for c, delay in enumerate(row):
                if delay > chosen["delay"][k][c]:
                    for kind in chosen:
                        chosen[kind][k][c] = side[kind][k][c]
    return chosen


# The four cases of a data pin against a rising clock edge: its levels before the prelude,
# after it and after the placed edge, the placed edge's side of the clock (-1 for a setup,
# +1 for a hold), and the output's level after the clock edge.
CASES = (("setup", "rise", 0, 0, 1, -1, 1), ("setup", "fall", 1, 1, 0, -1, 0),
         ("hold", "rise", 1, 0, 1, 1, 0), ("hold", "fall", 0, 1, 0, 1, 1))


class ConstraintDeck(Deck):
    """Setup and hold of a data pin by bisection.

    The deck holds one copy of the cell, because copies in one circuit would each take the
    time points of all.
    """

    kind = "constraint"

    def __init__(self, cell, corner, netlist, con: recipe.Constraint):
        super().__init__(cell, corner, netlist, f"{con.pin}_{con.related}")
        self.con, self.settle = con, BISECT_SETTLE
        self.seq = steps(con.seq, list(cell.inputs))
        self.at = times(self.seq, self.settle)
        measured = [i for i, step in enumerate(self.seq) if step.measured]
        if len(measured) != 1 or self.seq[measured[0]].levels != {con.related: 1} or measured[0] < 2:
            raise RecipeError(f"{cell.name}: a constraint's sequence ends in one measured rising edge of {con.related}, after a prelude")
        self.t_meas, self.t_pre = self.at[measured[0]], self.at[measured[0] - 1]

    def data(self) -> str:
        """The data pin's pwl: da, then db from the prelude step, then dc at the placed edge."""
        quick = f"{recipe.QUICK_SLEW * RAMP / 2:.6g}"
        half, tp = f"gs{recipe.HALF}", f"{si(self.t_meas)}+sg*g"
        points = [("0", "da"), (f"{si(self.t_pre)}-{quick}", "da"), (f"{si(self.t_pre)}+{quick}", "db"),
                  (f"{tp}-{half}", "db"), (f"{tp}+{half}", "dc")]
        return "pwl(" + " ".join(f"{{{t}}} {{({v})*vdd}}" for t, v in points) + ")"

    def text(self) -> str:
        cell, con = self.cell, self.con

        # drive the data pin from the case's variables
        sources = {pin: pwl(self.seq, pin, self.settle) for pin in cell.inputs if pin != con.pin}
        sources[con.pin] = self.data()
        circuit = [f"v{pin.lower()} {pin.lower()} 0 {text}" for pin, text in sources.items()]
        circuit += self.copy("0", shared_inputs=True)
        out = f"{con.output.lower()}_0"
        circuit.append(f"c{out} {out} 0 {si(LIGHTEST)}")

        # alter the slewed sources in the loops
        clock, made = [], []
        for n, (pin, text) in enumerate(sources.items()):
            if pin != con.pin and "sl" in text:
                lines, first = alters(f"v{pin.lower()}", text, f"ck{n}_", "  ")
                clock, made = clock + lines, made + first
        data, first = alters(f"v{con.pin.lower()}", sources[con.pin], "dp", "      ")

        # list the four cases as vectors
        cases = [f"let {name} = vector(4)" for name in ("cda", "cdb", "cdc", "csg", "cex", "clo", "chi", "cfar")]
        for c, (kind, _, da, db, dc, sg, ex) in enumerate(CASES):
            lo, hi, far = INTERVALS[kind]
            cases += [f"let {name}[{c}] = {si(v)}" for name, v in
                      (("cda", da), ("cdb", db), ("cdc", dc), ("csg", sg), ("cex", ex), ("clo", lo), ("chi", hi), ("cfar", far))]
        text = fill("constraint.sp", title=f"{cell.name} setup and hold of {con.pin}, {self.corner.name}",
                    pin=con.pin, related=con.related, output=con.output, steps=BISECT_STEPS, mid=si(self.mid),
                    pushout=PUSHOUT, models=models(), section=self.corner.section, netlist=self.netlist.resolve(),
                    temp=si(self.corner.temp), vdd=si(self.corner.vdd), slew0=si(CONSTRAINT_SLEWS[0]),
                    circuit="\n".join(circuit), options=DELAY_OPTIONS, nslews=len(CONSTRAINT_SLEWS),
                    slews="\n".join(f"let slews[{k}] = {si(s)}" for k, s in enumerate(CONSTRAINT_SLEWS)),
                    cases="\n".join(cases), stride_k=len(CASES) * len(CONSTRAINT_SLEWS), node=out,
                    points="\n".join(made + first), clock="\n".join(clock), data="\n".join(data),
                    td=si(self.t_meas - MARGIN), tmeas=si(self.t_meas), tend=si(end(self.seq, self.settle) - 0.1e-9),
                    hi90=si(0.9 * self.corner.vdd), lo10=si(0.1 * self.corner.vdd),
                    tstep=TSTEP, tmax=TMAX, tstop=si(end(self.seq, self.settle)),
                    tcheck=si(end(self.seq, self.settle) * 0.9999))
        return text

    def tables(self, values: dict) -> dict:
        """{("setup"|"hold", pin, edge): 3 x 3 [related][constrained]}."""
        found, n = {}, len(CONSTRAINT_SLEWS)
        finished(values, self.cell.name)
        for k in range(n):
            for c, (kind, edge, *_) in enumerate(CASES):
                for j in range(n):
                    idx = k * len(CASES) * n + c * n + j
                    where = (f"{self.cell.name} {kind} of {self.con.pin} {edge} at related slew {si(CONSTRAINT_SLEWS[k])} s, "
                             f"constrained slew {si(CONSTRAINT_SLEWS[j])} s")
                    answer = bisection(values, idx, INTERVALS[kind][:2], where)
                    found.setdefault((kind, self.con.pin, edge), [[None] * n for _ in range(n)])[k][j] = answer
        return found


def finished(values: dict, where: str):
    if value(values, "aborted") != 0:
        raise DeckError(f"{where}: {value(values, 'aborted'):.0f} bisection runs stopped short of their end (ngspice's step too small)")


def bisection(values: dict, idx, interval, where: str) -> float:
    """The passing end of bisection idx, failing where no step moved an end of the interval."""
    lo, hi = interval
    if value(values, f"ref_{idx}") <= 0:
        raise DeckError(f"{where}: no reference delay at the far gap")
    low, answer = value(values, f"lo_{idx}"), value(values, f"hi_{idx}")
    if math.isclose(answer, hi, rel_tol=1e-5, abs_tol=1e-15):
        raise DeckError(f"{where}: the cell failed at every step up to {si(hi)} s: the answer lies past the last step")
    if math.isclose(low, lo, rel_tol=1e-5, abs_tol=1e-15):
        raise DeckError(f"{where}: the cell passed at every step down to {si(lo)} s: the answer lies before the first step")
    if not (lo < low < answer < hi) or answer - low > (hi - lo) / 2 ** BISECT_STEPS * 1.01:
        raise DeckError(f"{where}: the bisection did not close ({low} to {answer} s)")
    return answer


class PulseDeck(Deck):
    """Minimum pulse widths by bisection, the cases in turn on one copy."""

    kind = "pulse"

    def __init__(self, cell, corner, netlist):
        super().__init__(cell, corner, netlist, "pulses")
        self.settle = BISECT_SETTLE
        self.cases = []   # (pulse, edge, seq, output level after, second edge moves it)
        for pulse in cell.pulses:
            for edge, text, expect in pulse.cases:
                self.cases.append((pulse, edge, steps(text, list(cell.inputs)), expect, edge == "fall"))
        if not self.cases:
            raise DeckError(f"{cell.name} has no pulse to bisect")
        self.stop = max(end(seq, self.settle) for _, _, seq, _, _ in self.cases)

    def text(self) -> str:
        cell, (first_pulse, _, first, _, _) = self.cell, self.cases[0]

        # start from the first case's sources
        circuit = [f"v{pin.lower()} {pin.lower()} 0 {pwl(first, pin, self.settle)}" for pin in cell.inputs]
        circuit += self.copy("0", shared_inputs=True)
        out = f"{first_pulse.output.lower()}_0"
        circuit.append(f"c{out} {out} 0 {si(LIGHTEST)}")
        lo, hi, farther = INTERVALS["pulse"]
        hi90, lo10 = si(0.9 * self.corner.vdd), si(0.1 * self.corner.vdd)

        # write each case's reference run and bisection
        made, blocks = [], []
        for c, (pulse, edge, seq, expect, second) in enumerate(self.cases):
            sources = []
            for pin in cell.inputs:
                lines, first_lines = alters(f"v{pin.lower()}", pwl(seq, pin, self.settle), f"c{c}{pin.lower()}_", "    ")
                sources, made = sources + lines, made + first_lines
            at = times(seq, self.settle)
            t_meas = at[next(i for i, step in enumerate(seq) if step.measured)]
            tref = f"({si(t_meas)} + g)" if second else si(t_meas)
            direction = "rise" if expect else "fall"
            level = f"(f > {hi90})" if expect else f"(f > -0.5) & (f < {lo10})"
            cross = f"meas tran t when v({out})={si(self.mid)} {direction}=LAST td={si(t_meas - MARGIN)}"
            check = [f"let tl = time[length(time) - 1]", f"if tl < {si(self.stop * 0.9999)}", "  let nab = nab + 1", "end"]
            block = [f"* case {c}: {edge} pulse of {pulse.pin}, {pulse.output} to {expect}", f"let g = {si(farther)}", *sources,
                     f"tran {TSTEP} {si(self.stop)} 0 {TMAX}", *check, "let t = -1", cross, f"let ref = t - {tref}", "destroy all",
                     f"let lo = {si(lo)}", f"let hi = {si(hi)}", "let n = 0", f"while n < {BISECT_STEPS}", "  let g = (lo + hi) / 2",
                     *["  " + line for line in sources], f"  tran {TSTEP} {si(self.stop)} 0 {TMAX}", *["  " + line for line in check],
                     "  let t = -1", "  let f = -1", f"  meas tran f find v({out}) at={si(end(seq, self.settle) - 0.1e-9)}",
                     "  " + cross, "  let p = 0", f"  if (t > 0) & {level} & ((t - {tref}) <= {PUSHOUT} * ref) & (ref > 0)",
                     "    let p = 1", "  end", "  if p > 0.5", "    let hi = g", "  else", "    let lo = g", "  end",
                     "  destroy all", "  let n = n + 1", "end",
                     *[f"echo \"{name}_c{c}_$&k = $&{name}\"" for name in ("lo", "hi", "ref")]]
            blocks += ["  " + line for line in block]
        return fill("pulse.sp", title=f"{cell.name} minimum pulse width by bisection, {self.corner.name}",
                    pin=first_pulse.pin, steps=BISECT_STEPS, mid=si(self.mid), pushout=PUSHOUT,
                    models=models(), section=self.corner.section, netlist=self.netlist.resolve(),
                    temp=si(self.corner.temp), vdd=si(self.corner.vdd), slew0=si(CONSTRAINT_SLEWS[0]), far=si(farther),
                    circuit="\n".join(circuit), options=DELAY_OPTIONS, nslews=len(CONSTRAINT_SLEWS),
                    slews="\n".join(f"let slews[{k}] = {si(s)}" for k, s in enumerate(CONSTRAINT_SLEWS)),
                    points="\n".join(made), cases="\n".join(blocks))

    def tables(self, values: dict) -> dict:
        """{("pulse", pin, edge): [3]}, each the longest of its cases."""
        found = {}
        finished(values, self.cell.name)
        for c, (pulse, edge, _, expect, _) in enumerate(self.cases):
            for k in range(len(CONSTRAINT_SLEWS)):
                where = f"{self.cell.name} {edge} pulse of {pulse.pin} ({pulse.output} to {expect}) at slew {si(CONSTRAINT_SLEWS[k])} s"
                answer = bisection(values, f"c{c}_{k}", INTERVALS["pulse"][:2], where)
                found.setdefault(("pulse", pulse.pin, edge), [[] for _ in CONSTRAINT_SLEWS])[k].append(answer)
        return {key: [longest(answers) for answers in row] for key, row in found.items()}


def longest(answers: list[float]) -> float:
    """The longest of a constraint's cases, which holds for every case."""
    if not answers:
        raise DeckError("no case to choose from")
    return max(answers)


class ToggleDeck(Deck):
    """Pin capacitance and internal energy of quiet toggles, in turn on one copy."""

    kind = "toggle"

    def __init__(self, cell, corner, netlist):
        super().__init__(cell, corner, netlist, "toggles")
        self.settle = TOGGLE_SETTLE
        if not cell.quiet:
            raise DeckError(f"{cell.name} has no toggle")
        self.seq = steps("; ".join(quiet.seq for quiet in cell.quiet), list(cell.inputs))
        at = times(self.seq, self.settle)
        # a window closes MARGIN before the next step, whose ramp may start that early
        self.windows = [(i, at[i] - MARGIN, at[i] + self.settle - MARGIN) for i, step in enumerate(self.seq) if step.measured]
        self.stop = end(self.seq, self.settle)

    def text(self) -> str:
        cell, measures = self.cell, []
        circuit = self.sources(self.seq, None) + self.copy("0", shared_inputs=True)
        circuit += [f"c{out.lower()}_0 {out.lower()}_0 0 {si(LIGHTEST)}" for out in cell.outputs]

        # measure each toggle's input charge and supply energy
        for m, (i, t0, t1) in enumerate(self.windows):
            pin = next(iter(self.seq[i].levels))
            measures.append(f"  meas tran m{m}_qin_$&k integ i(v{pin.lower()}) from={si(t0)} to={si(t1)}")
            measures += self.energy(f"m{m}", "0", t0, t1)
        return self.head("toggle.sp", f"{cell.name} capacitance and internal energy of inputs, {self.corner.name}",
                         slew0=si(SLEWS[0]), circuit="\n".join(circuit), options=OPTIONS,
                         nslews=len(SLEWS), slews="\n".join(f"let slews[{k}] = {si(s)}" for k, s in enumerate(SLEWS)),
                         tstep=TSTEP, tmax=TMAX, tstop=si(self.stop), measures="\n".join(measures))

    def tables(self, values: dict) -> dict:
        """{"capacitance": {(pin, edge): [7]}, "energy": {(pin, when, edge): [7]}}.

        Toggles that share a pin and a when are averaged entry by entry.
        """
        found, levels, m = {"capacitance": {}, "energy": {}}, dict(self.seq[0].levels), 0
        quiet = iter(q for q in self.cell.quiet for _ in (0, 1))
        for i, step in enumerate(self.seq):
            if step.measured:
                (pin, level), = step.levels.items()
                if len(step.levels) != 1:
                    raise DeckError(f"{self.cell.name}: a measured toggle moves one pin")
                toggle, edge = next(quiet), "rise" if level > levels[pin] else "fall"
                if toggle.pin != pin:
                    raise DeckError(f"{self.cell.name}: the quiet toggle of {toggle.pin} moves {pin}")
                caps = [abs(value(values, f"m{m}_qin_{k}")) / self.corner.vdd for k in range(len(SLEWS))]
                joules = [self.joules(values, f"m{m}", k) for k in range(len(SLEWS))]
                found["capacitance"].setdefault((pin, edge), []).append(caps)
                found["energy"].setdefault((pin, toggle.when, edge), []).append(joules)
                m += 1
            levels |= step.levels
        return {group: {key: [sum(column) / len(column) for column in zip(*rows)] for key, rows in entries.items()}
                for group, entries in found.items()}


class LeakageDeck(Deck):
    """Leakage per state by a transient, then an operating point from its node voltages.

    A transient alone reads too high, because stacked inner nodes and a rail behind a
    bleeder settle over milliseconds.
    """

    kind = "leakage"
    HOLD = 20e-9   # each copy's last edge lies at least this long before the transient's end

    def __init__(self, cell, corner, netlist):
        super().__init__(cell, corner, netlist, "leakage")
        names = list(cell.inputs)
        self.states = [(f"s{n}", when, steps(seq, names)) for n, (when, seq) in enumerate(cell.leakage.items())]
        if not self.states:
            raise DeckError(f"{cell.name} has no leakage state")
        self.stop = max(end(seq, self.settle) for _, _, seq in self.states) + self.HOLD

    def circuit(self, held: bool) -> list[str]:
        """The copies; held: every input a constant source at its final level."""
        lines = []
        for tag, when, seq in self.states:
            if held:
                levels = {}
                for step in seq:
                    levels |= step.levels
                lines += [f"v{pin.lower()}_{tag} {pin.lower()}_{tag} 0 {levels[pin] * self.corner.vdd:.6g}" for pin in self.cell.inputs]
            else:
                lines += self.sources(seq, tag)
            lines += self.copy(tag, shared_inputs=False)
            lines += [f"c{out.lower()}_{tag} {out.lower()}_{tag} 0 {si(LIGHTEST)}" for out in self.cell.outputs]
        return lines

    def text(self) -> str:
        outputs = [f"meas tran {tag}_v{out.lower()} find v({out.lower()}_{tag}) at={si(self.stop - 0.1e-9)}"
                   for tag, _, _ in self.states for out in self.cell.outputs]
        return self.head("leakage.sp", f"{self.cell.name} leakage per state, the transient, {self.corner.name}",
                         hold=si(self.HOLD * 1e9), circuit="\n".join(self.circuit(False)), options=OPTIONS,
                         tstep=TSTEP, tmax=TMAX, tstop=si(self.stop), outputs="\n".join(outputs))

    def followup(self, folder: Path) -> str:
        """The operating-point deck, from folder/nodes.ic."""
        path = folder / "nodes.ic"
        if not path.is_file():
            raise DeckError(f"{self.cell.name}: the leakage transient wrote no {path}")
        found = re.findall(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", path.read_text(), re.M)
        if not found:
            raise DeckError(f"{path} holds no node voltage")
        nodeset = [f".nodeset v({node})={volts}" for node, volts in found]

        # print each source's current and each output's voltage
        measures = []
        for tag, _, _ in self.states:
            for port in [*self.powered(), *self.cell.inputs]:
                measures += [f"let {tag}_{port.lower()} = i(v{port.lower()}_{tag})", f"echo \"{tag}_{port.lower()} = $&{tag}_{port.lower()}\""]
            for out in self.cell.outputs:
                name = f"{tag}_v{out.lower()}"
                measures += [f"let {name} = v({out.lower()}_{tag})", f"echo \"{name} = $&{name}\""]
        return fill("leakage_op.sp", title=f"{self.cell.name} leakage per state, the operating point, {self.corner.name}",
                    models=models(), section=self.corner.section, netlist=self.netlist.resolve(),
                    temp=si(self.corner.temp), vdd=si(self.corner.vdd), circuit="\n".join(self.circuit(True)),
                    nodeset="\n".join(nodeset), options="gmin=1e-15 abstol=1e-15 itl1=1000",
                    measures="\n".join(measures))

    def tables(self, values: dict, before: dict | None = None) -> dict:
        """{"leakage": {when: W}}, failing a state that the operating point lost."""
        found = {}
        for tag, when, seq in self.states:
            levels = {}
            for step in seq:
                levels |= step.levels

            # check that the state held
            for out in self.cell.outputs:
                if before is not None:
                    was, now = value(before, f"{tag}_v{out.lower()}"), value(values, f"{tag}_v{out.lower()}")
                    if (was > self.mid) != (now > self.mid):
                        raise DeckError(f"{self.cell.name} leakage state {when}: {out} went from {was:.3g} V to {now:.3g} V in the operating point")

            # add the supplies' power and the high inputs'
            watts = sum(-self.corner.vdd * value(values, f"{tag}_{port.lower()}") for port in self.powered())
            watts += sum(-self.corner.vdd * levels[pin] * value(values, f"{tag}_{pin.lower()}") for pin in self.cell.inputs)
            found[when] = watts
        return {"leakage": found}
