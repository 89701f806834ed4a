"""Liberty reader."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    names: list[str]
    where: str                                         # "file:line" of the group's opening
    attrs: dict[str, str] = field(default_factory=dict)
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.names[0] if self.names else ""

    def findall(self, kind: str, name: str | None = None) -> list["Group"]:
        """The child groups (one level down) of this kind, and of this name if given."""
        return [g for g in self.groups if g.kind == kind and (name is None or name in g.names)]

    def find(self, kind: str, name: str | None = None) -> "Group | None":
        """The first child group of this kind (and name), or None."""
        found = self.findall(kind, name)
        return found[0] if found else None

    def values(self, key: str) -> list[str] | None:
        """The values of the first complex attribute `key`, or None."""
        return next((vals for k, vals in self.complex if k == key), None)


# tokens, in order of precedence (a word is a name, a number or an expression such as 0.5*VDD)
TOKEN = re.compile(r"""
    (?P<blank>(?:[ \t\r\f]|\\\r?\n)+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?![*/])|\\(?!\r?\n))+)
  | (?P<other>.)
""", re.S | re.X)


@dataclass
class Token:
    kind: str     # string, punct or word
    text: str     # a string without quotes or line continuations
    line: int     # line in the file
    logical: int  # line, counting lines joined by a backslash as one


def tokens(text: str, path: str) -> list[Token]:
    out, line, logical = [], 1, 1
    for match in TOKEN.finditer(text):
        kind, piece = match.lastgroup, match[0]
        if kind == "other":
            if piece == '"':
                raise LibertyError(f"{path}:{line}: a string that is not closed on its line")
            if text.startswith("/*", match.start()):
                raise LibertyError(f"{path}:{line}: a comment that is never closed")
            raise LibertyError(f"{path}:{line}: cannot read {piece!r}")
        if kind == "string":
            out.append(Token(kind, re.sub(r"\\\r?\n", "", piece[1:-1]), line, logical))
        elif kind in ("punct", "word"):
            out.append(Token(kind, piece, line, logical))
        line += piece.count("\n")
        if kind in ("newline", "comment"):
            logical += piece.count("\n")
    return out


class Parser:
    def __init__(self, toks: list[Token], path: str):
        self.toks, self.path, self.at = toks, path, 0

    def peek(self, ahead: int = 0) -> Token | None:
        k = self.at + ahead
        return self.toks[k] if k < len(self.toks) else None

    def fail(self, message: str, tok: Token | None = None):
        tok = tok or self.peek() or (self.toks[-1] if self.toks else None)
        where = f"{self.path}:{tok.line}" if tok else self.path
        raise LibertyError(f"{where}: {message}")

    def is_punct(self, tok: Token | None, text: str) -> bool:
        return tok is not None and tok.kind == "punct" and tok.text == text

    def take(self, text: str, what: str) -> Token:
        tok = self.peek()
        if not self.is_punct(tok, text):
            got = "the end of the file" if tok is None else repr(tok.text)
            self.fail(f"expected {text!r} {what}, found {got}", tok)
        self.at += 1
        return tok

    def args(self, key: Token) -> list[str]:
        """The comma-separated values after '(' up to its ')'."""
        vals = []
        if self.is_punct(self.peek(), ")"):
            self.at += 1
            return vals
        while True:
            tok = self.peek()
            if tok is None or tok.kind == "punct":
                self.fail(f"{key.text}: expected a value in its parentheses", tok)
            vals.append(tok.text)
            self.at += 1
            tok = self.peek()
            if self.is_punct(tok, ","):
                self.at += 1
            elif self.is_punct(tok, ")"):
                self.at += 1
                return vals
            else:
                self.fail(f"{key.text}: expected ',' or ')' between its values", tok)

    def body(self, group: Group, opened: Token | None) -> None:
        """Statements up to the '}' that closes `group` (or the end, for the top level)."""
        while True:
            tok = self.peek()
            if tok is None:
                if opened is not None:
                    self.fail(f"group {group.kind} ({', '.join(group.names)}) opened on line "
                              f"{opened.line} is never closed", opened)
                return
            if self.is_punct(tok, "}"):
                if opened is None:
                    self.fail("'}' closes no group", tok)
                self.at += 1
                return
            # skip an empty statement
            if self.is_punct(tok, ";"):
                self.at += 1
                continue
            if tok.kind != "word":
                self.fail(f"cannot read a statement starting with {tok.text!r}", tok)
            self.at += 1
            nxt = self.peek()

            # read a simple attribute
            if self.is_punct(nxt, ":"):
                self.at += 1
                parts = []
                while (self.peek() is not None and self.peek().kind != "punct"
                       and self.peek().logical == tok.logical):
                    parts.append(self.peek().text)
                    self.at += 1
                if not parts:
                    self.fail(f"{tok.text}: no value after ':'", self.peek())
                if not self.is_punct(self.peek(), ";"):
                    self.fail(f"{tok.text}: expected ';' after its value on its line", tok)
                self.at += 1
                if tok.text in group.attrs:
                    self.fail(f"{tok.text} is given twice in group {group.kind} "
                              f"({', '.join(group.names)})", tok)
                group.attrs[tok.text] = " ".join(parts)

            # read a group or a complex attribute
            elif self.is_punct(nxt, "("):
                self.at += 1
                vals = self.args(tok)
                if self.is_punct(self.peek(), "{"):
                    self.at += 1
                    child = Group(tok.text, vals, f"{self.path}:{tok.line}")
                    self.body(child, tok)
                    group.groups.append(child)
                else:
                    if self.is_punct(self.peek(), ";"):
                        self.at += 1
                    group.complex.append((tok.text, vals))
            else:
                got = "the end of the file" if nxt is None else repr(nxt.text)
                self.fail(f"{tok.text}: expected ':' or '(' after it, found {got}", nxt or tok)


def parse(text: str, path: str = "<text>") -> Group:
    """The library group of a Liberty text."""
    toks = tokens(text, path)
    if not toks:
        raise LibertyError(f"{path}: empty")
    top = Group("(file)", [], f"{path}:1")
    parser = Parser(toks, path)
    parser.body(top, None)
    libs = top.findall("library")
    if len(top.groups) != 1 or len(libs) != 1 or top.attrs or top.complex:
        raise LibertyError(f"{path}: expected one library group and nothing else at the top level, "
                           f"found {len(libs)} library group(s) among {len(top.groups)} group(s)")
    return libs[0]


def read(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise LibertyError(f"{path}: cannot read ({exc})") from exc
    return parse(text, str(path))


def numbers(text: str, what: str) -> list[float]:
    parts = [p for p in re.split(r"[,\s]+", text.strip()) if p]
    if not parts:
        raise LibertyError(f"{what}: no numbers")
    try:
        return [float(p) for p in parts]
    except ValueError:
        raise LibertyError(f"{what}: not a list of numbers: {text!r}") from None


def template(group: Group, library: Group | None) -> Group | None:
    """The template that a table group names, or None for a scalar table or no library."""
    if library is None or not group.names or group.name == "scalar":
        return None
    for kind in ("lu_table_template", "power_lut_template"):
        found = library.find(kind, group.name)
        if found is not None:
            return found
    raise LibertyError(f"{group.where}: {group.kind} names template {group.name!r}, "
                       f"which the library does not define")


def table(group: Group, library: Group | None = None) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values) of a table group, values[i][j] at index_1[i] and index_2[j].

    A table with no index_2 has one column and a scalar table one entry. An index that the
    table does not give is taken from its template when the library is given.
    """
    what = f"{group.where}: {group.kind}"
    tmpl = template(group, library)
    index = []
    for key in ("index_1", "index_2"):
        vals = group.values(key)
        if vals is None and tmpl is not None:
            vals = tmpl.values(key)
        if vals is None:
            index.append([])
            continue
        if len(vals) != 1:
            raise LibertyError(f"{what}: {key} has {len(vals)} strings, expected one")
        idx = numbers(vals[0], f"{what} {key}")
        if any(b <= a for a, b in zip(idx, idx[1:])):
            raise LibertyError(f"{what}: {key} does not rise: {idx}")
        index.append(idx)
    index_1, index_2 = index
    if index_2 and not index_1:
        raise LibertyError(f"{what}: index_2 without index_1")
    rows = group.values("values")
    if rows is None:
        raise LibertyError(f"{what}: no values")
    values = [numbers(r, f"{what} values") for r in rows]
    if not index_1:
        if len(values) != 1 or len(values[0]) != 1:
            raise LibertyError(f"{what}: no index, so one value expected, found "
                               f"{sum(len(r) for r in values)}")
    elif not index_2:
        if len(values) != 1 or len(values[0]) != len(index_1):
            raise LibertyError(f"{what}: {len(index_1)} index_1 points, so one row of "
                               f"{len(index_1)} values expected, found {[len(r) for r in values]}")
        values = [[v] for v in values[0]]
    else:
        if len(values) != len(index_1) or any(len(r) != len(index_2) for r in values):
            raise LibertyError(f"{what}: {len(index_1)} x {len(index_2)} index points, but the "
                               f"values are {len(values)} rows of {[len(r) for r in values]}")
    return index_1, index_2, values
