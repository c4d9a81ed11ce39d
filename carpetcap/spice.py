"""SPICE subcircuits written from the same data as the layout."""

import dataclasses


def value(microns):
    """A length in um as SPICE text, 60 -> 60u, 0.45 -> 0.45u."""
    return f"{round(microns, 4):g}u"


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    lines: list = dataclasses.field(default_factory=list)
    children: list = dataclasses.field(default_factory=list)

    def mos(self, name, model, drain, gate, source, body, width, length, fingers):
        self.lines.append(f"X{name} {drain} {gate} {source} {body} {model} w={value(width)} l={value(length)} ng={fingers}")

    def cmim(self, name, plus, minus, width, length):
        self.lines.append(f"X{name} {plus} {minus} cap_cmim w={value(width)} l={value(length)}")

    def instance(self, name, child, nets):
        if len(nets) != len(child.ports):
            raise ValueError(f"netlist: {name} of {child.name} takes {len(child.ports)} nets, got {len(nets)}")
        if child not in self.children:
            self.children.append(child)
        self.lines.append(f"X{name} {' '.join(nets)} {child.name}")

    def definitions(self):
        """This subcircuit and every one it instantiates, each once, children first."""
        seen, order = set(), []

        def visit(circuit):
            for child in circuit.children:
                visit(child)
            if circuit.name not in seen:
                seen.add(circuit.name)
                order.append(circuit)
        visit(self)
        return order

    def text(self):
        return "".join(f".subckt {c.name} {' '.join(c.ports)}\n" + "".join(f"{line}\n" for line in c.lines)
                       + f".ends {c.name}\n" for c in self.definitions())


@dataclasses.dataclass
class Primitive:
    """A drawn cell and its subcircuit, with the same ports in the same order."""

    cell: object
    subckt: Subckt

    @property
    def name(self):
        return self.cell.name
