"""Instances of each subcircuit of a SPICE netlist, as the benches read them."""

from dataclasses import dataclass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: str


def parse_cells(text):
    """Every instance of each subcircuit: name, nodes, model and the parameter text."""
    cells, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1]
            cells[cell] = {"ports": words[2:], "instances": []}
        elif head == ".ends":
            cell = None
        elif cell is not None:
            if head.startswith("x"):
                position = next((k for k, word in enumerate(words) if "=" in word), len(words))
                cells[cell]["instances"].append(
                    Instance(words[0], words[1:position - 1], words[position - 1], " ".join(words[position:])))
            elif head.startswith("c") and len(words) >= 4:
                cells[cell]["instances"].append(Instance(words[0], words[1:3], "capacitor", words[3]))
    return cells
