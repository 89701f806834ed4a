"""Magic .mag writer."""
from __future__ import annotations

from dataclasses import dataclass, field

from . import rules

UNIT_UM = 0.005         # magscale 1 2


class LayoutError(ValueError):
    """A shape or label that cannot be written as asked."""


def to_units(value_um: float) -> int:
    """um to 5 nm units. An off-grid value raises rather than being rounded away."""
    steps = value_um / UNIT_UM
    units = round(steps)
    if abs(steps - units) > 1e-6:
        raise LayoutError(f"{value_um} um is off the {rules.GRID} um grid")
    return units


@dataclass
class Port:
    name: str
    layer: str
    box: tuple[float, float, float, float]
    index: int
    use: str            # signal, clock, power, ground
    direction: str      # input, output, inout (written as bidirectional)
    abutment: bool = False


@dataclass
class Mag:
    name: str
    width: float
    height: float
    rects: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)
    ports: list[Port] = field(default_factory=list)
    properties: dict[str, str] = field(default_factory=dict)
    order: list[str] = field(default_factory=list)   # port order of the schematic

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> tuple:
        """Paint a rectangle given in um; returns its box in units."""
        box = (to_units(min(x0, x1)), to_units(min(y0, y1)),
               to_units(max(x0, x1)), to_units(max(y0, y1)))
        if box[0] == box[2] or box[1] == box[3]:
            raise LayoutError(f"{self.name}: empty {layer} rectangle {x0} {y0} {x1} {y1}")
        self.rects.setdefault(layer, []).append(box)
        return box

    def port(self, name: str, layer: str, box, use: str = "signal",
             direction: str = "input", abutment: bool = False) -> None:
        """Label a port, numbered by its place in the schematic's port order (or in
        labelling order where the cell has none)."""
        if self.order:
            if name not in self.order:
                raise LayoutError(f"{self.name}: port {name} is not in {self.order}")
            index = self.order.index(name) + 1
        else:
            known = {p.name: p.index for p in self.ports}
            index = known.get(name, len(known) + 1)
        self.ports.append(Port(name, layer, tuple(box), index, use, direction, abutment))

    def prop(self, key: str, value: str) -> None:
        self.properties[key] = value

    def text(self) -> str:
        # write the header and paint by layer
        lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        for layer in self.rects:
            lines.append(f"<< {layer} >>")
            for box in sorted(set(self.rects[layer])):
                lines.append("rect {} {} {} {}".format(*box))

        # check every schematic port has a label
        if self.order:
            missing = set(self.order) - {p.name for p in self.ports}
            if missing:
                raise LayoutError(f"{self.name}: no label for ports {sorted(missing)}")

        # write port labels
        if self.ports:
            lines.append("<< labels >>")
            for p in self.ports:
                x0, y0, x1, y1 = (to_units(v) for v in p.box)
                lines.append(f"flabel {p.layer} s {x0} {y0} {x1} {y1} 0 FreeSans 200 0 0 0 {p.name}")
                klass = "bidirectional" if p.direction == "inout" else p.direction
                shape = " abutment" if p.abutment else ""
                lines.append(f"port {p.index} nsew {p.use} {klass}{shape}")

        # write properties, FIXED_BBOX first
        lines.append("<< properties >>")
        bbox = (0, 0, to_units(self.width), to_units(self.height))
        props = {"FIXED_BBOX": "{} {} {} {}".format(*bbox), **self.properties}
        for key, value in props.items():
            lines.append(f"string {key} {value}")
        lines.append("<< end >>")
        return "\n".join(lines) + "\n"

    def write(self, path) -> None:
        with open(path, "w") as fh:
            fh.write(self.text())
