"""Netlist, DEF and LEF readers for the block's checks."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class CheckError(RuntimeError):
    """An input missing, empty, cut off or unreadable, named with its file and line."""


@dataclass
class Design:
    masters: dict[str, str] = field(default_factory=dict)            # instance -> master
    pins: dict[tuple[str, str], str] = field(default_factory=dict)   # (instance, pin) -> net
    aliases: dict[str, set[str]] = field(default_factory=dict)       # net -> its names
    ports: dict[str, str] = field(default_factory=dict)              # port -> net


def norm(name: str) -> str:
    """Strip backslashes, so that Yosys's `\\bits[0].flop ` and OpenROAD's `bits\\[0\\].flop` match."""
    return name.replace("\\", "")


def read_text(path: Path, what: str) -> str:
    if not path.is_file():
        raise CheckError(f"{what} {path}: missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise CheckError(f"{what} {path}: cannot read ({exc})") from exc
    if not text.strip():
        raise CheckError(f"{what} {path}: empty")
    return text


# Yosys write_verilog -noattr -noexpr

NAME = re.compile(r"[^\d'(){}\[\],;.:=#][^(){},;:=#]*")   # a name, not a constant
TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+|[\w$']+|[()\[\]{},;.:=#])|(.)", re.S)


def need(ok) -> None:
    if not ok:
        raise ValueError


def split(words: list[str], sep: str) -> list[list[str]]:
    out = [[]]
    for w in words:
        if w == sep:
            out.append([])
        else:
            out[-1].append(w)
    return out


def span(msb: int, lsb: int) -> range:
    return range(msb, lsb - 1, -1) if msb >= lsb else range(msb, lsb + 1)


def expand(name: str, ranges: dict) -> list[str]:
    return [f"{name}[{b}]" for b in span(*ranges[name])] if name in ranges else [name]


def bits(words: list[str], ranges: dict) -> list[str]:
    """The bit names of a net reference: a, a[3], a[3:0] or {a, b[1], ...}."""
    if words[:1] == ["{"]:
        need(words[-1] == "}")
        words = words[1:-1]
    out = []
    for w in split(words, ","):
        need(NAME.fullmatch(w[0]))       # a constant is not a net
        if len(w) == 1:
            out += expand(w[0], ranges)
        else:
            need(w[1] == "[" and w[-1] == "]" and (len(w) == 4 or len(w) == 6 and w[3] == ":"))
            out += [f"{w[0]}[{b}]" for b in span(int(w[2]), int(w[-2]))]
    return out


def read_verilog(path: Path) -> Design:
    text, toks, line = read_text(path, "netlist"), [], 1
    for m in TOKEN.finditer(text):
        if m.group(2):
            raise CheckError(f"netlist {path} line {line}: cannot read {m.group(2)!r}")
        if m.group(1):
            toks.append((norm(m.group(1)), line))
        line += m.group(0).count("\n")
    words = [t for t, _ in toks]
    if words.count("module") != 1:
        raise CheckError(f"netlist {path}: {words.count('module')} modules, not one")
    if "endmodule" not in words:
        raise CheckError(f"netlist {path}: cut off (no endmodule)")
    stmts, cur = [], []
    for tok in toks[words.index(";", words.index("module")) + 1:words.index("endmodule")]:
        cur.append(tok)
        if tok[0] == ";":
            stmts.append(cur)
            cur = []
    ranges, joins, ports, d = {}, [], [], Design()
    for st in stmts + ([cur] if cur else []):     # a last one with no ';' is not read
        w = [t for t, _ in st]
        try:
            need(w[-1] == ";")
            w = w[:-1]
            if w[0] in ("input", "output", "inout", "wire"):
                rng, names = None, w[1:]
                if w[1] == "[":
                    need(w[3] == ":" and w[5] == "]")
                    rng, names = (int(w[2]), int(w[4])), w[6:]
                need(all(n == "," for n in names[1::2]))
                for n in names[::2]:
                    need(NAME.fullmatch(n))
                    if rng:
                        ranges[n] = rng
                    if w[0] != "wire":
                        ports.append(n)
            elif w[0] == "assign":
                k = w.index("=")
                lhs, rhs = bits(w[1:k], ranges), bits(w[k + 1:], ranges)
                need(len(lhs) == len(rhs))
                joins += zip(lhs, rhs)
            else:
                need(NAME.fullmatch(w[0]) and NAME.fullmatch(w[1]) and w[1] not in d.masters)
                need(w[2] == "(" and w[-1] == ")")
                d.masters[w[1]] = w[0]
                for c in split(w[3:-1], ",") if len(w) > 4 else []:
                    need(c[:1] == ["."] and c[2] == "(" and c[-1] == ")")
                    if len(c) > 4:
                        b = bits(c[3:-1], ranges)
                        need(len(b) == 1)
                        d.pins[(w[1], c[1])] = b[0]
        except (ValueError, IndexError):
            raise CheckError(f"netlist {path} line {st[0][1]}: cannot read "
                             f"{' '.join(w)[:70]!r}") from None
    group = {}
    for a, b in joins:                             # assign a = b: one net, two names
        both = group.get(a, {a}) | group.get(b, {b})
        group.update(dict.fromkeys(both, both))
    portbits = dict.fromkeys(b for p in ports for b in expand(p, ranges))   # in declared order

    def show(n):                                   # a net is named by its port, if any
        return min(group.get(n, {n}), key=lambda x: (x not in portbits, x))
    d.aliases = {show(n): group.get(n, {n}) for n in set(d.pins.values()) | set(portbits)}
    d.pins = {k: show(n) for k, n in d.pins.items()}
    d.ports = {b: show(b) for b in portbits}
    return d


# DEF as OpenROAD writes it

# - NAME MASTER [+ PLACED|FIXED|COVER|FIRM ( x y ) ORIENT | + UNPLACED | + SOURCE ...] ...
COMPONENT = re.compile(r"- ([^\s+()*;-]\S*) ([A-Za-z_]\w*)((?: \+ (?:(?:PLACED|FIXED|COVER|FIRM)"
                       r" \( -?\d+ -?\d+ \) F?[NSEW]|UNPLACED|(?:SOURCE|WEIGHT|REGION|HALO|ROUTEHALO"
                       r"|EEQMASTER|GENERATE|PROPERTY|MASKSHIFT)(?: [^+\s-]\S*)*))*)")
# - NAME ( inst pin [+ SYNTHESIZED] ) ... [+ USE SIGNAL + ROUTED ... (anything)]
CONNECTION = re.compile(r"\( (\S+) (\S+)(?: \+ SYNTHESIZED)? \)")
NET = re.compile(rf"- ([^\s+()*;-]\S*)((?: {CONNECTION.pattern})*)(?: \+ .*)?")


def section(lines: list[str], name: str, path: Path) -> list[tuple[int, str]]:
    """The entries of one section as (first line, text), as many as its header gives."""
    head = [n for n, l in enumerate(lines) if re.fullmatch(rf"{name} \d+ ;", l)]
    if len(head) != 1:
        raise CheckError(f"DEF {path}: {len(head)} {name} sections, not one")
    if f"END {name}" not in lines[head[0]:]:
        raise CheckError(f"DEF {path}: no END {name}")
    end, start, entries = lines.index(f"END {name}", head[0]), head[0] + 1, []
    for n in range(start, end):
        if lines[n].endswith(";"):
            entries.append((start + 1, " ".join(lines[start:n + 1])[:-1].strip()))
            start = n + 1
    if start != end or len(entries) != int(lines[head[0]].split()[1]):
        raise CheckError(f"DEF {path} line {start + 1}: {lines[head[0]]} but {len(entries)} "
                         f"entries{'' if start == end else ' and one with no ;'}")
    return entries


def read_def(path: Path) -> Design:
    text = read_text(path, "DEF")
    lines = [" ".join(re.sub(r"(^|\s)#.*", "", l).split()) for l in text.splitlines()]
    if "END DESIGN" not in lines:
        raise CheckError(f"DEF {path}: cut off (no END DESIGN)")
    d = Design()
    for line, entry in section(lines, "COMPONENTS", path):
        m = COMPONENT.fullmatch(entry)
        if not m:
            raise CheckError(f"DEF {path} line {line}: cannot read component {entry[:70]!r}")
        if norm(m.group(1)) in d.masters:
            raise CheckError(f"DEF {path} line {line}: component {m.group(1)} twice")
        d.masters[norm(m.group(1))] = m.group(2)
    for line, entry in section(lines, "NETS", path):
        m = NET.fullmatch(entry)
        if not m:
            raise CheckError(f"DEF {path} line {line}: cannot read net {entry[:70]!r}")
        net = norm(m.group(1))
        d.aliases[net] = {net}
        for inst, pin in CONNECTION.findall(m.group(2)):
            inst, pin = norm(inst), norm(pin)
            if inst == "PIN":
                d.ports[pin] = net
            elif inst != "*":
                if inst not in d.masters:
                    raise CheckError(f"DEF {path} line {line}: net {net} names {inst}, "
                                     "which is not in COMPONENTS")
                if (inst, pin) in d.pins:
                    raise CheckError(f"DEF {path} line {line}: {inst} pin {pin} on two nets")
                d.pins[(inst, pin)] = net
    return d


@dataclass
class Macro:
    cls: str                  # CLASS, at macro level ("CORE WELLTAP", "CORE SPACER", ...)
    size: tuple[float, float] | None


def read_macros(paths: list[Path]) -> dict[str, Macro]:
    """Every MACRO of the LEF files: its CLASS and SIZE, read before its first PIN or OBS. A
    file with no MACRO fails."""
    found: dict[str, Macro] = {}
    for path in paths:
        macros = re.findall(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", read_text(path, "LEF"),
                            re.M | re.S)
        if not macros:
            raise CheckError(f"LEF {path}: no MACRO")
        for name, body in macros:
            head = re.split(r"^\s*(?:PIN|OBS)\b", body, maxsplit=1, flags=re.M)[0]
            cls = re.search(r"^\s*CLASS\s+([^;]*?)\s*;", head, re.M)
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", head, re.M)
            found.setdefault(name, Macro(cls[1] if cls else "",
                                         (float(size[1]), float(size[2])) if size else None))
    return found
