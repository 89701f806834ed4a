"""Met1 signal pins in LEF."""
from __future__ import annotations

import re


class LefError(ValueError):
    """The LEF text is not as Magic writes it."""


def _layers(port: list[str]) -> dict[str, list[str]]:
    """LAYER name -> its RECT lines, in order."""
    layers: dict[str, list[str]] = {}
    layer = None
    for line in port:
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
            layers.setdefault(layer, [])
        elif words[:1] == ["RECT"]:
            if layer is None:
                raise LefError(f"RECT before any LAYER: {line.strip()}")
            layers[layer].append(line)
        elif words:
            raise LefError(f"unexpected line in a PORT: {line.strip()}")
    return layers


def met1_pins(text: str) -> str:
    """The LEF text with every signal pin that has met1 given on met1 alone.

    Magic's lef write puts every layer of a net in its PORT, and a router that sees li1 there
    may drop its own mcon beside one of the cell's, closer than mcon.2 (0.19 um). The li1 is
    moved under OBS, as in the kit's LEF. Supply pins are left as Magic writes them.
    """
    lines = text.splitlines()
    out: list[str] = []
    moved: list[str] = []

    # walk the PIN blocks
    i = 0
    while i < len(lines):
        line = lines[i]
        pin = re.match(r"^\s*PIN (\S+)\s*$", line)
        if not pin:
            out.append(line)
            i += 1
            continue
        end = next((j for j in range(i, len(lines)) if lines[j].strip() == f"END {pin[1]}"), None)
        if end is None:
            raise LefError(f"PIN {pin[1]} has no END")
        block = lines[i:end + 1]
        signal = any(l.split() in (["USE", "SIGNAL", ";"], ["USE", "CLOCK", ";"]) for l in block)
        start = next((k for k, l in enumerate(block) if l.strip() == "PORT"), None)
        stop = next((k for k, l in enumerate(block) if l.strip() == "END"), None)
        if start is None or stop is None or stop < start:
            raise LefError(f"PIN {pin[1]} has no PORT ... END")

        # move the li1 of a met1 signal pin
        layers = _layers(block[start + 1:stop])
        if signal and "met1" in layers and "li1" in layers:
            moved += layers.pop("li1")
            port = []
            for name, rects in layers.items():
                port += [f"      LAYER {name} ;", *rects]
            block = block[:start + 1] + port + block[stop:]
        out += block
        i = end + 1
    if not moved:
        return text

    # add the moved li1 to OBS
    obs = next((k for k, l in enumerate(out) if l.strip() == "OBS"), None)
    obs_end = next((k for k in range(obs + 1, len(out)) if out[k].strip() == "END"), None) if obs is not None else None
    if obs_end is None:
        raise LefError("no OBS ... END section to take the pins' li1")
    li1 = next((k for k in range(obs + 1, obs_end) if out[k].split()[:2] == ["LAYER", "li1"]), None)
    if li1 is None:
        out[obs + 1:obs + 1] = ["      LAYER li1 ;", *moved]
    else:
        out[li1 + 1:li1 + 1] = moved
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")
