# Bench netlist reading

import re
from dataclasses import dataclass, field
from pathlib import Path

# diffusion of each device model
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUPPLIES = ("vdd", "vss", "0")


class NetlistError(ValueError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def lines_of(text):
    """Logical lines: continuations joined, comments and blank lines dropped."""
    found = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not found:
                raise NetlistError(f"continuation with nothing before it: {raw.strip()}")
            found[-1] += " " + line.lstrip()[1:]
        else:
            found.append(line.strip())
    return found


def parse(text, source="netlist"):
    """Subcircuits of a netlist by lower-case name, and the top-level X instances."""
    subckts, top, current = {}, [], None
    for line in lines_of(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}: .subckt {words[1] if len(words) > 1 else ''} inside {current.name}")
            if len(words) < 3:
                raise NetlistError(f"{source}: .subckt without a name or ports: {line}")
            current = Subckt(words[1].lower(), [port.lower() for port in words[2:] if "=" not in port])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{source}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"{source}: instance without nodes: {line}")
            instance = (head, nodes[:-1], nodes[-1])
            (current.instances if current is not None else top).append(instance)
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return subckts, top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist {path} not found")
    return parse(path.read_text(), path.name)


def nets(subckt):
    """Internal and port nets of a subcircuit, ports first."""
    found = list(subckt.ports)
    for _, nodes, _ in subckt.instances:
        found += [node for node in nodes if node not in found]
    return found


def diffusions(subckts, top):
    """Diffusion kinds ('n', 'p') on every net of the flattened bench, by hierarchical name
    (xdut.qb), with port nets under the name of the net they join."""
    kinds = {}

    def visit(instances, rename, prefix, depth):
        if depth > 20:
            raise NetlistError("subcircuits nest more than 20 deep")
        for name, nodes, model in instances:
            if model in MODELS:
                if len(nodes) != 4:
                    raise NetlistError(f"{prefix}{name}: a {model} needs four nodes, has {len(nodes)}")
                for terminal in (nodes[0], nodes[2]):
                    kinds.setdefault(rename(terminal), set()).add(MODELS[model])
                for terminal in (nodes[1], nodes[3]):
                    kinds.setdefault(rename(terminal), set())
                continue
            if model not in subckts:
                raise NetlistError(f"{prefix}{name} names {model}, which is neither a device nor a subcircuit here")
            inner = subckts[model]
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"{prefix}{name}: {model} has {len(inner.ports)} ports, given {len(nodes)}")
            outer = {port: rename(node) for port, node in zip(inner.ports, nodes)}
            path = f"{prefix}{name}."
            visit(inner.instances, lambda net, outer=outer, path=path: outer.get(net, path + net), path, depth + 1)

    visit(top, lambda net: net, "", 0)
    return kinds


def is_supply(net):
    return net.split(".")[-1] in SUPPLIES
